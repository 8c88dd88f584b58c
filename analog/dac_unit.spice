* DAC unit cell
.subckt dac_unit VDDA VBP VBC G_OUT G_DUMP OUT DUMP

* unit source
XM1 mid VBP VDDA VDDA sg13_hv_pmos w=3u l=7u ng=1 $ WL 21 um2 near 0.4 V overdrive for 0.5% sigma

* cascode
XM2 tail VBC mid VDDA sg13_hv_pmos w=2u l=1u ng=1 $ 0.35 V overdrive, still 0.9 V across it at ss_cold

* steering switches
XM3 OUT G_OUT tail VDDA sg13_hv_pmos w=1u l=0.5u ng=1 $ near-minimum gate for a light driver load
XM4 DUMP G_DUMP tail VDDA sg13_hv_pmos w=1u l=0.5u ng=1 $ matches XM3
.ends dac_unit
