PATINA-REF supply currents, power-down entered three ways

.include $ROOT/analog/patina_ref.spice
.include $ROOT/analog/dac_array.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/whole_circuit.inc

* PD entries: the supply ramp, from active at 43 us, 1 us after the release at 64.5 us
vpd pd_in 0 pwl(0 {vddd} 24.2u {vddd} 24.201u 0 43u 0 43.001u {vddd} 64.5u {vddd} 64.501u 0 65.5u 0 65.501u {vddd})

* code 255, then 128 from 41.5 us
vcode_low code_low 0 pwl(0 {vddd} 41.5u {vddd} 41.501u 0)
vcode7 code_in7 0 {vddd}
rcode0 code_in0 code_low 1
rcode1 code_in1 code_low 1
rcode2 code_in2 code_low 1
rcode3 code_in3 code_low 1
rcode4 code_in4 code_low 1
rcode5 code_in5 code_low 1
rcode6 code_in6 code_low 1

.save v(pd) v(ready) v(vdda) v(xdut.pd_hv) v(vref) v(vout) i(vdda) i(vddd)
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)

.control
tran 5n 87u 0 50n
let pd = v(pd)
let ready = v(ready)
let vdda = v(vdda)
let pd_hv = v(xdut.pd_hv)
let vref = v(vref)
let idda = -i(vdda)
let iddd = -i(vddd)
let vout = v(vout)
let code0 = v(code0)
let code1 = v(code1)
let code2 = v(code2)
let code3 = v(code3)
let code4 = v(code4)
let code5 = v(code5)
let code6 = v(code6)
let code7 = v(code7)
set wr_singlescale
set wr_vecnames
wrdata supply.dat pd ready vdda pd_hv vref idda vout iddd code0 code1 code2 code3 code4 code5 code6 code7
.endc

.end
