# Whole-circuit runs stopped with a time step too small at EN

The sequencer's clock was first a digital oscillator (d_osc), to save the
analog time points of a clock source. The supply bench then stopped at the
clock edge on which EN rose: at tt at 40.376 us with the release at 24.0 us,
and at ff_hot at 40.626 us with the release at 24.2 us. The time step had
fallen to 6e-20 s, which is the floating-point resolution of a time near
40 us, so the run was trying to reach a breakpoint a rounding error away from
the digital event. Runs without KLU, with a smaller maximum step, with 1 ns
bridge edges or with a 1 ps minimum breakpoint stopped at the same instant.
The function and wake-up benches, whose EN rises near 23 us, had not stopped.

The clock is now a pulse source into the adc_bridge, so every clock event sits
on an analog time point. The supply run at ff_hot then ran past EN.
