PATINA-REF linearity over all codes
.include $ROOT/analog/patina_ref.spice
.include $ROOT/analog/dac_array.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies from 0 V, VDDD first, bench buffers on their own VDDD
* With both supplies on one 2 us ramp, three of the first four mismatch
* samples stopped with a time step too small in the npn array or the VDDD
* pin buffers. VDDD settled before VDDA ramps gets samples 1 to 13 through.
.param ramp=0.5u
vdda vdda 0 pwl(0 0 {ramp} 0 {2*ramp} {vdd})
vddd vddd 0 pwl(0 0 {ramp} {vddd})
vbench vbench 0 pwl(0 0 {ramp} {vddd})

* PD released at 3 us, EN raised 1 us later
vpd pd_in 0 pwl(0 {vddd} 3u {vddd} 3.001u 0)
ven en_in 0 pwl(0 0 4u 0 4.001u {vddd})

* walk through the codes, one code a hold
* Code first + n is held from start + n holds. Bit b moves on a 1 ns ramp
* 10 + 3b ns into a hold, so that at a carry no two bits share an instant:
* with the bits on one edge every mismatch sample stopped at a carry. The
* pulse sources only place the breakpoints of those ramps, at the start and
* end of each ramp. A walk that stops is started again from the power-up with the
* stopped code as its first code (see the control block).
.param first=0 start=8u hold=250n edge=1n attempts=8
.csparam limit={attempts}
.csparam holdtime={hold}
.csparam walkstart={start}
.func step(t, b) {floor((t - start - 10n - 3n * b) / hold)}
.func code(n) {first + min(255 - first, max(0, n))}
.func bit(c, b) {floor(c / pow(2, b)) - 2 * floor(c / pow(2, b + 1))}
.func ramp(t, b) {min(1, max(0, (t - start - 10n - 3n * b - step(t, b) * hold) / edge))}
.func level(t, b) {bit(code(step(t, b) - 1), b) + (bit(code(step(t, b)), b) - bit(code(step(t, b) - 1), b)) * ramp(t, b)}
.param delay0={start + 10n}
.param delay1={start + 13n + (2 * ceil(first / 2) - first) * hold}
.param delay2={start + 16n + (4 * ceil(first / 4) - first) * hold}
.param delay3={start + 19n + (8 * ceil(first / 8) - first) * hold}
.param delay4={start + 22n + (16 * ceil(first / 16) - first) * hold}
.param delay5={start + 25n + (32 * ceil(first / 32) - first) * hold}
.param delay6={start + 28n + (64 * ceil(first / 64) - first) * hold}
.param delay7={start + 31n + (128 * ceil(first / 128) - first) * hold}
vtick0 tick0 0 pulse(0 1 {delay0} {edge} {edge} {hold - edge} {2 * hold})
vtick1 tick1 0 pulse(0 1 {delay1} {edge} {edge} {2 * hold - edge} {4 * hold})
vtick2 tick2 0 pulse(0 1 {delay2} {edge} {edge} {4 * hold - edge} {8 * hold})
vtick3 tick3 0 pulse(0 1 {delay3} {edge} {edge} {8 * hold - edge} {16 * hold})
vtick4 tick4 0 pulse(0 1 {delay4} {edge} {edge} {16 * hold - edge} {32 * hold})
vtick5 tick5 0 pulse(0 1 {delay5} {edge} {edge} {32 * hold - edge} {64 * hold})
vtick6 tick6 0 pulse(0 1 {delay6} {edge} {edge} {64 * hold - edge} {128 * hold})
vtick7 tick7 0 pulse(0 1 {delay7} {edge} {edge} {128 * hold - edge} {256 * hold})
bbit0 code_in0 0 v = v(vbench) * level(time, 0)
bbit1 code_in1 0 v = v(vbench) * level(time, 1)
bbit2 code_in2 0 v = v(vbench) * level(time, 2)
bbit3 code_in3 0 v = v(vbench) * level(time, 3)
bbit4 code_in4 0 v = v(vbench) * level(time, 4)
bbit5 code_in5 0 v = v(vbench) * level(time, 5)
bbit6 code_in6 0 v = v(vbench) * level(time, 6)
bbit7 code_in7 0 v = v(vbench) * level(time, 7)

