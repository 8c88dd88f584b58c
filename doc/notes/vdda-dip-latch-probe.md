# Start-up latch probe below the macro was not renamed

The first vdda_dip deck saved the start-up latch node as
`v(xdut.xbg.xstart.released)`, the schematic's name. The configuration
simulates the drawn core, whose extracted netlist names the node
`xstart_released`. signoff renames such a probe when the bench places the
bandgap itself (the startup bench's `xbg.xstart.released` runs as
`xbg.xstart_released`), but not below the macro, which the deck includes as a
plain subcircuit. The run.sp of the first run still held the schematic name,
so the `let` after the transient would have failed and voided the run.

The deck now probes `v(xdut.xbg.xstart_released)`, the extracted name. A run
on the schematic (`--schematic`) therefore stops with an ngspice error rather
than passing without the latch figures.
