# Sequencer counted two clock edges per cycle in d_cosim

In the first co-simulation EN rose after 35 clock periods instead of 66.
The adc_bridge had separate `in_low` and `in_high` thresholds, and between
them it passes an unknown. Verilog sees 0 to X to 1 as two rising edges, so
every clock edge counted twice.

The bridge now has one threshold at half of VDDD (`in_low = in_high`), in the
smoke deck and in `benches/whole_circuit.inc`. The smoke run then counted 66
edges from PD release to EN and 67 to READY.
