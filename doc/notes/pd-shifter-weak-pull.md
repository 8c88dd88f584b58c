# Weak pull of the PD shifter was 100 times too strong

The first weak pull toward power-down was one hv PMOS of 0.15/10 um with its
gate at ground. It passed 1.8 uA at tt while the macro was active, far above
the tens of nanoamps intended. A stack of diode-connected devices was tried
next and swung from femtoamps at tt to picoamps at ff_hot, too weak to flip the
latch reliably.

The pull is now a diode-connected 0.15/10 um PMOS above a 0.15/10 um PMOS whose
gate sits on VDDD. It draws 5 to 44 nA while active, and with VDDD lost it
pulls with 110 to 230 nA, which flips the latch to power-down within 0.1 us
(level-shifter bench run as a scratch deck at tt, ss_cold and ff_hot, at both
VDDA ends).
