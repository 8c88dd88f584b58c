# Switch-driver crossing row that could not fail

The project row switch_crossing judged the voltage at which the two gate
lines of the switch driver cross during a code step, against at most
1.05 V. Each gate of the driver is a NOR that rises only after the other
gate has fallen, so the lines cross within a few millivolts of VSSA by
construction. The row read 0.6 to 1.8 mV at the three corners, over 1 V
below its limit, and the structure sets it rather than the devices' sizes.

| Corner | cross_on_v (mV) | max_source_v (V) |
|---|---|---|
| tt | 1.20 | 1.548 |
| ss_cold | 0.61 | 1.551 |
| ff_hot | 1.78 | 1.517 |

These come from the schematic (`signoff sim signoff/patina.toml
switch_driver --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out
build/h_rep/switch_driver`).

The row is removed. The harm that it stood for, both switches of a group off
together, is caught by switch_source, which judges the highest voltage of the
common source node of 128 unit switches during the same code step against
2.1 V. With both switches off, the bench's 128 uA drives that node far
above the limit. The bench still prints cross_on_v and cross_off_v.
