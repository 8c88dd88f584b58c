PATINA-REF full scale at code 255
.include $ROOT/analog/patina_ref.spice
.include $ROOT/analog/dac_array.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, bench buffers on their own VDDD
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vddd}

* PD low, EN high, code 255
vpd pd_in 0 0
ven en_in 0 {vddd}
vcode code_in 0 {vddd}
xbuf_pd pd pd_in vbench 0 sg13g2_buf_1
xbuf_en en en_in vbench 0 sg13g2_buf_1
xbuf_code0 code0 code_in vbench 0 sg13g2_buf_1
xbuf_code1 code1 code_in vbench 0 sg13g2_buf_1
xbuf_code2 code2 code_in vbench 0 sg13g2_buf_1
xbuf_code3 code3 code_in vbench 0 sg13g2_buf_1
xbuf_code4 code4 code_in vbench 0 sg13g2_buf_1
xbuf_code5 code5 code_in vbench 0 sg13g2_buf_1
xbuf_code6 code6 code_in vbench 0 sg13g2_buf_1
xbuf_code7 code7 code_in vbench 0 sg13g2_buf_1

* macro with its pin loads
xdut vdda 0 vddd 0 pd en code0 code1 code2 code3 code4 code5 code6 code7 vout vref patina_ref
cvout vout 0 2p
cvref vref 0 1p

.control
op
let fs_v = v(vout)
echo "fs_v = $&fs_v"
.endc
.end
