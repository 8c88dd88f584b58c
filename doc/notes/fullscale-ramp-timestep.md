# Full-scale ramp stopped on a time step too small

The fullscale bench is a 17 us run of the analog top: the supplies ramp from
0 V in 2 us with PD high, PD is released at 7 us, EN follows 1 us later, and
VOUT at code 255 is read at the end. Its first form stopped with a time step
too small at 4 of the 9 corner and temperature points, and at 10 of the first
13 mismatch samples at tt. Every stop came while VDDA passed 0.6 to 1.3 V,
with the step already cut to 1e-20 s, mostly in the npn array (Q1, Q3) and
sometimes in the PD or EN buffer. It is a Newton failure at one state of
the ramp and not a coarse step: a step limit of 20 ns, a wider gmin, a
tighter or looser reltol, trtol, itl4, rshunt of 1 GOhm, a 1 us ramp, VDDD
ramped ahead of VDDA and the former cells of the reference path, bandgap
amplifier and start-up each failed on at least one of the same points.

First-order integration passes, but on its own it costs about 2000 steps a
microsecond. The VDDA ramp now carries a corner every 10 ns from 10% to 80%
of its final value, on the same straight line, and each corner restarts the
integration at first order through the window where the failures came. A
window from 0.3 to 0.9 us at 10 ns passed the points that had failed at tt
and ff_hot, and all 30 mismatch samples at tt, but ss_cold at -40 C then
stopped at 0.95 us. A window from 10% to 80% at 20 ns passed that point,
and ff_hot at -40 C stopped once the bandgap was simulated from its
extraction, so the corners are now 10 ns apart. The EN buffer sits on the
bench's VDDD like the code buffers, since on the macro's VDDD it was one of
the failing nodes.

The corners cost about 40 CPU seconds of the run, so a point takes about
100 CPU seconds at tt, above the one-minute aim. The whole-circuit benches
share the failure, since it lies in the macro's ramp and not in the bench.
