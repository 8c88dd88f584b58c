PATINA-REF function: code walk after READY

.include $ROOT/analog/patina_ref.spice
.include $ROOT/analog/dac_array.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/whole_circuit.inc

* PD held for 5 us after the supply ramp
vpd pd_in 0 pwl(0 {vddd} {release} {vddd} {release+1n} 0)

* code 255 until the walk 0 255 1 2 4 8 16 32 64 128 127 129 85 170 254,
* one code each 0.25 us from 24 us, 0.4 us after READY
vcode0 code_in0 0 pwl(0 {vddd} 24u {vddd} 24.001u 0 24.25u 0 24.251u {vddd} 24.75u {vddd} 24.751u 0 26.5u 0 26.501u {vddd} 27.25u {vddd} 27.251u 0)
vcode1 code_in1 0 pwl(0 {vddd} 24u {vddd} 24.001u 0 24.25u 0 24.251u {vddd} 24.5u {vddd} 24.501u 0 24.75u 0 24.751u {vddd} 25u {vddd} 25.001u 0 26.5u 0 26.501u {vddd} 26.75u {vddd} 26.751u 0 27.25u 0 27.251u {vddd})
vcode2 code_in2 0 pwl(0 {vddd} 24u {vddd} 24.001u 0 24.25u 0 24.251u {vddd} 24.5u {vddd} 24.501u 0 25u 0 25.001u {vddd} 25.25u {vddd} 25.251u 0 26.5u 0 26.501u {vddd} 26.75u {vddd} 26.751u 0 27u 0 27.001u {vddd} 27.25u {vddd} 27.251u 0 27.5u 0 27.501u {vddd})
vcode3 code_in3 0 pwl(0 {vddd} 24u {vddd} 24.001u 0 24.25u 0 24.251u {vddd} 24.5u {vddd} 24.501u 0 25.25u 0 25.251u {vddd} 25.5u {vddd} 25.501u 0 26.5u 0 26.501u {vddd} 26.75u {vddd} 26.751u 0 27.25u 0 27.251u {vddd})
vcode4 code_in4 0 pwl(0 {vddd} 24u {vddd} 24.001u 0 24.25u 0 24.251u {vddd} 24.5u {vddd} 24.501u 0 25.5u 0 25.501u {vddd} 25.75u {vddd} 25.751u 0 26.5u 0 26.501u {vddd} 26.75u {vddd} 26.751u 0 27u 0 27.001u {vddd} 27.25u {vddd} 27.251u 0 27.5u 0 27.501u {vddd})
vcode5 code_in5 0 pwl(0 {vddd} 24u {vddd} 24.001u 0 24.25u 0 24.251u {vddd} 24.5u {vddd} 24.501u 0 25.75u 0 25.751u {vddd} 26u {vddd} 26.001u 0 26.5u 0 26.501u {vddd} 26.75u {vddd} 26.751u 0 27.25u 0 27.251u {vddd})
vcode6 code_in6 0 pwl(0 {vddd} 24u {vddd} 24.001u 0 24.25u 0 24.251u {vddd} 24.5u {vddd} 24.501u 0 26u 0 26.001u {vddd} 26.25u {vddd} 26.251u 0 26.5u 0 26.501u {vddd} 26.75u {vddd} 26.751u 0 27u 0 27.001u {vddd} 27.25u {vddd} 27.251u 0 27.5u 0 27.501u {vddd})
vcode7 code_in7 0 pwl(0 {vddd} 24u {vddd} 24.001u 0 24.25u 0 24.251u {vddd} 24.5u {vddd} 24.501u 0 26.25u 0 26.251u {vddd} 26.5u {vddd} 26.501u 0 26.75u 0 26.751u {vddd} 27u {vddd} 27.001u 0 27.25u 0 27.251u {vddd})

.tran 5n 27.75u 0 50n

.save v(pd) v(ready) v(vdda) v(xdut.pd_hv) v(vref) v(vout) i(vdda)
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)

.control
run
let pd = v(pd)
let ready = v(ready)
let vdda = v(vdda)
let pd_hv = v(xdut.pd_hv)
let vref = v(vref)
let idda = -i(vdda)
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
wrdata function.dat pd ready vdda pd_hv vref idda vout code0 code1 code2 code3 code4 code5 code6 code7
.endc

.end
