# Whole-circuit supply ramp stopped with a time step too small

The whole-circuit harness (benches/whole_circuit.inc) used to drive PD through
a kit AND cell and EN through a kit OR cell, whose second inputs only passed
the signal, a relic of an operating-point mode that had been dropped. With
those two cells replaced by plain kit buffers, the ramp from 0 V stopped with
a time step too small. Every failure below is at the npn array of the core
(`xq1_1`, `xq3_1`) or at a VDDD pin buffer (`xbuf_pd.net1`, `en`, `pd`) while
the supplies are below their ranges:

| Bench and corner | Ramp | Options | Stopped at |
|---|---|---|---|
| wakeup tt | both supplies 0 to 2 us | KLU | 0.79 us, `xbuf_pd.net1` |
| supply tt (EN from the bench) | both 0 to 2 us | `rshunt=1e12` | 0.79 us, `en` |
| supply tt | both 0 to 2 us | `abstol=1e-10` | 0.42 us, `xq3_1` |
| supply ss_cold | both 0 to 2 us | both | 0.58 us, `xq1_1` |
| wakeup ss_cold | VDDD 0 to 1 us, VDDA 1 to 2 us | both | 1.43 us, `xq1_1` |
| supply ss_cold | VDDD 0 to 1 us, VDDA 1 to 3 us | both | 1.59 us, `xq3_1` |

The gates had only hidden the weakness, since the linearity bench, which
never had them, stops at the same places. Nodes that sit at a rail with
picoampere currents do not meet Newton's default 1 pA current tolerance, and
the npn devices of the core have no DC path while their current is near zero.
Which run stops depends on the exact sequence of time steps, so a setting
that passes one bench and corner can fail another.

## Fix

The harness ties every node to ground through 1 TOhm (`rshunt=1e12`), widens
the current tolerance to 0.1 nA (`abstol=1e-10`), and ramps VDDD from 0 to
1 us and VDDA from 1 to 1.5 us. PD is still held high for 5.5 us after VDDA is
up. With these settings the first 3.5 us of the wakeup and supply decks run
through at tt, ss_cold and ff_hot (build/h_benches/exp_rc), and the full runs
are listed in ci-time-budget.md.

The ties and the tolerance are not free:

| Effect | Size |
|---|---|
| current of the ties in power-down | at most 3.6 pA a node, a few nA for the macro, counted in pd_ua |
| pd_ua at ff_hot | 0.116 uA against 0.091 uA before, on the safe side of the 0.5 uA limit |
| VOUT at code 255 at the end of the wake-up run, tt | 0.99956 V against 1.00037 V before |
| CPU time | about 10% more a run |

The shift of the final value is a gain error of 0.08%, which the function
bench's endpoint line removes. The wake-up time did not move (16.41 us).
