Reference loop phase margin
.include $ROOT/analog/dac_array.spice

* supply and power-down levels
vdda vdda 0 {vdd}
vpd pd_hv 0 0
vpdb pdb_hv 0 {vdd}

* bandgap stand-in with its output resistance
vref vref_source 0 dc 1.045 pulse(1.045 1.055 1u 1n 1n 1 1)
rref vref_source vref 1k
cref vref 0 1p

* bias currents from the bandgap mirror
iref vdda ib_ref 5u
icas vdda ib_cas 5u

* reference amplifier and double injection at its output
xamp vdda 0 vref vset amp_out ib_ref pd_hv ref_amp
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
* inject voltage, then current
ac dec 40 100 1g
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 100 1g

* combine the two runs
let tv = -ac1.v(amp_out)/ac1.v(vg)
let ti = i(vinj)/(1 - i(vinj))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let margin = 180 + 180/pi*cph(loop)
meas ac pm_deg find margin when loop_db=0

* step VREF by 10 mV
* Hold the step to 2 ns because gear damps a ringing loop at coarser steps.
tran 1n 3u 0 2n
linearize v(vset)
let vset = v(vset)
let start = vset[0]
let final = vset[length(vset) - 1]
let overshoot_pct = 100*(vecmax(vset) - final)/(final - start)
echo "overshoot_pct = $&overshoot_pct"
.endc
.end
