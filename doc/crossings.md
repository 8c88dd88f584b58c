# Crossings

The main corners pair slow silicon with the cold end and the low analog supply,
and fast silicon with the hot end and the high supply. The crossings below
take the other pairings that the specification's ranges allow. Each block's
shortest benches were run once at each of them with `make crossings`, which
runs `signoff sim crossings/crossings.toml` on the benches bandgap, startup,
loop_bandgap, loop_reference, fullscale, level_shifter and switch_driver
(build/crossings/spec/table.md). The configuration lives outside signoff/,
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
| vref_startup (us) | at most 25 | 5.71 | 1.84 | 2.36 | 1.56 | 1.84 | 2.10 |
| vref_startup_overshoot (%) | at most 2 | 0.23 | 1.03 | 0 | 1.04 | 0.24 | 0 |
| vref_startup_releases | exactly 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| bandgap_loop_pm (deg) | at least 45 | 68.5 | 59.2 | 67.5 | 60.4 | 63.7 | 63.9 |
| reference_loop_pm (deg) | at least 45 | 93.3 | 83.4 | 90.6 | 86.1 | 84.2 | 93.0 |
| fullscale (V) | 0.96 to 1.04 | 1.002 to 1.005 | 0.994 to 0.996 | 1.002 to 1.005 | 0.994 to 0.996 | 0.994 to 0.996 | 1.002 to 1.006 |
| margin_master_source (mV) | above 0 | 100 to 128 | 110 to 141 | 97 to 125 | 113 to 144 | 108 to 141 | 102 to 128 |
| margin_master_cascode (mV) | above 0 | 378 to 640 | 268 to 526 | 376 to 638 | 269 to 526 | 368 to 630 | 274 to 532 |
| margin_unit_source (mV) | above 0 | 101 to 129 | 111 to 142 | 98 to 126 | 114 to 146 | 109 to 142 | 103 to 130 |
| margin_unit_cascode (mV) | above 0 | 1430 to 1536 | 1043 to 1161 | 973 to 1076 | 1510 to 1629 | 905 to 1023 | 1577 to 1682 |
| level_shifter_flips | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| level_shifter_vddd_loss | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| switch_source (V) | at most 2.1 | 1.71 | 1.36 | 1.47 | 1.58 | 1.56 | 1.50 |

Every row holds at every crossing. The slowest start-up, 5.7 us, comes at
ss, -40 C and 3.6 V, against 3.2 us at the ss_cold corner. The tightest loop
margin, 59.2 degrees, comes at ff, 125 C and 3.0 V.

## Not run at the crossings

The whole-circuit benches (wakeup, function, supply) and the linearity walk
were not run at the crossings, because each costs several CPU-minutes a run
and the linearity walk does not yet finish in every mismatch sample. A bench
that drops VDDA while the macro is active, to show that the power-up rule
holds READY low, is not built yet (signoff/pending row vdda_dip_ready).