* pin buffers
xbuf_pd pd pd_in vbench 0 sg13g2_buf_1
xbuf_en en en_in vbench 0 sg13g2_buf_1
xbuf_code0 code0 code_in0 vbench 0 sg13g2_buf_1
xbuf_code1 code1 code_in1 vbench 0 sg13g2_buf_1
xbuf_code2 code2 code_in2 vbench 0 sg13g2_buf_1
xbuf_code3 code3 code_in3 vbench 0 sg13g2_buf_1
xbuf_code4 code4 code_in4 vbench 0 sg13g2_buf_1
xbuf_code5 code5 code_in5 vbench 0 sg13g2_buf_1
xbuf_code6 code6 code_in6 vbench 0 sg13g2_buf_1
xbuf_code7 code7 code_in7 vbench 0 sg13g2_buf_1

* macro with its pin loads
xdut vdda 0 vddd 0 pd en code0 code1 code2 code3 code4 code5 code6 code7 vout vref patina_ref
cvout vout 0 2p
cvref vref 0 1p

* Tie every node to ground through 1 TOhm and accept 0.1 nA of current error
* in Newton, as in the whole-circuit harness. Without them the ramp stops with
* a time step too small in the npn array or the VDDD buffers. A tie draws at
* most 3.3 pA against 1 uA a unit. The nominal die reads 0.011 LSB INL here
* and 0.004 LSB in a run without the wider tolerance.
.option klu rshunt=1e12 abstol=1e-10

.tran 50n {start+(256-first)*hold} 0 50n

* loose=0 keeps the deck's own step control in the walk, for a rerun of a
* draw that the restarts did not finish (scripts/linearity_check.py)
.param loose=1
.csparam walkloose={loose}

.save v(vout) v(vref) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)

.control
echo "linearity: ramp, release, and a walk through 256 codes"
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f linearity.dat walk.dat
echo "attempt first start hold end stop" > walk.dat

* Each attempt ramps the supplies, releases PD and walks from its first code.
* A walk that stops with a time step too small at a code edge has left the
* solution at a point from which no shorter step converges, so the next
* attempt starts again from the power-up, with the code that stopped held from
* the start and its walk 10 us later, since at a high code the output still
* drifts by 0.01 LSB a microsecond 5 us after the release. The mismatch draw
* is the same after reset, because the seed is set again when the deck is
* read. signoff voids a run that stopped once, and scripts/linearity_check.py
* measures such a draw from this record.
let attempt = 1
let first = 0
let more = 1
while more gt 0
  if attempt gt 1
    option trtol=7 maxord=2 reltol=1e-4
    alterparam first = $&first
    alterparam start = $&next
    reset
  end

  * ramp and release with the default integration
  delete all
  stop when time > 5u
  run

  * Walk with the truncation error test relaxed, so that the step doubles after
  * each edge up to the 50 ns cap, with backward Euler and reltol 1e-3. Only
  * the end of each hold is read, where the output is the DC solution. The ramp
  * stops with a time step too small under these settings, so they start once
  * EN is up. With loose=0 the walk keeps the deck's own step control.
  delete all
  if walkloose gt 0
    option trtol=1e6 maxord=1 reltol=1e-3
  end
  resume

  * append this attempt's record at every time point
  let vout = v(vout)
  let vref = v(vref)
  let code0 = v(code0)
  let code1 = v(code1)
  let code2 = v(code2)
  let code3 = v(code3)
  let code4 = v(code4)
  let code5 = v(code5)
  let code6 = v(code6)
  let code7 = v(code7)
  wrdata linearity.dat vout vref code0 code1 code2 code3 code4 code5 code6 code7
  let tend = time[length(time) - 1]
  let tstop = walkstart + (256 - first) * holdtime
  echo "$&attempt $&first $&walkstart $&holdtime $&tend $&tstop" >> walk.dat

  * go on from the code that stopped
  let more = 0
  let reached = first + floor((tend - walkstart) / holdtime)
  if tend lt (tstop - 1e-9)
    if reached gt first
      if attempt lt limit
        let more = 1
        let first = reached
        let next = walkstart + 10e-6
      end
    end
  end
  let attempt = attempt + 1
end
echo "linearity: walk done"
.endc
.end
