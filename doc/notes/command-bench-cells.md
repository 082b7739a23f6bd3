# Kit standard cells in a command bench

The first whole-macro run stopped at once with "unknown subckt" on the kit tie cell. signoff supplies the kit's standard cells to a plain deck that instantiates them, but a command bench receives only the listed cells in `$SIGNOFF_NETLIST`. benches/run.tcl therefore includes the kit's sky130_fd_sc_hd SPICE whenever the deck reaches the logic harness or a kit cell.
