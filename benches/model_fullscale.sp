Model bench, full scale at code 255 at 27 C

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/analog/patina_ref.spice
.include $ROOT/analog/dac_array.spice

.include $ROOT/benches/whole_circuit.inc
.include $ROOT/benches/fullscale_drive.inc

* pins and the start-up latch of the drawn core
.save v(vdda) v(pd) v(vref) v(vout) v(xdut.xbg.xstart_released)

.control
set wr_singlescale
set wr_vecnames

* power up, release, and 10 us of run at 27 C
option temp=27
tran 5n 17u 0 50n
wrdata model_fullscale.dat v(vdda) v(pd) v(vref) v(vout) v(xdut.xbg.xstart_released)
.endc

.end
