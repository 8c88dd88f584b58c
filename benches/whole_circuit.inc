* Whole-circuit harness

.param ramp=2u

* KLU cuts the time per step by about a quarter on the 1,300 devices of the macro
.option klu

* supplies from 0 V, bench buffers on their own VDDD
vdda vdda 0 pwl(0 0 {ramp} {vdd})
vddd vddd 0 pwl(0 0 {ramp} {vddd})
vbench vbench 0 pwl(0 0 {ramp} {vddd})

* pin drivers with real edges
* PD and EN reach the macro through kit AND and OR cells, as from the chip's
* logic. Their second inputs only pass the signal.
vrun run 0 pwl(0 0 {ramp} {vddd})
xbuf_pd pd_buffered pd_in vbench 0 sg13g2_buf_1
xgate_pd pd pd_buffered run vbench 0 sg13g2_and2_1
xbuf_code0 code0 code_in0 vbench 0 sg13g2_buf_1
xbuf_code1 code1 code_in1 vbench 0 sg13g2_buf_1
xbuf_code2 code2 code_in2 vbench 0 sg13g2_buf_1
xbuf_code3 code3 code_in3 vbench 0 sg13g2_buf_1
xbuf_code4 code4 code_in4 vbench 0 sg13g2_buf_1
xbuf_code5 code5 code_in5 vbench 0 sg13g2_buf_1
xbuf_code6 code6 code_in6 vbench 0 sg13g2_buf_1
xbuf_code7 code7 code_in7 vbench 0 sg13g2_buf_1

* 4 MHz clock
* The clock is a pulse source through a kit buffer. A digital oscillator put
* its events a rounding error away from the analog breakpoints, and the run
* stopped with a time step too small where EN rose.
vclock clk_in 0 pulse(0 {vddd} 0.1u 0.2n 0.2n 124.8n 250n)
xbuf_clk clk clk_in vbench 0 sg13g2_buf_1

* sequencer in Icarus
* One bridge threshold, because a level between two thresholds reads as an
* unknown and then as a second clock edge in Verilog.
.model to_digital adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
.model to_analog dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
abridge_in [clk pd] [clk_digital pd_digital] to_digital
asequencer [clk_digital pd_digital] [en_digital ready_digital] sequencer
abridge_out [en_digital ready_digital] [en_sequencer ready_sequencer] to_analog

* sequencer outputs through kit cells on the macro's VDDD
ven_force en_force 0 0
xgate_en en en_sequencer en_force vddd 0 sg13g2_or2_1
xbuf_ready ready ready_sequencer vddd 0 sg13g2_buf_1
xload_ready ready_load ready vbench 0 sg13g2_buf_1

* macro with its pin loads
xdut vdda 0 vddd 0 pd en code0 code1 code2 code3 code4 code5 code6 code7 vout vref patina_ref
cvout vout 0 2p
cvref vref 0 1p
