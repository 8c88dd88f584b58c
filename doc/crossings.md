# Crossings

The main corners pair slow silicon with the cold end and the low analog supply,
and fast silicon with the hot end and the high supply. The crossings below
take the other pairings that the specification's ranges allow. Each block's
shortest benches were run once at each of them with `make crossings`, which
runs `signoff sim crossings/crossings.toml` on the benches bandgap, startup,
loop_bandgap, loop_reference, fullscale, level_shifter and switch_driver
(build/crossings/spec/table.md), on commit 9d1536e with each binary group of
the array on one cascode and switch pair. A full-scale run stopped there in
its supply ramp at ss_mos_bcs and -40 C, so the full-scale runs went back to
their cornered ramp, and the full-scale and margin rows below come from
`signoff sim crossings/crossings.toml fullscale` on that ramp
(build/crossings_fs/spec/table.md). The configuration lives outside signoff/,
so CI does not run it. It includes signoff/patina.toml, so the bandgap,
start-up and full-scale figures come from the extracted core, and the loop
benches from the schematic pieces, as in CI.

| Crossing | MOS | VDDA | VDDD | Temperature | Resistors, capacitors, npn |
|---|---|---|---|---|---|
| ss_cold_3v6 | ss | 3.6 V | 1.08 V | -40 C | wcs |
| ff_hot_3v0 | ff | 3.0 V | 1.32 V | 125 C | bcs |
| ss_hot | ss | 3.0 V | 1.08 V | 125 C | wcs |
| ff_cold | ff | 3.6 V | 1.32 V | -40 C | bcs |
| ss_mos_bcs | ss | 3.0 V | 1.08 V | -40 C | bcs |
| ff_mos_wcs | ff | 3.6 V | 1.32 V | 125 C | wcs |

The bandgap bench sweeps -40 to 125 C at both VDDA ends whatever the
crossing's temperature, and the full scale and its margins are taken at -40,
27 and 125 C, so a range is given where a crossing has several points. The
level-shifter bench also removes VDDD while VDDA stays up, which is the case
of VDDD lost while active.

## Results

| Row | Limit | ss_cold_3v6 | ff_hot_3v0 | ss_hot | ff_cold | ss_mos_bcs | ff_mos_wcs |
|---|---|---|---|---|---|---|---|
| vref_tc (ppm/C) | at most 60 | 25.44 to 25.46 | 10.32 to 10.33 | 25.44 to 25.46 | 10.32 to 10.33 | 10.29 to 10.30 | 25.41 to 25.42 |
| vref_startup (us) | at most 25 | 5.70 | 1.84 | 2.36 | 1.56 | 1.84 | 2.10 |
| vref_startup_overshoot (%) | at most 2 | 0.23 | 1.02 | 0 | 1.04 | 0.24 | 0 |
| vref_startup_releases | exactly 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| bandgap_loop_pm (deg) | at least 45 | 68.5 | 59.2 | 67.5 | 60.4 | 63.7 | 63.9 |
| reference_loop_pm (deg) | at least 45 | 93.3 | 83.4 | 90.6 | 86.1 | 84.2 | 93.0 |
| fullscale (V) | 0.96 to 1.04 | 1.002 to 1.005 | 0.994 to 0.996 | 1.002 to 1.005 | 0.994 to 0.996 | 0.994 to 0.996 | 1.002 to 1.006 |
| margin_master_source (mV) | above 0 | 100 to 127 | 110 to 141 | 97 to 125 | 113 to 144 | 108 to 141 | 102 to 128 |
| margin_master_cascode, group cascode (mV) | above 0 | 378 to 640 | 268 to 526 | 376 to 638 | 269 to 526 | 368 to 630 | 274 to 532 |
| margin_unit_source (mV) | above 0 | 101 to 129 | 111 to 142 | 97 to 126 | 114 to 146 | 109 to 142 | 103 to 130 |
| margin_unit_cascode, bit 7 group cascode (mV) | above 0 | 1430 to 1536 | 1043 to 1161 | 974 to 1076 | 1510 to 1630 | 905 to 1023 | 1577 to 1682 |
| level_shifter_flips | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| level_shifter_vddd_loss | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| switch_source (V) | at most 2.1 | 1.71 | 1.36 | 1.47 | 1.58 | 1.56 | 1.50 |

