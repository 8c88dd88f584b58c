# Reference loop step slowed by VREF's source

The loop_reference bench cross-checks pm_deg with the overshoot of a small
step. The step was a 0.13 uA current into VREF, which moved VREF by about
10 mV through the 77 kOhm output resistance of the bandgap's R2 leg. With
VREF's load that step was filtered before it reached the loop, so VSET
followed the source and showed almost no overshoot whatever the margin. At
tt VSET rose from 10 to 90% in 242 ns with 0.04% overshoot, against 138 ns
and 0.71% for a step at the amplifier input (scratch runs of the tt deck,
/tmp/h_rep/pm_scan/old_step and new_step).

The bench now steps ref_amp's input by 10 mV through a voltage source in
series with VREF, with a 1 ns edge. The bench checks that VSET moves by 0.9
to 1.1 times the step before it prints overshoot_pct, and it runs the
transient before the two AC runs, so a loop that does not follow the step
prints no pm_deg either. The transient and linearize take plot numbers, so
the first AC plot is now named from curplot. The first cut, which still read
ac1, lost every pm_deg.

| Corner | pm_deg | overshoot_pct |
|---|---|---|
| tt | 90.2 | 0.71 |
| ss_cold | 93.0 | 0.46 |
| ff_hot | 83.6 | 1.33 |

These come from the schematic (`signoff sim signoff/patina.toml
loop_reference --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out
build/h_rep/loop_reference`, 0.8 CPU-minutes).

To show that the step and the margin agree, the tt run was repeated in
scratch copies with ref_amp's Miller capacitor made smaller (/tmp/h_rep/pm_scan).
The second-order column is the overshoot of a two-pole loop with the same
margin.

| Miller capacitor (cmim side) | pm_deg | overshoot_pct | second-order overshoot (%) |
|---|---|---|---|
| 12 um | 35.4 | 39.5 | 34.5 |
| 16 um | 51.6 | 17.1 | 16.5 |
| 20 um | 62.9 | 9.2 | 6.4 |
| 26 um | 75.4 | 3.6 | 0 |
| 36.5 um, as drawn | 90.2 | 0.7 | 0 |

The two track each other below 65 degrees. Above it the measured overshoot
stays a few percent over the two-pole value, because the left-half-plane
zero of the Miller resistor adds a small overshoot of its own. At 6 um and
3 um, and at 6 um with the resistor shorted, the loop oscillated and the
bench printed neither figure.
