# PATINA-REF datasheet

PATINA-REF is an 8-bit current-steering DAC with its own bandgap reference,
a hard macro on IHP SG13G2 for setting thresholds and bias currents in a
sensor-interface chip. Its output runs from 0 to 1.00 V across an internal
load, untrimmed, from -40 to 125 C. A first-order bandgap makes VREF near
1.045 V. A reference amplifier holds VREF across RSET, and the current that
results sets 255 unit current sources of 1 uA, binary-weighted by unit
count. Each binary group of units shares one cascode and one differential
switch pair, which steers the group to VOUT or to a dump, so the load on
the supply stays constant with code. RL and RSET are segments of
one resistor array, so the full scale depends only on VREF and on ratios of
counts. A small sequencer on the digital supply wakes the macro from
power-down and tells you when the output is valid.

```
 CODE[7:0] --> level_shifter x8 --> switch_driver x8 --> dac_array (255 units) --> VOUT
 PD -------+-> level_shifter_pd --> PD_HV, PDB_HV to every bias branch   |            |
 CLK --> sequencer (VDDD) --EN--> level_shifter ---^              VBP, VBC |      RL in dac_resistors
           +--> READY                                                     |
 bandgap (core, amplifier, start-up) --VREF--> ref_amp --VG--> ref_branch (follower, 16-unit master) --VSET--> RSET
```

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog supply |
| VSSA | ground | 0 V | analog ground |
| VDDD | supply | 1.08 to 1.32 V | sequencer and level-shifter inputs |
| VSSD | ground | 0 V | digital ground, joined to VSSA at chip level |
| CLK | input | VDDD | 4 MHz sequencer clock |
| PD | input | VDDD | power-down, high is off, asynchronous |
| CODE[7:0] | input | VDDD | binary code, asynchronous |
| READY | output | VDDD | high once VOUT is valid |
| VOUT | output | VDDA | 0 to 1.00 V across the internal RL |
| VREF | output | VDDA | bandgap monitor, 0 V in power-down |

## Operating conditions

| Parameter | Min | Max | Unit |
|---|---|---|---|
| VDDA | 3.0 | 3.6 | V |
| VDDD | 1.08 | 1.32 | V |
| Junction temperature | -40 | 125 | C |
| CLK frequency | | 4 | MHz |
| Load on VOUT | | 2 | pF |
| Load on VREF (no DC load) | | 1 | pF |
| VDDA slope while READY is high | | 0.01 | V/us |

The benches load VOUT with 2 pF and VREF with 1 pF, and drive every input pin
through a kit standard-cell buffer on a VDDD supply of its own.

## Power-up and wake-up

You must hold PD high until both VDDA and VDDD are inside their ranges, and
assert it again, for a new wake-up, whenever either supply leaves its range.
The sequencer has no reset other than PD, and READY is cleared only by PD.
After PD falls, the sequencer passes it through two flops, counts 64 clock
cycles, raises EN, which lets the switch drivers follow the code, and raises
READY one cycle later. READY rises 66.5 to 67 clock periods (16.6 to 16.75
us) after the release, depending on the clock's phase, and VOUT is then
within 0.5 LSB of its final value. CODE may change at any time; after READY
the output follows it within a few hundred nanoseconds.

While READY is high, do not let VDDA change faster than 0.01 V/us. The
bandgap cancels a rising supply slope only: a fall from 3.3 to 3.0 V at 1.3
V/us moves VREF by 103 mV and VOUT at code 255 by 7.8 LSB at the typical
corner, and a rise of the same slope moves VREF by 89 mV. At 0.013 V/us VREF
moves by 1.1 mV (0.25 LSB at code 255).

![Wake-up at tt](datasheet_wakeup.png)

The picture shows one wake-up at the typical corner: the supplies ramp with
PD high, PD falls at 7 us, VREF starts within about 2 us, and READY rises
16.6 us after the release, with VOUT already at code 255's value.

## Electrical characteristics

