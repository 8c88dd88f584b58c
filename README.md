# PATINA-REF

PATINA-REF is an 8-bit current-steering DAC with its own bandgap reference, a
hard macro on IHP SG13G2 that sets thresholds and bias in an industrial
sensor-interface chip. Its full scale is 1.00 V untrimmed from -40 to 125 C.
A first-order bandgap makes VREF near 1.045 V. A reference amplifier holds VREF
across RSET through an NMOS follower, the current that results flows out of a
diode-connected master of 16 unit sources, and its gate line VBP is shared with
255 unit sources of 1 uA in binary groups of 1 to 128. Each group shares one
cascode and one differential switch pair, drawn as one finger a unit, which
steers the group to VOUT or to the dump, and VOUT develops across the
internal load RL. Each unit source is its own device, so it keeps its own
mismatch.

```
 CODE[7:0] --> level_shifter x8 --> switch_driver x8 --> dac_array (255 units) --> VOUT
 PD -------+-> level_shifter_pd --> PD_HV, PDB_HV to every bias branch   |            |
 CLK --> sequencer (VDDD) --EN--> level_shifter ---^              VBP, VBC |      RL in dac_resistors
           +--> READY                                                     |
 bandgap (core, amplifier, start-up) --VREF--> ref_amp --VG--> ref_branch (follower, 16-unit master) --VSET--> RSET
```

## Results

The figures come from `.ci/run` on a clean clone of commit 55561c6 (35
minutes on 8 cores; `signoff run signoff/patina.toml`,
build/signoff/patina/spec/table.md, `signoff run signoff/bandgap.toml`, and
`make linearity-check`). The bandgap cell is simulated from its drawn and
extracted layout wherever a bench holds it, the other blocks from their
schematics. The loop benches place the bandgap's schematic pieces, since they
break the loop inside the cell. signoff labels a row "met on the schematic"
where some of its blocks have no layout, which here means every block but the
bandgap.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| vref_tc, box TC at 3.0 and 3.6 V | at most 60 ppm/C | 11.4 | 25.5 | 10.3 | extracted core | met |
| vref_sigma, 30 samples | at most 15 mV | 10.0 mV | | | extracted core | met |
| vref_startup, the worse of supply ramp and PD release | at most 25 us | 1.71 | 2.34 | 1.84 | extracted core | met |
| start-up from the supply ramp, from the PD release | | 1.71, 1.40 | 2.34, 2.11 | 1.84, 1.14 | extracted core | printed |
| vref_startup_overshoot, releases | at most 2 %, exactly 1 | 0.11 %, 1 | 0 %, 1 | 0.63 %, 1 | extracted core | met |
| bandgap_loop_pm | at least 45 deg | 63.8 | 68.3 | 59.3 | schematic pieces, extracted wire loads | met |
| reference_loop_pm | at least 45 deg | 90.2 | 93.0 | 83.6 | schematic | met |
| reference_loop_step, VSET overshoot after a 10 mV step at the input | at most 25 % | 0.71 | 0.46 | 1.33 | schematic | met |
| fullscale at -40, 27, 125 C | 0.96 to 1.04 V | 0.998 to 0.999 | 1.002 to 1.005 | 0.994 to 0.996 | extracted core | met |
| saturation margins, master and unit source | above 0 | 104 mV | 97 mV | 113 mV | extracted core | met |
| fullscale_mismatch_stretch, 3 sigma | 0.96 to 1.04 V | 0.975 to 1.020 | | | extracted core | met (stretch) |
| inl, 30 samples | at most 1.0 LSB | 0.104 | | | extracted core | open in signoff (5 runs voided), 30 of 30 met in the linearity check |
| dnl_stretch, 30 samples | at most 0.25 LSB | 0.192 | | | extracted core | stretch; 30 of 30 in the linearity check |
| function_typical, function_corners | at most 1 LSB | 0.0121 | 0.0118 | 0.0132 | extracted core | met |
| wakeup | at most 25 us | 16.41 | 16.42 | 16.41 | extracted core | met |
| pd_current | at most 0.5 uA | | | 0.103 | extracted core | met |
| active_current | at most 0.65 mA | 0.358 | | | extracted core | met |
| digital_leakage, with the sequencer's cells | reported | 0.0076 uA | 0.0007 uA | 1.44 uA | extracted core | reported |
| switch_source | at most 2.1 V | 1.548 | 1.551 | 1.517 | schematic | met |
| model_fullscale, model against transistors, worst of -40, 27 and 125 C | at most 3 mV | 0.71 | 0.82 | 0.64 | model and extracted core | met |
| model_transistor_fullscale | 0.96 to 1.04 V | 0.999 | 1.004 | 0.996 | extracted core | met |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | | | Icarus, RTL in the model | met |
| logic_pd_low_powerup | 0 unknown outputs | 3 | | | Icarus | missed (listed, stretch) |
| flow_violations, setup and hold slack | 0, at least 0 ns | 0, 199.2 ns, 0.126 ns | | | stock OpenROAD flow, slow and fast Liberty | met |

