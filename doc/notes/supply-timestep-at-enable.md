# Supply bench stopped with a time step too small at EN

The first supply run released PD at 24.0 us. At tt it stopped at 40.376 us,
the clock edge on which EN rose, with a time step too small on a node of the
bench's VDDD domain. The same run without KLU, with a smaller maximum step, or
with 1 ns bridge edges stopped at the same instant. Released at 24.2 us, so
that EN rises on another clock edge, it ran on. The function and wake-up
benches, which release at 7 us, raise EN at 23.4 us and never stopped.

The release of the supply bench is now at 24.2 us. The cause inside ngspice
was not found, so a whole-circuit run that stops in the same way at another
corner should be tried with its release moved by a clock period or so.
