* Bandgap start-up cell
.subckt bandgap_startup VDDA VSSA VBP_BG SENSE PD_HV

* sense branch
XMS1_1 sense_1 PD_HV VDDA VDDA sg13_hv_pmos w=0.3u l=10u ng=1 $ one 60 um channel in six PCell segments, about 0.5 uA while active
XMS1_2 sense_2 PD_HV sense_1 VDDA sg13_hv_pmos w=0.3u l=10u ng=1
XMS1_3 sense_3 PD_HV sense_2 VDDA sg13_hv_pmos w=0.3u l=10u ng=1
XMS1_4 sense_4 PD_HV sense_3 VDDA sg13_hv_pmos w=0.3u l=10u ng=1
XMS1_5 sense_5 PD_HV sense_4 VDDA sg13_hv_pmos w=0.3u l=10u ng=1
XMS1_6 kick PD_HV sense_5 VDDA sg13_hv_pmos w=0.3u l=10u ng=1
XMS2 kick SENSE VSSA VSSA sg13_hv_nmos w=1u l=2u ng=1 $ outweighs the pull-up once VREF passes about 0.8 V

* injector
XMK VBP_BG kick VSSA VSSA sg13_hv_nmos w=0.3u l=10u ng=1 $ about 6 uA, so the amplifier can follow the gate line

* power-down
XMP1 kick PD_HV VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u ng=1 $ holds the injector off
.ends bandgap_startup