Every row holds at every crossing. The slowest start-up, 5.7 us, comes at
ss, -40 C and 3.6 V, against 3.2 us at the ss_cold corner. The tightest loop
margin, 59.2 degrees, comes at ff, 125 C and 3.0 V.

## Whole circuit at the two main crossings

The whole-circuit benches wakeup, function and supply ran once each at
ss_cold_3v6 and ff_hot_3v0, the two crossings that pair the digital supply's
end with the other end of the analog one. They did not run at ss_hot,
ff_cold, ss_mos_bcs or ff_mos_wcs. `make crossings-whole` runs them with

    signoff sim crossings/crossings.toml wakeup function supply --corner ss_cold_3v6,ff_hot_3v0 --samples 0 -j 2 --out build/crossings_whole

The six runs took 17.6 CPU-minutes and 8.9 minutes on two cores, on commit
f81c6fb with the reference-loop bench's new step (build/crossings_whole/spec/table.md). As in CI, the bandgap is its
extracted core and every other block its schematic. The function and
wake-up benches co-simulate the sequencer's RTL, and the supply bench holds
the sequencer's kit cells from build/sequencer_cells.spice. That netlist
was written before scripts/synth_sequencer.py read yosys's JSON netlist, and
the present one holds the same 40 cells on the same nets. Each run passed
the start checks of the whole-circuit harness before its release.

| Figure | Row and limit | ss_cold_3v6 | ff_hot_3v0 |
|---|---|---|---|
| err_lsb | function_typical and function_corners, at most 1 LSB | 0.0125 | 0.0129 |
| VOUT at code 255 in the function bench (V) | the harness's 0.96 to 1.04 V | 1.0018 | 0.9943 |
| ready_us | | 16.602 | 16.602 |
| wake_us | wakeup, at most 25 us | 16.415 | 16.406 |
| pd_ua, the worst of three entries | pd_current, at most 0.5 uA | 0.0113 | 0.0830 |
| active_ma at code 128 | active_current, at most 0.65 mA | 0.312 | 0.420 |
| digital_pd_ua | digital_leakage, reported | 0.0007 | 1.436 |

Every row holds at both crossings. Wake-up and READY are those of the main
corners within 0.01 us, and the digital current is the same, since VDDD and
the temperature are. The power-down current at ff_hot_3v0 is 0.083 uA
against 0.103 uA at ff_hot (3.6 V), so the high analog supply stays the
worst case for pd_current. The function error stays near 0.013 LSB. READY
rises 0.19 us after VOUT has settled at both crossings.

## Not run at the crossings

The linearity walk was not run at the crossings, because it costs several
CPU-minutes a sample and does not yet finish in every mismatch sample. The
VDDA dip bench below ran at the three main corners only.

## VDDA dip while active

The vdda_dip bench shows the power-up rule of the pin table at work, which
asks for PD again, and a new wake-up, whenever a supply leaves its range. It
runs the whole circuit with the co-simulated sequencer on the harness of the
wake-up bench. The supplies ramp from 0 V with PD high, PD is released at
7 us, and the code is 255. At 24.5 us, 0.9 us after READY, VDDA falls in 1 us
to 2.0 V, stays there for 3 us and returns to its level in 1 us, while VDDD
stays up. The bench acts as a system that follows the rule. It asserts PD
where VDDA falls through 3.0 V and releases it 2 us after VDDA is back at its
level. The run ends 20 us after that release, 51.5 us in all.

At 2.0 V the macro's latches still hold their state (PD_HV follows VDDA, and
the start-up latch re-arms and stays armed), so PD alone must clear them and
bring the macro back. A deeper dip comes closer to the supply ramp from 0 V
with PD high, from which every whole-circuit bench already starts.

