Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it and worked from the specification and the plan alone, by reading and hand
calculation. Each finding below has its failing case, its severity, the fix
that the design carries, and the test or run that covers it. A second reading
of the plan added the cases R1 to R4. The changes made while the first whole
circuit was built (linearity as a transient walk, full scale from a
whole-circuit run, the wake-up final value, the sequencer clock, the gated PD
shifter and the supply-bench timing) were reviewed the same way, which gave C1
to C7. The landed circuit was then read again, its benches rerun at the
corners and with other mismatch seeds, which gave V1 to V12, and a reading of
the plan as changed by them gave V13 to V17. A fresh reading of the circuits,
benches and faults as they stand after those repairs and the drawn core gave
W1 to W4. A reading of the changed linearity method (code pins from
behavioural sources, readings at every time point, INL against VREF, and
restarts of a stopped walk) gave X1 to X7. The array's change to one cascode
and one switch pair a binary group, with the full-scale bench moved into the
whole-circuit harness, was read against the specification and the plan
and gave Y1 to Y9. The landed macro was then read again as netlists and
waveforms, its CI run repeated with an empty HOME, its benches rerun with
other seeds and at the crossings, and VREF's supply rejection measured on the
extracted core, which gave Z1 to Z9. A reading of the plan as changed by them
(the VDDA-referenced bandgap amplifier, the modes and the later drawn blocks)
gave Z10 to Z14. Where the covering test is later work, the item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 6 27 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The kit draws the IS of every npn13G2 instance with 10% sigma whatever
       its Nx. One Q1 against eight Q2 gives a dVBE sigma of 2.8 mV, which
       reaches VREF as about 20 mV against the 15 mV limit.
     - high
     - Q1 and Q2 are 9 and 72 separate instances of a 9x9 array with Q1 at its
       centre 3x3, Q3 is 9 instances, and the error amplifier's pair is sized
       for about 0.6 mV offset sigma.
     - Row vref_sigma (30 samples at tt). Fault ``bandgap_single_q1`` returns
       Q1 and Q2 to one and eight devices and must fail vref_sigma.
   * - DR2
     - The kit's npn13G2 falls by 1.2 to 1.3 mV/K, so the textbook R2/R1 of
       10 gives about 500 ppm/C and a full scale near 0.88 V.
     - high
     - R2/R1 is set by segment counts for a flat VREF at 27 C in simulation.
       k and the RSET/RL counts follow from the simulated VREF.
     - Rows vref_tc at both supplies and every corner, fullscale at -40, 27
       and 125 C.
   * - DR3
     - With VBP inside the reference loop, 18 pF of unit gates and the extra
       gain of RSET made the loop unstable or slow to slew.
     - high
     - ref_amp drives an NMOS follower that holds VREF across RSET. The
       diode-connected master sets VBP outside the loop.
     - Row reference_loop_pm at every corner, row wakeup.
   * - DR4
     - A loop broken with an L and C at a high-impedance node drops its load
       and reads 85 to 90 degrees whatever the compensation is.
     - high
     - Tian's double injection at the amplifier output with every load in
       place, cross-checked by the overshoot of a small step.
     - Benches loop_bandgap and loop_reference print pm_deg and
       overshoot_pct at every corner.
   * - DR5
     - Gates left floating in power-down keep their level, and one weak hv
       NMOS left on passes about 60 uA at ff_hot.
     - high
     - In power-down every gate of a device that could connect VDDA to VSSA
       is forced to its off level, including the start-up injector, each
       amplifier's first-stage output and VG.
     - Row pd_current: the supply bench enters power-down after the supply
       ramp, from active and 1 us after a release, and reports the worst.
       Fault ``startup_clamp_open`` leaves out the start-up cell's
       power-down pull-down on the injector gate, in the schematic and the
       layout script, and must fail pd_current; planted, it reads 1.03 uA
       after the ramp and 5.23 uA when PD arrives while the cell injects, at
       ff_hot.
   * - DR6
     - A DC operating point in power-down can stall and leave latches
       metastable, and a dead output equals its own final value, so a
       circuit that never starts could pass.
     - high
     - Supplies ramp from 0 V with PD high for 5 us. Before the release the
       bench requires PD_HV within 50 mV of VDDA, VREF under 10 mV and
       I(VDDA) under 1 uA. No figure is printed unless READY rose and the
       output at code 255 lies in 0.96 to 1.04 V. The TC sweep runs outward
       from 27 C and needs both ends.
     - Whole-circuit benches through ``measure/wholecircuit.py``, with tests
       in ``tests/test_wholecircuit.py``. Fault ``bandgap_startup_open``
       disconnects the start-up injector, in the schematic and the layout
       script since the core is simulated extracted, and must fail
       vref_startup.
   * - DR7
     - Linearity as a transient costs 5 to 13 minutes a sample, and 40 us
       whole-circuit runs 4 to 8 minutes each.
     - medium
     - Whole-circuit runs last 28 to 38 us, and the supply run 87 us.
       Linearity was built as 256 DC points but missed Newton at every code
       (about 9 s a code), so it is one transient walk of 250 ns a code, 3.4
       to 4 minutes a sample.
     - Wall times of one linearity sample and one whole-circuit run are in
       the README.
   * - DR8
     - A first-order curve reaches nearly the whole 60 ppm/C box at one end,
       and integer ratios chosen before VREF is known can miss by 2.6%.
     - medium
     - Budget of 3.1% with 1.0% for temperature and 0.3% for centring by k
       and segment counts chosen after VREF is simulated.
     - Row fullscale at every corner and temperature. The crossing runs are
       later work.
   * - DR9
     - The model's formula FS = 255 VREF RL/(k RSET) misses the ref_amp
       offset and mirror error, about 7 mV against the 3 mV limit.
     - medium
     - The model takes its gain FS/VREF from a transistor run of the
       reference path and the array at each corner and temperature.
     - Row model_fullscale, later work, in ``signoff/pending``.
   * - DR10
     - With VDDD lost while VDDA is up, the PD shifter holds its last state
       and the macro stays active.
     - medium
     - A weak always-on pull toward power-down in the PD shifter, PDB_HV made
       from PD_HV through a VDDA inverter, and the power-up rule of R3.
     - Level-shifter bench with VDDD stepped to 0 V. The Icarus case with PD
       low at power-up is later work.
   * - DR11
     - VDDD at 1.08 V against VDDA at 3.6 V is legal and never simulated, and
       a shifter sized at 3.0 V can fail to flip at ss and -40 C.
     - medium
     - The shifter is sized at that pairing.
     - Level-shifter bench runs at both pairings. The project rows on them
       are later work, in ``signoff/pending``.
   * - DR12
     - The digital leakage figure would count the bench's own buffers.
     - low
     - Bench buffers run on a VDDD source of their own.
     - Supply bench, digital_pd_ua. The synthesised sequencer joins it with
       the flow, later work.
   * - DR13
     - The switch-driver crossing moves with the switch's body effect, so
       both switches can be off together at ss_cold.
     - low
     - The crossing is designed at ss_cold.
     - Switch-driver bench, lowest common-source voltage during a code step.
   * - DR14
     - The headroom line and the unit's overdrive had wrong numbers.
     - low
     - Corrected to 0.4 V overdrive with L at most 10 um.
     - Row fullscale at ss_cold and 3.0 V.
   * - R1
     - The wake-up figure took its final value from the end of a run too
       short to contain it, so a late output could pass.
     - high
     - The final value is the DC operating point of the same circuit at the
       same corner. The run lasts at least 30 us past the release and the
       output must stay in the band to its end.
     - ``measure/wakeup.py``; ``tests/test_wholecircuit.py`` holds a run
       that creeps at its end and a run that is too short, and both fail.
   * - R2
     - Nothing checked that VOUT is valid when READY rises, so an output that
       settles after READY could pass every row.
     - high
     - The wake-up bench prints no figure unless READY rises after the output
       has entered the 0.5 LSB band for good.
     - ``measure/wakeup.py``; a test with a slow output and READY before it
       settles must fail.
   * - R3
     - The power-up rule only held PD high while VDDD ramps, so READY could
       rise with VDDA still at 0 V, and nothing cleared it on a VDDA dip.
     - medium
     - The rule now reads: PD is held high until both VDDA and VDDD are in
       range, and is asserted again for a new wake-up whenever either leaves
       its range. The README and datasheet state it.
     - Documentation. A bench with a VDDA dip while active is later work.
   * - R4
     - The start-up time could pass a bandgap that never starts on a supply
       ramp, because final was taken from the same run.
     - high
     - start_us is printed only if both runs end within 1% of the bandgap's
       DC VREF, and that value lies in 1.0 to 1.15 V. Both runs are timed to
       that value.
     - ``measure/startup.py``; ``tests/test_startup.py`` holds a bandgap
       stuck at 20 mV, which must fail.
   * - C1
     - The wake-up final value came from an operating point of the active top,
       which stalls for many minutes at ss_cold, and a failed operating point
       turns into a transient one with latches at mid-rail.
     - high
     - The operating point is gone. The final value is the mean of the last
       microsecond of a run that lasts at least 30 us past the release, and
       no figure is printed unless it matches the mean 9 us earlier within
       0.1 LSB and lies in 0.96 to 1.04 V. An 8 mV tail with a 10 us time
       constant (case R1) is still 2 mV off at the end and fails this test.
     - ``measure/wakeup.py``; ``tests/test_wholecircuit.py`` holds the slow
       tail, which must fail.
   * - C2
     - CI no longer fits the 30-minute aim: 30 linearity samples cost about
       110 CPU-minutes, and the whole-circuit transients total about 690 us
       of simulated time against the 250 us planned.
     - high
     - Not fixed in this step. The wall time of the whole CI run is recorded
       in the README, and the budget is to be redone from it.
     - README, CI wall time and CPU table from each clean-clone CI run.
   * - C3
     - The model bench, when it is built, must not take its transistor full
       scale from the stalling operating point.
     - medium
     - The model bench will use the same whole-circuit full-scale run as the
       fullscale bench.
     - Later work, row model_fullscale in ``signoff/pending``.
   * - C4
     - The series pull-down of the PD shifter sinks about 45% of the current
       of one device at ss, -40 C, with VDDD 1.08 V against VDDA 3.6 V, and
       might no longer flip the latch.
     - medium
     - Both series devices are twice the width of the other pull-down. The
       level-shifter bench flips at ss_cold with VDDA 3.6 V (2.9 ns) and
       3.0 V (3.2 ns).
     - Rows level_shifter_flips and level_shifter_vddd_loss at both VDDA ends.
       A DC sweep of VDDD for the flip point is later work.
   * - C5
     - The transient linearity walk was checked against 1 us holds only on
       codes 0 to 15, with the same relaxed integration, so a major carry
       that has not settled, or ringing damped by backward Euler, would not
       show.
     - low
     - Not yet checked. One sample is to be rerun with default integration
       and 1 us holds at the major carries.
     - Later work, ``signoff/pending`` row ``linearity_walk_check``.
   * - C6
     - The kit buffer on the clock was dropped together with the digital
       oscillator.
     - low
     - The clock is a pulse source through a kit buffer on the bench VDDD.
     - Whole-circuit benches.
   * - C7
     - The subcircuit named bandgap_core leaves out the error amplifier and
       the start-up cell, so the drawn cell is open, and the loop bench
       simulates the schematic pieces even once the core is drawn.
     - low
     - The cell ``bandgap`` (core, amplifier and start-up) is the one to be
       drawn and extracted. loop_bandgap's figure is from the schematic.
     - The cell ``bandgap`` is drawn and signed off extracted
       (``signoff run signoff/bandgap.toml``). loop_bandgap still runs the
       schematic pieces, now with the extracted wire loads on the nets that
       they bring out (``doc/notes/bandgap-loop-extracted-loads.md``).
   * - V1
     - After a PD release the injector released and re-engaged two to six
       times, and the amplifier's first stage was pulled to -0.45 to -0.65 V
       through the Miller capacitor. VREF overshot by 11 to 15% on the supply
       ramp.
     - high
     - The start-up cell is a latch that releases once VREF passes 0.73 to
       0.90 V and re-arms only below 0.36 to 0.66 V or on PD. A follower from
       the amplifier's bias clamps the first stage, and a matched capacitor
       and mirror cancel the ramp current of the Miller capacitor, which was
       the cause of the overshoot. The first stage still dips below ground for
       0.11 to 0.17 us after a PD release, before the core conducts.
     - Project rows vref_startup_releases (exactly one) and
       vref_startup_overshoot (at most 2%) at every corner, on the ramp and
       the PD release.
   * - V2
     - The TC sweep's two halves gave two VREF at 27 C for some draws (1.05
       and 1.55 V).
     - high
     - Transients started at the 1.55 V point with every core node set
       leave it within 0.5 us at ss and ff, and an operating point with
       nodesets there lands on 1.051 V, so it was a false convergence of the
       sweep. The sweeps now start from a power-up.
     - ``doc/notes/bandgap-high-state.md``; the TC post-script prints no
       figure unless both halves agree within 0.1 mV at 27 C.
   * - V3
     - A failed operating point lost 2 of 90 bandgap draws and four linearity
       samples.
     - medium
     - The bandgap bench powers up for 8 us and takes nodesets from the end
       of it; the linearity, full-scale and whole-circuit benches start from
       a supply ramp.
     - vref_sigma with the default seed and seeds 11, 23 and 37 gives a value
       from every sample (``doc/notes/bandgap-sweep-from-powerup.md``).
       Linearity seeds besides CI's were not run.
   * - V4
     - Linearity stopped on 16 of 30 samples.
     - high
     - The walk starts from a supply ramp, in binary order, with the edges of
       the eight bits staggered by 3 ns, since edges computed by different
       sources for the same instant lay a rounding error apart at the major
       carries. Some samples still stop at single-bit edges: 6 of 30 in CI
       once the code pins came from behavioural sources. Restarted from the
       power-up at the stopped code, outside signoff, every sample gives a
       value (X1 to X7).
     - Rows inl and dnl_stretch, still in ``signoff/pending``
       (``doc/notes/linearity-walk-ramp.md``).
   * - V5, V16
     - CI took 56 minutes and 341 CPU-minutes.
     - high
     - The supply bench runs without the sequencer, the wake-up and function
       runs end soon after READY, and the full scale is a short run of the
       analog top. The whole-circuit benches fell from about 117 to 65
       CPU-minutes for three corners, but linearity (about 4.7 a sample) and
       the full-scale mismatch row keep the total near 270.
     - ``doc/notes/ci-time-budget.md``; README, CPU table from each
       clean-clone CI run.
   * - V6, V14
     - The master cascode left saturation when hot (-238 mV at ff_hot),
       because VBC came from a PTAT current.
     - high
     - VBC comes from a unit-current replica through a triode device under a
       diode the size of the unit cascode. The master cascode keeps 268 mV at
       ff, 125 C and 3.0 V.
     - Project rows margin_master_source, margin_master_cascode,
       margin_unit_source and margin_unit_cascode at every corner and at -40,
       27 and 125 C.
   * - V7, V15
     - The ref_amp offset (about 3.3 mV sigma) was left out of the full-scale
       budget, and longer loads would take the loop's margin.
     - medium
     - A w 40 um l 4 um pair over loads of two w 4 um l 10 um in series
       (0.89 mV sigma in a scratch run), with the second stage at 20 uA, a
       2 pF Miller capacitor and 35 kOhm.
     - reference_loop_pm at every corner; stretch row
       fullscale_mismatch_stretch (30 samples, 3 sigma, tt).
   * - V8
     - ref_amp's XM5 equalled XM4, since w is the total width.
     - low
     - Resized with the new second stage, and its comment says what it is.
     - loop_reference prints vset_offset_mv.
   * - V9
     - The switch_crossing row, a gate crossing below 1.05 V, cannot catch a
       driver whose switches are both off.
     - medium
     - The row now judges the highest common-source voltage of 128 unit
       switches during a code step against 2.1 V, where the unit source and
       cascode would lose their 0.6 and 0.3 V at VDDA 3.0 V. With both
       switches off the bench's 128 uA would drive the node far above it.
       It reads 1.52 to 1.55 V, with the gates crossing near 1 mV.
     - Project row switch_source at every corner (switch_crossing was
       removed later, Z6).
   * - V10
     - The reference loop bench biased ref_amp ideally.
     - low
     - The bench is fed by the bandgap's pieces, with its real tap and VREF
       impedance.
     - loop_reference at every corner.
   * - V11, V12
     - Records out of date, and the results table not at the top of the
       README.
     - low
     - Notes, pending rows and this table corrected; results follow the
       block diagram.
     - README, ``signoff/pending``.
   * - V13
     - A release signal from the amplifier's tail current swings with the
       core and toggles as the VREF sense did.
     - high
     - The latch's release and re-arm both sense VREF, with hysteresis.
     - vref_startup_releases at every corner and in 30 mismatch samples at
       each corner (one release each).
   * - V17
     - A full scale from an operating point could hide a start-up failure.
     - medium
     - The full scale is a 17 us run from the PD-high supply ramp with EN
       from the bench, and prints no figure unless VREF settled within 1%
       and the start-up latch released exactly once.
     - fullscale at 9 points; ``tests/test_fullscale.py``.
   * - L1
     - signoff's kind analog takes no own rule decks, so LU.b and the
       wide-metal spacing rules cannot run inside its drc check.
     - low
     - ``rules/patina.drc`` runs on the drawn core through
       ``make layout-rules`` in CI and fails on any marker.
     - ``tests/test_layout_rules.py``; ``signoff/pending`` row
       ``lu_b_and_wide_metal`` (tool).
   * - L2
     - The extraction writes the core's npn devices without ``selft=0``, so
       the extracted core simulates with the kit's self-heating while the
       schematic does not.
     - low
     - Accepted. A device dissipates at most 0.39 uW, a rise of 4.4 mK,
       and every extracted bench converged.
     - vref_tc on the extracted core; ``doc/notes/extracted-npn-self-heating.md``.
   * - W1
     - The supply bench enters power-down 1 us after a release, but the
       start-up latch releases 0.52 to 1.74 us after the PD_HV midpoint
       (1.19 us at ff_hot_3v0), so the entry may come after the injector has
       stopped and DR5's case of PD arriving while the cell injects is not
       sure to be run. The clamp fault is caught by the leak on the PD-high
       ramp instead, and the early report of that leak hides the other two
       entries.
     - medium
     - The third entry comes 0.3 us after its release, where VREF reads at
       most 0.23 V in every start-up run, the post-script requires VREF below
       0.5 V there (the latch releases at 0.73 V at the earliest), and all
       three entries are measured before a ramp leak is reported.
     - pd_current at ff_hot; with the clamp fault planted the three entries
       read 1.03, 0.16 and 5.23 uA at ff_hot, against 0.117, 0.115 and
       0.113 uA without it (signoff sim of supply).
   * - W2
     - The CI budget counted two faults at 3 CPU-minutes, but three are
       planted in the models configuration, and each rebuilds the layout.
     - low
     - The CPU table now counts them from the CI run.
     - README, CPU table.
   * - W3
     - The reference loop bench places the bandgap pieces without any wire
       load, although its note said that it carried them.
     - low
     - The note and the deck now say so. The bandgap loop loses about 4
       degrees to those loads, so the reference loop's 83 degrees at ff_hot
       has margin, but the bench does not show it.
     - loop_reference at every corner.
   * - W4
     - The self-heating note gave the power of a whole leg for one device.
     - low
     - Corrected to 0.39 uW and 4.4 mK at most.
     - ``doc/notes/extracted-npn-self-heating.md``.
   * - X1
     - A walk that stops at the breakpoint where bit 0 starts to move to the
       next code has already reached the reading of the code before it. The
       post-script dropped that hold as cut short, and the restart begins at
       the next code, so one code went missing in most recorded stops.
     - high
     - A hold is dropped only when its last sample lies away from its
       scheduled end, the walk start plus the holds walked and 10 ns, which
       walk.dat now gives for each attempt.
     - ``tests/test_linearity.py``: a stop at the reading of 111 keeps it,
       a stop 60 ns into a hold drops it, and a stop inside a carry keeps
       the hold before it.
   * - X2
     - The ratio VOUT/VREF was formed at every time point, where VREF can be
       exactly 0 V in power-down, so the post-script could stop on a
       division by zero in every sample.
     - high
     - The ratio is formed only at the readings, and a reading with VREF
       under 0.9 V fails the run.
     - ``tests/test_linearity.py``: zeros in the power-down rows give the
       figures, and VREF at 0 V at a reading fails.
   * - X3
     - With each restart 1 us later, VREF at the end of each attempt's
       first hold differs by 0.1 mV or more from the third attempt on,
       through VREF's drift alone, so the same-die check failed on one die.
     - medium
     - VREF is compared at one instant, one hold after the first walk's
       start, which every attempt spends in its first hold. An attempt that
       stopped before then is reported as such.
     - ``tests/test_linearity.py``: three attempts of one die with a drifting
       VREF pass, a die 1 mV off fails, and an attempt cut before its first
       hold ended fails with that message.
   * - X4
     - A movement under 0.05 LSB over the last 50 ns bounds the error left
       only for a fast settling: with a 230 ns time constant, 0.04 LSB of
       movement leaves 0.16 LSB.
     - medium
     - The error left is extrapolated from the last two 50 ns changes, and
       must stay under 0.05 LSB. A change that does not decay counts in
       full, and so does one under 0.001 LSB. The volts figures print their
       own settling.
     - ``tests/test_linearity.py``: 230 ns fails, 13 ns passes, and both
       orders of two holds name the worse.
   * - X5
     - The linearity walk still costs about 4.7 CPU-minutes a sample, 141
       for 30 samples against the plan's 90, and each restart adds about
       1.2 minutes for its power-up.
     - medium
     - Not fixed in that change. CI runs one attempt, since signoff gives no
       value for a run that stopped even once. The walk's cost is recorded
       in the README's CPU table from each clean-clone CI run, and Z3 and
       Z13 set its budget.
     - README, CPU table from the CI run.
   * - X6
     - Nothing checked VREF itself, while the ratio divides by it, so a
       code-dependent VREF or its numerical wander would enter the figure.
       No DC path in the netlist makes VREF depend on the code.
     - low
     - VREF's second difference from reading to reading within an attempt
       must stay under 10 uV, against about 1 uV from its drift.
     - ``tests/test_linearity.py``: a step of 0.1 mV at code 128 fails.
   * - X7
     - The control block typed the hold and the walk start again, so a
       change of the .param line alone would misplace the restarts and the
       planned end.
     - low
     - The control block reads both from the deck's parameters (.csparam).
     - Review of the deck.
   * - Y1
     - The group cascode and switch pair get one mismatch draw a group in
       place of one a unit, which could move the bit weights.
     - none
     - The kit scales the threshold and mobility draws with the total gate
       area, so an N-finger device has the variance of the mean of N unit
       draws, and a group always switches as one. Every unit source keeps
       its own instance and draw.
     - Linearity over 30 samples at tt in CI.
   * - Y2
     - The mirror ratio and the saturation margins were rerun only at tt
       and 27 C after the change.
     - low
     - Each finger carries one unit current at the old width a finger, and
       the VBC replica's diode is still one such finger.
     - fullscale at its nine points and 30 samples in CI, and the margin
       rows there.
   * - Y3
     - In silicon an isolated replica finger and the edge fingers of a
       group device see other stress than interior fingers, a few mV of
       VBC against the group cascodes, which the kit model cannot show.
     - low
     - Each group's cascode and switch pair is drawn as one lumped block
       beside its group with a dummy finger at each end, and the replica
       diode as an interior finger with dummies, when the array is drawn.
     - None yet; the array is not drawn.
   * - Y4
     - The full-scale bench's ramp changed in the same step, and the ramp
       with a corner every 10 ns had been added after plain ramps stopped.
     - medium
     - On the harness ramp a full-scale run stopped at the crossing of ss
       MOS with bcs passives at -40 C, so the full-scale runs take the
       cornered ramp again, kept in the harness as an option.
     - fullscale, fullscale_mismatch_stretch and the model bench in CI, and
       fullscale at the six crossings (build/crossings_fs).
   * - Y5
     - The speed-up was first quoted from a full-scale run that also had
       the cheaper ramp, so the array's own share was not shown.
     - medium
     - A linearity sample, which keeps its own ramp, is timed alone on
       each netlist (doc/notes/array-group-steering.md).
     - README, CPU table from the CI run.
   * - Y6
     - The merged switch node had no wire estimate, while the switch
       driver bench puts 150 fF on the same node for 128 units, so glitch
       and settling read optimistic.
     - low
     - dac_steer carries 1.2 fF a unit on its switch node, and the
       generator 1 fF a unit on each group's drain node.
     - switch_driver, function and linearity in CI.
   * - Y7
     - Power-down with every unit off through VBP and VBC.
     - none
     - The off devices keep the same total width and length, and the
       merged junctions are smaller, so the leakage can only fall.
     - supply, pd_ua at ff_hot in CI.
   * - Y8
     - The margin rows probe only the master and bit 7, so a steer sized
       wrong on another group would show only as INL.
     - low
     - A test requires each steer's size to equal the unit sources on its
       node, in the array and in the master.
     - ``tests/test_dac_array.py``: a steer of 64 on bit 7's 128 sources
       is found.
   * - Y9
     - The README, the notes and the pending rows still told of one cascode and switch pair a unit, and the mismatch
       samples of the default seed are new dies.
     - low
     - The README and the notes describe the group steer, and the records
       and pending rows are refreshed from the CI run.
     - README results and ``signoff/pending`` from the CI run.
   * - Z1
     - VREF's transfer from VDDA at 1 MHz is -5.7 / -4.2 / -7.1 dB (tt /
       ss_cold / ff_hot) with a peak of -2.2 dB near 2 MHz, and a 0.3 V
       VDDA step at 1 V/us while active moves VOUT at code 255 by 13.5 /
       17 / 10 LSB, because the bandgap amplifier's Miller capacitor ties
       VBP to its ground-referenced first stage.
     - high
     - Not fixed yet. The bandgap amplifier is to be referenced to VDDA
       (architecture, bandgap_amp row), with no cancellation network. Until
       then the pin table limits VDDA's slope while READY is high.
     - Row ``vdda_slope_droop`` in ``signoff/pending``; the psrr and
       supply-step benches come with the new amplifier.
   * - Z2
     - The model bench took its gain as VOUT/VREF of its own 27 C transistor
       run and compared the model with that same VOUT, so fs_delta_mv was
       only the VREF difference between two runs and could not fail.
     - high
     - The fit is unchanged, and the model bench also powers the analog top
       up at -40 and 125 C, runs the fit never sees. fs_delta_mv is the
       worst of the three temperatures at each corner. The cascode bias fed
       from the bandgap's PTAT tap (V14) was tried as the planted slip and
       moved the figure by at most 0.83 mV, because the master is a copy of
       an array group on the same VBC, so it is not the fault.
     - Row model_fullscale at every corner. Fault ``load_narrow_segments``
       (RL drawn in narrow rppd segments whose end resistance drifts
       against RSET's) fails it at every corner, at 125 C.
   * - Z3
     - The linearity walk stops in 5 of 30 draws of CI's seed (samples 5,
       6, 8, 10 and 20) and on the nominal die, with a time step too small
       at a code edge. The walk's loose step control lets a step grow to
       about 1 ns as a shifter and a driver flip, one Newton solve runs away
       through a junction behind the HV PSP cards' bulk and junction
       resistors, and ngspice 45 retries from that diverged solution.
     - high
     - Three step controls were tried and recorded
       (``doc/notes/linearity-step-control.md``): ngspice's own control
       within each edge walks the stoppers at 23 CPU-minutes a draw, and a
       step cap after each edge, in binary or Gray order, still stops at
       4.2 to 6 CPU-minutes a draw, against 1.5 in the budget. The walk
       keeps its loose control and restarts a stopped walk from the
       power-up at the stopped code within the same run. signoff voids such
       a run, and an own check measures it from its record, or reruns it
       with ngspice's own step control if the restarts did not finish. Own
       control and restarts agree within 0.001 LSB on all five draws. The
       walk's CPU stays near 90 CPU-minutes against 45, so Z13's budget is
       not met.
     - ``make linearity-check`` in CI (``tests/test_linearity_check.py``);
       rows inl and dnl_stretch in ``signoff/pending`` with 'tool:'
       reasons.
   * - Z4
     - The datasheet gave the start-up from the supply ramp only, left out
       the PD-release time and the slowest crossing, claimed that every row
       holds at the crossings where only the block benches ran there, and
       cited another CI run than the README.
     - medium
     - The start-up row gives both times and the 5.70 us crossing figure,
       the crossing sentence names the benches that ran at each crossing,
       and every CI figure cites the README's run.
     - README and ``doc/datasheet.md`` from the clean-clone CI run;
       ``doc/crossings.md``.
   * - Z5
     - The reference loop's step entered through VREF's 77 kOhm source, and
       its 200 ns rise hid the loop's response, so the overshoot could not
       cross-check the margin.
     - medium
     - The step is a 10 mV source in series with ref_amp's input, with a
       1 ns edge. The bench prints no figure unless VSET follows the step
       with a gain of 0.9 to 1.1. Scratch runs with smaller Miller
       capacitors put the overshoot at 39, 17 and 9% for 35, 52 and 63
       degrees (``doc/notes/loop-reference-step-source.md``).
     - Rows reference_loop_pm and reference_loop_step (overshoot at most
       25%) at every corner.
   * - Z6
     - switch_crossing read 0.6 to 1.8 mV against 1.05 V and could not
       fail, because the driver's NOR gates cross near VSSA by
       construction. X5 cited a ci_time row that no longer exists.
     - medium
     - The row is removed (``doc/notes/switch-crossing-row.md``), and X5,
       C2 and V5 cite the README's CPU table.
     - Row switch_source at every corner, which both switches off together
       would take far above 2.1 V.
   * - Z7
     - The one-sided cancellation network keeps a memory of the power-up:
       its node drifts for tens of microseconds and moves VREF by 0.3 to
       0.4 mV.
     - low
     - Not fixed yet. The network goes with Z1's amplifier.
     - The psrr bench's check that the operating point's VREF agrees with
       the ramp's within 1 mV, when the new amplifier lands.
   * - Z8
     - scripts/synth_sequencer.py read yosys's Verilog with a 430-line
       tokenizer of its own.
     - low
     - yosys writes a JSON netlist, read with the json module, and the
       script keeps only the mapping to the kit's cells. The netlist holds
       the same 40 cells on the same nets, and the supply bench gives the
       same figures at tt on both.
     - ``tests/test_synth_sequencer.py`` (a known netlist, and cut, missing
       and garbled inputs that fail); supply in CI.
   * - Z9
     - wakeup, function and supply ran at the three main corners only.
     - medium
     - They ran once at ss_cold_3v6 and ff_hot_3v0, outside CI, and every
       row holds there (wake-up 16.42 and 16.41 us, function 0.0125 and
       0.0129 LSB, power-down 0.011 and 0.083 uA).
     - ``make crossings-whole``, ``doc/crossings.md``.
   * - Z10
     - In a PMOS common-source output stage a sink mirrored straight from
       a core tap pulls harder as VBP falls, an inner positive feedback of
       0.3 to 0.6 that would take the ff_hot margin well under 45 degrees,
       and at a PD release the Miller capacitor would drag the first stage
       down against the injector.
     - high
     - Plan fixed: the sink is fed through an rppd and cmim low-pass a
       decade below the crossover, or kept a small fraction of a core leg,
       and the start-up latch and PD hold the first-stage output at VDDA.
       Not built yet.
     - loop_bandgap with Tian's injection and the step overshoot at ff_hot
       and ss_cold, and startup at ff_hot and 3.6 V, when the new amplifier
       lands.
   * - Z11
     - A skew of 0.3 ns between code bits raises the wrong thermometer lines
       for 1 to 2.5 ns through the latch shifters, 10 to 20 LSB at the
       carry 127 to 128, and the linearity walk's staggered bits would
       measure the bench.
     - medium
     - Plan fixed: the pin table states 0.1 ns of allowed CODE skew, the
       binary bits get a delay that matches the decoder's, and the glitch
       is taken with the bits driven together and again with CODE7 0.3 ns
       early and late. Not built yet.
     - The glitch bench at ff_hot and ss_cold, with the thermometer MSBs.
   * - Z12
     - A trim tap on the R2 string cannot cover the corners and three sigma
       in 4 bits, and moves only VREF's PTAT share, so a die trimmed by
       1.2% can read about 65 ppm/C.
     - medium
     - Plan fixed: ref_amp senses a Kelvin tap of the RSET string chosen by
       TRIM[4:0], 32 steps of at most 0.3% from -4.8% to +4.5%, code 16
       untrimmed, with no current in the sense line. Not built yet.
     - The trim search over 30 draws at tt and the nominal die at ss_cold
       and ff_hot, with the VREF trim.
   * - Z13
     - The modes grow the top to about 1,100 MOS, so each top-level time
       point costs about 1.7 times as much, and a transient trim walk would
       take CI to about 320 CPU-minutes against 180.
     - high
     - The trim search is a few operating points a draw with alterparam,
       the model runs its own trim points, and the architecture carries a
       CPU budget by bench group (150 in all). The linearity walk's line
       of 55 is not met yet (Z3), so the modes' benches still need room.
     - README, CPU table by bench from the clean-clone CI run.
   * - Z14
     - The folded first stage of the VDDA-referenced amplifier puts two
       sinks and a load in the signal path, about 1.0 mV of offset against
       0.6 mV, which takes VREF's sigma to 11.5 to 13.5 mV.
     - medium
     - Plan fixed: long, strongly inverted sinks, a small fold current and
       a long load, with the fold's terms in the sigma table. Not built
       yet.
     - vref_sigma with three seeds besides CI's, and the amplifier's offset
       sigma printed from the same run, when the new amplifier lands.
