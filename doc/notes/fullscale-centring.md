# Full scale 2% low with counts chosen before VREF was known

The first RSET and RL counts (68 and 4 segments, k = 16) were sized for an
assumed VREF of 1.06 V. With the simulated VREF of 1.0454 V the full scale was
0.981 V at 27 C.

The counts are now 50 and 3 segments, so FS = 255 * 3 / (16 * 50) * VREF =
0.95625 * VREF = 0.9997 V, and the fullscale bench read 1.0004 V at tt and
27 C (signoff sim, schematic).
