* Bandgap core and top
.subckt bandgap_core VDDA VSSA PD_HV PDB_HV VREF IB_REF IB_CAS VBP VA VB IB_AMP

* mirror sources
XMS1 s1 VBP VDDA VDDA sg13_hv_pmos w=8u l=5u ng=1 $ WL 40 um2 for 0.4% current sigma
XMS2 s2 VBP VDDA VDDA sg13_hv_pmos w=8u l=5u ng=1 $ matches XMS1
XMS3 s3 VBP VDDA VDDA sg13_hv_pmos w=8u l=5u ng=1 $ matches XMS1
XMS4 s4 VBP VDDA VDDA sg13_hv_pmos w=8u l=5u ng=1 $ matches XMS1
XMS5 s5 VBP VDDA VDDA sg13_hv_pmos w=8u l=5u ng=1 $ matches XMS1
XMS6 s6 VBP VDDA VDDA sg13_hv_pmos w=8u l=5u ng=1 $ matches XMS1
XMS7 s7 VBP VDDA VDDA sg13_hv_pmos w=2u l=5u ng=1 $ a quarter unit is enough for the cascode bias

* mirror cascodes
XMC1 VA vbc s1 VDDA sg13_hv_pmos w=8u l=1u ng=1 $ wide, so it costs little headroom
XMC2 VB vbc s2 VDDA sg13_hv_pmos w=8u l=1u ng=1
XMC3 VREF vbc s3 VDDA sg13_hv_pmos w=8u l=1u ng=1
XMC4 IB_REF vbc s4 VDDA sg13_hv_pmos w=8u l=1u ng=1
XMC5 IB_CAS vbc s5 VDDA sg13_hv_pmos w=8u l=1u ng=1
XMC6 IB_AMP vbc s6 VDDA sg13_hv_pmos w=8u l=1u ng=1
XMC7 vbc vbc s7 VDDA sg13_hv_pmos w=2u l=1u ng=1

* cascode bias
XMD vbc vbc cut VSSA sg13_hv_nmos w=2u l=4u ng=1 $ about 0.8 V at 1.25 uA

* PTAT resistor R1
XR1_1 VB r1_1 VSSA rppd w=1u l=6.6u b=0 $ 1.77 kOhm segment, 10.6 kOhm sets 5 uA
XR1_2 r1_1 r1_2 VSSA rppd w=1u l=6.6u b=0
XR1_3 r1_2 r1_3 VSSA rppd w=1u l=6.6u b=0
XR1_4 r1_3 r1_4 VSSA rppd w=1u l=6.6u b=0
XR1_5 r1_4 r1_5 VSSA rppd w=1u l=6.6u b=0
XR1_6 r1_5 q2 VSSA rppd w=1u l=6.6u b=0

* output resistor R2
XR2_1 VREF r2_1 VSSA rppd w=1u l=6.6u b=0 $ 43 against 6 segments, R2/R1 7.17 for the smallest box from -40 to 125 C
XR2_2 r2_1 r2_2 VSSA rppd w=1u l=6.6u b=0
XR2_3 r2_2 r2_3 VSSA rppd w=1u l=6.6u b=0
XR2_4 r2_3 r2_4 VSSA rppd w=1u l=6.6u b=0
XR2_5 r2_4 r2_5 VSSA rppd w=1u l=6.6u b=0
XR2_6 r2_5 r2_6 VSSA rppd w=1u l=6.6u b=0
XR2_7 r2_6 r2_7 VSSA rppd w=1u l=6.6u b=0
XR2_8 r2_7 r2_8 VSSA rppd w=1u l=6.6u b=0
XR2_9 r2_8 r2_9 VSSA rppd w=1u l=6.6u b=0
XR2_10 r2_9 r2_10 VSSA rppd w=1u l=6.6u b=0
XR2_11 r2_10 r2_11 VSSA rppd w=1u l=6.6u b=0
XR2_12 r2_11 r2_12 VSSA rppd w=1u l=6.6u b=0
XR2_13 r2_12 r2_13 VSSA rppd w=1u l=6.6u b=0
XR2_14 r2_13 r2_14 VSSA rppd w=1u l=6.6u b=0
XR2_15 r2_14 r2_15 VSSA rppd w=1u l=6.6u b=0
XR2_16 r2_15 r2_16 VSSA rppd w=1u l=6.6u b=0
XR2_17 r2_16 r2_17 VSSA rppd w=1u l=6.6u b=0
XR2_18 r2_17 r2_18 VSSA rppd w=1u l=6.6u b=0
XR2_19 r2_18 r2_19 VSSA rppd w=1u l=6.6u b=0
XR2_20 r2_19 r2_20 VSSA rppd w=1u l=6.6u b=0
XR2_21 r2_20 r2_21 VSSA rppd w=1u l=6.6u b=0
XR2_22 r2_21 r2_22 VSSA rppd w=1u l=6.6u b=0
XR2_23 r2_22 r2_23 VSSA rppd w=1u l=6.6u b=0
XR2_24 r2_23 r2_24 VSSA rppd w=1u l=6.6u b=0
XR2_25 r2_24 r2_25 VSSA rppd w=1u l=6.6u b=0
XR2_26 r2_25 r2_26 VSSA rppd w=1u l=6.6u b=0
XR2_27 r2_26 r2_27 VSSA rppd w=1u l=6.6u b=0
XR2_28 r2_27 r2_28 VSSA rppd w=1u l=6.6u b=0
XR2_29 r2_28 r2_29 VSSA rppd w=1u l=6.6u b=0
XR2_30 r2_29 r2_30 VSSA rppd w=1u l=6.6u b=0
XR2_31 r2_30 r2_31 VSSA rppd w=1u l=6.6u b=0
XR2_32 r2_31 r2_32 VSSA rppd w=1u l=6.6u b=0
XR2_33 r2_32 r2_33 VSSA rppd w=1u l=6.6u b=0
XR2_34 r2_33 r2_34 VSSA rppd w=1u l=6.6u b=0
XR2_35 r2_34 r2_35 VSSA rppd w=1u l=6.6u b=0
XR2_36 r2_35 r2_36 VSSA rppd w=1u l=6.6u b=0
XR2_37 r2_36 r2_37 VSSA rppd w=1u l=6.6u b=0
XR2_38 r2_37 r2_38 VSSA rppd w=1u l=6.6u b=0
XR2_39 r2_38 r2_39 VSSA rppd w=1u l=6.6u b=0
XR2_40 r2_39 r2_40 VSSA rppd w=1u l=6.6u b=0
XR2_41 r2_40 r2_41 VSSA rppd w=1u l=6.6u b=0
XR2_42 r2_41 r2_42 VSSA rppd w=1u l=6.6u b=0
XR2_43 r2_42 q3 VSSA rppd w=1u l=6.6u b=0

