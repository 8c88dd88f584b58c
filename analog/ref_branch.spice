* Reference branch
.subckt ref_branch VDDA VSSA VG VSET VBP VBC IB_CAS PD_HV PDB_HV

* NMOS follower
XMF VBP VG VSET VSSA sg13_hv_nmos w=20u l=1u ng=2 $ low overdrive keeps VG within 0.6 V of VDDA at ss_cold

* reference master, k = 16
* Array units with the output switch held on and both outputs on VBP, so the
* master repeats the unit exactly and VBP is its diode node.
XU1 VDDA VBP VBC VSSA VDDA VBP VBP dac_unit
XU2 VDDA VBP VBC VSSA VDDA VBP VBP dac_unit
XU3 VDDA VBP VBC VSSA VDDA VBP VBP dac_unit
XU4 VDDA VBP VBC VSSA VDDA VBP VBP dac_unit
XU5 VDDA VBP VBC VSSA VDDA VBP VBP dac_unit
XU6 VDDA VBP VBC VSSA VDDA VBP VBP dac_unit
XU7 VDDA VBP VBC VSSA VDDA VBP VBP dac_unit
XU8 VDDA VBP VBC VSSA VDDA VBP VBP dac_unit
XU9 VDDA VBP VBC VSSA VDDA VBP VBP dac_unit
XU10 VDDA VBP VBC VSSA VDDA VBP VBP dac_unit
XU11 VDDA VBP VBC VSSA VDDA VBP VBP dac_unit
XU12 VDDA VBP VBC VSSA VDDA VBP VBP dac_unit
XU13 VDDA VBP VBC VSSA VDDA VBP VBP dac_unit
XU14 VDDA VBP VBC VSSA VDDA VBP VBP dac_unit
XU15 VDDA VBP VBC VSSA VDDA VBP VBP dac_unit
XU16 VDDA VBP VBC VSSA VDDA VBP VBP dac_unit

* cascode bias
XMC0 IB_CAS IB_CAS VSSA VSSA sg13_hv_nmos w=2u l=4u ng=1 $ takes the 5 uA input
XMC1 VBC IB_CAS VSSA VSSA sg13_hv_nmos w=2u l=4u ng=1 $ 1:1, 5 uA
XMC2 VBC VBC VDDA VDDA sg13_hv_pmos w=3u l=10u ng=1 $ 1.7 V drop leaves 0.6 V across the unit sources

* power-down
XMP1 VBP PDB_HV VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 $ turns master and array off
XMP2 VBC PDB_HV VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 $ turns cascodes off
XMP3 VG PD_HV VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u ng=1 $ turns the follower off
XMP4 IB_CAS PD_HV VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u ng=1 $ sinks the cascode bias input
.ends ref_branch
