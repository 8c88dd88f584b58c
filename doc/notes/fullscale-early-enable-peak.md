# Output peak after the early EN of the full-scale benches

The fullscale and model benches raise EN from the bench 1 us after the PD
release, where the sequencer would wait 64 clock cycles. In those runs VOUT
at code 255 peaks at 2.36 to 2.52 V about 1.3 to 2 us after EN at every
corner, then settles to its final value well before it is read at 17 us. The
reference path is still starting when the switches are enabled, and the unit
sources run above their final current until the reference loop takes hold.

In the macro, EN comes from the sequencer about 16.4 us after the release. The
wakeup bench, which runs the sequencer, never shows VOUT above its final value:
its largest VOUT is 0.9996 V at tt, 1.0019 V at ss_cold and 0.9944 V at
ff_hot (wakeup runs at each corner, build/h_benches/wake_tt,
wakeup_ss_cold and wakeup_ff_hot). The peak is therefore a property of the
benches' early EN and not of a wake-up. The full-scale figures are read after
it has settled, and the benches check that VOUT is steady over their last
microsecond.
