# Routed timing: counting fanout violations crashed OpenROAD

Seen: the script that times the routed sequencer (flow/route_timing.tcl) ended with signal 11
in `sta::CheckFanouts::check` when it called `sta::max_fanout_violation_count`. The slew and
capacitance counts before it had run. Calling only the fanout count, straight after loading
the database and the SPEF, crashed the same way.

Cause: in the installed OpenROAD the fanout count relies on state that the fanout limit query
sets up. The flow's own metrics call `sta::max_fanout_check_limit` before the count, and so never
meet the crash.

Fix: the script calls `sta::max_fanout_check_limit` before the counts. The count then reads 0
for the routed sequencer, whose largest fanout is 7, against the Liberty limit of 8.
