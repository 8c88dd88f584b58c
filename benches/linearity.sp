PATINA-REF linearity over all codes
.include $ROOT/analog/patina_ref.spice
.include $ROOT/analog/dac_array.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, bench buffers on their own VDDD
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vddd}

* code bits decoded from the swept index
* The 0.5 offset keeps floor() off the integer sweep points.
vindex index 0 0
bbit0 code_in0 0 v={vddd}*(floor(v(index)+0.5) - 2*floor((v(index)+0.5)/2))
bbit1 code_in1 0 v={vddd}*(floor((v(index)+0.5)/2) - 2*floor((v(index)+0.5)/4))
bbit2 code_in2 0 v={vddd}*(floor((v(index)+0.5)/4) - 2*floor((v(index)+0.5)/8))
bbit3 code_in3 0 v={vddd}*(floor((v(index)+0.5)/8) - 2*floor((v(index)+0.5)/16))
bbit4 code_in4 0 v={vddd}*(floor((v(index)+0.5)/16) - 2*floor((v(index)+0.5)/32))
bbit5 code_in5 0 v={vddd}*(floor((v(index)+0.5)/32) - 2*floor((v(index)+0.5)/64))
bbit6 code_in6 0 v={vddd}*(floor((v(index)+0.5)/64) - 2*floor((v(index)+0.5)/128))
bbit7 code_in7 0 v={vddd}*(floor((v(index)+0.5)/128) - 2*floor((v(index)+0.5)/256))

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

.control
* sweep the codes as DC points
* Most code flips through the shifter latches and drivers miss direct Newton
* convergence and fall back to gmin stepping, about 10 s a point at tt.
dc vindex 0 255 1

* write code and output for the post-script
set wr_singlescale
set wr_vecnames
let vout = v(vout)
wrdata linearity.dat vout
.endc
.end