You run it at one corner, after `make rtl layout`, with

    signoff sim crossings/crossings.toml vdda_dip --corner tt --samples 0 -j 1 --out build/h_dip/tt

The bench probes the start-up latch by the drawn core's node name, so it runs
on the extracted core only, which the configuration always simulates (see the
note on the start-up latch probe). The post-script prints no figure unless
the bench's own PD follows the rule (asserted at most 50 ns after VDDA leaves
its range, released only after VDDA is back in it), the first release meets
the start conditions of the whole-circuit benches, and READY is high when
VDDA starts to fall.

| Figure | Meaning | Row and limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| dip_ready_low | 1 if READY falls within 50 ns of PD, stays low through the dip and the new count, and stays high once it rises after the release | vdda_dip_ready, 1 | 1 | 1 | 1 |
| dip_ready_fall_ns | READY's fall after PD | | 2.12 | 2.15 | 2.11 |
| dip_ready_us | READY after the second release | | 16.60 | 16.60 | 16.60 |
| dip_wake_us | VOUT within 0.5 LSB of final, after the second release | vdda_dip_wakeup, at most 25 us | 16.41 | 16.42 | 16.41 |
| dip_ready_margin_us | dip_ready_us less dip_wake_us | vdda_dip_ready_settled, at least 0 | 0.19 | 0.19 | 0.20 |
| dip_rearmed | 1 if the start-up latch is armed 0.1 us before the second release | vdda_dip_rearmed, 1 | 1 | 1 | 1 |
| dip_releases | start-up latch releases after the second release | vdda_dip_releases, exactly 1 | 1 | 1 | 1 |
| dip_vref_shift_mv | VREF at the end less VREF before the dip | vdda_dip_vref, within 2 mV | 0.03 | 0.13 | 0.03 |
| dip_vout_shift_lsb | VOUT at the end less VOUT before the dip | vdda_dip_vout, within 0.5 LSB | 0.007 | 0.033 | 0.007 |
| dip_droop_lsb | largest departure of VOUT while VDDA falls inside its range with READY high | vdda_dip_droop, reported | -7.80 | -0.06 | -17.10 |
| dip_droop_vref_mv | the same for VREF | | -103.4 | -0.03 | -148.2 |
| dip_pd_vref_mv | VREF 0.1 us before the second release | | -0.01 | -0.01 | -0.02 |
| dip_pd_idda_ua | I(VDDA) 0.1 us before the second release | | 0.038 | 0.023 | 0.140 |
| dip_pd_lag_ns | PD after VDDA leaves its range (bench) | | 0.69 | 0.82 | 0.62 |
| dip_rewake_us | second release after VDDA is back above 3.0 V (bench) | | 2.23 | 2.00 | 2.38 |
| ready_us, wake_us | first wake-up, as in the wake-up bench | | 16.60, 16.41 | 16.60, 16.42 | 16.60, 16.41 |

The figures come from `make vdda-dip VDDA_DIP_CORNERS=tt,ss_cold,ff_hot`,
one `signoff sim` run at each corner on commit 9d1536e with each binary
group of the array on one cascode and switch pair (build/vdda_dip). Every row holds at
the three corners, so READY falls with
PD, stays low through the dip and the new count, and rises only after VOUT
is back within 0.5 LSB, and the start-up latch releases once more.

Note that READY stays high while VDDA falls inside its range. At tt VDDA
falls from 3.3 V at 1.3 V/us, and in the 0.23 us before it leaves its range
VREF droops by 103 mV and VOUT by 7.8 LSB. At ff_hot it falls from 3.6 V at
1.6 V/us, and VOUT droops by 17.1 LSB in 0.375 us. At ss_cold VDDA sits
at 3.0 V and leaves its range at once. The rule is still met, since PD
clears READY 2.1 ns after VDDA leaves its range, but the output is not valid
during the in-range part of the slope. The cause is in the bandgap amplifier (see the
note on VREF while VDDA slews inside its range).
