# Linearity walk from a supply ramp

The linearity bench (benches/linearity.sp) runs the analog top with its pin
buffers and loads through all 256 codes in one transient a mismatch sample.
VDDD ramps from 0 V in 0.5 us and VDDA in the 0.5 us after it, with PD high.
PD is released at 3 us and EN rises at 4 us, so no operating point of the
powered macro is needed. From 8 us the code walks up in binary order, each
code held for 250 ns, and every edge comes 10 ns after its step boundary. A
walk in Gray order, one bit a step, was built first and stops in every
mismatch sample (see below), so the bench walks in binary order.

The deck writes VOUT and the eight CODE pins on a 50 ns grid.
measure/linearity.py splits the record into holds by the code read from the
pins, takes the last sample of each hold as its reading, indexes the readings
by code value, and only then fits the endpoint line, so any walk order gives
the same figures (its tests hold a Gray-ordered and a binary walk). It fails
on a code that is missing or held twice, on dead code pins, and on a hold
whose output still moves by more than 0.05 LSB over its last 50 ns.

## Integration

| Phase | Settings | Reason |
|---|---|---|
| whole run | KLU, `rshunt=1e12`, `abstol=1e-10` | the ramp stops in the npn array or the VDDD buffers without them |
| ramp, release, EN (0 to 5 us) | the project's Gear and reltol 1e-4 | the ramp stops under the walk's settings |
| walk (from 5 us) | backward Euler, `trtol=1e6`, reltol 1e-3, 50 ns step cap | the step doubles after each edge, so a hold costs about 18 time points |

The settings change in the control block with `stop`, `option` and `resume`.
With reltol 1e-4 in the walk, the nominal run stopped with a time step too
small at step 168 (code 244). With both supplies on one 2 us ramp, mismatch
samples 2, 3 and 4 of the default seed stopped below 1.3 V of VDDA in the npn
array or at node `en`, and with both on one 0.5 us ramp sample 3 still
stopped at 0.22 us. With VDDD first, samples 1 to 13 ramp through
(build/h_benches/exp_vn, runs o1 to o13), and the ramp costs about 240 time
points in place of about 600.

## Results at tt, Gray walk on the nominal die

| Run | INL (LSB) | DNL (LSB) | CPU a sample |
|---|---|---|---|
| nominal, Gray walk with this ramp and these settings (build/h_benches/lin_gray_nominal) | 0.0112 | 0.0118 | 4.5 min |
| nominal, Gray walk without `abstol`, both supplies on a 2 us ramp (build/h_benches/exp_lin, v2) | 0.0044 | 0.0046 | 4.1 min |
| nominal, binary walk of the previous bench (build/h_benches/lin_binary_nominal) | 0.0007 | 0.0008 | 3.4 min |

The first row is `signoff sim signoff/patina.toml linearity --corner tt
--samples 0` of the Gray deck. The Gray walk without `abstol` and the binary
walk of the previous bench agree within 0.011 LSB at every code (worst at
code 254), and their full scales within 45 uV. The Gray walk reads a little
more INL because the carry into code 192 (128 units switched at once) still
moves 0.029 LSB over the last 50 ns of its hold, the slowest hold of that
walk, and the wider current tolerance adds about 0.007 LSB.

A second check holds the codes around the major carries (0, 62 to 65, 126 to
129, 190 to 193, 255) for 1 us each with the default integration throughout,
on the nominal die (build/h_benches/xcheck, carries_nominal). Its outputs move
by at most 0.0002 LSB over the last 50 ns of a hold. The Gray walk reads
0.012 to 0.032 LSB above it, mostly in proportion to the code, which is a
gain difference of 0.011% that the endpoint line removes. What is left after
the gain is at most 0.014 LSB (code 128).

## Gray walk: mismatch samples stop at a code edge

All 30 mismatch samples of the default seed stop in the walk with a time
step too small, although the nominal die walks through all 256 codes
(`signoff sim signoff/patina.toml linearity --corner tt --samples 30 -j 3`,
build/h_benches/lin_s30_default, 62 CPU-minutes for the 30 stopped samples):

| Stopped at | Step, bit that changes | Samples |
|---|---|---|
| 10.51 us | 10, bit 1 | 10 |
| 14.01 us | 24, bit 3 falling | 14, 16, 25 |
| 19.26 us | 45, bit 0 | 6 |
| 26.01 us | 72, bit 3 rising (code 100 to 108) | 1 to 5, 7 to 9, 11, 12, 15, 18 to 24, 26 to 30 |
| 44.01 us | 144, bit 4 | 13, 17 |

