PATINA-REF full scale at code 255

.include $ROOT/analog/patina_ref.spice
.include $ROOT/analog/dac_array.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.include $ROOT/benches/whole_circuit.inc
.include $ROOT/benches/fullscale_drive.inc

* pins, start-up latch, a source of the master and of bit 7, and their group cascodes
* The drawn bandgap is simulated from its flat extraction, where the start-up
* latch node is xstart_released, and signoff renames such a probe only for a
* drawn cell placed in the deck itself. A run with --schematic therefore stops
* on this probe. The reference branch and the array stay schematics, so their
* device operating points keep their hierarchical names.
.save v(vdda) v(pd) v(vref) v(vout) v(xdut.xbg.xstart_released)
.save @n.xdut.xbranch.xu1.xm1.nsg13_hv_pmos[vds] @n.xdut.xbranch.xu1.xm1.nsg13_hv_pmos[vdss]
.save @n.xdut.xbranch.xs.xm2.nsg13_hv_pmos[vds] @n.xdut.xbranch.xs.xm2.nsg13_hv_pmos[vdss]
.save @n.xdut.xarray.xb7u0.xm1.nsg13_hv_pmos[vds] @n.xdut.xarray.xb7u0.xm1.nsg13_hv_pmos[vdss]
.save @n.xdut.xarray.xb7s.xm2.nsg13_hv_pmos[vds] @n.xdut.xarray.xb7s.xm2.nsg13_hv_pmos[vdss]

.control
set wr_singlescale
set wr_vecnames

* power up, release, and 10 us of run
tran 5n 17u 0 50n

* write the record for measure.fullscale
wrdata fullscale.dat v(vdda) v(pd) v(vref) v(vout) v(xdut.xbg.xstart_released)
+ @n.xdut.xbranch.xu1.xm1.nsg13_hv_pmos[vds] @n.xdut.xbranch.xu1.xm1.nsg13_hv_pmos[vdss]
+ @n.xdut.xbranch.xs.xm2.nsg13_hv_pmos[vds] @n.xdut.xbranch.xs.xm2.nsg13_hv_pmos[vdss]
+ @n.xdut.xarray.xb7u0.xm1.nsg13_hv_pmos[vds] @n.xdut.xarray.xb7u0.xm1.nsg13_hv_pmos[vdss]
+ @n.xdut.xarray.xb7s.xm2.nsg13_hv_pmos[vds] @n.xdut.xarray.xb7s.xm2.nsg13_hv_pmos[vdss]
.endc

.end
