* DAC group cascode and steering switches
.subckt dac_steer VDDA VBC D G_OUT G_DUMP OUT DUMP units=1

* The unit sources of a binary group share one drain node, one cascode and
* one switch pair, each drawn as one finger a unit, so a finger carries the
* unit current at the current density of a cascode and pair of its own. The
* block is drawn lumped beside its group, with a dummy finger at each end.

* cascode
XM2 tail VBC D VDDA sg13_hv_pmos w={2u*units} l=1u ng={units} $ 2 um a unit: 0.35 V overdrive, still 0.9 V across it at ss_cold

* steering switches
XM3 OUT G_OUT tail VDDA sg13_hv_pmos w={1u*units} l=0.5u ng={units} $ 1 um a unit: near-minimum gate for a light driver load
XM4 DUMP G_DUMP tail VDDA sg13_hv_pmos w={1u*units} l=0.5u ng={units} $ matches XM3

* estimated wire load on the switch node
XCT tail VDDA cparasitic c={1.2f*units}
.ends dac_steer
