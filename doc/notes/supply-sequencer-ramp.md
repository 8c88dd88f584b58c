# Supply bench ramp with the sequencer's cells

With the synthesised sequencer's cells joined to the supply bench, and their
EN and READY outputs on bare 3 fF loads, the run at ss_cold stopped at 0.45
us, while VDDD ramps and VDDA is still at 0 V, with a time step too small in
an npn of the extracted core (CI rehearsal of 8f4311b,
build/signoff/patina/spec/supply/ss_cold). tt and ff_hot ran through. The
same deck ran through its ramp with the cells taken out, with gmin at 1e-11,
or with VDDA at 50 mV before its ramp, so the stop belongs to the step
sequence of the unpowered analog side (nodes held only by the 1 TOhm ties and
junction leakage) rather than to a fault of the cells (build/x_sup).

The cells' outputs now drive a kit buffer each on the macro's VDDD, the load
they would see in the macro, and the bench runs through at all three corners
(build/x_sup3, and the CI runs of 9d1536e and 24873c3). gmin was not raised,
since 1e-11 S across every junction would add tens of nA to the power-down
currents that the bench measures.
