# Start-up overran at ss, -40 C and 3.6 V

With the first latch and clamp, the PD release at the ss process, -40 C and
VDDA 3.6 V (a crossing of the specification's ranges) gave two releases and
7.7 % overshoot, while tt, ss_cold and ff_hot passed. The injector current
rises with VDDA, so VBP ran past its final level before VREF, behind its 1 pF
load, reached the release level, and VREF peaked at 1.095 V. At release, first
sat near 0.37 V, held there by a clamp sized only to keep it above ground, far
under the level at which XM5 conducts. XM6 then pulled VBP up to 2.85 V, the
core nearly stopped, and VREF sagged to 0.665 V, just under the 0.66 V re-arm
level at -40 C, so the latch re-armed and injected again.

Each of two changes alone was not enough. Halving the injector left two
releases, and a wider clamp gave one release with 8.6 % overshoot. Together
they give one release and no overshoot. XMK2, an always-on degeneration under
XMK, halves the injector to about 3 uA, and XMCL is now W 10 um, L 1 um, so
first waits just under XM5's threshold (scratch runs of the startup deck at
ss 3.6 V and -40 C, then every corner). The startup bench now holds at ss_cold
with VDDA 3.6 V, ff_hot with VDDA 3.0 V and tt with 3.0 and 3.6 V
(`signoff sim signoff/patina.toml startup --corner C --at vdd=V -j 2`).
