# Extracted npn devices run with self-heating

The schematic turns self-heating off on every npn13G2 (`selft=0`), since its
thermal node stalled operating points at zero current and in the cold. The
netlist that signoff extracts from the drawn core writes each device as
`npn13g2 nx=1`, so the kit's default `selft=1` applies in every bench that
simulates the extracted core. At 5 uA and about 0.7 V a device dissipates
about 4 uW, which its thermal resistance turns into well under 0.05 K.

The extracted core met vref_tc at every corner (`signoff run
signoff/bandgap.toml`), and the start-up, full-scale and linearity benches
converged through their supply ramps with it. Several of the linearity
samples that stop at a code edge name an npn of the extracted core as the
trouble device, so its thermal node stays a suspect there.
