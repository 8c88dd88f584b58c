* Power-down level shifter
.subckt level_shifter_pd VDDD VDDA VSS IN OUT OUTB

* input inverter on VDDD
XMN0 inb IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives two hv gates only
XMP0 inb IN VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS for a mid-rail trip point

* hv pull-downs
XMN1 set IN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ 4x the latch PMOS with 1.08 V gate drive at ss, -40 C
XMN2 reset inb active VSS sg13_hv_nmos w=4u l=0.45u ng=1 $ twice XMN1 for the stack below

* Gate the active-side pull-down with VDDD itself. Below the hv threshold the
* input inverter and the pin driver are not valid logic, so the shifter must
* not leave power-down however the pin reads while VDDD ramps.
XMN6 active VDDD VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 $ as wide as XMN2, off until VDDD passes about 0.6 V

* cross-coupled latch
XMP1 set reset VDDA VDDA sg13_hv_pmos w=0.3u l=2u ng=1 $ long and narrow so the pull-downs win at VDDA 3.6 V
XMP2 reset set VDDA VDDA sg13_hv_pmos w=0.3u l=2u ng=1 $ matches XMP1

* Pull reset toward power-down at all times. The lower device has its gate on
* VDDD, so it passes tens of nA while VDDD is up and several times more once
* VDDD is lost, when both pull-downs are off and nothing else holds the latch.
XMP5 pull pull VDDA VDDA sg13_hv_pmos w=0.15u l=10u ng=1 $ diode drop leaves the lower device near threshold
XMP6 reset VDDD pull VDDA sg13_hv_pmos w=0.15u l=10u ng=1 $ minimum W/L for a 20 nA active current at tt
XMN5 set reset VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 $ regenerates set once the pull has raised reset

* output inverter, PD_HV
XMN3 OUT set VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ ten hv gates and 50 fF of wire
XMP3 OUT set VDDA VDDA sg13_hv_pmos w=4u l=0.4u ng=1 $ twice the NMOS for a balanced output

* complement inverter, PDB_HV
XMN4 OUTB OUT VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ a few bias-branch gates
XMP4 OUTB OUT VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 $ twice the NMOS for a balanced output

* latch wiring, estimated
XC1 set VSS cparasitic c=2f $ estimate, latch to output inverter
XC2 reset VSS cparasitic c=2f $ estimate, latch and pull devices
.ends level_shifter_pd
