* Reference amplifier
.subckt ref_amp VDDA VSSA INP INN OUT BIAS PD_HV

* bias input and PMOS bias line
XMB0 BIAS BIAS VSSA VSSA sg13_hv_nmos w=2u l=4u ng=1 $ takes the 5 uA input
XMB1 pbias BIAS VSSA VSSA sg13_hv_nmos w=2u l=4u ng=1 $ 1:1, 5 uA
XMB2 pbias pbias VDDA VDDA sg13_hv_pmos w=5u l=2u ng=1 $ same density as tail and output source

* tail current
XMT tail pbias VDDA VDDA sg13_hv_pmos w=10u l=2u ng=1 $ 10 uA, 0.4 V drop leaves headroom at 3.0 V

* input pair
XM1 diode INN tail tail sg13_hv_pmos w=40u l=4u ng=1 $ WL 160 um2 and W/L 10, 0.36 mV sigma each and a high gm against the loads
XM2 first INP tail tail sg13_hv_pmos w=40u l=4u ng=1 $ matches XM1

* mirror load
* Each load is two w 4 um l 10 um devices in series, an l of 20 um beyond the
* PCell's range. The load's offset share falls with l alone, not with W.
XM3A diode diode load3 VSSA sg13_hv_nmos w=4u l=10u ng=1
XM3B load3 diode VSSA VSSA sg13_hv_nmos w=4u l=10u ng=1
XM4A first diode load4 VSSA sg13_hv_nmos w=4u l=10u ng=1 $ matches XM3A
XM4B load4 diode VSSA VSSA sg13_hv_nmos w=4u l=10u ng=1 $ matches XM3B

* output stage
XM5 OUT first VSSA VSSA sg13_hv_nmos w=8u l=10u ng=1 $ W/L four times the l 20 um load, matches the 20 uA of XM6
XM6 OUT pbias VDDA VDDA sg13_hv_pmos w=20u l=2u ng=1 $ 20 uA, four times XMB2, swings to 0.4 V below VDDA

* Miller compensation
XCC first comp cap_cmim w=36.5u l=36.5u $ 2 pF, crossover near 2.5 MHz below the load mirror's pole
XRZ comp OUT VSSA rppd w=0.5u l=67u b=0 $ 35 kOhm, zero in the left half plane at every corner

* power-down
XMI1 pdb PD_HV VDDA VDDA sg13_hv_pmos w=0.5u l=0.5u ng=1 $ local complement of PD_HV
XMI2 pdb PD_HV VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u ng=1
XMP1 BIAS PD_HV VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u ng=1 $ sinks the bias input
XMP2 pbias pdb VDDA VDDA sg13_hv_pmos w=0.5u l=0.5u ng=1 $ turns tail and output source off
XMP3 first PD_HV VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u ng=1 $ turns XM5 off
XMP4 OUT PD_HV VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u ng=1 $ holds VG low
.ends ref_amp
