# First-stage clamp acts only once the core conducts

XMCL, a follower from VDDA gated by the amplifier's BIAS node, holds first
against the pull of the Miller capacitor while the injector drags VBP down.
It is wide (W 10 um, L 1 um), so first waits a little under the level at
which XM5 conducts, and the amplifier takes over quickly at release.

BIAS comes from the core's amplifier tap, so the clamp acts only once the
mirror conducts. After a PD release VBP must first fall about 0.9 V from VDDA
with no mirror leg on, and in that time first still dips below ground for
0.1 to 0.2 us.

| Corner | first, lowest | Time below -0.1 V |
|---|---|---|
| tt | -0.46 V | 137 ns |
| ss_cold | -0.56 V | 171 ns |
| ff_hot | -0.31 V | 113 ns |

The figures come from scratch runs of the startup deck's PD release with
first saved, on the schematic. In the landed design first stayed below ground
for about 0.3 us at tt, and VREF then swung for 1.5 us. The dip is now short
and the hand-over is clean (one release, at most 0.38 % overshoot), but the
drain junctions on first are still forward-biased briefly. A clamp that acts
from the first instant needs a bias that exists before the core conducts,
which the amplifier's ports do not bring, so this stays open.
