Bandgap loop stability

* supply and power-down controls
vdd vdda 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd_hv 1k
vpdb pdb_src 0 {vdd}
rpdb pdb_src pdb_hv 1k

* bandgap pieces with the loop opened at the amplifier output
.include $ROOT/analog/bandgap.spice
.include $ROOT/analog/bandgap_amp.spice
.include $ROOT/analog/bandgap_startup.spice
xcore vdda 0 pd_hv pdb_hv vref ib_ref ib_cas vbp va vb ib_amp bandgap_core
xamp vdda 0 vb va amp_out ib_amp pd_hv bandgap_amp
xstart vdda 0 vbp vref pd_hv bandgap_startup

* double injection, and a 5 mV step for the transient
vinj vbp amp_out dc 0 ac 0 pulse(0 5m 2u 10n 10n 1 2)
iinj 0 vbp dc 0 ac 0

* wire loads of the drawn core on the nets that the pieces bring out, from its extraction
xwire_vbp vbp 0 cparasitic c=125f
xwire_va va 0 cparasitic c=121f
xwire_vb vb 0 cparasitic c=84f
xwire_vref vref 0 cparasitic c=53f
xwire_bias ib_amp 0 cparasitic c=71f

* next stage
xcl vref 0 cap_cmim w=25.8u l=25.8u
xnr ib_ref ib_ref 0 0 sg13_hv_nmos w=2u l=4u ng=1
xnc ib_cas ib_cas 0 0 sg13_hv_nmos w=2u l=4u ng=1

.control
set units=degrees

* voltage injection
alter vinj acmag = 1
alter iinj acmag = 0
ac dec 20 10 1g

* current injection
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 10 1g

* combine both runs into the loop gain
let v1 = ac1.v(vbp)
let i1 = ac1.i(vinj)
let v2 = ac2.v(vbp)
let i2 = ac2.i(vinj)
let loop = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
let loop_mag = mag(loop)
let loop_phase = 180 + cph(loop)
meas ac ugf_hz when loop_mag=1 fall=1
meas ac pm_deg find loop_phase when loop_mag=1 fall=1

* step response of the amplifier output
tran 5n 20u
meas tran step_before find v(amp_out) at=1.9u
meas tran step_after find v(amp_out) at=20u
meas tran step_low min v(amp_out) from=2u to=20u
meas tran step_high max v(amp_out) from=2u to=20u
if step_after < step_before
  let overshoot = 100*(step_after-step_low)/(step_before-step_after)
else
  let overshoot = 100*(step_high-step_after)/(step_after-step_before)
end
echo "overshoot_pct = $&overshoot"
.endc
.end
