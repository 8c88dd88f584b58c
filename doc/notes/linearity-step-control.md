# Linearity walk: step control at the code edges

The linearity bench (benches/linearity.sp) walks all 256 codes in one
transient a mismatch draw, from a supply ramp, and reads each code at the end
of its 250 ns hold. From 5 us on, the walk runs with a loose step control
(backward Euler, `trtol=1e6`, reltol 1e-3), so that the step doubles after
every edge up to the 50 ns cap. In about one draw in six a Newton solve at a
code edge runs away through a junction behind the series resistors of the HV
PSP cards, ngspice 45 retries every shorter step from that diverged solution,
and the run ends with a time step too small. signoff voids a run with any
ngspice error, so such a draw gives no INL and no DNL. This note records the
step controls tried against those stops, what each costs, and the own check
that stands in for the draws that still stop.

## Where a walk spends its time points

Both runs below walk the first 40 codes of the nominal die (binary order,
250 ns holds, the extracted bandgap core and the other blocks from their
schematics). Their time points are counted by
where they fall in a hold, which begins 10 ns before the first bit edge:

| Part of the hold | Loose control | ngspice's own control |
|---|---|---|
| 9 to 20 ns (the edges and the flips) | 17.4 | 164 |
| 20 to 40 ns | 3.4 | 22 |
| 40 to 250 ns (settling and reading) | 5.0 | 6.9 |
| whole hold | 25.9 | 193 |
| CPU for the ramp and the 40 codes | 42 s | 200 s |

Nearly every time point is spent at the edges, under either control. A
shorter hold saves only the last few points of a hold, and ngspice's own
control costs about 7 times the loose one because it resolves each edge with
some 80 points where the loose one takes 8 to 10.

The settling check of measure/linearity.py bounds the hold. In the binary
walk the slowest reading is the carry into code 128, which leaves 0.002 to
0.004 LSB at 250 ns. The output settles there with a time constant of about
25 ns, so a 200 ns hold would leave about 0.01 LSB and 150 ns about 0.07 LSB,
over the 0.05 LSB limit. In the Gray walk below the slowest reading is code
192, after the step that adds 128 units, with 0.005 LSB left at 250 ns, so
a 200 ns hold would leave about 0.04 LSB. A 200 ns hold saves 1 or 2 points of a hold
(about 4% of the CPU), which does not pay for the lost margin, so the hold
stays 250 ns.

## Attempts

Every attempt was run at tt, one draw a run, from the
deck that `signoff sim signoff/patina.toml linearity --corner tt --samples 2`
wrote (build/h_lin/probe) with its seed line set to the draw and the bench
part replaced by the variant. Each ran by hand in the same ngspice with the
same .spiceinit, one thread, while the machine was fully loaded (scratch
folders /tmp/h_lin/runs, copied to build/h_lin/scratch). Each run was checked
to have reached 72 us, and the INL and DNL come from measure/linearity.py on
its record. The draws are the known stoppers: samples 5, 6, 8, 10 and 20 of
CI's seed, the nominal die, and samples 110005 and 230020, which had stopped
at every restart.

| Attempt | Settings in the walk | Walked through | Stopped | CPU a draw |
|---|---|---|---|---|
| loose, the landed bench | binary order, `trtol=1e6 maxord=1 reltol=1e-3` from 5 us | none of these | all eight (nominal die at 42.02 us, code 135 to 136) | 3.2 min |
| 1. own control at each edge | binary, loose in the holds; from 1 ns before each hold's first bit ramp to 20 ns after its last ramp the deck's own control (`trtol=7 maxord=2 reltol=1e-4`), switched by `stop`, `option` and `resume` twice a hold | nominal, 5, 6 | none | 23 min |
| 2. step cap after each edge | binary, loose; breakpoints 1.5, 2, 2.5, 3, 4, 5, 6 and 7 ns after each bit ramp starts | nominal, 5, 6 | 10 at 15.016 us (code 27 to 28, 0.2 ns steps) | 6.0 min |
| 3. Gray order with the cap | Gray order (one bit a step), loose, the same breakpoints | nominal, 5, 8, 10, 20, 230020 | 6 at 13.515 us, 110005 at 61.017 us | 4.2 min |
| 3a. as 3 with reltol 1e-4 | Gray, `trtol=1e6 maxord=1`, the deck's reltol 1e-4, the cap | 6 | nominal die at 24.76 us | 4.1 min |

The INL and DNL of the draws that walked through, against VREF:

