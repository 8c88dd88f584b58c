# Bandgap loop margin with the drawn core's wire loads

The schematic carried estimated wire loads of 10 to 50 fF. The extraction of
the drawn core (`signoff run signoff/bandgap.toml`, parasitics "c") gives
125 fF on VBP, 121 fF on VA, 84 fF on VB, 53 fF on VREF and 105 fF on the
amplifier's first stage, mostly from the Metal3 trunks that join the rows.

The loop bench breaks the loop between the amplifier and the core gate line, so
it must run the schematic pieces, and the cell schematics can no longer hold
ideal capacitors once the layout is matched against them. The bench now adds
the extracted loads on the nets that the pieces bring out, which gives 63.8,
68.3 and 59.3 degrees at tt, ss_cold and ff_hot (signoff sim of loop_bandgap).
A scratch run that also loaded the inner nets (first stage 105 fF, VBC 42 fF,
mirror and tail nodes 37 to 82 fF, kick 67 fF) through copies of the cells gave
62.1, 66.5 and 57.9 degrees, so the bench reads about 1.5 degrees high against
the drawn core. Both stay above the 45 degree limit.
