# Master cascode left saturation when hot

The cascode bias VBC came from a diode-connected hv PMOS fed by the bandgap's
PTAT tap (IB_CAS). That current does not track the unit current, which is
VREF/RSET, so VBC and VBP drifted apart with temperature. The master cascode
read -238 mV of Vds - Vdsat at ff_hot, and the design review showed that a
VBP-gated replica fed from the same tap has no defined point at the
temperature ends.

VBC is now made inside ref_branch from a copy of the unit current. A unit
source gated by VBP (XMR) drives an NMOS mirror, which sinks 1 uA from a
stack under VDDA: a triode hv PMOS gated by VBC (XMT, w 1 um, l 7 um) above a
diode the size of the unit cascode (XMD, w 2 um, l 1 um). The diode repeats
the cascode's Vgs at the unit current, so the unit source's Vds equals the
triode device's drop, and that drop tracks the source's Vdsat through the
same mobility and threshold. No PTAT current feeds VBC, and IB_CAS only
ends on a diode until the bandgap's tap is removed. In power-down VBC is
pulled to VDDA, VBP too, and the mirror gate is pulled to 0 V, so neither
the replica nor the stack conducts.

Scratch operating points of the reference path (ideal 5 uA bias, VREF
1.045 V) over the triode length gave these source margins, Vds - Vdsat from
the kit's PSP model:

| Corner | l 5 um | l 6 um | l 7 um |
|---|---|---|---|
| tt, 27 C | 39 mV | 79 mV | 116 mV |
| ss, 3.0 V, -40 C | 32 mV | 65 mV | 97 mV |
| ff, 3.6 V, 125 C | 49 mV | 99 mV | 145 mV |
| ff, 3.0 V, 125 C | 47 mV | 96 mV | 142 mV |
| ss, 3.6 V, 125 C | 39 mV | 85 mV | 127 mV |

With l 7 um the unit cascode was not widened. The fullscale bench prints the
four margins from a power-up of the analog top (signoff sim, extracted
bandgap), worst over -40, 27 and 125 C:

| Corner | Master source | Master cascode | Unit source | Unit cascode |
|---|---|---|---|---|
| tt | 104 mV | 324 mV | 105 mV | 1241 mV |
| ss_cold | 97 mV | 376 mV | 97 mV | 973 mV |
| ff_hot | 113 mV | 269 mV | 114 mV | 1510 mV |
| ff, 3.0 V, 125 C | 141 mV | 268 mV | 142 mV | 1043 mV |
| ss, 3.6 V, -40 C | 100 mV | 640 mV | 101 mV | 1536 mV |
