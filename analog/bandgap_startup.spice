* Bandgap start-up cell
.subckt bandgap_startup VDDA VSSA VBP_BG SENSE PD_HV

* re-arm sense
* The pull-up chain is always on. Power-down cuts the branch at XMS2, whose gate VREF is held at
* 0 V, so low stays high and keeps the latch armed through power-down and its release.
XMS1_1 sense_1 VSSA VDDA VDDA sg13_hv_pmos w=0.3u l=10u ng=1 $ one 60 um channel in six PCell segments, about 0.5 uA while active
XMS1_2 sense_2 VSSA sense_1 VDDA sg13_hv_pmos w=0.3u l=10u ng=1
XMS1_3 sense_3 VSSA sense_2 VDDA sg13_hv_pmos w=0.3u l=10u ng=1
XMS1_4 sense_4 VSSA sense_3 VDDA sg13_hv_pmos w=0.3u l=10u ng=1
XMS1_5 sense_5 VSSA sense_4 VDDA sg13_hv_pmos w=0.3u l=10u ng=1
XMS1_6 low VSSA sense_5 VDDA sg13_hv_pmos w=0.3u l=10u ng=1
XMS2 low SENSE VSSA VSSA sg13_hv_nmos w=20u l=0.5u ng=2 $ wide, so it outweighs the chain from about 0.5 V of VREF
XCL low VDDA cap_cmim w=10u l=10u $ lifts low with the supply ramp, ahead of the chain

* release sense
XMR kick SENSE VSSA VSSA sg13_hv_nmos w=1u l=2u ng=1 $ outweighs the latch pull-up from about 0.85 V of VREF

* release latch
XML1 kick_1 PD_HV VDDA VDDA sg13_hv_pmos w=0.3u l=10u ng=1 $ weak, about 1.5 uA
XML2 kick released kick_1 VDDA sg13_hv_pmos w=0.3u l=10u ng=1
XML3 kick released VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u ng=1
XML4 released_1 PD_HV VDDA VDDA sg13_hv_pmos w=0.3u l=10u ng=1
XML5 released kick released_1 VDDA sg13_hv_pmos w=0.3u l=10u ng=1
XML6 released kick VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u ng=1
XMA released low VSSA VSSA sg13_hv_nmos w=1u l=0.5u ng=1 $ re-arms the latch while VREF is low

* injector
XMK VBP_BG kick inject VSSA sg13_hv_nmos w=0.3u l=10u ng=1 $ about 3 uA with XMK2, so VBP does not overrun the release at 3.6 V
XMK2 inject VDDA VSSA VSSA sg13_hv_nmos w=0.3u l=10u ng=1 $ degeneration, always on, XMK cuts the path

* power-down
XMP1 kick PD_HV VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u ng=1 $ holds the injector off
.ends bandgap_startup
