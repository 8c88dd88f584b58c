Model bench, full scale at code 255 at 27 C

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/analog/patina_ref.spice
.include $ROOT/analog/dac_array.spice

.param release=7u
.option klu

* Tie every node to ground through 1 TOhm and accept 0.1 nA of current error
* in Newton, as in the whole-circuit harness, which the ramp needs.
.option rshunt=1e12 abstol=1e-10

* supplies from 0 V, bench buffers on their own VDDD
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

* PD held for 5 us after the supply ramp, EN raised 1 us after its release
* Both buffers sit on the bench's own VDDD, as the code buffers do.
vpd pd_in 0 pwl(0 {vddd} {release} {vddd} {release+1n} 0)
ven en_in 0 pwl(0 0 {release+1u} 0 {release+1u+1n} {vddd})
xbuf_pd pd pd_in vbench 0 sg13g2_buf_1
xbuf_en en en_in vbench 0 sg13g2_buf_1

* code 255
vcode0 code_in0 0 {vddd}
vcode1 code_in1 0 {vddd}
vcode2 code_in2 0 {vddd}
vcode3 code_in3 0 {vddd}
vcode4 code_in4 0 {vddd}
vcode5 code_in5 0 {vddd}
vcode6 code_in6 0 {vddd}
vcode7 code_in7 0 {vddd}
xbuf_code0 code0 code_in0 vbench 0 sg13g2_buf_1
xbuf_code1 code1 code_in1 vbench 0 sg13g2_buf_1
xbuf_code2 code2 code_in2 vbench 0 sg13g2_buf_1
xbuf_code3 code3 code_in3 vbench 0 sg13g2_buf_1
xbuf_code4 code4 code_in4 vbench 0 sg13g2_buf_1
xbuf_code5 code5 code_in5 vbench 0 sg13g2_buf_1
xbuf_code6 code6 code_in6 vbench 0 sg13g2_buf_1
xbuf_code7 code7 code_in7 vbench 0 sg13g2_buf_1

* macro with its pin loads
xdut vdda 0 vddd 0 pd en code0 code1 code2 code3 code4 code5 code6 code7 vout vref patina_ref
cvout vout 0 2p
cvref vref 0 1p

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
