PATINA-REF wake-up at code 255

.include $ROOT/analog/patina_ref.spice
.include $ROOT/analog/dac_array.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/whole_circuit.inc

* PD held for 5 us after the supply ramp
vpd pd_in 0 pwl(0 {vddd} {release} {vddd} {release+1n} 0)

* code 255
vcode0 code_in0 0 {vddd}
vcode1 code_in1 0 {vddd}
vcode2 code_in2 0 {vddd}
vcode3 code_in3 0 {vddd}
vcode4 code_in4 0 {vddd}
vcode5 code_in5 0 {vddd}
vcode6 code_in6 0 {vddd}
vcode7 code_in7 0 {vddd}

* Run 3.4 us past READY, which rises about 16.6 us after the release. The
* post-script takes the final value from the last 0.5 us and accepts it only
* if it agrees with the 0.5 us that ended 2 us earlier.
.tran 5n {release+20u} 0 50n

.save v(pd) v(ready) v(vdda) v(xdut.pd_hv) v(vref) v(vout) i(vdda)

.control
set wr_singlescale
set wr_vecnames
run
let pd = v(pd)
let ready = v(ready)
let vdda = v(vdda)
let pd_hv = v(xdut.pd_hv)
let vref = v(vref)
let idda = -i(vdda)
let vout = v(vout)
wrdata wakeup.dat pd ready vdda pd_hv vref idda vout
.endc

.end
