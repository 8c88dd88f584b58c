# Step transient hid a ringing loop

A test loop with 1.4 degrees of margin by double injection showed only 0.75%
overshoot in the small-step transient. Gear integration with coarse time steps
damped the ringing numerically.

The step transient of loop_reference now holds its maximum step to 2 ns. With
that step the same test loop rang at the 62 MHz that the double injection
predicted, so the overshoot is a fair cross-check of pm_deg.
