* DAC unit source
.subckt dac_unit VDDA VBP D

* unit source
XM1 D VBP VDDA VDDA sg13_hv_pmos w=3u l=7u ng=1 $ WL 21 um2 near 0.4 V overdrive for 0.5% sigma
.ends dac_unit
