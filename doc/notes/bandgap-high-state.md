# High VREF reading of the TC sweep

With CI's sample 1 at ss_cold, the hot half of the landed TC sweep began at
1.5497 V at 27 C and fell back to the normal curve within two points, while
the cold half read 1.0514 V. The hot half's first point started from the last
point of the cold half, at -40 C.

The reading is not a second operating point. A transient started there, with
.ic on every core and amplifier node and the latch released, leaves it within
0.5 us and settles at the normal VREF. A 0.2 uA, 0.2 us pull on VBP at 1 us
only disturbs it briefly. The initial conditions are those of the landed
sweep's high point:

    .ic v(vref)=1.5497 v(xbg.vbp)=1.5769 v(xbg.va)=0.67426 v(xbg.vb)=0.67408
    .ic v(xbg.xcore.vbc)=0.99226 v(xbg.ib_amp)=1.32211 v(xbg.xcore.q2)=0.55084
    .ic v(xbg.xcore.q3)=0.67248 v(xbg.xamp.first)=1.17418 v(xbg.xamp.diode)=1.17471
    .ic v(xbg.xamp.tail)=1.92041 v(xbg.xamp.pbias)=1.58147
    .ic v(ib_ref)=1.3260 v(ib_cas)=1.3223 and the mirror sources s1 to s7 near 2.29 V

| Design | Process, temperature, supply | VREF at 0.99 us | VREF at 20 us |
|---|---|---|---|
| current | ss, 27 C, 3.0 V | 1.0514 V | 1.0514 V |
| current | ff, 27 C, 3.6 V | 1.0436 V | 1.0424 V |
| current | ff, 125 C, 3.6 V | 1.0409 V | 1.0413 V |
| landed | ss, 27 C, 3.0 V | 1.0514 V | 1.0514 V |

Every run uses mismatch sample 1 and the startup bench's load (scratch
transients, schematic). An operating point of the landed design with nodesets
at the same values and reltol 1e-6 also converges to 1.05137 V. The 1.55 V
value was therefore a false convergence of the sweep's first point after a
jump of 67 C. Both halves of the sweep now start from a power-up (see the note
on the sweep start), and measure/tc.py still prints no figure if they differ
by more than 0.1 mV at 27 C.
