# Operating point of the whole top stalls in the cold

An operating point of the analog top at ss_cold and -40 C ran for more than
ten minutes in dynamic gmin stepping, and at tt and -40 C it took ten
minutes. The bandgap alone converges in under a second at the same corners,
and nodesets on the bandgap, the reference loop and the shifters, source
stepping in place of gmin stepping, and pseudo-transient stepping did not
shorten it.

An operating point in power-down, as the start of a transient, failed at ff_hot
and 27 C with singular matrices in the R2 string, and a supply ramp from 0 V
with EN held high stopped on a time step too small in the npn array near
0.8 V at ss_cold and -40 C.

The fullscale bench is now a whole-circuit run on the same harness as the
function bench: the supplies ramp with PD high, PD is released at 7 us, and
VOUT at code 255 is averaged over the last microsecond of a 28 us run. It
prints no figure unless READY is high and the last two one-microsecond
averages agree within 0.1 LSB. It read 0.9959 to 1.0074 V at ss_cold and
ff_hot at -40, 27 and 125 C (signoff sim, schematic).
