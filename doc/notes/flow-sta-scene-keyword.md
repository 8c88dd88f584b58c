# Routed timing: report_worst_slack takes no corner

Seen: `report_worst_slack -max -corner slow` stopped the routed timing script with
STA-0562, "-corner is not a known keyword or flag".

Cause: the installed OpenSTA names corners scenes. Its `report_worst_slack` reports the
worst over every scene and accepts neither `-corner` nor `-scene`.

Fix: flow/route_timing.tcl writes each corner's slack with `sta::worst_slack -max -scene NAME`
(and `-min`), which returns the value in nanoseconds, and measure/flow.py takes the worst of
the two corners.
