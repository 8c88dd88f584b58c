# VREF overshoot of 11 % on the supply ramp

VREF peaked at 1.158 V at tt on the 2 us supply ramp, 10.8 % above its final
value (1.164 V at ss_cold and 1.198 V at ff_hot in the landed design), with
the old start-up cell and with the new latch alike. The start-up cell was not
the cause. Once the loop holds, OUT (VBP) follows VDDA, while the first-stage
output (first) is tied to VSSA by the NMOS mirror. The ramp therefore drives
about 1 uA (0.6 pF at 1.65 V/us) through the Miller capacitor into first, and
the first stage can only answer with about 13 mV of input error, which reaches
VREF multiplied by 1 + R2/R1 (about 110 mV).

A copy of the Miller capacitor from VDDA to the mirror's diode node cancelled
the current, but it put a pole near 4.5 MHz on the mirror, and
bandgap_loop_pm fell from 67.3 to 48.6 degrees at tt (`signoff sim` of
loop_bandgap). The cancellation now has a path of its own: XCS, equal to the
Miller capacitor, drives a diode XMN1 from VDDA, and XMN2 draws the mirrored
current out of first. Neither carries current once the ramp node has
discharged, so the phase margin is unchanged (67.0, 71.9 and 62.2 degrees at tt, ss_cold and ff_hot)
and the ramp overshoot is 0.00 % at every corner
(`signoff sim signoff/patina.toml startup -j 2`).

Note that XMN1's node discharges slowly after the ramp through its own
subthreshold current, so XMN2 draws a current out of first that falls as
1/t. At tt VREF still reads 0.12 mV low 32 us after the ramp, far inside the
1 % settling band, and it creeps up by about 0.3 mV from 9 to 25 us after the
ramp, which is the drift that the linearity walk sees (about 0.007 LSB of
INL).
