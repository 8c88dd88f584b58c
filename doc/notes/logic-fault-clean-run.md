# Logic fault: the faults check ran the whole specification first

Seen: `signoff run CONFIG --only faults` on a copy of signoff/patina.toml with the logic
bench and the fault sequencer_ready_with_en added did not finish within 10 minutes on one
core. Its folder faults/clean-spec showed a run of every spec row on a clean copy, at that
moment the loop_reference bench, before any fault was planted.

Cause: the faults check first runs the rows on a clean copy, so that each fault must turn a
passing item into a failing one. With the locked limits included, those rows are every
transistor bench at every corner.

Fix: the run was stopped, and the fault was checked with a configuration that holds the kind,
kit and corners of the locked limits, the logic bench and its two rows only. It reported
"caught by spec:logic_bench: 18 (at most 0) at tt" in 11 s. The fault has not been run
inside a whole `signoff run signoff/patina.toml`.
