# The cosimulated logic missed a reset that began at time zero

Once the logic armed at the first clock edge after reset, the first 2.5 ns conversion at tt with the new convert deck never raised FIRED_S: the run went on to its 67.5 ns limit with no VALID (10,504 time points, 2,594 s of analysis). START came at 5.05 ns, after the clock edge at 5 ns, and was lost because the clears were still low.

The deck held RST_N low from time zero and released it at 0.55 ns, before the first clock edge at 1 ns. The d_cosim library of the logic starts with its registers at zero and acts on `negedge rst_n` only when it sees the edge, so a reset that is low from the start never runs, and no clock edge came while it was low either. The logic then began in DEAD with dead_count at 0 instead of DEAD_LAST, counted four periods and armed at 17 ns, long after START. A chip's flip-flops reset on the level, so this is a bench hazard, not a fault of the logic.

The deck now starts RST_N high and pulls it low at 0.1 ns, so the cosimulated logic sees the falling edge. The same conversion then completed, with VALID at 25.1 ns: code 59 on the words of the cells before the buffered tile (555 s of analysis with three other runs on the machine) and code 62 against 62.5 on the words found again (892 s, beside seven other runs; signoff sim of the convert bench, commit 3451427). A deck that resets the logic without a falling edge, or a trim deck that resets between conversions, must do the same.
