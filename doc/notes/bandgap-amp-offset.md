# Bandgap amplifier offset of 0.88 mV

A scratch run of 30 mismatched bandgaps gave 0.88 mV of amplifier input offset
sigma and 11 mV of VREF sigma. The mirror load dominated the offset because the
pair's gm was low.

The pair was widened to W 80 um and L 3 um. The same scratch run then gave
0.68 mV offset sigma and 10.1 mV VREF sigma, against the 15 mV limit.
