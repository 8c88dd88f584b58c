* Switch driver
.subckt switch_driver VDDA VSSA BIT EN G_OUT G_DUMP scale=1

* enable gate
XMN1 nand BIT stack VSSA sg13_hv_nmos w=1u l=0.45u ng=1 $ series pair, near-minimum input load
XMN2 stack EN VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1 $ matches XMN1
XMP1 nand BIT VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 $ parallel pair, balances the series NMOS
XMP2 nand EN VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 $ matches XMP1
XMN3 on nand VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 $ drives one NOR input
XMP3 on nand VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 $ twice the NMOS for a balanced output

* Release each gate only after the other has fallen. Every stage below is
* skewed so that a falling gate edge comes early and fast and a rising one late,
* which keeps the gate crossing low and both switches never off together.

* out side, G_OUT = NOR(on, G_DUMP)
XMN4 pre_out on VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1 $ fast start of the falling edge
XMN5 pre_out G_DUMP VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1 $ strong against the stack for a low release threshold
XMP4 tail_out G_DUMP VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 $ weak series pair delays the rising edge
XMP5 pre_out on tail_out VDDA sg13_hv_pmos w=1u l=0.4u ng=1 $ matches XMP4
XMN6 mid_out pre_out VSSA VSSA sg13_hv_nmos w={0.3u*max(1,scale/8)} l=0.45u ng=1 $ weak, rising edge of G_OUT
XMP6 mid_out pre_out VDDA VDDA sg13_hv_pmos w={1u*max(1,scale/8)} l=0.4u ng=1 $ strong, falling edge of G_OUT
XMN7 G_OUT mid_out VSSA VSSA sg13_hv_nmos w={0.4u*scale} l=0.45u ng={max(1,floor(scale/4))} $ 0.4 um for each unit switch gate
XMP7 G_OUT mid_out VDDA VDDA sg13_hv_pmos w={0.3u*scale} l=0.4u ng={max(1,floor(scale/4))} $ about 1/3 of the NMOS current

* dump side, G_DUMP = NOR(nand, G_OUT)
XMN8 pre_dump nand VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1 $ fast start of the falling edge
XMN9 pre_dump G_OUT VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1 $ strong against the stack for a low release threshold
XMP8 tail_dump G_OUT VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 $ weak series pair delays the rising edge
XMP9 pre_dump nand tail_dump VDDA sg13_hv_pmos w=1u l=0.4u ng=1 $ matches XMP8
XMN10 mid_dump pre_dump VSSA VSSA sg13_hv_nmos w={0.3u*max(1,scale/8)} l=0.45u ng=1 $ weak, rising edge of G_DUMP
XMP10 mid_dump pre_dump VDDA VDDA sg13_hv_pmos w={1u*max(1,scale/8)} l=0.4u ng=1 $ strong, falling edge of G_DUMP
XMN11 G_DUMP mid_dump VSSA VSSA sg13_hv_nmos w={0.4u*scale} l=0.45u ng={max(1,floor(scale/4))} $ 0.4 um for each unit switch gate
XMP11 G_DUMP mid_dump VDDA VDDA sg13_hv_pmos w={0.3u*scale} l=0.4u ng={max(1,floor(scale/4))} $ about 1/3 of the NMOS current
.ends switch_driver
