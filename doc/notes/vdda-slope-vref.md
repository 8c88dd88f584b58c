# VREF moves while VDDA slews inside its range

In the vdda_dip run at tt, VDDA falls from 3.3 V at 1.3 V/us. In the 0.23 us
before it leaves its range, with PD still low and READY still high, VREF
falls from 1.045 to 0.942 V and VOUT at code 255 from 0.9994 to 0.9696 V,
7.65 LSB (dip_droop_lsb, build/h_dip/tt). PD then clears READY within 2.1 ns,
and the second wake-up is normal, so the power-up rule holds. The droop is a
weakness of the bandgap under a supply slope, not of the rule. At ff_hot
VDDA falls from 3.6 V at 1.6 V/us, and VREF droops by 148 mV and VOUT by
16.95 LSB (build/h_dip/ff_hot). At ss_cold VDDA starts at 3.0 V, leaves its
range at once, and the droop is 0.05 LSB.

The bandgap alone with its loads shows the same droop, in proportion to the
slope as a capacitive current would give it. The runs are scratch transients
of the extracted core at tt with PD low (build/h_dip/slew), VDDA stepped
between 3.0 and 3.3 V:

| VDDA step | Slope | VREF extreme | Departure |
|---|---|---|---|
| 3.3 to 3.0 V | 1.3 V/us | 0.933 V | -112 mV |
| 3.3 to 3.0 V | 0.13 V/us | 1.033 V | -12 mV |
| 3.3 to 3.0 V | 0.013 V/us | 1.044 V | -1.1 mV |
| 3.0 to 3.3 V | 1.3 V/us | 1.134 V | +89 mV |

## Cause

On a falling supply the Miller capacitor XCC of the bandgap amplifier draws
about 0.8 uA (0.6 pF at 1.3 V/us) out of the first-stage output, which falls
by 43 mV. The loop answers with an input error, which reaches VREF
multiplied by 1 + R2/R1. The supply-ramp cancellation (XCS, XMN1 and XMN2,
see the note on the ramp overshoot) can only sink current from the first
stage. XCS pulls its node from 0.42 to 0.14 V, which turns XMN2 off, so
nothing cancels the current.

A rising step of the same slope inside the range gives +89 mV although the
cancellation node rises to 0.65 V as intended. Its cause is not yet traced.
The ramp-overshoot row is judged on the start-up bench's ramp from 0 V, not
on a step inside the range while the macro is active, so it does not cover
this case.

## Fix

No fix is in the circuit yet. Two are open: a cancellation that acts in both
directions and holds while the loop is closed, or a limit on the VDDA slope
in the pin table (about 0.01 V/us keeps the droop near 0.2 LSB). The project
row vdda_dip_droop reports the falling case at every run of the vdda_dip
bench.
