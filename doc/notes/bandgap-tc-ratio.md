# Bandgap TC of 24.6 ppm/C with R2/R1 = 7

The first core used 28 R2 segments against 4 R1 segments (R2/R1 = 7.0). Its
box TC was 24.6 ppm/C at tt, with the curve's peak at -17 C instead of near
the middle of the range, so the ratio was too coarse to centre it.

Finer segments of the same rppd, 43 against 6 (R2/R1 = 7.17), put the peak near
27 C and gave 11.5 ppm/C at tt at both supply ends (bandgap bench, schematic).
