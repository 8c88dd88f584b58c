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

The full-scale figure mixes two changes. The array's own share shows in the
benches that kept their stimulus, from the run folders of two CI runs on a
clean clone, each with eight runs at once:

| Bench | CI of 84c3dc6, per-unit array | CI of 9d1536e, group steer |
|---|---|---|
| linearity, a sample | 7.4 run-minutes | 2.9 run-minutes |
| function, a corner | 13.7 run-minutes | 4.7 run-minutes |
| wakeup, a corner | 7.7 run-minutes | 2.4 run-minutes |
| whole CI run | 55 minutes, about 395 run-minutes | 25 minutes, about 164 run-minutes |

The function and wakeup benches also stop the clock after READY, which
saves about 14% of a wakeup run on its own (322 against 374 CPU-seconds at
tt, build/x_wake and build/x_wake2).

The full-scale bench was first moved to the whole-circuit harness's supply
ramp (VDDD first, then VDDA in 0.5 us), which walks its ramp in about 350
time points against 940 for its own ramp with a corner every 10 ns. It ran
through the nine CI points and 30 samples, but at the crossing of ss MOS with
bcs passives at -40 C it stopped in the npn array at 1.09 us (build/crossings),
which is the case the cornered ramp was made for (fullscale-ramp-timestep.md).
The full-scale runs therefore take the cornered ramp again, now as an option
of the harness (cornered_ramp), and a run at tt and 27 C costs 31.7 CPU-seconds
(build/x_fs4). Runs: `signoff sim signoff/patina.toml fullscale --corner tt
--at temp=27`, build/x_fs, build/x_fs3 and build/x_fs4.

The mismatch draws of the devices change with the netlist, so the linearity
samples of the default seed are new dies. In the CI run of 9d1536e, 25 of
them give a value, worst INL 0.104 LSB and DNL 0.192 LSB (sample 24), and
five (5, 6, 8, 10 and 20) stop with a time step too small at a code edge,
against six of thirty before. The nominal die, which walked through before,
now stops at 46.02 us (build/x_lin0), so the stops still follow the
numerics of each die and not its circuit (linearity-walk-ramp.md).
