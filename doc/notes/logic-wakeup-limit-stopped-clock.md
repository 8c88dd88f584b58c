# Logic bench: 25 us limit applied with a stopped clock

Seen: the first run of tb/patina_ref_tb.sv ended with 2 failures, both in the case
clock_stopped: "wake-up took 36.433 us" for the clock started 20 us after the release and
for the clock stopped 20 us during the count.

Cause: the bench held every wake-up to the specification's 25 us. That limit assumes the
4 MHz clock runs from the release on. With the clock stopped the count waits by design, so
the wake-up is longer by the time the clock was stopped.

Fix: the 25 us limit is checked only for wake-ups whose clock ran from the release on. The
edge counts of EN and READY and the check that READY rises only once VOUT lies within
0.5 LSB of its final value still apply to every wake-up. The bench then printed
`failures = 0` (135 checks in 5 cases).