Each figure names the run behind it and the netlist it was taken on. "CI"
is the clean-clone CI run of commit 55561c6 recorded in the README: `signoff
run signoff/patina.toml` (build/signoff/patina/spec/table.md and the run
folders beside it), `signoff run signoff/bandgap.toml` and `make
linearity-check`. The corners are tt (3.3 V,
27 C), ss_cold (3.0 V, -40 C, VDDD 1.08 V) and ff_hot (3.6 V, 125 C, VDDD
1.32 V), with the passives and the npn at their matching worst cases. Min and
max are over those corners and, where a bench sweeps it, over temperature.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| VREF | 27 C | 1.0415 | 1.0449 | 1.0503 | V | CI, model bench, extracted core |
| VREF temperature coefficient, box | -40 to 125 C, VDDA 3.0 and 3.6 V | 10.3 | 11.4 | 25.5 | ppm/C | CI, extracted core |
| VREF sigma | tt, 30 mismatch samples | | 10.0 | | mV | CI, extracted core |
| VREF start-up, supply ramp with PD low, to within 1% | | 1.71 | 1.71 | 2.34 | us | CI, extracted core |
| VREF start-up, PD release with the supply up, to within 1% | | 1.14 | 1.40 | 2.11 | us | CI, extracted core |
| VREF start-up, slowest crossing (ss, -40 C, VDDA 3.6 V) | | | | 5.70 | us | `make crossings` on 9d1536e, extracted core (doc/crossings.md) |
| Full scale, code 255 | -40, 27 and 125 C | 0.994 | 0.999 | 1.005 | V | CI, extracted core |
| Full scale, mean plus and minus 3 sigma | tt, 30 mismatch samples | 0.975 | | 1.020 | V | CI, extracted core |
| INL, endpoint line | tt, worst of 30 mismatch samples | | | 0.104 | LSB | CI (signoff for 25 samples, `make linearity-check` for 5), extracted core |
| DNL | tt, worst of 30 mismatch samples | | | 0.192 | LSB | CI (signoff for 25 samples, `make linearity-check` for 5), extracted core |
| Output error after READY | code walk, every corner | | | 0.013 | LSB | CI, whole circuit |
| Wake-up, release to VOUT within 0.5 LSB | code 255 | 16.40 | 16.41 | 16.42 | us | CI, whole circuit |
| Active VDDA current | tt, code 128 | | 0.358 | | mA | CI, whole circuit |
| Power-down VDDA current | ff_hot, worst of three entries | | | 0.103 | uA | CI, whole circuit |
| VDDD current in power-down | level shifters and the sequencer's cells, clock stopped | 0.0007 | 0.0076 | 1.44 | uA | CI, whole circuit |
| Bandgap loop phase margin | | 59.3 | 63.8 | 68.3 | deg | CI, schematic pieces with extracted loads |
| Reference loop phase margin | | 83.6 | 90.2 | 93.0 | deg | CI, schematic |
| Reference loop, VSET overshoot after a 10 mV input step | | 0.46 | 0.71 | 1.33 | % | CI, schematic |
| Full scale, code 255, every 5 C | -40 to 125 C | 0.9947 | 0.9999 | 1.0063 | V | model, `make model-sweeps` on the CI run's model parameters |
| Model against transistors, full scale | worst of -40, 27 and 125 C | 0.64 | 0.71 | 0.82 | mV | CI, model bench, extracted core |

The INL and DNL come from the linearity walk of all 256 codes on the
transistors in each of 30 mismatch samples at tt, taken against VREF. In CI
25 of the 30 samples walk through at once, and the worst of them (sample 24)
gives the figures above. The other five stop with a simulator time-step
error at a code edge and restart from the power-up at the stopped code
within the same run. signoff gives no value for a run with any simulator
error, and `make linearity-check` measures them from their restarted walks:
0.020 to 0.098 LSB of INL and at most 0.121 LSB of DNL. Rerun with the
simulator's own step control outside CI, they give the same values within
0.001 LSB (doc/notes/linearity-step-control.md).

![VREF against temperature](datasheet_vref.png)

![Transfer curve, INL and DNL](datasheet_linearity.png)

The transfer curve is the worst-INL sample of the 30 (sample 24, which CI
measured). Its INL steps where bit 6 or bit 7 changes (codes 64, 128 and
192), by the mismatch between the large unit groups, and its largest DNL,
0.19 LSB, is at the carry into code 128.

## Drawn core

The bandgap cell (core, error amplifier and start-up cell) is drawn with the
kit's npn13G2 cell and KLayout PCells and simulated from its extraction in
every bench that holds it. The npn array is 11 by 13 cells with Q1 at the
centre of a 9 by 9 common centroid, and R1 and R2 are interdigitated.

![Drawn bandgap core](bandgap_layout.png)

## Real-number model

model/patina_ref.sv models the macro with real-valued VOUT and VREF: VREF as
a cubic in temperature, the full scale as a gain on VREF fitted from a
transistor run of the reference path and the array at code 255 (so that
the amplifier offset and the mirror error are carried), the units' mismatch,
and the wake-up as the real sequencer's count plus first-order settling. The
model bench fits these from transistor runs at each corner at 27 C and
agrees with transistor runs at -40, 27 and 125 C, which the fit never sees,
within 0.82 mV on full scale. The sequencer's own benches run
inside the model in Icarus. `make model-sweeps` runs the model over every
code and every 5 C from -40 to 125 C at each corner, and over 200 draws of
the unit errors at tt, with the unit sigma of 0.36% that the model carries.
Its worst INL over those draws is 0.109 LSB (median 0.045 LSB), against
0.104 LSB (median 0.066 LSB) for the 25 transistor samples that signoff
measured in CI, which the picture shows; the five that `make linearity-check`
measured lie between 0.020 and 0.098 LSB.

![INL over mismatch, model and transistors](datasheet_model_inl.png)

## What was not run

- The model bench fits VREF against temperature, the gain and the VREF and
  VOUT time constants at each corner, but keeps the unit sigma of the
  typical corner at every corner. The unit sigma comes from the bit weights
  of two linearity samples only.
- The block benches ran at all six crossings of the ranges, and the
  whole-circuit benches (wakeup, function, supply) at the two main ones
  only (ss at -40 C and VDDA 3.6 V, ff at 125 C and VDDA 3.0 V). The
  linearity walk was not run at the crossings (doc/crossings.md).
- CI runs the linearity walk with the default seed. Seeds 11, 23 and 37
  were run outside CI with restarts on the same circuit: 88 of their 90
  samples give a value, worst INL 0.130 LSB and DNL 0.220 LSB
  (doc/notes/linearity-walk-ramp.md). The other two walk through with the
  simulator's own step control, at 0.067 and 0.084 LSB of INL and 0.077 and
  0.148 LSB of DNL (doc/notes/linearity-step-control.md).
- The digital supply current is taken with the clock stopped, so it holds
  the leakage of the sequencer's cells and no switching current.
- The VDDA dip bench ran at the three main corners, outside CI.
