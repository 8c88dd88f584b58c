# Start-up latch came up released on the supply ramp

With PD low during the supply ramp, the 0.5 uA chain charged low far more
slowly than the latch pull-ups charged released. At tt, with VDDA at 1.5 V,
low was at 0.15 V and released at 1.45 V, which counts as a release before
the core had started. A PMOS gate capacitor from low to VDDA did not lift low,
since it stays depleted until low lags VDDA by a threshold.

A 150 fF MIM capacitor (XCL, 10 um by 10 um) from low to VDDA now lifts low
with the supply, so XMA holds the latch armed from the start of the ramp. The
ramp gives one release at tt, ss_cold and ff_hot
(`signoff sim signoff/patina.toml startup -j 2`).
