# Model bench at three temperatures

The model bench fits the real-number model at 27 C and compares it with the
transistors at -40, 27 and 125 C. The fit is unchanged. The VREF cubic comes
from the bandgap sweep, and the gain FS/VREF from the analog top's run at
27 C. The same deck then powers the top up again at -40 C and at 125 C and
holds code 255 for 17 us, and the model gives its own VOUT at those
temperatures from the sweep bench (tb/patina_ref_sweep_tb.sv) on the same
parameter file. The fit never sees the two end runs, so they test the
model's temperature terms and any drift of the gain that the 27 C fit leaves
out.

The figure that model_fullscale judges, fs_delta_mv, is the largest of the
three magnitudes |model - transistors|. Before this change the bench compared
the model with the very 27 C run that set its gain, so the figure was only
the VREF difference between the bandgap sweep and the top, and it could not
fail.

## Results

`signoff sim signoff/patina.toml model --corner C -j 1 --out
build/h_model/new_C`, model against transistors, with the bandgap simulated
from its extraction and the other blocks from their schematics:

| Corner | fs_m40_v | fs_v (27 C) | fs_125_v | fs_delta_m40_mv | fs_delta_27_mv | fs_delta_125_mv | fs_delta_mv |
|---|---|---|---|---|---|---|---|
| tt | 0.997556 | 0.999181 | 0.998431 | 0.47 | 0.58 | 0.71 | 0.71 |
| ss_cold | 1.001558 | 1.004390 | 1.005454 | 0.54 | 0.67 | 0.82 | 0.82 |
| ff_hot | 0.995089 | 0.995962 | 0.994071 | 0.39 | 0.50 | 0.64 | 0.64 |

The transistors' FS/VREF moves by at most 0.003% between 27 C and an end at
tt, so each difference is mostly VREF. The model's VREF lies 0.30 to 0.71 mV
above VREF in the top, rising from -40 to 125 C at every corner, and the
model's own draw of the unit errors adds about 0.1 mV at code 255 (note
model-bench.md). The 27 C figures equal those of the first cut, and its
27 C record at tt is the same byte for byte (build/h_model/base_tt). A rerun
at tt with the code as it stands gave the same figures
(build/h_model/final_tt).

## Planted fault

tests/faults/load_narrow_segments.patch draws RL's three segments at w 1 um
and l 4.815 um, which equals the wide RSET segment at 27 C in the typical
corner. The kit's rppd model gives the end resistance a temperature
coefficient of -950 ppm/K against 170 ppm/K for the body, and the narrow
segment has four times RSET's share of it, so RL/RSET falls by about
45 ppm/K. The [[fault]] load_narrow_segments expects spec:model_fullscale to
fail. `signoff sim signoff/patina.toml model --corner C -j 1 --out
/tmp/h_model/fault_C`, run in a patched copy of the tree
(/tmp/h_model/copy_fault):

| Corner | fs_v (27 C) | fs_delta_m40_mv | fs_delta_27_mv | fs_delta_125_mv | fs_delta_mv | model_fullscale |
|---|---|---|---|---|---|---|
| tt | 0.999128 | 2.49 | 0.58 | 5.18 | 5.18 | missed |
| ss_cold | 1.000660 | 2.17 | 0.67 | 4.91 | 4.91 | missed |
| ff_hot | 1.000350 | 2.88 | 0.50 | 5.57 | 5.57 | missed |

model_transistor_fullscale is met at every corner under the fault, so only
the comparison at the ends catches it. The other model fault,
reference_master_short, moves the gain at every temperature alike. At tt it
still fails model_transistor_fullscale (1.0657 V) and leaves model_fullscale
at 0.76 mV (/tmp/h_model/master_tt).

## Cascode bias from the PTAT tap

