* Reference amplifier
.subckt ref_amp VDDA VSSA INP INN OUT BIAS PD_HV

* bias input and PMOS bias line
XMB0 BIAS BIAS VSSA VSSA sg13_hv_nmos w=2u l=4u ng=1 $ takes the 5 uA input
XMB1 pbias BIAS VSSA VSSA sg13_hv_nmos w=2u l=4u ng=1 $ 1:1, 5 uA
XMB2 pbias pbias VDDA VDDA sg13_hv_pmos w=5u l=2u ng=1 $ same density as tail and load

* tail current
XMT tail pbias VDDA VDDA sg13_hv_pmos w=10u l=2u ng=1 $ 10 uA, 0.4 V drop leaves headroom at 3.0 V

* input pair
XM1 diode INN tail tail sg13_hv_pmos w=10u l=2u ng=1 $ WL 20 um2 for 1 mV offset sigma
XM2 first INP tail tail sg13_hv_pmos w=10u l=2u ng=1 $ matches XM1

* mirror load
XM3 diode diode VSSA VSSA sg13_hv_nmos w=4u l=2u ng=1 $ 5 uA near 0.3 V overdrive
XM4 first diode VSSA VSSA sg13_hv_nmos w=4u l=2u ng=1 $ matches XM3

* output stage
XM5 OUT first VSSA VSSA sg13_hv_nmos w=4u l=2u ng=2 $ twice XM4, 10 uA with no systematic offset
XM6 OUT pbias VDDA VDDA sg13_hv_pmos w=10u l=2u ng=1 $ 10 uA, swings to 0.4 V below VDDA

* Miller compensation
XCC first comp cap_cmim w=18u l=18u $ 0.5 pF sets the crossover
XRZ comp OUT VSSA rppd w=0.5u l=30u b=0 $ 16 kOhm puts the zero in the left half plane

* power-down
XMI1 pdb PD_HV VDDA VDDA sg13_hv_pmos w=0.5u l=0.5u ng=1 $ local complement of PD_HV
XMI2 pdb PD_HV VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u ng=1
XMP1 BIAS PD_HV VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u ng=1 $ sinks the bias input
XMP2 pbias pdb VDDA VDDA sg13_hv_pmos w=0.5u l=0.5u ng=1 $ turns tail and load off
XMP3 first PD_HV VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u ng=1 $ turns XM5 off
XMP4 OUT PD_HV VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u ng=1 $ holds VG low
.ends ref_amp
