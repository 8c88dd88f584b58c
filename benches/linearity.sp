PATINA-REF linearity over all codes
.include $ROOT/analog/patina_ref.spice
.include $ROOT/analog/dac_array.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, bench buffers on their own VDDD
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vddd}

* code walk, one code a hold
* Bit b of a binary count is a square wave of period 2^(b+1) holds, so code k
* is applied 10 ns after k holds and read at the end of its hold.
.param hold=250n
vbit0 code_in0 0 pulse(0 {vddd} {1*hold+10n} 1n 1n {1*hold-1n} {2*hold})
vbit1 code_in1 0 pulse(0 {vddd} {2*hold+10n} 1n 1n {2*hold-1n} {4*hold})
vbit2 code_in2 0 pulse(0 {vddd} {4*hold+10n} 1n 1n {4*hold-1n} {8*hold})
vbit3 code_in3 0 pulse(0 {vddd} {8*hold+10n} 1n 1n {8*hold-1n} {16*hold})
vbit4 code_in4 0 pulse(0 {vddd} {16*hold+10n} 1n 1n {16*hold-1n} {32*hold})
vbit5 code_in5 0 pulse(0 {vddd} {32*hold+10n} 1n 1n {32*hold-1n} {64*hold})
vbit6 code_in6 0 pulse(0 {vddd} {64*hold+10n} 1n 1n {64*hold-1n} {128*hold})
vbit7 code_in7 0 pulse(0 {vddd} {128*hold+10n} 1n 1n {128*hold-1n} {256*hold})

* PD low, EN high, code buffers
vpd pd_in 0 0
ven en_in 0 {vddd}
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

* Hold each code until it settles, with the truncation error test relaxed so
* that the step doubles after each edge up to a 50 ns cap. Only the end of
* each hold is read, where the output is the DC solution. A .dc sweep misses
* direct Newton at every code, because the kit's PSP models have no voltage
* limiting, and its gmin fallback restarts from zero at about 9 s a code.
* Keep backward Euler, the step cap and the 1 ns edges, because without any
* of them the walk stops with a timestep too small within the first 30 codes.
.option klu trtol=1e6 maxord=1
.tran {hold} {256*hold} 0 50n

.control
set noinit
echo "linearity: walking 256 codes"
run

* write code and settled output for the post-script
linearize v(vout)
let code = vector(256)
let vout = v(vout)[1,256]
setscale code
set wr_singlescale
set wr_vecnames
wrdata linearity.dat vout
echo "linearity: walk done"
.endc
.end
