# Start-up bench lost its PD-release run at tt and 3.6 V

After the latch and the clamp changes, the startup bench's PD-release run at
tt with VDDA 3.6 V stopped in its first operating point ('timestep too
small'), which held PD high with the supply up. The landed design converged
there, but an operating point with every bias branch off has no well-defined
currents and was fragile before (see the note on the top's operating point in
the cold).

Both transients of the bench now start from 0 V. The PD-release run ramps the
supply with PD high, as the whole-circuit benches do, and releases PD at 8 us,
and its trigger is the rising PDB_HV. The operating point that gives the DC
VREF has the supply up and PD low, where the core is biased. The bench runs at
tt with 3.0 and 3.6 V and at every corner
(`signoff sim signoff/patina.toml startup -j 2`).
