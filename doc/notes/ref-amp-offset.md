# Reference amplifier offset and its compensation

The reference amplifier's offset reaches the full scale one to one through
VSET. With 2 um NMOS loads it was 5.1 mV sigma (0.49% of full scale) in 16
fixed-seed mismatch samples of a scratch operating point, against a target
under 0.1%.

The load's share falls with its length alone, since its Vt sigma falls with
the square root of WL while its gm rises with the square root of W/L. Loads
of w 4 um l 10 um brought the offset to 2.7 mV, and the pair's own share
then mattered too. The amplifier now has a w 40 um l 4 um PMOS pair and loads
of two w 4 um l 10 um devices in series, an l of 20 um beyond the PCell's
10 um range. The same 16 samples read 0.89 mV sigma, 0.085% of full scale:

| Pair | Loads | Offset sigma |
|---|---|---|
| w 10 l 2 | w 4 l 2 | 5.11 mV |
| w 10 l 2 | w 4 l 10 | 2.68 mV |
| w 20 l 4 | w 4 l 10 | 1.68 mV |
| w 40 l 4 | w 4 l 10 | 1.22 mV |
| w 40 l 4 | two w 4 l 10 in series | 0.89 mV |

The long loads put the mirror pole near the crossover, and the large pair
loads the first stage. With the old second stage (XM5 at 10 uA) and a 1.5 pF
Miller capacitor the margin fell to 42 degrees at ff_hot, and raising the
nulling resistor to 70 kOhm restored the margin but left a loop-gain plateau
only 3.8 dB below 0 dB near 30 MHz at ss_cold. The second stage now runs at
20 uA (XM6 w 20 um, XM5 w 8 um l 10 um, four times the load's W/L), with a
2 pF Miller capacitor and a 35 kOhm nulling resistor. Scratch double-injection
runs with an ideal bias gave 88, 102 and 74 degrees at tt, ss_cold and
ff_hot with at least 9.4 dB of gain margin. The loop_reference bench, fed by
the bandgap, reads 90.2, 93.0 and 83.6 degrees at tt, ss_cold and ff_hot,
83.4 degrees at ff_hot with 3.0 V and 93.3 degrees at ss_cold with 3.6 V,
with at most 0.04% overshoot on a 10 mV VREF step (signoff sim, schematic).

Note that XM5 was w 4 um ng=2 against XM4's w 4 um, which is the same
device in the kit's model, since w is the total width. Its current now
follows from its W/L alone.