* resistor end dummies
XRD1 VSSA VSSA VSSA rppd w=1u l=6.6u b=0
XRD2 VSSA VSSA VSSA rppd w=1u l=6.6u b=0

* Q1, centre 3x3 of the 9x9 array
* Self-heating is turned off (selft=0) on every npn. It is under 0.01 K at these currents, and its thermal
* node stalls the operating point at zero current and in the cold.
XQ1_1 VA VA VSSA VSSA npn13G2 Nx=1 selft=0
XQ1_2 VA VA VSSA VSSA npn13G2 Nx=1 selft=0
XQ1_3 VA VA VSSA VSSA npn13G2 Nx=1 selft=0
XQ1_4 VA VA VSSA VSSA npn13G2 Nx=1 selft=0
XQ1_5 VA VA VSSA VSSA npn13G2 Nx=1 selft=0
XQ1_6 VA VA VSSA VSSA npn13G2 Nx=1 selft=0
XQ1_7 VA VA VSSA VSSA npn13G2 Nx=1 selft=0
XQ1_8 VA VA VSSA VSSA npn13G2 Nx=1 selft=0
XQ1_9 VA VA VSSA VSSA npn13G2 Nx=1 selft=0

* Q2, outer 72 of the 9x9 array
XQ2_1 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_2 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_3 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_4 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_5 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_6 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_7 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_8 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_9 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_10 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_11 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_12 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_13 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_14 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_15 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_16 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_17 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_18 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_19 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_20 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_21 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_22 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_23 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_24 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_25 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_26 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_27 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_28 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_29 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_30 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_31 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_32 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_33 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_34 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_35 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_36 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_37 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_38 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_39 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_40 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_41 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_42 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_43 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_44 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_45 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_46 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_47 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_48 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_49 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_50 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_51 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_52 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_53 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_54 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_55 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_56 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_57 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_58 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_59 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_60 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_61 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_62 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_63 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_64 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_65 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_66 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_67 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_68 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_69 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_70 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_71 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0
XQ2_72 q2 q2 VSSA VSSA npn13G2 Nx=1 selft=0

* Q3 under R2
XQ3_1 q3 q3 VSSA VSSA npn13G2 Nx=1 selft=0
XQ3_2 q3 q3 VSSA VSSA npn13G2 Nx=1 selft=0
XQ3_3 q3 q3 VSSA VSSA npn13G2 Nx=1 selft=0
XQ3_4 q3 q3 VSSA VSSA npn13G2 Nx=1 selft=0
XQ3_5 q3 q3 VSSA VSSA npn13G2 Nx=1 selft=0
XQ3_6 q3 q3 VSSA VSSA npn13G2 Nx=1 selft=0
XQ3_7 q3 q3 VSSA VSSA npn13G2 Nx=1 selft=0
XQ3_8 q3 q3 VSSA VSSA npn13G2 Nx=1 selft=0
XQ3_9 q3 q3 VSSA VSSA npn13G2 Nx=1 selft=0

* power-down
XMP1 VBP PDB_HV VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 $ turns every mirror leg off
XMP2 vbc PDB_HV VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 $ turns the cascodes off
XMP3 cut PDB_HV VSSA VSSA sg13_hv_nmos w=2u l=0.5u ng=1 $ opens the cascode bias diode
XMP4 VREF PD_HV VSSA VSSA sg13_hv_nmos w=0.5u l=1u ng=1 $ pulls VREF to 0 V
.ends bandgap_core

* core, error amplifier and start-up
.subckt bandgap VDDA VSSA PD_HV PDB_HV VREF IB_REF IB_CAS
xcore VDDA VSSA PD_HV PDB_HV VREF IB_REF IB_CAS vbp va vb ib_amp bandgap_core
xamp VDDA VSSA vb va vbp ib_amp PD_HV bandgap_amp
xstart VDDA VSSA vbp VREF PD_HV bandgap_startup
.ends bandgap