The macro's state just before the edge is normal (sample 1: PD_HV 0 V, VREF
1.0316 V, VOUT on its line). The node that ngspice names changes from run to
run (an npn of the core, `pd_hv`, the PD shifter's `set` and `reset`, `pd`),
and none of them is on the code path. Sample 1 stops at the same edge with
each of these changes, so neither the integration nor the solver sets it:

| Change | Stops at |
|---|---|
| none | 26.01 us |
| no `abstol` | 26.01 us |
| 2 us ramp | 26.01 us |
| walk 12.3 ns later | 26.0223 us, the same edge |
| walk from 33 us | 43.01 us, step 40 (bit 3 rising) |
| 0.3 ns code edges | 26.01 us |
| 5 ns code edges | 16.01 us, step 32 (bit 5 rising) |
| `vntol=1e-4` | 26.01 us |
| no KLU | 26.01 us |
| Gear order 2 in the walk | 10.26 us |
| truncation error test at `trtol=50` | 26.01 us |
| `itl4=100` | 26.01 us |
| no `rshunt`, with or without `abstol`, reltol 1e-3 or 1e-4 in the walk | 26.01 us |

The same ramp and settings with the codes walked in binary order run sample 1
to the end, and so does the previous bench, which starts from an operating
point with DC supplies:

| Sample 1 of the default seed | INL (LSB) | DNL (LSB) | CPU |
|---|---|---|---|
| binary walk from the ramp, this bench (build/h_benches/exp_nr, bin) | 0.0625 | 0.0732 | 4.7 min |
| binary walk from an operating point, previous bench (build/h_benches/xcheck, binary1) | 0.054 | 0.073 | 4.5 min |

The two agree within 0.013 LSB of INL at every code and within 37 uV of full
scale. Why the Gray order stops at its edges is not found yet.

## Open

The binary walk from the ramp still stops in some mismatch samples, each
at a code edge (`signoff sim signoff/patina.toml linearity
--corner tt --samples 6 -j 3`, build/h_benches/lin_s6_binary):

| Sample | Result |
|---|---|
| 1 | INL 0.0625 LSB, DNL 0.0732 LSB |
| 2 | stops at 36.01 us (code 111 to 112) |
| 3 | stops at 40.01 us (code 127 to 128) |
| 4 | stops at 50.76 us (code 170 to 171) |
| 5 | INL 0.0462 LSB, DNL 0.0366 LSB |
| 6 | stops at 65.26 us (code 228 to 229) |

The ramp has removed the stops at the first time point, but the inl and
dnl_stretch rows stay open until every sample gives a value. The 30 samples
of the default seed were run only with the Gray walk, and seeds 11, 23 and
37 were not run. 
The sample 1 run also shows VREF still rising by 0.3 mV from 10 to 26 us
(7 to 23 us after the release, 1.03128 to 1.03159 V). That drift is a gain error of 0.03%
during the walk. It is the slow discharge of the ramp-cancellation node in
the bandgap amplifier (bandgap-ramp-overshoot.md), and a drift that grows as
the walk goes adds about 0.007 LSB to the endpoint INL.

## Staggered edges

Every stop ended with a time step of 6e-20 s, the resolution of a time near
40 us. At a carry the pulse sources of several bits each compute an edge for
the same instant, from their own delay and period, and those edges land a
rounding error apart, as the EN edge did in the supply bench
(supply-timestep-at-enable.md). Bit b's edge now comes 10 + 3b ns after its
step boundary, so no two sources share an instant. With the bench walking on
the extracted core, samples 2 and 3 ran past 36.01 and 40.01 us, where they
had stopped, but sample 4 stopped again at 50.76 us, where only bit 0 moves,
with the trouble in an npn of the extracted core (`signoff sim ... linearity
--samples 6`, build/lin_stagger, stopped after 13 minutes to free the
cores). Two variants on the first four samples did not help either: gmin of
1e-10 stopped sample 4 at 36.51 us, and a 10 ns step cap stopped sample 1 at
31.02 us, both at a single-bit edge and both in an npn of the extracted core
(build/lin_try).

## Attempts

| Attempt | Samples that stop |
|---|---|
| binary walk from an operating point, previous landing | 16 of 30 |
| Gray walk from a supply ramp | 30 of 30 |
| binary walk from a supply ramp | 4 of 6 |
| the same with staggered bit edges | the stops at carries gone, single-bit edges remain (sample 4 of 6 at least) |
| the same on the schematic core | 3 of 4 |

The same first four samples on the schematic core, whose npn devices have
no thermal node (`--schematic`, build/lin_schem), stopped as well: sample 2
at 19.51 us on node pd, sample 3 at 62.02 us and sample 4 at 50.76 us, the
same edge as on the extracted core, both in the core's npn devices. The
stops are therefore not the extraction's self-heating. They come at
single-bit edges, with a time step at the resolution of the time itself,
and the device that ngspice names is never on the code path.

The inl and dnl_stretch rows stay in signoff/pending with samples 1 and 5
(0.062 and 0.046 LSB INL).

## Code pins from behavioural sources, and restarts

The deck now drives the code pins from behavioural sources. Code first + n
is held from the walk start plus n holds, bit b moves on a 1 ns ramp 10 + 3b
ns into its hold as before, and one pulse source a bit places the breakpoints
of its ramps. The first code and the walk start are deck parameters, so a
walk can begin at any code. A first form with every bit on one edge at the
hold boundary stopped at the carries 7 to 8 and 15 to 16 in all four
mismatch samples tried, so the stagger stays. The record is written at every
time point, and the post-script skips a code that lasts under 50 ns (a code
passed on the way while a carry's bits move one after another).

A walk that stops cannot go on: the failed Newton iterations leave the
solution at a point from which no shorter step converges, and ngspice ends the
analysis. With the deck parameter attempts above 1 (`signoff sim ... --at
attempts=8`), the control block then starts again from the power-up, holds
the code that stopped from the start, and walks on from it 10 us later. The
mismatch draw is the same after `reset`, because the seed is set again when
the deck is read; VREF at one instant of the first holds agrees within 0.1 mV
between attempts, or the post-script fails. Two restarts of one sample from
codes 173 and 179 with the walk 1 us later each stopped at the same instant
after the release, and a restart at code 64 with no delay still drifted by
0.01 LSB a microsecond at its first reading, hence the 10 us.

signoff counts a run whose log holds a time-step error as giving no value and
does not run its post-script, so restarts cannot bring a stopped sample into
the inl row. CI runs one attempt. The restarts serve the analysis below, whose
figures come from the post-script run by hand on each sample's folder.

INL and DNL are now taken against VREF (VOUT/VREF at each reading). VREF still
rises by about 0.3 mV over the walk after the start-up, which bows the
endpoint line in volts by 0.008 LSB on the nominal die (0.0103 LSB in volts,
0.0022 LSB against VREF, `signoff sim ... linearity --samples 0`,
build/z_nom in a scratch clone) and steps it at any restart. The volts figures
are still printed. The settling check now extrapolates the error left at each
reading from its last two 50 ns changes (0.0028 LSB at most on the nominal
die, at code 128).

## All 30 samples with restarts

`signoff sim signoff/patina.toml linearity --corner tt --samples 30 --at
attempts=8 -j 6` on the default seed, the seed CI uses (build/restart30 in a
scratch clone of this deck, about 45 minutes on 6 cores). 24 samples walked
through in their first attempt, which is all that CI runs, against 16 of 30
with the pulse sources of the previous deck. The other six needed one to
three restarts. The post-script, run by hand on each sample's folder, gives a
value for every sample:

| Samples | Attempts from codes | Worst INL (LSB) | Worst DNL (LSB) |
|---|---|---|---|
| 24 that walk through at once | 0 | 0.101 (sample 11) | 0.125 (sample 11) |
| 4 | 0, 180 | 0.062 | 0.113 |
| 6 | 0, 209, 241 | 0.044 | 0.053 |
| 8 | 0, 54, 126, 224 | 0.037 | 0.032 |
| 9 | 0, 48 | 0.041 | 0.042 |
| 14 | 0, 232 | 0.054 | 0.069 |
| 17 | 0, 226, 232, 254 | 0.049 | 0.038 |

Over all 30 samples the worst INL is 0.101 LSB against the limit of 1.0 LSB,
and the worst DNL 0.125 LSB against the stretch goal of 0.25 LSB. The error
left by the settling is at most 0.0028 LSB in every sample (code 128). The
same-die check held in each restarted sample. The six samples stay without a
value in the inl and dnl_stretch rows, because signoff voids a run whose log
holds any ngspice error. Seeds 11, 23 and 37 were not run.

## Attempts, continued

| Attempt | Samples that stop in one walk |
|---|---|
| code pins from behavioural sources, readings at every point (this deck) | 6 of 30 |
| the same, every bit on one edge | 4 of 4 tried, at the carries 7 to 8 and 15 to 16 |
| the same with restarts from the stopped code | none without a value, 1 to 3 restarts in 6 samples (own analysis, outside signoff) |

## Pulse sources with no pulse width place no breakpoints

The breakpoint sources were first written as pulses with a width of 0 (a
rise and a fall that fill the period, and then a rise and fall of 1 ns each).
ngspice placed breakpoints only at the first rise and its end, and none in
later periods, so the walk stepped 50 ns across each bit ramp and stopped at
the first edges of every sample. Each breakpoint source now has a width of
one bit period less the ramp, so that it rises and falls with its bit and
places a breakpoint at the start and end of each ramp.


## Gray walk with one breakpoint source

With the code pins from behavioural sources, a Gray walk needs only one
breakpoint source, since one bit moves a step and every step has its edge at
the same instant of its hold. That would cut the time points from about 27 to
18 a hold. It was tried on samples 1 to 6 of the default seed, each from the
deck of `signoff sim ... linearity --samples 6` with only the walk changed and
run by hand with the same ngspice (build/x_exp, runs g1 to g6 and t1 to t14).
Every sample stopped within the first 52 holds, each at the first time point
after a hold's breakpoint, with a time step too small and a device of the core
or the PD path named:

| Sample | Stopped at | Step, bit that moves |
|---|---|---|
| 1 | 14.01 us | 24, bit 3 falling |
| 2 | 11.01 us | 12, bit 2 falling |
| 3 | 20.01 us | 48, bit 4 falling |
| 4 | 21.01 us | 52, bit 2 rising |
| 5 | 19.01 us | 44, bit 2 falling |
| 6 | 21.01 us | 52, bit 2 rising |

Sample 2 was then run with one change at a time:

| Change | Result |
|---|---|
| codes held after step 11 | walks to the end (72 us, 114 CPU-seconds with no code moving) |
| walk at reltol 1e-4 | stops at step 12 |
| no KLU | stops at step 12 |
| pivrel 0.01, pivtol 1e-10 | stops at step 12 |
| breakpoint 0.5 ns before the ramp | stops at that breakpoint, before the pins move |
| 5 ns edges | stops at step 12 |
| 10 ns edges | stops at step 16 |
| 30 ns edges | stops at step 4 |
| 200 ns holds | stops at step 16 |
| vntol 1e-4 and abstol 1e-8 in the walk | stops at step 24 |
| schematic core (no self-heating) | stops at step 12 |

A stop needs a code to move, but no setting of the solver, the tolerances,
the edges or the core removes it, and changing any of them only moves it to
another step. The Gray walk is therefore not used. The binary walk with its
bits 3 ns apart stays, as the form that stops least (6 of 30 samples).

## Group-steer array, CI run of 9d1536e

With each binary group on one cascode and switch pair
(array-group-steering.md) the samples of the default seed are new dies. In
the CI run 25 of 30 walk through in one attempt, worst INL 0.104 LSB and DNL
0.192 LSB (sample 24), and samples 5, 6, 8, 10 and 20 stop at a code edge.
Each stopped sample was run again from the CI run's own deck with attempts=8
and the post-script run by hand (build/restart):

| Sample | Attempts from codes | INL (LSB) | DNL (LSB) |
|---|---|---|---|
| 5 | 0, 144, 200, 216, 224, 240 | 0.060 | 0.078 |
| 6 | 0, 253 | 0.071 | 0.098 |
| 8 | 0, 54, 72, 170, 234 | 0.020 | 0.021 |
| 10 | 0, 240 | 0.098 | 0.121 |
| 20 | 0, 10, 26, 38, 70, 114, 250 | 0.065 | 0.084 |

Over all 30 samples the worst INL is 0.104 LSB against 1.0 LSB and the worst
DNL 0.192 LSB against the stretch goal of 0.25 LSB, both in sample 24, which
walks through in CI. The same-die VREF check held in each restarted sample.

## Seeds 11, 23 and 37

Each seed was run with restarts, `signoff sim signoff/patina.toml linearity
--corner tt --samples 30 --seed N --at attempts=8` (build/seed11, build/seed23
and build/seed37), and the post-script was run by hand on every sample that
signoff voided for its stops:

| Seed | One walk | With restarts | No value | Worst INL (LSB) | Worst DNL (LSB) |
|---|---|---|---|---|---|
| 11 | 26 | 3 | 1 (sample 110005) | 0.119 (110012) | 0.196 (110008) |
| 23 | 23 | 6 | 1 (sample 230020) | 0.130 (230009) | 0.173 (230015) |
| 37 | 23 | 7 | 0 | 0.117 (370016) | 0.220 (370016) |

In one attempt 72 of the 90 samples walk through, against 25 of 30 with the
default seed. Two samples stop again at each restart and are still short of
code 255 after 8 attempts: sample 110005 stops 15 ns into every carry into
bit 2 from code 44 on (44, 60, 72, 76, 80, 84, 88, 92), and sample 230020
every 2 codes from 30 to 40 and then at 64. Every value lies under a fifth of
the INL limit, and the worst DNL, 0.220 LSB, under the stretch goal of 0.25
LSB.

Sample 230015 stopped at the first edge of its walk, with none of its code
pins ever high, and the post-script failed it for dead pins before it looked
at the second attempt. It now takes the pins' level over the whole walk
(`tests/test_linearity.py`, an attempt stopped in the hold of code 0).
