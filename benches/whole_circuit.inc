* Whole-circuit harness

* defaults, which a deck can set again after its include
.param sequencer=1 release=7u

* KLU cuts the time per step by about a quarter on the MOS devices of the macro
.option klu

* Tie every node to ground through 1 TOhm and accept 0.1 nA of current error
* in Newton. Without the ties the ramp stops with a time step too small in the
* npn array, and without the wider current tolerance in the VDDD buffers (EN,
* PD) near 0.8 us. Each tie draws at most 3.6 pA, which the supply bench
* counts in its idle currents.
.option rshunt=1e12 abstol=1e-10

* supplies from 0 V, VDDD first, bench buffers on their own VDDD
* VDDD ramps in 1 us and VDDA in the 0.5 us after it. With both on one 2 us
* ramp the supply bench stopped with a time step too small in the npn array
* of the core at ss_cold, and so did the wake-up bench with VDDA on a 1 us
* ramp after VDDD.
vdda vdda 0 pwl(0 0 1u 0 1.5u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})
vbench vbench 0 pwl(0 0 1u {vddd})

* pin drivers with real edges
xbuf_pd pd pd_in vbench 0 sg13g2_buf_1
xbuf_code0 code0 code_in0 vbench 0 sg13g2_buf_1
xbuf_code1 code1 code_in1 vbench 0 sg13g2_buf_1
xbuf_code2 code2 code_in2 vbench 0 sg13g2_buf_1
xbuf_code3 code3 code_in3 vbench 0 sg13g2_buf_1
xbuf_code4 code4 code_in4 vbench 0 sg13g2_buf_1
xbuf_code5 code5 code_in5 vbench 0 sg13g2_buf_1
xbuf_code6 code6 code_in6 vbench 0 sg13g2_buf_1
xbuf_code7 code7 code_in7 vbench 0 sg13g2_buf_1

.if (sequencer == 1)

* 4 MHz clock from 0.9 us before the PD release, 72 cycles
* The clock is a pulse source through a kit buffer. A digital oscillator put
* its events a rounding error away from the analog breakpoints, and the run
* stopped with a time step too small where EN rose. The sequencer is held in
* reset while PD is high, so earlier cycles would only cost time steps. The
* clock stops 17.1 us after the release, one or two cycles after READY, which
* the sequencer holds until PD. It reaches nothing but the co-simulated
* sequencer, so later edges would only cost time steps too.
.param clock_cycles=72
vclock clk_in 0 pulse(0 {vddd} {release-0.9u} 0.2n 0.2n 124.8n 250n {clock_cycles})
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

* sequencer outputs through kit buffers on the macro's VDDD
xbuf_en en en_sequencer vddd 0 sg13g2_buf_1
xbuf_ready ready ready_sequencer vddd 0 sg13g2_buf_1
xload_ready ready_load ready vbench 0 sg13g2_buf_1

.else

* EN from the bench through a kit buffer on the macro's VDDD, in place of the
* sequencer's output cell
xbuf_en en en_in vddd 0 sg13g2_buf_1

.endif

* macro with its pin loads
xdut vdda 0 vddd 0 pd en code0 code1 code2 code3 code4 code5 code6 code7 vout vref patina_ref
cvout vout 0 2p
cvref vref 0 1p