The saturation margins are the lowest of -40, 27 and 125 C at each corner.
The model is fitted at 27 C and compared with transistor runs at -40, 27 and
125 C that the fit never sees. In the linearity walk 25 of the 30 mismatch
samples walk through at once. The other five (samples 5, 6, 8, 10 and 20)
stop with a simulator time-step error at a code edge and restart from the
power-up at the stopped code within the same run, after 1 to 6 restarts.
signoff gives no value for a run with any ngspice error, so it leaves the
inl row open, and `make linearity-check` measures those five from their
restarted records (INL 0.020 to 0.098 LSB, DNL at most 0.121 LSB) and fails
CI on a draw with no value or over 1.0 LSB
(doc/notes/linearity-step-control.md). READY rises 16.60 us after the PD
release at every corner, after VOUT has settled to 0.5 LSB. At ff_hot the
sequencer's 40 cells draw 1.2 uA of the 1.44 uA VDDD power-down current.
`signoff run signoff/bandgap.toml` ends SIGNOFF PASS on the drawn core, and
the six planted faults of signoff/patina.toml are all caught.

The block benches (bandgap, startup, the two loops, fullscale, level_shifter
and switch_driver) also ran at all six crossings of the ranges, and the
whole-circuit benches (wakeup, function, supply) at the two main ones, slow
and cold at VDDA 3.6 V and fast and hot at VDDA 3.0 V, outside CI. Every row
holds there; the slowest start-up, 5.70 us, comes at ss, -40 C and 3.6 V
(doc/crossings.md). The linearity walk was not run at the crossings. The
datasheet is doc/datasheet.md.

## Full scale by ratios

The full scale is

    FS = 255 * VREF * RL / (k * RSET)

with k = 16 unit devices in the reference master. RL and RSET are 3 and 50
equal segments of one rppd array (w 4 um, l 19.9 um), so the sheet resistance,
its corners and its temperature coefficient cancel, and
FS = 255 * 3 / (16 * 50) * VREF = 0.95625 * VREF. Only VREF, a segment-count
ratio and a device-count ratio set the full scale. The counts were chosen
after VREF was simulated (1.0454 V at tt), which centres the full scale at
0.9997 V. The master and every unit source sit on the same VBP, and the group
cascodes on a VBC made from a copy of the unit current, so the mirror ratio
holds from -40 to 125 C with at least 97 mV of saturation margin. The bandgap's own R2/R1 is 43 against 6 equal rppd segments, set by
simulation for the flattest VREF from -40 to 125 C on this kit's npn13G2.

## Drawn core

The bandgap cell (core, error amplifier and start-up cell) is drawn by
`scripts/layout_bandgap.py` from the kit's own cells: the npn13G2 cell of
sg13g2_pr.gds, and KLayout PCells for the MOS devices, rppd segments and MIM
capacitors. The npn array is 11 by 13 cells. Q1 is the centre 3 by 3 of a 9
by 9 block whose other 72 cells are Q2, Q3 is the row of 9 above it, and a
ring of dummies with one more dummy row below keeps the block symmetric. The
shared rings between the cells are contacted as substrate ties. R1 and R2
are 6 and 43 equal segments interdigitated in one row with a dummy at each
end, and the amplifier's input pair is split into four halves placed A B B A.
Each row of devices has its own Metal2 tracks, and one Metal3 trunk a net at
the left joins them.

![Drawn bandgap core](doc/bandgap_layout.png)

`signoff run signoff/bandgap.toml` checks the drawn core alone: the kit's DRC
deck, an LVS match, the extraction, and vref_tc on the extracted netlist. It
ends SIGNOFF PASS. signoff/patina.toml simulates the same extraction wherever
a bench holds the bandgap, except the two loop benches, which must break the
loop inside the cell and so place its schematic pieces with the extracted
wire loads. The project's own rules for LU.b and the wide-metal spacing are
in `rules/patina.drc`. signoff's analog configuration cannot run such a deck,
so `make layout-rules` runs it in CI and fails on any marker. The picture
above is drawn by `scripts/plot_layout.py` (`make layout-plot`).

## Commands

