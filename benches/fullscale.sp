PATINA-REF full scale at code 255

.include $ROOT/analog/patina_ref.spice
.include $ROOT/analog/dac_array.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies from 0 V, bench buffers on their own VDDD
vdda vdda 0 pwl(0 0 2u {vdd})
vddd vddd 0 pwl(0 0 2u {vddd})
vbench vbench 0 pwl(0 0 2u {vddd})

* PD released at 3 us, EN high, code 255
* An operating point of the whole top stalls for many minutes in the cold,
* so the full scale is taken at the end of a transient instead.
vpd pd_in 0 pwl(0 {vddd} 3u {vddd} 3.001u 0)
vhigh high 0 {vddd}
xbuf_pd pd pd_in vbench 0 sg13g2_buf_1
xbuf_en en high vbench 0 sg13g2_buf_1
xbuf_code0 code0 high vbench 0 sg13g2_buf_1
xbuf_code1 code1 high vbench 0 sg13g2_buf_1
xbuf_code2 code2 high vbench 0 sg13g2_buf_1
xbuf_code3 code3 high vbench 0 sg13g2_buf_1
xbuf_code4 code4 high vbench 0 sg13g2_buf_1
xbuf_code5 code5 high vbench 0 sg13g2_buf_1
xbuf_code6 code6 high vbench 0 sg13g2_buf_1
xbuf_code7 code7 high vbench 0 sg13g2_buf_1

* macro with its pin loads
xdut vdda 0 vddd 0 pd en code0 code1 code2 code3 code4 code5 code6 code7 vout vref patina_ref
cvout vout 0 2p
cvref vref 0 1p

.save v(vout) v(vref)
.option klu

.control
tran 10n 25u 0 50n

* average the last two microseconds and require them to agree within 0.1 LSB
meas tran vout_early avg v(vout) from=23u to=24u
meas tran vout_late avg v(vout) from=24u to=25u
let drift = abs(vout_late - vout_early)
if drift < 0.4m
  let fs_v = vout_late
  echo "fs_v = $&fs_v"
else
  echo "fullscale: VOUT still moves by $&drift V over the last 2 us"
end
.endc

.end
