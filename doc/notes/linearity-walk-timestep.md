# Linearity walk stops in half of the mismatch samples

In the first CI run, 16 of the 30 mismatch samples of the linearity walk
stopped with a time step too small, most of them at 8, 16, 32 or 60 us, where
a code carry such as 63 to 64 or 127 to 128 flips many bits at once, and four
at the initial time point. The failing device was the npn Q1 of the bandgap
or a node of the bench's VDDD domain (pd, code1, the EN buffer). The 14
samples that ran gave at most 0.103 LSB INL and 0.188 LSB DNL, against limits
of 1.0 and 0.25 LSB.

This is not fixed yet, and the inl row stands in signoff/pending. A walk in
Gray-code order, so that one bit changes a step, and a look at the npn's
operating region at those instants are the next things to try.
