* PATINA-REF analog top

.subckt patina_ref VDDA VSSA VDDD VSSD PD EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 VOUT VREF

* power-down and enable shifters
xls_pd VDDD VDDA VSSA PD pd_hv pdb_hv level_shifter_pd
xls_en VDDD VDDA VSSA EN en_hv en_hvb level_shifter

* code shifters
xls_code0 VDDD VDDA VSSA CODE0 bit0 bitb0 level_shifter
xls_code1 VDDD VDDA VSSA CODE1 bit1 bitb1 level_shifter
xls_code2 VDDD VDDA VSSA CODE2 bit2 bitb2 level_shifter
xls_code3 VDDD VDDA VSSA CODE3 bit3 bitb3 level_shifter
xls_code4 VDDD VDDA VSSA CODE4 bit4 bitb4 level_shifter
xls_code5 VDDD VDDA VSSA CODE5 bit5 bitb5 level_shifter
xls_code6 VDDD VDDA VSSA CODE6 bit6 bitb6 level_shifter
xls_code7 VDDD VDDA VSSA CODE7 bit7 bitb7 level_shifter

* switch drivers, final stage scaled to the group size
xdrv0 VDDA VSSA bit0 en_hv g_out0 g_dump0 switch_driver scale=1
xdrv1 VDDA VSSA bit1 en_hv g_out1 g_dump1 switch_driver scale=2
xdrv2 VDDA VSSA bit2 en_hv g_out2 g_dump2 switch_driver scale=4
xdrv3 VDDA VSSA bit3 en_hv g_out3 g_dump3 switch_driver scale=8
xdrv4 VDDA VSSA bit4 en_hv g_out4 g_dump4 switch_driver scale=16
xdrv5 VDDA VSSA bit5 en_hv g_out5 g_dump5 switch_driver scale=32
xdrv6 VDDA VSSA bit6 en_hv g_out6 g_dump6 switch_driver scale=64
xdrv7 VDDA VSSA bit7 en_hv g_out7 g_dump7 switch_driver scale=128

* bandgap
xbg VDDA VSSA pd_hv pdb_hv VREF ib_ref ib_cas bandgap

* reference loop
xamp VDDA VSSA VREF vset vg ib_ref pd_hv ref_amp
xbranch VDDA VSSA vg vset vbp vbc ib_cas pd_hv pdb_hv ref_branch
xres vset VOUT VSSA dac_resistors

* unit array, dump tied to ground
xarray VDDA vbp vbc g_out0 g_out1 g_out2 g_out3 g_out4 g_out5 g_out6 g_out7 g_dump0 g_dump1 g_dump2 g_dump3 g_dump4 g_dump5 g_dump6 g_dump7 VOUT VSSA dac_array

.ends
