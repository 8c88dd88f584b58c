* Level shifter VDDD to VDDA
.subckt level_shifter VDDD VDDA VSS IN OUT OUTB

* input inverter on VDDD
XMN0 inb IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives two hv gates only
XMP0 inb IN VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS for a mid-rail trip point

* hv pull-downs
XMN1 set IN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ 4x the latch PMOS with 1.08 V gate drive at ss, -40 C
XMN2 reset inb VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ matches XMN1

* cross-coupled latch
XMP1 set reset VDDA VDDA sg13_hv_pmos w=0.3u l=2u ng=1 $ long and narrow so the pull-downs win at VDDA 3.6 V
XMP2 reset set VDDA VDDA sg13_hv_pmos w=0.3u l=2u ng=1 $ matches XMP1

* output inverters
XMN3 OUT set VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ drives eight switch-driver inputs and their wire
XMP3 OUT set VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 $ twice the NMOS for a balanced output
XMN4 OUTB reset VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ same drive as OUT
XMP4 OUTB reset VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 $ same drive as OUT

* latch wiring, estimated
XC1 set VSS cparasitic c=2f $ estimate, latch to output inverter
XC2 reset VSS cparasitic c=2f $ estimate, latch to output inverter
.ends level_shifter
