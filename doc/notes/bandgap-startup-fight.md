# Start-up fought the error amplifier after a PD release

After a PD release, VREF took 12.5 us to settle. The injector pulled the gate
line down fast, and through the 2.4 pF Miller capacitor that dragged the
amplifier's first-stage output to -0.6 V. The amplifier, barely biased yet,
then pulled the gate line back up, and the cycle repeated for about 10 us.

The Miller capacitor went down to 0.6 pF, the injector is limited to about
6 uA by an L of 10 um, and the input pair is wider. The release start-up is now
2.2 us at tt (startup bench, schematic), with 67 degrees of loop phase margin.
