# Array run time and the group cascode

Every transistor bench but the loops simulates the whole analog top, and the
PSP103 evaluations of its devices set the run time: about 85% of a linearity
run is matrix load, at 7.3 ms a Newton iteration. 1,020 of the top's 1,250
MOS devices were the array's, since each of the 255 units had its own source,
cascode and switch pair. A linearity sample took 4.7 CPU-minutes and the CI
run about 395 run-minutes against 180.

The unit sources of a binary group now share one drain node, one cascode and
one switch pair (analog/dac_steer.spice), each drawn as one finger a unit of
the old sizes, and the master shares one of 16 units. Every unit source stays
its own instance with its own mismatch draw. A finger of the shared cascode
carries exactly one unit current at the old current density, so the unit's
Vds, the mirror ratio and the VBC replica are unchanged, and the switch
driver bench already held 128 unit switches on one common source node. The
array has 279 devices in place of 1,020.

| Run at tt | Per-unit cascodes and switches | Group cascode and switches |
|---|---|---|
| fullscale, 27 C, fs_v | 0.999182 V | 0.999183 V |
| margins, master and unit source | 116.46, 117.42 mV | 116.33, 117.29 mV |
| margins, master and unit cascode | 486.67, 1301.8 mV | 486.80, 1302.0 mV |
| fullscale run, CPU | 70.5 s (own ramp) | 24.9 s (harness ramp) |

The full-scale bench also moved to the whole-circuit harness's supply ramp
(VDDD first, then VDDA in 0.5 us), which walks its ramp in about 350 time
points against 940 for its own ramp with a corner every 10 ns. With the
per-unit array that ramp ran through at the six tt and ss_cold points
(build/x_fs2). Runs: `signoff sim signoff/patina.toml fullscale --corner tt
--at temp=27`, build/x_fs and build/x_fs3.

The mismatch draws of the devices change with the netlist, so the linearity
samples of the default seed are new dies. Six of them at tt (`signoff sim
... linearity --samples 6 -j 6`, build/x_lin6) gave INL 0.087, 0.072, 0.094,
0.032 and 0.071 LSB, and sample 5 stopped at 68.02 us with a time step too
small, as six of thirty did before.
