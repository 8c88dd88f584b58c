* Switch driver at scale 128 with its unit switches

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vddd}

* code bit through a kit buffer and a level shifter, enable held high
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vcode code 0 pwl(0 0 100n 0 100.2n {vddd} 300n {vddd} 300.2n 0)
xbuf code_pin code vbench 0 sg13g2_buf_1
xls vddd vdda 0 code_pin bit bit_b level_shifter
ven en 0 {vdd}

* device under test
xdrv vdda 0 bit en g_out g_dump switch_driver scale=128

* gate lines to 128 units, estimated wire
xwire_out g_out 0 cparasitic c=100f
xwire_dump g_dump 0 cparasitic c=100f

* 128 unit switch pairs on one common source node
xsw_out vout g_out source vdda sg13_hv_pmos w=128u l=0.5u ng=128
xsw_dump 0 g_dump source vdda sg13_hv_pmos w=128u l=0.5u ng=128

* unit cascodes as one current source, drain wiring estimated
iunits vdda source 128u
xwire_source source 0 cparasitic c=150f

* output load
rload vout 0 3.92k
cload vout 0 2p

.tran 10p 500n

.meas tran gout_fall_s trig v(g_out) val={0.9*vdd} fall=1 targ v(g_out) val={0.1*vdd} fall=1
.meas tran gout_rise_s trig v(g_out) val={0.1*vdd} rise=1 targ v(g_out) val={0.9*vdd} rise=1
.meas tran gdump_fall_s trig v(g_dump) val={0.9*vdd} fall=1 targ v(g_dump) val={0.1*vdd} fall=1
.meas tran gdump_rise_s trig v(g_dump) val={0.1*vdd} rise=1 targ v(g_dump) val={0.9*vdd} rise=1
.meas tran gout_fall_ns param='gout_fall_s*1e9'
.meas tran gout_rise_ns param='gout_rise_s*1e9'
.meas tran gdump_fall_ns param='gdump_fall_s*1e9'
.meas tran gdump_rise_ns param='gdump_rise_s*1e9'
.meas tran cross_on_v find v(g_out) when v(g_out)=v(g_dump) cross=1
.meas tran cross_off_v find v(g_out) when v(g_out)=v(g_dump) cross=2
.meas tran min_source_v min v(source) from=90n to=500n
.meas tran max_source_v max v(source) from=90n to=500n
.end