| Draw | Attempt 1 | Attempt 2 | Attempt 3 | Restarts (linearity-walk-ramp.md) |
|---|---|---|---|---|
| nominal | 0.0039, 0.0037 | 0.0011, 0.0009 | 0.0041, 0.0041 | |
| 5 | 0.059, 0.079 | 0.059, 0.078 | 0.060, 0.082 | 0.060, 0.078 |
| 6 | 0.071, 0.096 | 0.071, 0.098 | | 0.071, 0.098 |
| 8 | | | 0.020, 0.022 | 0.020, 0.021 |
| 10 | | | 0.098, 0.122 | 0.098, 0.121 |
| 20 | | | 0.065, 0.087 | 0.065, 0.084 |
| 230020 | | | 0.084, 0.149 | no value |

Each pair is INL and DNL in LSB. Where a draw walked in more than one way the
values agree within 0.004 LSB, so none of the controls moves the answer.

Attempt 1 walks every draw it was given but costs more than ngspice's own
control for the whole walk (about 20 minutes). Besides resolving each edge as
finely as that control does, every `resume` costs about 0.3 s outside the
transient itself: 78 stops and resumes added 30 s to the 42 s of the 40-code
run even with the loose settings on both sides of each stop. The step cap of
attempts 2 and 3 keeps every step under 0.4 ns for 7 ns after an edge, and
the walk still stops, with steps of 0.2 ns, in one draw of six and two of
eight. The step size at the edge is therefore not the whole cause, and
neither is reltol, since with reltol 1e-4 (3a) sample 6 walks and the nominal
die stops instead.

