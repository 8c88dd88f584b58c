# CI time of the benches

CI runs `signoff run signoff/patina.toml` on 8 cores, with one ngspice thread
a run. The aim is 30 minutes of wall time, which at the landed packing of
about 75% allows about 180 CPU-minutes. The first landing took 56 minutes and
341 CPU-minutes. The times below are the user time of one `signoff sim` run
each on this machine (schematic), taken while other work shared the cores.

## Whole-circuit benches

The function, wakeup and supply rows name three benches, and benches share no
results, so each of the three runs once a corner. They share the harness in
benches/whole_circuit.inc.

| Bench | What it runs | Simulated | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| wakeup | ramp, PD release at 7 us, code 255, run to 3.4 us after READY | 27 us | 6.7 | 6.5 | 8.0 |
| function | the same, then 15 codes of 0.25 us from 24 us | 27.75 us | 11.9 | 11.3 | 13.8 |
| supply | analog top with EN from the bench, three power-down entries | 73.5 us | 2.0 | 2.2 | 2.4 |
| all three | | | 20.6 | 20.0 | 24.2 |

The first landing ran function for 32.5 us, wakeup for 37.5 us and supply for
87 us, each with the sequencer, at about 15 s a simulated microsecond: about
40 CPU-minutes a corner and 117 for the three corners, against 65 now.

Each run is `signoff sim signoff/patina.toml BENCH --corner CORNER -j 1 --out
build/h_benches/BENCH_CORNER`, and gave these figures:

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| function.err_lsb | 0.0071 | 0.0068 | 0.0130 | at most 1 LSB |
| wakeup.wake_us | 16.41 | 16.42 | 16.40 | at most 25 us |
| wakeup.ready_us | 16.60 | 16.60 | 16.60 | |
| supply.pd_ua | 0.024 | 0.022 | 0.117 | at most 0.5 uA at ff_hot |
| supply.active_ma | 0.358 | 0.311 | 0.421 | at most 0.65 mA at tt |
| supply.digital_pd_ua | 0.0010 | 0.0004 | 0.160 | reported |

The function error rose from 0.0005 to 0.0017 LSB (0.5 us holds) to 0.007 to
0.013 LSB, with 0.25 us holds and the harness's wider current tolerance.

Where the time goes in a sequencer run at tt (build/h_benches/wakeup_tt):

| Phase | Time points |
|---|---|
| supply ramp, 0 to 1.5 us | 390 |
| PD high, no clock, 1.5 to 6.1 us | 100 |
| each microsecond with the 4 MHz clock | 357 |
| PD release, EN | about 500 each |

Each clock edge costs about 44 time points, because the truncation error test
follows the kit buffer's output edge down to steps of 1 to 4 ps. The clock
now starts 0.9 us before the PD release, in the phase of the earlier runs,
since the sequencer is held in reset while PD is high. In the function bench
each code step of the walk costs about 400 points more (about 18 s).

These changes cut the cost:

| Change | Saving |
|---|---|
| supply bench without the sequencer, EN from the bench | 87 us of clocked run become 73.5 us mostly idle, about 20 minutes a corner |
| no clock before 6.1 us | about 2,100 time points a run |
| wake-up run ends 3.4 us after READY, final value checked over 2 us | 10.5 us of clocked run |
| function walk from 24 us with 0.25 us holds | 5 us of clocked run |
| VDDD before VDDA, 1.5 us in all | about 800 time points of ramp |

The print step (5 ns) does not set the time points, which ngspice keeps
wherever it stops, and every bench saves only the signals that its
post-script reads. A relaxed truncation error test (backward Euler,
`trtol=1e6`) from 3 us was tried on the wakeup bench and had not finished
after 5.5 CPU-minutes, no faster than the default settings, so it was
dropped. A function run with only its walk relaxed, from 23.9 us, ended
without output and was not repeated.

## Linearity

One sample of the walk from the ramp takes 4.7 CPU-minutes at tt (sample 1 of
the default seed, build/h_benches/exp_nr), against 3.4 to 4 minutes for the
previous bench and the 3-minute aim. The walk costs about 18 time points a
hold at 46 ms each. The Gray walk, which every mismatch sample stopped, took
62 CPU-minutes for the 30 stopped samples of the default seed
(linearity-walk-ramp.md).

