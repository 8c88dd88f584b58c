PATINA-REF full scale at code 255

.include $ROOT/analog/patina_ref.spice
.include $ROOT/analog/dac_array.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/whole_circuit.inc

* PD held for 5 us after the supply ramp
* An operating point of the active top stalls for many minutes in the cold,
* and one in power-down fails at some corners, so the full scale is taken at
* the end of a whole-circuit run.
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

.save v(vout) v(ready)

.control
tran 5n 28u 0 50n

* average the last two microseconds and require them to agree within 0.1 LSB
meas tran ready_v find v(ready) at=26u
meas tran vout_early avg v(vout) from=26u to=27u
meas tran vout_late avg v(vout) from=27u to=28u
let drift = abs(vout_late - vout_early)
if ready_v < 0.5
  echo "fullscale: READY is low at 26 us"
else
  if drift < 0.4m
    let fs_v = vout_late
    echo "fs_v = $&fs_v"
  else
    echo "fullscale: VOUT still moves by $&drift V over the last 2 us"
  end
end
.endc

.end
