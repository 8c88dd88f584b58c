Bandgap reference over temperature

.include $ROOT/benches/bandgap_powerup.inc

* sweep out from 27 C to each end, each from the power-up state
.control
reset
dc temp 27 -40 -1
meas dc vref_v find v(vref) at=27
wrdata tc_cold.dat v(vref)
reset
dc temp 27 125 1
wrdata tc_hot.dat v(vref)
.endc
.end
