PATINA-REF supply currents, power-down entered three ways

* This bench is the analog top with its pin buffers and the sequencer's
* synthesised cells, but EN to the analog top is driven by the bench, so that
* no 64-cycle count costs time steps. The sequencer only gates EN, which does
* not change the macro's state in power-down, and the active current is read
* at code 128 with EN high as after READY.
.include $ROOT/analog/patina_ref.spice
.include $ROOT/analog/dac_array.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/sequencer_cells.spice
.include $ROOT/benches/whole_circuit.inc

* harness without the co-simulated sequencer
.param sequencer=0

* PD entries: the supply ramp, from active at 30.5 us, 0.3 us after the release at 51.5 us
* The start-up latch releases 0.5 to 1.7 us after a release, so PD at 0.3 us
* arrives while the injector is on.
vpd pd_in 0 pwl(0 {vddd} 23u {vddd} 23.001u 0 30.5u 0 30.501u {vddd} 51.5u {vddd} 51.501u 0 51.8u 0 51.801u {vddd})

* EN 5 us after the first release, once the reference has settled, where the
* sequencer would wait 16.4 us
ven en_in 0 pwl(0 0 28u 0 28.001u {vddd} 30.5u {vddd} 30.501u 0)

* sequencer cells on the macro's VDDD, clock held low
* The clock stays low for the whole run, so digital_pd_ua holds the cells'
* leakage and no switching current. EN and READY of the cells each drive a
* kit buffer on the macro's VDDD, whose leakage counts as the cells' does.
* With bare 3 fF loads there, the ramp stopped at ss_cold with a time step
* too small in the core's npn array at 0.45 us.
vclock clk_in 0 0
xbuf_clk clk clk_in vbench 0 sg13g2_buf_1
xsequencer vddd 0 clk pd en_sequencer ready_sequencer sequencer_cells
xload_en_sequencer en_sequencer_load en_sequencer vddd 0 sg13g2_buf_1
xload_ready_sequencer ready_sequencer_load ready_sequencer vddd 0 sg13g2_buf_1

* code 255, then 128 from 29 us
vcode_low code_low 0 pwl(0 {vddd} 29u {vddd} 29.001u 0)
vcode7 code_in7 0 {vddd}
rcode0 code_in0 code_low 1
rcode1 code_in1 code_low 1
rcode2 code_in2 code_low 1
rcode3 code_in3 code_low 1
rcode4 code_in4 code_low 1
rcode5 code_in5 code_low 1
rcode6 code_in6 code_low 1

.tran 5n 73.5u 0 50n

.save v(pd) v(en) v(vdda) v(xdut.pd_hv) v(vref) v(vout) i(vdda) i(vddd)
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)

.control
run
let pd = v(pd)
let en = v(en)
let vdda = v(vdda)
let pd_hv = v(xdut.pd_hv)
let vref = v(vref)
let idda = -i(vdda)
let iddd = -i(vddd)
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
wrdata supply.dat pd en vdda pd_hv vref idda vout iddd code0 code1 code2 code3 code4 code5 code6 code7
.endc

.end
