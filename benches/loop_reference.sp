Reference loop phase margin
.include $ROOT/analog/dac_array.spice

* supply and power-down levels
vdda vdda 0 {vdd}
vpd pd_hv 0 0
vpdb pdb_hv 0 {vdd}

* bandgap schematic with its VREF pin load
* The pieces are placed as in the bandgap cell, without the drawn core's wire
* loads, which the loop_bandgap bench carries. Its extraction fails the
* operating point at ff_hot, also from nodesets taken from a power-up.
.include $ROOT/analog/bandgap.spice
.include $ROOT/analog/bandgap_amp.spice
.include $ROOT/analog/bandgap_startup.spice
xcore vdda 0 pd_hv pdb_hv vref ib_ref ib_cas bg_vbp bg_va bg_vb bg_ib_amp bandgap_core
xbg_amp vdda 0 bg_vb bg_va bg_vbp bg_ib_amp pd_hv bandgap_amp
xstart vdda 0 bg_vbp vref pd_hv bandgap_startup
cref vref 0 1p

* 10 mV step at the amplifier input
* The step enters between VREF and the input, so VREF's 77 kOhm source
* does not slow its edge.
vstep amp_inp vref dc 0 pulse(0 10m 1u 1n 1n 1 2)

* reference amplifier and double injection at its output
xamp vdda 0 amp_inp vset amp_out ib_ref pd_hv ref_amp
vinj vg amp_out dc 0 ac 1
iinj 0 vg dc 0 ac 0

* follower, master, RSET and RL
xbranch vdda 0 vg vset vbp vbc ib_cas pd_hv pdb_hv ref_branch
xres vset vout 0 dac_resistors

* array at code 255 with the output load
xarray vdda vbp vbc 0 0 0 0 0 0 0 0 vdda vdda vdda vdda vdda vdda vdda vdda vout 0 dac_array
cout vout 0 2p

* KLU, because the default solver spends over half an hour in the operating
* point at ss_cold where KLU needs 5 s
.option klu

.control
* check that the bandgap runs
op
let vref_op = v(vref)
let offset_mv = 1000*(v(vset) - v(vref))
if vref_op < 1.0 or vref_op > 1.15
  echo "loop_reference: VREF is $&vref_op V, the bandgap is not at its point"
  quit
end
echo "vset_offset_mv = $&offset_mv"

* step the amplifier input by 10 mV
* Hold the step to 2 ns because gear damps a ringing loop at coarser steps.
tran 1n 4u 0 2n
linearize v(vset)
let vset = v(vset)
let start = vset[0]
let final = vset[length(vset) - 1]
let gain = (final - start)/10m
if gain < 0.9 or gain > 1.1
  echo "loop_reference: VSET moved by $&gain times the 10 mV step, not once"
  quit
end
let overshoot_pct = 100*(vecmax(vset) - final)/(final - start)
echo "overshoot_pct = $&overshoot_pct"

* inject voltage, then current
* The transient and linearize take plot numbers, so the first AC plot is
* named from curplot.
ac dec 40 100 1g
set voltage_run = $curplot
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 100 1g

* combine the two runs
let tv = -{$voltage_run}.v(amp_out)/{$voltage_run}.v(vg)
let ti = i(vinj)/(1 - i(vinj))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let margin = 180 + 180/pi*cph(loop)
meas ac pm_deg find margin when loop_db=0
.endc
.end
