Bandgap start-up

* supply and power-down controls, shaped by the parameters of each run
.param v0={vdd} p0=0 t_edge=1u t_rise=2u
vdd vdda 0 pwl(0 {v0} 1u {v0} 3u {vdd})
vpd pd_src 0 pwl(0 {p0} 2u {p0} 2.1u 0)
rpd pd_src pd_hv 1k
vpdb pdb_src 0 pwl(0 {v0-p0} {t_edge} {v0-p0} {t_edge+t_rise} {vdd})
rpdb pdb_src pdb_hv 1k

* bandgap and its next stage
xbg vdda 0 pd_hv pdb_hv vref ib_ref ib_cas bandgap
xcl vref 0 cap_cmim w=25.8u l=25.8u
xnr ib_ref ib_ref 0 0 sg13_hv_nmos w=2u l=4u ng=1
xnc ib_cas ib_cas 0 0 sg13_hv_nmos w=2u l=4u ng=1

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(vdda) v(pd_hv)

* operating point with the supply up and PD low
op
wrdata startup_dc.dat v(vref)
let supply = v(vdda)
set supply = $&supply

* supply ramp from 0 V in 2 us with PD low
alterparam v0=0
alterparam p0=0
alterparam t_edge=1u
alterparam t_rise=2u
reset
tran 10n 35u
wrdata startup_ramp.dat v(vref) v(vdda)

* PD release at 2 us with the supply up
alterparam v0=$supply
alterparam p0=$supply
alterparam t_edge=2u
alterparam t_rise=100n
reset
tran 10n 35u
wrdata startup_release.dat v(vref) v(pd_hv)
.endc
.end
