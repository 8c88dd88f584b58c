Model bench, VREF against temperature

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/bandgap_powerup.inc

* sweep out from 27 C to each end, each from the power-up state
.control
reset
dc temp 27 -40 -1
wrdata model_cold.dat v(vref)
reset
dc temp 27 125 1
wrdata model_hot.dat v(vref)
.endc
.end
