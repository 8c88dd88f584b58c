# PD shifter left power-down while the supplies ramped

In the first whole-circuit run the supplies ramped together with the PD pin
high. At 0.6 us VDDD was near 0.35 V, where the bench's pin buffer and the
shifter's input inverter are not valid logic: the buffer's output sat at half
of its supply. The active-side hv pull-down saw enough gate drive to beat the
weak pull, PD_HV fell, and the bandgap tried to start at VDDA near 1 V. ngspice
then stopped with a time step too small in the npn array at 0.79 us.

The active-side pull-down of level_shifter_pd now sits above an hv NMOS whose
gate is VDDD, so the shifter cannot leave power-down until VDDD passes the hv
threshold. The pull-down pair is twice as wide to keep its strength. The
level-shifter bench still flips and still falls to power-down on VDDD loss at
tt and ss_cold at both VDDA ends (signoff sim, schematic).
