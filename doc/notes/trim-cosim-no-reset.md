# A second transient without a reset never armed the cosimulated logic

To save the reset of each conversion (about 56 CPU s of expansion of the whole macro), the trim set its sources with `alter` and started each transient without `reset`. In the probe at tt (trim_probe, commit 2c9fb34) the first conversion of each session read its count, and the second, in the same circuit, ran to its 34 ns limit with neither FIRED_S nor VALID, so the probe stopped after two conversions.

The logic alone shows the same: spice/aldvern_logic.spice with the kit's cells at tt, ideal sources on CLK, MODE (1), the thermometer and FIRED_S, and RST_N falling at 0.1 ns as in the trim deck, driven through `ngspice -p`. Its first transient raised CLEAR_S_N at 1.14 ns and VALID at 25.085 ns; a second transient in the same circuit raised neither, whether or not the first had been stopped at VALID. With `reset` before each transient every run raised both, and `alter` made after the reset took effect: FIRED_S one and two periods later moved VALID to 29.085 and 33.085 ns. cosim-reset.md lists a second transient without a reset that did raise VALID; its deck held RST_N low from the start, and the cause of the difference was not looked into.

Each conversion now resets the circuit first and sets its sources with `alter` after the reset, and the trim keeps the cost of the reset.
