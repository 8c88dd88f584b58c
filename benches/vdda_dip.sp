PATINA-REF VDDA dip while active at code 255

.include $ROOT/analog/patina_ref.spice
.include $ROOT/analog/dac_array.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/whole_circuit.inc

* time the dip
* VDDA starts to fall 17.5 us after the first release, 0.9 us after READY,
* falls to vdip in 1 us, stays there for 3 us and comes back in 1 us. The
* bench asserts PD where VDDA passes the bottom of its range (vdda_min) and
* releases it 2 us after VDDA is back at its level.
.param dip={release+17.5u} fall=1u hold=3u vdip=2.0 vdda_min=3.0 rewake=2u
.param leave={dip+fall*max(vdd-vdda_min,0)/(vdd-vdip)}
.param back={dip+2*fall+hold}
.param rerelease={back+rewake}

* clock through the second wake-up
.param clock_cycles={ceil((rerelease + 21u - release) / 250n)}

* pass the dip to the control block
.csparam vdda_top={vdd}
.csparam vdda_bottom={vdip}
.csparam dip_start={dip}
.csparam dip_low={dip+fall}
.csparam dip_end={dip+fall+hold}
.csparam dip_back={back}

* hold PD through the ramp, and again from the dip until 2 us after it
vpd pd_in 0 pwl(0 {vddd} {release} {vddd} {release+1n} 0 {leave} 0 {leave+1n} {vddd} {rerelease} {vddd} {rerelease+1n} 0)

* hold code 255
vcode0 code_in0 0 {vddd}
vcode1 code_in1 0 {vddd}
vcode2 code_in2 0 {vddd}
vcode3 code_in3 0 {vddd}
vcode4 code_in4 0 {vddd}
vcode5 code_in5 0 {vddd}
vcode6 code_in6 0 {vddd}
vcode7 code_in7 0 {vddd}

* Run 3.4 us past the second READY, as the wake-up bench does after its one.
.tran 5n {rerelease+20u} 0 50n

* Probe the start-up latch by its extracted name. signoff renames a probe into
* the drawn core only where a bench places the bandgap itself.
.save v(pd) v(ready) v(vdda) v(xdut.pd_hv) v(vref) v(vout) i(vdda) v(xdut.xbg.xstart_released)

.control
set wr_singlescale
set wr_vecnames

* Give the harness's VDDA source the dip after its ramp, whose points are
* repeated here, because a netlist cannot define the source twice.
alter @vdda[pwl] = [ 0 0 1u 0 1.5u $&vdda_top $&dip_start $&vdda_top $&dip_low $&vdda_bottom $&dip_end $&vdda_bottom $&dip_back $&vdda_top ]
run

let pd = v(pd)
let ready = v(ready)
let vdda = v(vdda)
let pd_hv = v(xdut.pd_hv)
let vref = v(vref)
let idda = -i(vdda)
let vout = v(vout)
let released = v(xdut.xbg.xstart_released)
wrdata vdda_dip.dat pd ready vdda pd_hv vref idda vout released
.endc

.end
