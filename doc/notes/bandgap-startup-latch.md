# Bandgap start-up latch

The start-up cell pulls the core gate line (VBP) low through the injector
while its latch is armed, and lets go once VREF shows that the core conducts.
The latch then stays released whatever VREF does during the hand-over to the
error amplifier. It re-arms only when VREF falls so far that the core has
stopped, or on PD.

| Node | Armed | Released |
|---|---|---|
| kick (injector gate) | VDDA | 0 V |
| released | 0 V | VDDA |
| low (re-arm sense) | VDDA while VREF is under the re-arm level | 0 V |

Two NOR gates (XML1 to XML6) hold the state. Their PMOS pull-ups are long
(W 0.3 um, L 10 um, about 1.5 uA) so that a single sense device can flip them.

- Release: XMR, gated by VREF, pulls kick below the latch's pull-up once VREF
  passes the release level, and the latch flips.
- Re-arm: the always-on chain XMS1_1 to XMS1_6 (about 0.5 uA) holds low high
  until XMS2, also gated by VREF, outweighs it. While low is high, XMA holds
  released at 0 V.
- Injector: XMK with the always-on degeneration XMK2 sinks about 3 uA from
  VBP, little enough that VBP does not run far past its final level before
  VREF, behind its 1 pF load, reaches the release level.
- Power-down: PD_HV cuts both pull-ups and XMP1 holds kick, and so the
  injector, off. The core holds VREF at 0 V, so XMS2 is off, the chain
  carries no current, and low stays high. The latch is therefore armed
  before PD falls, and kick wins the race out of power-down.
- Supply ramp: the MIM capacitor XCL lifts low with VDDA, ahead of the weak
  chain, so XMA holds the latch armed while the supply comes up.

After release the cell draws only the chain's 0.5 uA. In power-down it draws
leakage alone, since every path from VDDA to VSSA in it has a gate held off
(XML1 and XML4 at PD_HV, XMS2 and XMR at VREF, XMK at kick). The bandgap alone
draws 9.9 nA at ff_hot after a supply ramp with PD high and 7.7 nA after a
power-down entry from the active state, against 6.7 and 5.9 nA before the
latch (scratch transient of the bandgap with its load, schematic). The
difference is the leakage of the wide XMS2 under the live chain.

The error amplifier carries two parts that belong to the hand-over, the
first-stage clamp XMCL and the supply-ramp cancellation XCS, XMN1 and XMN2
(see the notes on the clamp and on the ramp overshoot).

## Levels

The levels are read from a DC sweep of VREF on the cell alone, upward with
the latch armed and downward with it released. Note that the re-arm level
lies above the 0.4 V aimed at, most of all in the cold, because the hv NMOS
threshold sets it.

| Corner | Release level | Re-arm level |
|---|---|---|
| tt, 27 C | 0.83 V | 0.54 V |
| ss_cold | 0.90 V | 0.66 V |
| ff_hot | 0.73 V | 0.36 V |

## Start-up results

The startup bench ramps the supply from 0 V twice, once with PD low and once
with PD high and a release at 8 us. It counts the releases as rising
crossings of released through VDDA/2, and prints the peak of VREF above its
final value. Both are project rows at every corner (at most 2 % overshoot,
exactly one release).

| Corner | VDDA | start_us | overshoot_pct | releases |
|---|---|---|---|---|
| tt | 3.3 V | 1.72 | 0 | 1 |
| ss_cold | 3.0 V | 3.19 | 0 | 1 |
| ff_hot | 3.6 V | 1.72 | 0.376 | 1 |
| tt | 3.0 V | 1.71 | 0 | 1 |
| tt | 3.6 V | 1.72 | 0 | 1 |
| ss_cold | 3.6 V | 3.18 | 0 | 1 |
| ff_hot | 3.0 V | 1.70 | 0.419 | 1 |

These come from `signoff sim signoff/patina.toml startup -j 2`, with
`--corner C --at vdd=V` for the last four lines, on the schematic. Under 30
mismatch draws of the default seed (`--corner C --samples 30`) every draw
releases once at each corner.

| Corner | start_us | overshoot_pct |
|---|---|---|
| tt | 1.61 to 1.83 | 0 to 0.005 |
| ss_cold | 2.64 to 3.89 | 0 |
| ff_hot | 1.59 to 1.83 | 0.33 to 0.42 |
