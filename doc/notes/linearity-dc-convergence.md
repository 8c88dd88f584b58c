# Linearity as DC points missed Newton at every code

The first linearity bench swept all 256 codes as a `.dc` sweep on the analog
top. At almost every code direct Newton failed and ngspice fell back to gmin
stepping, which restarts from zero: about 9 s a code at tt, so 35 to 45
minutes a sample against the 1 to 2 minutes planned. The kit's PSP103 source
has no voltage-limiting calls, so through OSDI the MOS devices get none. A code
step flips level-shifter latches, which have no continuous DC path between
their states, and swings the switch gates by 3.3 V, and Newton linearized at
the old point throws the unit tail nodes and VOUT far out. Raising itl2 to
1000, a Gray-code order with one bit a step, and KLU against the default
solver did not change it, and the same fallback was seen on a reduced deck
with no bandgap, shifters or drivers.

The bench is now one transient walk through the 256 codes, 250 ns a code
with 1 ns edges, read at the end of each hold. It uses backward Euler, a
relaxed truncation-error test (trtol=1e6) and a 50 ns step cap, and the values
read differ from a walk with 1 us holds by about 0.001 LSB on codes 0 to 15.
A sample takes 3.4 to 4 minutes at tt (signoff sim). The second-order Gear
walk stopped with a time step too small at code 24, a walk with no step cap
at code 3, and one with 10 ns edges at code 16 or 20, which is why each of
the three settings stays.