## Projected CI total

The other benches are taken from the run folders of this landing's other
work (file times of their `signoff sim` runs, not measured here).

| Part | Runs | CPU-minutes |
|---|---|---|
| linearity | 30 samples at 4.7 | 141 |
| wakeup, function, supply | 3 corners | 65 |
| fullscale | 9 points | 6 |
| fullscale, 30-sample stretch row at tt | 30 | about 35 |
| bandgap, with vref_sigma of 30 samples | 34 | 8 |
| startup, loop_bandgap, loop_reference | 3 corners each | 5 |
| level_shifter, switch_driver | 3 corners each | about 2 (not measured) |
| two faults | bandgap and startup reruns | 3 |
| total | | about 265 |

That is over the 180 CPU-minute aim, and CI on a clean clone was not rerun.
The linearity walk and the function bench's walk are the two parts left to
cut. Two ways are open. The walk could move to relaxed integration once
READY is high, as the linearity bench does, which saves about 4 minutes a
function run if it stays robust at every corner. The linearity walk needs
fewer time points a hold, which its pulse edges set (each edge forces a
restart of the step from 0.1 ns).

## Clean-clone run

The CI run on a clean clone of the code of this landing took 48 minutes on
8 cores and ended SIGNOFF PASS for the drawn core and SIGNOFF OPEN for the
models configuration. Its run folders give these times, summed over the runs
of each bench while eight ran at once, so they read about 1.5 times a run on
a quiet machine:

| Bench | Runs | Minutes |
|---|---|---|
| linearity | 30 (14 stopped early) | 206 |
| fullscale | 9 points and 30 mismatch samples | 51 |
| function | 3 | 38 |
| wakeup | 3 | 21 |
| bandgap | 36 | 11 |
| level_shifter | 6 | 6 |
| supply | 3 | 6 |
| loop_reference, startup, loop_bandgap, switch_driver | 12 | 7 |
| three faults (startup at 3 corners, vref_sigma of 30 samples, supply at ff_hot) | | about 10 |

The faults were counted above as two at 3 CPU-minutes. Three are planted in
the models configuration, and each also rebuilds and extracts the layout.


## Clean-clone run of 84c3dc6

The next CI run on a clean clone, with the flow, logic and model benches and
five faults, took 55 minutes on 8 cores and about 395 run-minutes with eight
runs at once (README, CPU table). The linearity walk took 222 of them: the
code pins from behavioural sources let 24 of 30 samples walk through, against
16, so more samples run to their end, and a sample costs about the same as
before, about 27 time points a hold. The model bench adds about 5 minutes and
its fault about 7, and the flow and logic benches about one. Nothing that was
tried cut the walk's time points a hold: staggering the bits 1.5 ns apart in
place of 3 ns gave 6863 time points against 6855 on the nominal die, and a
200 ns hold 6622 with a slower settling at the carry into 128 (scratch runs
of the linearity bench at tt, nominal die).

## Group-steer array

With each binary group of the array on one cascode and switch pair
(array-group-steering.md), the clock stopped after READY, and the
synthesised sequencer's cells in the supply bench, the CI run on a clean
clone of 9d1536e took 25 minutes and about 164 run-minutes, and that of
24873c3, with the full-scale runs back on their cornered ramp and the model
bench's code step, 27 minutes and about 181 run-minutes (README, CPU table).
The linearity walk is still half of it, at about 3 run-minutes a sample.

## Clean-clone run of 55561c6

The CI run on a clean clone of 55561c6 took 35 minutes and 240 CPU-minutes
(user and system time of `.ci/run`; README, CPU table). Every bench ran 20 to
30% slower than in the run of 24873c3, the model bench's comparison at -40
and 125 C with its second fault added about 15 minutes, and the linearity
walk's restarts about 10. The level-shifter bench had no step cap, so ngspice
capped its step at the 50 ps print step: about 120,000 time points and 72 s
a run for one shifter. With a 1 ns cap a run takes 3.8 s and gives the same
figures (delay 3.3665 against 3.3664 ns, VDDD-loss time 0.1171 against
0.1188 us at tt, `signoff sim signoff/patina.toml level_shifter --corner tt`,
build/c_ls). The linearity walk, 128.7 of the 240, stays the lever
(linearity-step-control.md).

