# PATINA-REF

PATINA-REF is an 8-bit current-steering DAC with its own bandgap reference, a
hard macro on IHP SG13G2 that sets thresholds and bias in an industrial
sensor-interface chip. Its full scale is 1.00 V untrimmed from -40 to 125 C.
A first-order bandgap makes VREF near 1.045 V. A reference amplifier holds VREF
across RSET through an NMOS follower, the current that results flows out of a
diode-connected master of 16 unit sources, and its gate line VBP is shared with
255 unit sources of 1 uA. Differential switches steer each unit to VOUT or to
the dump, and VOUT develops across the internal load RL.

```
 CODE[7:0] --> level_shifter x8 --> switch_driver x8 --> dac_array (255 units) --> VOUT
 PD -------+-> level_shifter_pd --> PD_HV, PDB_HV to every bias branch   |            |
 CLK --> sequencer (VDDD) --EN--> level_shifter ---^              VBP, VBC |      RL in dac_resistors
           +--> READY                                                     |
 bandgap (core, amplifier, start-up) --VREF--> ref_amp --VG--> ref_branch (follower, 16-unit master) --VSET--> RSET
```

## Full scale by ratios

The full scale is

    FS = 255 * VREF * RL / (k * RSET)

with k = 16 unit devices in the reference master. RL and RSET are 3 and 50
equal segments of one rppd array (w 4 um, l 19.9 um), so the sheet resistance,
its corners and its temperature coefficient cancel, and
FS = 255 * 3 / (16 * 50) * VREF = 0.95625 * VREF. Only VREF, a segment-count
ratio and a device-count ratio set the full scale. The counts were chosen
after VREF was simulated (1.0454 V at tt), which centres the full scale at
0.9997 V. The bandgap's own R2/R1 is 43 against 6 equal rppd segments, set by
simulation for the flattest VREF from -40 to 125 C on this kit's npn13G2.

## Results

The figures come from the run logs of `.ci/run` on a clean clone
(`signoff run signoff/patina.toml`, build/signoff/patina/spec/), on the
schematic with estimated wire loads, since no block is drawn yet. That run
used the reference-loop bench before it was given KLU, so its ss_cold point
timed out; the figure given for it is from `signoff sim` of the current bench.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| vref_tc, box TC at 3.0 and 3.6 V | at most 60 ppm/C | 11.5 | 25.5 | 10.3 | met on the schematic |
| vref_sigma, 30 samples | at most 15 mV | 10.9 mV (mean 1.0448 V) | | | met on the schematic |
| vref_startup | at most 25 us | 2.17 | 3.17 | 1.60 | met on the schematic |
| bandgap_loop_pm | at least 45 deg | 67.4 | 72.2 | 62.6 | met on the schematic |
| reference_loop_pm | at least 45 deg | 77.9 | 83.3 (signoff sim) | 71.9 | met on the schematic |
| fullscale at -40, 27, 125 C | 0.96 to 1.04 V | 0.9984 to 1.0005 | 1.0025 to 1.0074 | 0.9959 to 0.9971 | met on the schematic |
| inl, 30 samples | at most 1.0 LSB | 0.103 in 14 samples | | | open: 16 samples stopped |
| dnl_stretch, 30 samples | at most 0.25 LSB | 0.188 in 14 samples | | | stretch |
| function_typical, function_corners | at most 1 LSB | 0.00053 | 0.00054 | 0.0017 | met on the schematic |
| wakeup | at most 25 us | 16.41 | 16.42 | 16.40 | met on the schematic |
| pd_current | at most 0.5 uA | | | 0.091 | met on the schematic |
| active_current | at most 0.65 mA | 0.351 | | | met on the schematic |
| digital_leakage | reported | 0.0007 uA | | 0.18 uA | reported |
| model_fullscale, logic, flow rows | | | | | not built yet |

READY rises 16.60 us after the PD release at every corner, after VOUT has
settled to 0.5 LSB.

## Commands

You need the tool `signoff` on your PATH, with ngspice 45, Icarus Verilog 13
and the IHP SG13G2 kit in `$PDK_ROOT`. Only the verdict SIGNOFF PASS on the
last line of `signoff run` is signed off; SIGNOFF OPEN means that every failing
item stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make function` | builds the sequencer for co-simulation and runs the whole circuit at tt, then prints its table |
| `make ci` | what CI runs: builds from source, runs the measurement tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |

CI runs on 8 cores. One linearity sample, a transient walk through the 256
codes, takes 3.4 to 4 minutes at tt, and one whole-circuit run (wakeup at
ss_cold, 37.5 us) takes 9 minutes 19 seconds, each on one core (signoff sim,
schematic). The whole CI run took 56 minutes (341 CPU-minutes), far
beyond the 30-minute aim, and this stands in `signoff/pending`.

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
| VOUT | output | VDDA | 0 to 1.00 V across the internal RL, up to 2 pF external load |
| VREF | output | VDDA | bandgap monitor, up to 1 pF and no DC load, 0 V in power-down |

PD must stay high until both VDDA and VDDD are within their ranges, and must be
asserted again, for a new wake-up, whenever either supply leaves its range.
The sequencer has no reset other than PD, and READY is cleared only by PD.
After PD falls, the sequencer passes it through two flops, counts 64 clock
cycles, raises EN (which lets the switch drivers follow the code) and raises
READY one cycle later, about 16.75 us after the release.

## Layout of the repository

| Path | Content |
|---|---|
| analog/ | one SPICE subcircuit a block; `dac_array.spice` is generated by `scripts/gen_dac_array.py` |
| rtl/sequencer.sv | the wake-up sequencer |
| benches/ | ngspice decks, one a bench; `whole_circuit.inc` is the harness of the whole-circuit benches |
| measure/ | Python that turns bench records into figures (box TC, INL and DNL, settling, currents) |
| tests/ | pytest tests of the measurement code; `tests/faults/` holds the planted faults |
| signoff/ | the configuration, the locked limits and the list of open items |
| doc/ | the design review and one note for each design failure met |
