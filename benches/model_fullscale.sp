Model bench, full scale at code 255 at -40, 27 and 125 C

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/analog/patina_ref.spice
.include $ROOT/analog/dac_array.spice

.include $ROOT/benches/whole_circuit.inc
.include $ROOT/benches/fullscale_drive.inc

* code 0 from 17 us, for the output's settling
.param code_step=17u

* pins and the start-up latch of the drawn core
.save v(vdda) v(pd) v(vref) v(vout) v(xdut.xbg.xstart_released) v(code0)

.control
set wr_singlescale
set wr_vecnames

* power up, release, 10 us of run at 27 C, and 1.5 us at code 0
option temp=27
tran 5n 18.5u 0 50n
wrdata model_fullscale.dat v(vdda) v(pd) v(vref) v(vout) v(xdut.xbg.xstart_released) v(code0)

* power up again at each end of the range, and hold code 255 to the end
* The fit never sees these two runs, so they test the model's temperature terms.
reset
option temp=-40
tran 5n 17u 0 50n
wrdata model_fullscale_cold.dat v(vdda) v(pd) v(vref) v(vout) v(xdut.xbg.xstart_released) v(code0)
reset
option temp=125
tran 5n 17u 0 50n
wrdata model_fullscale_hot.dat v(vdda) v(pd) v(vref) v(vout) v(xdut.xbg.xstart_released) v(code0)
.endc

.end
