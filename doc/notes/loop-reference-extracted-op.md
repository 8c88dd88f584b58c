# Reference loop operating point with the extracted bandgap

The loop_reference bench takes its VREF and the amplifier's bias tap from the
bandgap itself. Once the bandgap was drawn, signoff simulated the bandgap
cell from its extraction, and the operating point at ff_hot failed in gmin
stepping, source stepping and the transient fallback. Nodesets for the
bandgap and reference nodes taken from a 10 us power-up of the same bench
did not help.

The bench now places the bandgap's three pieces (core, amplifier and
start-up cell) from their schematics, the same way the loop_bandgap bench
opens its loop. It carries none of the drawn core's wire loads, which cost
the bandgap loop about 4 degrees (bandgap-loop-extracted-loads.md), so its
figure is that of the schematic bandgap. Its
operating point converges at every corner, and the margin at ff_hot, 83.6
degrees, lies within 0.2 degrees of the run with the schematic bandgap cell
before it was drawn. The full scale, which starts from a power-up, uses the
extraction.
