Bandgap start-up

* supply and power-down controls, shaped by the parameters of each run
* Both runs ramp the supply from 0 V, so neither starts from an operating point in power-down.
.param v0={vdd} pd=0
vdd vdda 0 pwl(0 {v0} 1u {v0} 3u {vdd})
vpd pd_src 0 pwl(0 0 1u 0 3u {pd*vdd} 8u {pd*vdd} 8.1u 0)
rpd pd_src pd_hv 1k
vpdb pdb_src 0 pwl(0 {v0} 1u {v0} 3u {vdd-pd*vdd} 8u {vdd-pd*vdd} 8.1u {vdd})
rpdb pdb_src pdb_hv 1k

* bandgap and its next stage
xbg vdda 0 pd_hv pdb_hv vref ib_ref ib_cas bandgap
xcl vref 0 cap_cmim w=25.8u l=25.8u
xnr ib_ref ib_ref 0 0 sg13_hv_nmos w=2u l=4u ng=1
xnc ib_cas ib_cas 0 0 sg13_hv_nmos w=2u l=4u ng=1

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(vdda) v(pdb_hv) v(xbg.xstart.released)

* operating point with the supply up and PD low
op
wrdata startup_dc.dat v(vref)

* supply ramp from 0 V in 2 us with PD low
alterparam v0=0
alterparam pd=0
reset
tran 10n 35u
* Name the latch node here, since an extracted core renames the probe.
let released = v(xbg.xstart.released)
wrdata startup_ramp.dat v(vref) v(vdda) released

* supply ramp with PD high, PD released at 8 us
alterparam v0=0
alterparam pd=1
reset
tran 10n 41u
let released = v(xbg.xstart.released)
wrdata startup_release.dat v(vref) v(pdb_hv) v(vdda) released
.endc
.end