A cascode bias VBC fed from the bandgap's PTAT tap IB_CAS, as the first cut
had it (review item V14), was tried as the planted fault first. It is not
caught, because it hardly moves the full scale. The master is a copy of an
array group (unit sources, cascode and switch pair) on the same VBC, and the
long unit sources (l 7 um) hold the mirror ratio while the cascode voltages
move. Two variants were run on the netlist of a model bench run, patched by
hand, with the bench's own deck and measurement code (/tmp/h_model/try_ptat
and try_first at tt, /tmp/h_model/ptat_C and first_C at the other corners):

| Variant | Corner | FS/VREF at 125 C against 27 C | fs_delta_mv, worst of three |
|---|---|---|---|
| replica mirror's gate on IB_CAS, 5 uA into the stack | tt | +0.098% | 0.71 |
| the same | ss_cold | +0.074% | 0.67 |
| the same | ff_hot | +0.104% | 0.83 |
| first cut: one diode (w 3 um, l 10 um) on 5 uA from IB_CAS | tt | +0.016% | 0.58 |
| the same | ss_cold | +0.005% | 0.74 |
| the same | ff_hot | +0.032% | 0.50 |

The worst figure of each variant is computed from its three transistor runs
and the model of the clean corner, scaled by the variant's own 27 C gain,
which is what the bench would print. For the replica-mirror variant at tt
and ff_hot the whole bench was also run on a patched copy of the tree
(`signoff sim signoff/patina.toml model --corner C --out /tmp/h_model/vbc_C`)
and printed the same 0.71 and 0.83 mV. The saturation margins of these
variants were not read.

## Cost

The bench takes 111 to 133 CPU seconds a corner (time of the `signoff sim`
runs above), against 53 s at tt before, because of the two added power-ups of
the top (about 30 s each). The three corners take about 6 CPU-minutes, and
each of the two model faults as much again, so CI grows by about 13
CPU-minutes. By this estimate the sign-off run of the README's CPU table
grows from 168.5 to about 181 CPU-minutes, above the 180 that CI allows. A
shorter hold at the ends saves nothing worth having, since a run at -40 C
to 15 us took as long as one to 17 us (35.6 and 30.5 s on a shared machine,
/tmp/h_model/prof).

## Shared power-up of the bandgap benches

benches/bandgap.sp and benches/model_bandgap.sp include
benches/bandgap_powerup.inc, which holds the supply ramp, the bandgap with its
loads, the nodesets and the power-up at 27 C that sets them. Each deck keeps
only its sweeps. The include names the inner nodes by the drawn core's
labels in its extraction (xcore_vbc), as the model bench's decks must, so
neither deck runs on the schematic core. The bandgap bench writes the same
records as the former deck, byte for byte, at tt, ss_cold and ff_hot (3.0 and
3.6 V, `signoff sim signoff/patina.toml bandgap --corner C --samples 0`), in
two mismatch samples at tt (`--samples 2`) and in signoff/bandgap.toml at tt.
The runs are in build/h_model/bg_inc_C, bg_inc_mm and bgcell_inc_tt, and the
former deck's in build/h_model/bg_base_tt, /tmp/h_model/bg_base_ss_cold,
bg_base_ff_hot, bg_base_mm and bgcell_base_tt. tc_ppm reads 11.414
and 11.42 at tt, 25.442 and 25.457 at ss_cold, and 10.333 and 10.322 at
ff_hot in both. The model bench's sweep records at tt are also unchanged
(build/h_model/base_tt and build/h_model/new_tt). Under the planted fault
bandgap_single_q1, which rebuilds the drawn core, the bandgap bench still
finds the labelled nodes, and vref_sigma read 22.0 mV over 30 samples and
failed as it must (`signoff run signoff/patina.toml --only faults` in a copy
of the tree, /tmp/h_model/faultrun/faults/bandgap_single_q1, stopped after
that fault and bandgap_startup_open because its clean pass reruns every row).

## Unit sigma

The unit sigma is still the typical corner's (0.36%) at every corner. A
command bench draws mismatch only in the sample runs of a row with samples,
and the corner runs, which write the parameter files that the model uses,
carry none.
