# TC sweep started from a power-up

The bandgap bench started each half of its TC sweep from a bare operating
point. With seeds 11 and 37 one draw in 30 failed it (samples 110014 and
370016, 'timestep too small' in the transient operating point that ngspice
falls back to), so vref_sigma was not measured for those runs, although both
dies start from a supply ramp.

The bench now powers the bandgap up first. VDDA and PDB_HV ramp from 0 V in
2 us at 27 C (`option temp=27`), the run lasts 20 us, and the end of the ramp
gives .nodeset values for VREF, VBP, VA, VB, the cascode bias, the amplifier's
first stage and the three latch nodes. The supply source is then held at its
final value, the deck is reset, and each half of the sweep starts from those
guesses. Both halves agree at 27 C to well under the 0.1 mV that
measure/tc.py requires.

Every sample gives a value with the default seed and with three others
(`signoff sim signoff/patina.toml bandgap --corner tt --samples 30 --seed N -j 2`,
schematic):

| Seed | Samples with a value | vref_sigma | VREF range |
|---|---|---|---|
| default | 30 of 30 | 10.88 mV | 1.0257 to 1.0647 V |
| 11 | 30 of 30 | 9.47 mV | 1.0296 to 1.0721 V |
| 23 | 30 of 30 | 9.66 mV | 1.0271 to 1.0685 V |
| 37 | 30 of 30 | 11.43 mV | 1.0231 to 1.0641 V |

Before the change, seed 23 gave 9.66 mV and seeds 11 and 37 gave no figure.
With the default seed at ss_cold and at ff_hot (`--corner ss_cold --samples 30`,
`--corner ff_hot --samples 30`) every sample gives a value too, and both
halves of each sweep agree at 27 C. That includes ff_hot sample 5, which
failed its operating point before, and ss_cold samples 1 and 10, whose halves
disagreed before.

The box TC at the corners is unchanged: 11.5, 25.5 and 10.4 ppm/C at tt,
ss_cold and ff_hot, at 3.0 and 3.6 V alike.
