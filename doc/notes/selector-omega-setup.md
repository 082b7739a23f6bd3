# Omega was not the sdff setup time

With the slow path of aligner, two fixed cells and a replica sdff, Omega read 9.3 LSB at tt and 12.1 LSB at ss_1v71_m20, against the specification's window of 5 to 8 LSB for Omega less the sampler offset. The rest after two D was first put down to the setup time of the first flip-flop. Measured alone, that setup time is only 36 to 42 ps at all three corners, and 54 to 83 ps in place, where its clock comes through the clock driver and its wire.

A breakdown of every delay in both paths at tt showed the larger part elsewhere. The clkd drivers took the slow edge of the second controlled cell and were 86 ps slower than the clk drivers. The bench had also set VCTRL so that the two controlled cells of the clock path exceeded two fixed cells by 240 ps, which is not the D of a line, where every controlled cell is driven by a controlled cell and loaded by the next stage and a sampler.

The bench now sets VCTRL for D = 120 ps in a short line of its own, and the clock path reproduces line conditions: a first controlled cell gives the delay cells a slow input edge, sampler gates and 1.5 fF wires load them, and a fixed cell after them gives the drivers a sharp edge. The slow path carries the same first and end cells with fixed cells in between. Two delay cells outside a line still showed about 60 ps less than two D, so an unmirrored two-inverter buffer ahead of the clkd drivers makes it up. Omega then read 6.14 to 6.34 LSB over the three corners, and the rest after two D stayed between 6 and 13 ps. With keepers in the controlled cell Omega reads 6.73 to 6.99 LSB and the rest 29 to 39 ps, still inside the window; the buffer was sized for the keeperless cell and has not been looked at again.

D must be taken over two stages. The first controlled cell had no keepers, so the two wires of a pair formed two chains that alternate edges, and the time from stage 2 to stage 3 compared the two chains instead of giving one stage delay. Measured that way, the first calibration settled on the wrong VCTRL at ss_1v71_m20. The keepers now leave only a few picoseconds of that alternation, and the two-stage measure was kept.

With the front end rebuilt (first-stage-drive.md), Omega is measured in the arrival bench, against the intercept phi of that bench's own thresholds and in its own fitted LSB (selector-bench-bias.md). At the words 77, 33 and 89 its runs read Omega - phi of 7.04 LSB at tt, 6.71 LSB at ss_1v71_m20 and 7.11 LSB at ff_1v89_85 (Omega 9.78, 9.50 and 9.86 LSB, phi 2.74, 2.79 and 2.75 LSB, signoff sim runs of the circuit of commit 3c569da, whose decoupling was still across the two voltages). These words give a period of 95.3 to 96.7 LSB, so the figures move a little with words chosen again. Doubling both inverters of the clkd buffer made clkd 3.7 ps later at tt instead of earlier, since the first inverter then loads the fixed cell before it, so the buffer was left as it was: the window of 5 to 8 LSB holds at every corner with at least 0.89 LSB to spare, and the three corners lie within 0.4 LSB of each other, about 0.4 LSB above the window's centre.
