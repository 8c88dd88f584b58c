# Cascode bias stack dropped too much

The first VBC generator stacked two diode-connected hv PMOS under VDDA. The
hv PMOS is weak (KP near 28 uA/V2), so at 5 uA the stack dropped 2.2 to 2.9 V
and left the unit sources without headroom at ss_cold.

VBC now comes from one diode-connected hv PMOS of w 3 um and l 10 um, which
drops 1.6 to 1.7 V at tt, ss_cold and ff_hot and leaves 0.62 to 0.80 V across
the unit sources (scratch operating points with a bench VREF of 1.06 V).
