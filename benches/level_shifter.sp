* Level shifters with their loads

* supplies, cell VDDD lost at 2 us
vdda vdda 0 {vdd}
vdda_pd vdda_pd 0 {vdd}
vddd vddd 0 pwl(0 {vddd} 2u {vddd} 2.01u 0)
vbench vbench 0 {vddd}

* inputs through kit buffers on their own supply
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vin stimulus 0 pwl(0 0 100n 0 100.2n {vddd} 400n {vddd} 400.2n 0)
xbuf_code code stimulus vbench 0 sg13g2_buf_1
xbuf_pd pd stimulus vbench 0 sg13g2_buf_1

* devices under test
xls vddd vdda 0 code bit bit_b level_shifter
xls_pd vddd vdda_pd 0 pd pd_hv pdb_hv level_shifter_pd

* code shifter load, one switch-driver input
ven en_hv 0 {vdd}
xdrv vdda 0 bit en_hv g_out g_dump switch_driver scale=1
cg_out g_out 0 5f
cg_dump g_dump 0 5f

* PD_HV fan-out, ten hv gates and wire
xfan_pd 0 pd_hv 0 0 sg13_hv_nmos w=10u l=0.45u ng=10
cwire_pd pd_hv 0 50f

* PDB_HV fan-out, five hv gates and wire
xfan_pdb vdda pdb_hv vdda vdda sg13_hv_pmos w=5u l=0.4u ng=5
cwire_pdb pdb_hv 0 20f

.tran 50p 6u 0 1n

.meas tran out_rise_s trig v(code) val={vddd/2} rise=1 targ v(bit) val={vdd/2} rise=1
.meas tran out_fall_s trig v(code) val={vddd/2} fall=1 targ v(bit) val={vdd/2} fall=1
.meas tran pd_rise_s trig v(pd) val={vddd/2} rise=1 targ v(pd_hv) val={vdd/2} rise=1
.meas tran pd_fall_s trig v(pd) val={vddd/2} fall=1 targ v(pd_hv) val={vdd/2} fall=1
.meas tran delay_ns param='1e9*max(max(out_rise_s, out_fall_s), max(pd_rise_s, pd_fall_s))'

.meas tran bit_high find v(bit) at=300n
.meas tran bit_low find v(bit) at=1.9u
.meas tran pd_hv_high find v(pd_hv) at=300n
.meas tran pd_hv_low find v(pd_hv) at=1.9u
.meas tran flips param='(bit_high > 0.9*vdd) * (bit_low < 0.1*vdd) * (pd_hv_high > 0.9*vdd) * (pd_hv_low < 0.1*vdd)'

.meas tran pull_active_a avg i(vdda_pd) from=1u to=1.9u
.meas tran pull_active_na param='-1e9*pull_active_a'

.meas tran pd_hv_lost find v(pd_hv) at=6u
.meas tran pdb_hv_lost find v(pdb_hv) at=6u
.meas tran vddd_loss_pd param='(pd_hv_lost > 0.9*vdd) * (pdb_hv_lost < 0.1*vdd)'
.meas tran vddd_loss_s trig v(vddd) val={vddd/2} fall=1 targ v(pd_hv) val={vdd/2} rise=2
.meas tran vddd_loss_us param='1e6*vddd_loss_s'
.end
