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

* supplies from 0 V, bench buffers on their own VDDD
.param cornered_ramp=0
.if (cornered_ramp == 1)

* both supplies on one 2 us ramp
* The VDDA ramp carries a corner every 10 ns from 10% to 80% of its final
* value, all on one straight line. Each corner restarts the integration at
* first order. Without them the ramp stops with a time step too small in the
* npn array at some corners and mismatch samples, at any step limit down to
* 20 ns.
vdda vdda 0 pwl(0 0
+ 0.20u {0.100*vdd} 0.21u {0.105*vdd} 0.22u {0.110*vdd} 0.23u {0.115*vdd} 0.24u {0.120*vdd} 0.25u {0.125*vdd} 0.26u {0.130*vdd} 0.27u {0.135*vdd}
+ 0.28u {0.140*vdd} 0.29u {0.145*vdd} 0.30u {0.150*vdd} 0.31u {0.155*vdd} 0.32u {0.160*vdd} 0.33u {0.165*vdd} 0.34u {0.170*vdd} 0.35u {0.175*vdd}
+ 0.36u {0.180*vdd} 0.37u {0.185*vdd} 0.38u {0.190*vdd} 0.39u {0.195*vdd} 0.40u {0.200*vdd} 0.41u {0.205*vdd} 0.42u {0.210*vdd} 0.43u {0.215*vdd}
+ 0.44u {0.220*vdd} 0.45u {0.225*vdd} 0.46u {0.230*vdd} 0.47u {0.235*vdd} 0.48u {0.240*vdd} 0.49u {0.245*vdd} 0.50u {0.250*vdd} 0.51u {0.255*vdd}
+ 0.52u {0.260*vdd} 0.53u {0.265*vdd} 0.54u {0.270*vdd} 0.55u {0.275*vdd} 0.56u {0.280*vdd} 0.57u {0.285*vdd} 0.58u {0.290*vdd} 0.59u {0.295*vdd}
+ 0.60u {0.300*vdd} 0.61u {0.305*vdd} 0.62u {0.310*vdd} 0.63u {0.315*vdd} 0.64u {0.320*vdd} 0.65u {0.325*vdd} 0.66u {0.330*vdd} 0.67u {0.335*vdd}
+ 0.68u {0.340*vdd} 0.69u {0.345*vdd} 0.70u {0.350*vdd} 0.71u {0.355*vdd} 0.72u {0.360*vdd} 0.73u {0.365*vdd} 0.74u {0.370*vdd} 0.75u {0.375*vdd}
+ 0.76u {0.380*vdd} 0.77u {0.385*vdd} 0.78u {0.390*vdd} 0.79u {0.395*vdd} 0.80u {0.400*vdd} 0.81u {0.405*vdd} 0.82u {0.410*vdd} 0.83u {0.415*vdd}
+ 0.84u {0.420*vdd} 0.85u {0.425*vdd} 0.86u {0.430*vdd} 0.87u {0.435*vdd} 0.88u {0.440*vdd} 0.89u {0.445*vdd} 0.90u {0.450*vdd} 0.91u {0.455*vdd}
+ 0.92u {0.460*vdd} 0.93u {0.465*vdd} 0.94u {0.470*vdd} 0.95u {0.475*vdd} 0.96u {0.480*vdd} 0.97u {0.485*vdd} 0.98u {0.490*vdd} 0.99u {0.495*vdd}
+ 1.00u {0.500*vdd} 1.01u {0.505*vdd} 1.02u {0.510*vdd} 1.03u {0.515*vdd} 1.04u {0.520*vdd} 1.05u {0.525*vdd} 1.06u {0.530*vdd} 1.07u {0.535*vdd}
+ 1.08u {0.540*vdd} 1.09u {0.545*vdd} 1.10u {0.550*vdd} 1.11u {0.555*vdd} 1.12u {0.560*vdd} 1.13u {0.565*vdd} 1.14u {0.570*vdd} 1.15u {0.575*vdd}
+ 1.16u {0.580*vdd} 1.17u {0.585*vdd} 1.18u {0.590*vdd} 1.19u {0.595*vdd} 1.20u {0.600*vdd} 1.21u {0.605*vdd} 1.22u {0.610*vdd} 1.23u {0.615*vdd}
+ 1.24u {0.620*vdd} 1.25u {0.625*vdd} 1.26u {0.630*vdd} 1.27u {0.635*vdd} 1.28u {0.640*vdd} 1.29u {0.645*vdd} 1.30u {0.650*vdd} 1.31u {0.655*vdd}
+ 1.32u {0.660*vdd} 1.33u {0.665*vdd} 1.34u {0.670*vdd} 1.35u {0.675*vdd} 1.36u {0.680*vdd} 1.37u {0.685*vdd} 1.38u {0.690*vdd} 1.39u {0.695*vdd}
+ 1.40u {0.700*vdd} 1.41u {0.705*vdd} 1.42u {0.710*vdd} 1.43u {0.715*vdd} 1.44u {0.720*vdd} 1.45u {0.725*vdd} 1.46u {0.730*vdd} 1.47u {0.735*vdd}
+ 1.48u {0.740*vdd} 1.49u {0.745*vdd} 1.50u {0.750*vdd} 1.51u {0.755*vdd} 1.52u {0.760*vdd} 1.53u {0.765*vdd} 1.54u {0.770*vdd} 1.55u {0.775*vdd}
+ 1.56u {0.780*vdd} 1.57u {0.785*vdd} 1.58u {0.790*vdd} 1.59u {0.795*vdd} 1.60u {0.800*vdd}
+ 2u {vdd})
vddd vddd 0 pwl(0 0 2u {vddd})
vbench vbench 0 pwl(0 0 2u {vddd})

.else

* VDDD first
* VDDD ramps in 1 us and VDDA in the 0.5 us after it. With both on one 2 us
* ramp the supply bench stopped with a time step too small in the npn array
* of the core at ss_cold, and so did the wake-up bench with VDDA on a 1 us
* ramp after VDDD. The full-scale runs, which meet more corners, crossings
* and samples, take the cornered ramp: on this one a full-scale run stopped
* at ss MOS with bcs passives at -40 C.
vdda vdda 0 pwl(0 0 1u 0 1.5u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})
vbench vbench 0 pwl(0 0 1u {vddd})

.endif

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
