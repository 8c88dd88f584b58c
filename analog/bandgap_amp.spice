* Bandgap error amplifier
.subckt bandgap_amp VDDA VSSA INP INN OUT BIAS PD_HV

* bias input and PMOS bias line
XMB0 BIAS BIAS VSSA VSSA sg13_hv_nmos w=2u l=4u ng=1 $ takes the 5 uA core tap
XMB1 pbias BIAS VSSA VSSA sg13_hv_nmos w=2u l=4u ng=1 $ 1:1, 5 uA
XMB2 pbias pbias VDDA VDDA sg13_hv_pmos w=8u l=5u ng=1 $ same density as tail and load

* tail current
XMT tail pbias VDDA VDDA sg13_hv_pmos w=8u l=5u ng=1 $ 5 uA, 2.5 uA a side

* input pair
* The pair's well is tied to VDDA. Its body effect lifts the tail and keeps the pair saturated
* with VBE near 0.5 V at 125 C.
XM1 first INP tail VDDA sg13_hv_pmos w=80u l=3u ng=8 $ WL 240 um2 for 0.4 mV offset sigma, wide for a high gm over the load
XM2 diode INN tail VDDA sg13_hv_pmos w=80u l=3u ng=8 $ matches XM1

* mirror load
XM3 diode diode VSSA VSSA sg13_hv_nmos w=4u l=10u ng=1 $ longest PCell, so its offset share stays small
XM4 first diode VSSA VSSA sg13_hv_nmos w=4u l=10u ng=1 $ matches XM3

* output stage
XM5 OUT first VSSA VSSA sg13_hv_nmos w=8u l=10u ng=2 $ twice XM4, 5 uA with no systematic offset
XM6 OUT pbias VDDA VDDA sg13_hv_pmos w=8u l=5u ng=1 $ 5 uA into the core gate line

* Miller compensation
XCC first comp cap_cmim w=20u l=20u $ 0.6 pF gives 59 to 68 degrees with the drawn core's wire loads and a quick recovery at start-up
XRZ comp OUT VSSA rppd w=0.5u l=40u b=0 $ 21 kOhm moves the right-half-plane zero out near 16 MHz

* supply-ramp cancellation
* OUT follows VDDA, so a supply ramp drives a current through XCC into first. XCS takes the same
* current from VDDA and XMN2 draws it out of first again. After the ramp the ramp node decays through
* XMN1's subthreshold current, so XMN2 draws a current out of first that falls as 1/t, and VREF creeps
* up by about 0.3 mV from 9 to 25 us after the ramp.
XCS VDDA ramp cap_cmim w=20u l=20u $ matches XCC
XMN1 ramp ramp VSSA VSSA sg13_hv_nmos w=2u l=2u ng=1
XMN2 first ramp VSSA VSSA sg13_hv_nmos w=2u l=2u ng=1

* first-stage clamp
* The injector pulls OUT down faster than the first stage can follow, and the Miller capacitor
* then drags the first stage below ground. The follower holds it a little under the level
* at which XM5 conducts, once the core conducts, so the amplifier takes over quickly at release.
XMCL VDDA BIAS first VSSA sg13_hv_nmos w=10u l=1u ng=1 $ wide, so first waits just under XM5's threshold, yet off by its body effect in normal operation

* power-down
XMI1 pdb PD_HV VDDA VDDA sg13_hv_pmos w=0.5u l=0.5u ng=1 $ local complement of PD_HV
XMI2 pdb PD_HV VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u ng=1
XMP1 BIAS PD_HV VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u ng=1 $ sinks the bias input
XMP2 pbias pdb VDDA VDDA sg13_hv_pmos w=0.5u l=0.5u ng=1 $ turns tail and load off
XMP3 first PD_HV VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u ng=1 $ turns XM5 off
.ends bandgap_amp
