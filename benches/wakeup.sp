PATINA-REF wake-up at code 255

.include $ROOT/analog/patina_ref.spice
.include $ROOT/analog/dac_array.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/whole_circuit.inc

* PD held for 5 us after the supply ramp
vpd pd_in 0 pwl(0 {vddd} 7u {vddd} 7.001u 0)

* code 255
vcode0 code_in0 0 {vddd}
vcode1 code_in1 0 {vddd}
vcode2 code_in2 0 {vddd}
vcode3 code_in3 0 {vddd}
vcode4 code_in4 0 {vddd}
vcode5 code_in5 0 {vddd}
vcode6 code_in6 0 {vddd}
vcode7 code_in7 0 {vddd}

.save v(pd) v(ready) v(vdda) v(xdut.pd_hv) v(vref) v(vout) i(vdda)

.control
set wr_singlescale
set wr_vecnames

* power up with PD high, release, and run 30 us past the release
* The final value is the mean of the last microsecond, which the post-script
* accepts only if the output has stopped moving over the last 10 us. An
* operating point of the active top stalls for many minutes in the cold.
tran 5n 37.5u 0 50n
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
