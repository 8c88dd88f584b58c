# Extracted npn devices run with self-heating

The schematic turns self-heating off on every npn13G2 (`selft=0`), since its
thermal node stalled operating points at zero current and in the cold. The
netlist that signoff extracts from the drawn core writes each device as
`npn13g2 nx=1`, so the kit's default `selft=1` applies in every bench that
simulates the extracted core. Each 5 uA leg is shared by 9 devices (Q1, Q3)
or 72 (Q2), so a device carries 0.56 or 0.07 uA and dissipates about 0.39 or
0.05 uW. The kit's thermal resistance of 11.3 kK/W for Nx = 1 turns that into
4.4 and 0.6 mK.

The extracted core met vref_tc at every corner (`signoff run
signoff/bandgap.toml`), and the start-up, full-scale and linearity benches
converged through their supply ramps with it. Several of the linearity
samples that stop at a code edge name an npn of the extracted core as the
trouble device, so its thermal node stays a suspect there.