You need the tool `signoff` on your PATH, with ngspice 45, Icarus Verilog 13,
KLayout with its Python module, and the IHP SG13G2 kit in `$PDK_ROOT`. Only
the verdict SIGNOFF PASS on the last line of `signoff run` is signed off;
SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make function` | builds the sequencer for co-simulation and runs the whole circuit at tt, then prints its table |
| `make ci` | what CI runs: builds from source (the sequencer, the array netlist, the drawn core), runs the measurement tests and the own layout rules, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, and runs the linearity check |
| `make layout` | draws the bandgap core into build/layout/bandgap.gds |
| `make layout-rules` | runs the own LU.b and wide-metal rules on the drawn core |
| `make crossings` | runs each block's shortest benches at the crossings of the ranges, outside CI (doc/crossings.md) |
| `make crossings-whole` | runs the whole-circuit benches (wakeup, function, supply) at the two main crossings, outside CI (doc/crossings.md) |
| `make linearity-check` | measures each linearity draw that the last `signoff run` voided from its restarted walk, or reruns it with ngspice's own step control, and fails on a draw with no value or over 1.0 LSB; it prints the worst INL and DNL over all 30 draws |
| `make flow` | runs the sequencer through the stock OpenROAD flow and prints its violations and slacks |
| `make logic` | runs the sequencer's Icarus benches inside the real-number model |
| `make vdda-dip` | runs the VDDA dip bench at tt, outside CI (doc/crossings.md) |
| `make model-sweeps` | runs the model over every code, temperature and 200 mismatch draws from the last signoff run's model parameters |
| `make datasheet-plots` | redraws the datasheet's plots from the last signoff run and the model sweeps |

CI runs on 8 cores. The table gives the run time of each bench in the CI run
of 55561c6, summed over its runs from the file times of its run folders.
Each run is one ngspice thread, and eight ran at once.

| Bench | Runs | Minutes |
|---|---|---|
| linearity, 30 samples, 5 of them with restarts | 30 | 128.7 |
| fullscale, 9 points and 30 mismatch samples | 39 | 26.9 |
| function | 3 | 19.2 |
| wakeup | 3 | 10.4 |
| bandgap, with vref_sigma | 36 | 10.0 |
| model, at -40, 27 and 125 C | 3 | 8.3 |
| supply | 3 | 5.7 |
| startup, loop_bandgap, loop_reference, switch_driver | 12 | 4.8 |
| level_shifter | 6 | 0.5 |
| flow, logic | 2 | 0.9 |
| six faults (vref_sigma of 30 samples, startup, supply, two model faults, logic), each from its fault folder's first to last file | | about 22.6 |
| total | | about 238 |

The whole run took 35 minutes against the aim of 30, and 240 CPU-minutes
(user and system time of `.ci/run`), against the aim of 150 and over the 180
that keep CI within its limit on a 2-core machine. The same benches ran
20 to 30% slower than in the CI run of 24873c3 (function 19.2 against 15.6,
fullscale 26.9 against 22.3); the rest of the rise is the model bench's two
end temperatures with its two faults (about 15) and the walk's restarts
(about 10), while the level-shifter bench fell from 5.9 to 0.5 minutes with a
step cap. The walk alone is over half of the total, and no step control
tried brings it near its budget (doc/notes/linearity-step-control.md), so the
overrun stands in `signoff/pending` (row linearity_cpu).

## Layout of the repository

| Path | Content |
|---|---|
| analog/ | one SPICE subcircuit a block; `dac_array.spice` is generated by `scripts/gen_dac_array.py` |
| rtl/sequencer.sv | the wake-up sequencer |
| model/ | the real-number SystemVerilog model of the macro and its parameter files |
| tb/ | the Icarus benches of the sequencer inside the model (logic bench and reset test) |
| flow/ | the sequencer's run through the stock OpenROAD flow at the slow and fast Liberty corners |
| benches/ | ngspice decks, one a bench; `whole_circuit.inc` is the harness of the whole-circuit benches, and `bandgap_powerup.inc` the power-up that the bandgap and model benches share |
| measure/ | Python that turns bench records into figures (box TC, INL and DNL, settling, currents, full scale) |
| scripts/ | the array generator, the sequencer's mapping to kit cells for the supply bench, the layout script of the bandgap core, the own-rule runner, the linearity check, the model sweeps and the plots |
| rules/ | the own KLayout rule deck |
| tests/ | pytest tests of the measurement code and the own rules; `tests/faults/` holds the planted faults |
| signoff/ | the configurations, the locked limits and the list of open items |
| crossings/ | the configuration of the crossing runs, which CI does not run |
| doc/ | the design review, the crossings, the layout picture and one note for each design failure met |
