PATINA-REF linearity over all codes
.include $ROOT/analog/patina_ref.spice
.include $ROOT/analog/dac_array.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies from 0 V, VDDD first, bench buffers on their own VDDD
* With both supplies on one 2 us ramp, three of the first four mismatch
* samples stopped with a time step too small in the npn array or the VDDD
* pin buffers. VDDD settled before VDDA ramps gets samples 1 to 13 through.
.param ramp=0.5u
vdda vdda 0 pwl(0 0 {ramp} 0 {2*ramp} {vdd})
vddd vddd 0 pwl(0 0 {ramp} {vddd})
vbench vbench 0 pwl(0 0 {ramp} {vddd})

* PD released at 3 us, EN raised 1 us later
vpd pd_in 0 pwl(0 {vddd} 3u {vddd} 3.001u 0)
ven en_in 0 pwl(0 0 4u 0 4.001u {vddd})

* binary walk, one code a hold
* Step n holds code n from start + n holds, so bit b is a square wave of
* period 2^(b+1) holds. Bit b's edge comes 10 + 3b ns after its step
* boundary, so a reading taken on the 50 ns grid at a boundary belongs to the
* code before it. Stagger the bits because at a carry the edges that eight
* sources computed for one instant lay a rounding error apart, and the run
* stopped with a time step of 6e-20 s there.
.param start=8u hold=250n
vbit0 code_in0 0 pulse(0 {vddd} {start+1*hold+10n} 1n 1n {1*hold-1n} {2*hold})
vbit1 code_in1 0 pulse(0 {vddd} {start+2*hold+13n} 1n 1n {2*hold-1n} {4*hold})
vbit2 code_in2 0 pulse(0 {vddd} {start+4*hold+16n} 1n 1n {4*hold-1n} {8*hold})
vbit3 code_in3 0 pulse(0 {vddd} {start+8*hold+19n} 1n 1n {8*hold-1n} {16*hold})
vbit4 code_in4 0 pulse(0 {vddd} {start+16*hold+22n} 1n 1n {16*hold-1n} {32*hold})
vbit5 code_in5 0 pulse(0 {vddd} {start+32*hold+25n} 1n 1n {32*hold-1n} {64*hold})
vbit6 code_in6 0 pulse(0 {vddd} {start+64*hold+28n} 1n 1n {64*hold-1n} {128*hold})
vbit7 code_in7 0 pulse(0 {vddd} {start+128*hold+31n} 1n 1n {128*hold-1n} {256*hold})

* pin buffers
xbuf_pd pd pd_in vbench 0 sg13g2_buf_1
xbuf_en en en_in vbench 0 sg13g2_buf_1
xbuf_code0 code0 code_in0 vbench 0 sg13g2_buf_1
xbuf_code1 code1 code_in1 vbench 0 sg13g2_buf_1
xbuf_code2 code2 code_in2 vbench 0 sg13g2_buf_1
xbuf_code3 code3 code_in3 vbench 0 sg13g2_buf_1
xbuf_code4 code4 code_in4 vbench 0 sg13g2_buf_1
xbuf_code5 code5 code_in5 vbench 0 sg13g2_buf_1
xbuf_code6 code6 code_in6 vbench 0 sg13g2_buf_1
xbuf_code7 code7 code_in7 vbench 0 sg13g2_buf_1

* macro with its pin loads
xdut vdda 0 vddd 0 pd en code0 code1 code2 code3 code4 code5 code6 code7 vout vref patina_ref
cvout vout 0 2p
cvref vref 0 1p

* Tie every node to ground through 1 TOhm and accept 0.1 nA of current error
* in Newton, as in the whole-circuit harness. Without them the ramp stops with
* a time step too small in the npn array or the VDDD buffers. A tie draws at
* most 3.3 pA against 1 uA a unit. The nominal die reads 0.011 LSB INL here
* and 0.004 LSB in a run without the wider tolerance.
.option klu rshunt=1e12 abstol=1e-10

.tran 50n {start+256*hold} 0 50n

.save v(vout) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)

.control
echo "linearity: ramp, release, and a walk through 256 codes"
* ramp and release with the default integration
stop when time > 5u
run

* Walk with the truncation error test relaxed, so that the step doubles after
* each edge up to the 50 ns cap, with backward Euler and the default relative
* tolerance. Only the end of each hold is read, where the output is the DC
* solution. The ramp stops with a time step too small under these settings,
* so they start once EN is up. With the project's reltol of 1e-4 the walk
* stopped at code 244 (step 168).
delete all
option trtol=1e6 maxord=1 reltol=1e-3
resume

* write the output and the code pins on the 50 ns grid
linearize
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
wrdata linearity.dat vout code0 code1 code2 code3 code4 code5 code6 code7
echo "linearity: walk done"
.endc
.end
