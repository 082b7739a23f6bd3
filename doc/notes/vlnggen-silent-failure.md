# vlnggen exits 0 when Verilator fails

`ngspice vlnggen` returned 0 after Verilator stopped on a width warning, and it names its output after a .v argument only, so with .sv sources it wrote a file called `.so`. The cosim rule in mk/logic.mk tests that the library was written, renames it to build/cosim/aldvern_ctrl_cosim.so, and checks the port order, so a failed build stops make.
