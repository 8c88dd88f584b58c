* Bandgap power-up for the temperature sweeps

* supply and power-down controls, ramped from 0 V for the power-up
.param v0=0
vdd vdda 0 pwl(0 {v0} 1u {v0} 3u {vdd})
vpd pd_src 0 0
rpd pd_src pd_hv 1k
vpdb pdb_src 0 pwl(0 {v0} 1u {v0} 3u {vdd})
rpdb pdb_src pdb_hv 1k

* bandgap and its next stage
xbg vdda 0 pd_hv pdb_hv vref ib_ref ib_cas bandgap
xcl vref 0 cap_cmim w=25.8u l=25.8u
xnr ib_ref ib_ref 0 0 sg13_hv_nmos w=2u l=4u ng=1
xnc ib_cas ib_cas 0 0 sg13_hv_nmos w=2u l=4u ng=1

* starting guesses for the sweeps, taken from the end of the power-up
* The inner nodes go by the drawn core's labels in its extraction (xcore_vbc
* for xcore.vbc), which the model bench's decks must use, since signoff fills in
* no names there. A run of the schematic core therefore stops on them.
.param n_vref=0 n_vbp=0 n_va=0 n_vb=0 n_vbc=0 n_first=0 n_kick=0 n_released=0 n_low=0
.nodeset v(vref)={n_vref} v(xbg.vbp)={n_vbp} v(xbg.va)={n_va} v(xbg.vb)={n_vb}
.nodeset v(xbg.xcore_vbc)={n_vbc} v(xbg.xamp_first)={n_first}
.nodeset v(xbg.xstart_kick)={n_kick} v(xbg.xstart_released)={n_released} v(xbg.xstart_low)={n_low}

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(vdda) v(xbg.vbp) v(xbg.va) v(xbg.vb) v(xbg.xcore_vbc) v(xbg.xamp_first)
save v(xbg.xstart_kick) v(xbg.xstart_released) v(xbg.xstart_low)

* power up at 27 C
option temp=27
tran 10n 8u
let last = length(time) - 1
let supply = v(vdda)[last]
let vref_end = v(vref)[last]
let vbp_end = v(xbg.vbp)[last]
let va_end = v(xbg.va)[last]
let vb_end = v(xbg.vb)[last]
let vbc_end = v(xbg.xcore_vbc)[last]
let first_end = v(xbg.xamp_first)[last]
let kick_end = v(xbg.xstart_kick)[last]
let released_end = v(xbg.xstart_released)[last]
let low_end = v(xbg.xstart_low)[last]

* hold the supply and set the guesses
* alterparam takes plain numbers here, since an expression fails after reset.
alterparam v0=$&supply
alterparam n_vref=$&vref_end
alterparam n_vbp=$&vbp_end
alterparam n_va=$&va_end
alterparam n_vb=$&vb_end
alterparam n_vbc=$&vbc_end
alterparam n_first=$&first_end
alterparam n_kick=$&kick_end
alterparam n_released=$&released_end
alterparam n_low=$&low_end
.endc