Attempt 3 was then run on CI's seed through signoff (`signoff sim
signoff/patina.toml linearity --corner tt --samples 30 -j 4`, build/h_lin/ci30,
stopped to free the cores). Of the 19 draws that had ended,
4 stopped (samples 1, 6, 14 and 17), against 5 of 30 for the landed walk in
the CI run of 24873c3, and sample 6 stopped at the same instant as in the
scratch run. Three of the four stops came 0.4 ns into a bit 0 ramp, in the
first steps after the long steps of a hold, where the cap does not act. The
Gray walk with the cap therefore stops about as often as the binary walk
without it, at 1.3 times its CPU.

A lower limit on Newton iterations a time step (`itl4` of 3, 4, 5 and 6 in
the walk's option line, sample 6 of CI's seed from its deck in
build/h_lin/ci30b, run by hand in /tmp/c_lin) stopped at 13.5152 us in every
case, the same instant as the default of 10, so the runaway is not a matter
of how many iterations a step may take.

A fourth variant, the Gray walk without the cap, costs 2.1 to 2.3
CPU-minutes for a draw that walks through, about 30% less than the binary
walk, since one bit moves a step. On CI's seed it stopped in 22 of the 28
draws that ended (samples 1 to 8, 10 to 29 from the decks of build/h_lin/ci30b
with the walk replaced, run by hand in /tmp/c_lin), most of them at the same
bit-3 edges (18.02, 28.02 and 57.02 us), while 6 and 20 of the binary walk's
five stoppers walked through. It is not used.

No step control tried walks every draw, and none comes near the 1.5
CPU-minutes a draw that the linearity walk has in the CPU budget (45 for 30
draws): the loose control alone takes 3.2.

## Own control and restarts give the same draw

The bench of the attempts, with its restarts taken out and a deck parameter
`loose` (1 by default) that keeps the deck's own step control in the walk
when it is 0, was run on CI's seed with `signoff sim signoff/patina.toml
linearity --corner tt --samples 30 -j 4` (build/h_lin/ci30b, schematic
blocks with the extracted bandgap core, as in CI). It repeats the CI run of
24873c3 exactly: samples 5, 6, 8, 10 and 20 stop (at 44.02, 71.26, 21.51,
68.02 and 10.51 us), and the 25 that walk give the same figures, worst INL
0.104 LSB and worst DNL 0.192 LSB, both in sample 24. The 30 runs took 89.5
thread-minutes, 3.2 a draw that walks.

The five voided draws were then rerun from the decks that signoff wrote for
them (same seed, so the same mismatch) with `loose=0` (build/h_lin/ci30b_rerun2).
Every rerun reached 72 us with no ngspice error, in 20.3 to 21.1 CPU-minutes
a draw, about 103 for the five. The first pass of the post-script failed
them on the settling check (code 48 or 80 "still moves"): under ngspice's own
step control the output overshoots by a few hundredths of an LSB after a
large step and then rings and creeps back by 0.001 to 0.002 LSB over the last
50 ns windows, which the geometric extrapolation cannot fit, while backward
Euler with 50 ns steps damps it. The check now bounds the error left by the
larger of the last two changes where they change sign, and counts a last
change of up to 0.005 LSB (a tenth of the limit) as the error left where they
do not decay. The loose walks read as before (0.0025 LSB left at code 128).

The same five draws walked with the landed restarts, which start a stopped
walk again from the power-up with the stopped code held and walk on 10 us
later, within the same run (samples 5, 6 and 8 from `signoff sim ...
linearity --samples 30 -j 5` in a scratch worktree with 8 attempts, build/r30
there, and samples 10 and 20 from the clean-clone CI run of 55561c6, whose
records give the same attempts for 5, 6 and 8):

| Sample | Stopped at | Own control, INL and DNL (LSB) | Restarts, attempts | Restarts, INL and DNL (LSB) |
|---|---|---|---|---|
| 5 | 44.02 us | 0.059, 0.078 | 6 | 0.0596, 0.0785 |
| 6 | 71.26 us | 0.071, 0.098 | 2 | 0.0712, 0.0976 |
| 8 | 21.51 us | 0.020, 0.020 | 5 | 0.0195, 0.0206 |
| 10 | 68.02 us | 0.098, 0.121 | 2 | 0.0981, 0.1209 |
| 20 | 10.51 us | 0.065, 0.084 | 7 | 0.0649, 0.0842 |

Both give the same values within 0.001 LSB. The nominal die (`--samples 0`, build/rnom in the same worktree) stops at 42.02 us (code 135 to 136), as it does without restarts, and its second attempt walks on from code 136 to the end: INL 0.0019 LSB and DNL 0.0018 LSB against VREF. The two draws of other seeds
that had stopped at every restart, samples 110005 and 230020, walked through
with `loose=0` (build/h_lin/scratch, O_s110005 and O_s230020, 21 minutes
each): 110005, which had never given a value, reads INL 0.067 LSB and DNL
0.077 LSB, and 230020 reads 0.084 and 0.148 LSB, as in attempt 3.

## The bench and its own check

A rerun with ngspice's own step control costs 20 CPU-minutes a draw, about
100 for CI's five voided draws, on top of the walk's 90, which would take CI
far over its cap of 180 CPU-minutes. The restarts cost a power-up of about
15 s each and the codes that the stopped walk had not reached, which a walk
that goes through costs anyway. So the bench keeps its restarts, with 8
attempts in CI, and the check falls back on ngspice's own control only for a
draw that the restarts do not finish.

signoff voids every run whose log holds an ngspice error, so it gives no
value for a draw that stopped once, however its restarts ended. `make
linearity-check`, which CI runs after `signoff run`, runs
scripts/linearity_check.py. It reads signoff's INL and DNL of each of the 30
draws from the post.log in its run folder under
build/signoff/patina/spec/linearity. signoff runs the post-script only on a
run without an ngspice error and writes no line of spec/values.csv for a row
with a voided run, so a draw without a post.log is a voided one. The check
copies that draw's record (linearity.dat and walk.dat, all its attempts) to
build/linearity_check and runs the bench's post-script on it, which merges
the attempts and requires that they simulated the same die and that every
code was reached. A draw that still has no value is rerun from the deck that
signoff wrote for it with `loose=0`, with signoff's .spiceinit, one ngspice
process a draw. The check fails when any draw gives no value, when any INL or
DNL exceeds 1.0 LSB, and on a missing or garbled run folder, deck, record or
post.log. It prints the worst INL and DNL over all 30 draws and whether the
DNL meets the 0.25 LSB stretch goal.

## CPU

| Part | CPU-minutes |
|---|---|
| the walk in signoff, 30 draws, with restarts (clean-clone CI run of 55561c6, eight runs at once) | 128.7 |
| the same without restarts, five draws voided early (build/h_lin/ci30b) | 89.5 |
| reruns of the five voided draws with ngspice's own step control | about 103 |

The five restarted draws took 4.4 to 7.4 minutes each in that run, against
3.6 to 4.2 for a draw that walks through at once, and every bench of that run
ran 20 to 30% slower than in the CI run of 24873c3. The linearity walk thus
stays far over its 45 CPU-minutes, and the check adds no simulation on CI's
seed. Seeds 11, 23 and 37 were not
run with this bench: the restarts' record on them is in
linearity-walk-ramp.md, where 88 of their 90 draws give a value and the two
that do not walk through with ngspice's own control (above).
