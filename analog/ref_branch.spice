* Reference branch
.subckt ref_branch VDDA VSSA VG VSET VBP VBC IB_CAS PD_HV PDB_HV

* NMOS follower
XMF VBP VG VSET VSSA sg13_hv_nmos w=20u l=1u ng=2 $ low overdrive keeps VG within 0.6 V of VDDA at ss_cold

* reference master, k = 16
* Array unit sources on a group cascode and switch pair of 16 units, with the
* output switch held on and both outputs on VBP, so the master repeats a
* group of the array exactly and VBP is its diode node.
XU1 VDDA VBP master dac_unit
XU2 VDDA VBP master dac_unit
XU3 VDDA VBP master dac_unit
XU4 VDDA VBP master dac_unit
XU5 VDDA VBP master dac_unit
XU6 VDDA VBP master dac_unit
XU7 VDDA VBP master dac_unit
XU8 VDDA VBP master dac_unit
XU9 VDDA VBP master dac_unit
XU10 VDDA VBP master dac_unit
XU11 VDDA VBP master dac_unit
XU12 VDDA VBP master dac_unit
XU13 VDDA VBP master dac_unit
XU14 VDDA VBP master dac_unit
XU15 VDDA VBP master dac_unit
XU16 VDDA VBP master dac_unit
XS VDDA VBC master VSSA VDDA VBP VBP dac_steer units=16
XCS master VDDA cparasitic c=16f $ the array's drain wire estimate for 16 units

* unit current replica
XMR replica VBP VDDA VDDA sg13_hv_pmos w=3u l=7u ng=1 $ the unit source, 1 uA
XMN0 replica replica VSSA VSSA sg13_hv_nmos w=2u l=4u ng=1
XMN1 VBC replica VSSA VSSA sg13_hv_nmos w=2u l=4u ng=1 $ 1:1, 1 uA

* cascode bias stack
* The diode repeats the unit cascode at the unit current, so the unit source
* sees the drop of the triode device, which tracks its own Vdsat.
XMT stack VBC VDDA VDDA sg13_hv_pmos w=1u l=7u ng=1 $ sets the unit source's Vds 0.10 to 0.15 V above Vdsat
XMD VBC VBC stack VDDA sg13_hv_pmos w=2u l=1u ng=1 $ the unit cascode

* unused bandgap tap
* IB_CAS no longer sets VBC. The diode keeps the bandgap's tap in saturation
* until the tap is taken out of the bandgap.
XMC0 IB_CAS IB_CAS VSSA VSSA sg13_hv_nmos w=2u l=4u ng=1

* power-down
XMP1 VBP PDB_HV VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 $ turns master, array and replica off
XMP2 VBC PDB_HV VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 $ turns cascodes and stack off
XMP3 VG PD_HV VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u ng=1 $ turns the follower off
XMP4 IB_CAS PD_HV VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u ng=1 $ sinks the bandgap tap
XMP5 replica PD_HV VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u ng=1 $ turns XMN1 off against the pull-up on VBC
.ends ref_branch
