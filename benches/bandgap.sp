Bandgap reference over temperature

* supply and power-down controls
vdd vdda 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd_hv 1k
vpdb pdb_src 0 {vdd}
rpdb pdb_src pdb_hv 1k

* bandgap and its next stage
xbg vdda 0 pd_hv pdb_hv vref ib_ref ib_cas bandgap
xcl vref 0 cap_cmim w=25.8u l=25.8u
xnr ib_ref ib_ref 0 0 sg13_hv_nmos w=2u l=4u ng=1
xnc ib_cas ib_cas 0 0 sg13_hv_nmos w=2u l=4u ng=1

.control
set wr_singlescale
set wr_vecnames
save v(vref)

* sweep out from 27 C to each end
dc temp 27 -40 -0.5
meas dc vref_v find v(vref) at=27
wrdata tc_cold.dat v(vref)
dc temp 27 125 0.5
wrdata tc_hot.dat v(vref)
.endc
.end
