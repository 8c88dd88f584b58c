# Stock flow: the kit's power grid did not fit a small core

Seen: the first run of the sequencer through the stock flow, with the floorplan set by
`CORE_UTILIZATION = 30` and a square core, stopped in the floorplan's grid step with
PDN-0185, insufficient width (49.92 um) to add straps on TopMetal1 with a total strap width
of 40 um and an offset of 13.6 um.

Cause: the platform's grid script puts TopMetal1 and TopMetal2 straps at a 75.6 um pitch
from 13.6 um into the core, inside a ring of two 5 um rails. The 31 cells of the sequencer
(766 um2 after synthesis) at 30% utilisation give a core of about 50 um, and the straps
need about 54 um.

Fix: flow/config.mk sets the die to 100 um by 100 um and the core to 63.36 um by 60.48 um
(132 sites by 16 rows, on the site grid, so the floorplan does not snap it). The kit's grid
script is kept. The routed block holds 827 um2 of cells, 22% of the core.
