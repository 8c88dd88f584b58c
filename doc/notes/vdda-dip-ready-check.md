# VDDA dip post-script read READY on its own edge

The first ff_hot run of the vdda_dip bench printed no row figure. Its
post-script stopped with "READY is not high when VDDA leaves its range",
although READY had risen at 23.60 us and stayed high until 24.88 us, 2.1 ns
after PD (build/h_dip/ff_hot_post_error). The check read READY at the instant
of its own rising crossing, where the interpolated value is half of VDDD, so
the rounding decided the outcome. At tt and ss_cold it had passed by chance.

The check now reads READY where VDDA starts to fall (10 mV below its level,
or at the PD assertion if that comes first, less 20 ns), and looks for the
fall from there. A test holds a record whose READY falls before the dip.
The tt and ff_hot runs were repeated with the corrected script, and the
ss_cold record, measured again with it, gives the same figures.
