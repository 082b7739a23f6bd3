# Breakpoints as a step limit cost most of a trim conversion

The trim deck held the step to 5 ps in the flight window with a pulse source whose corners, every 5 ps, were breakpoints. ngspice takes the first step after a breakpoint at a tenth of the smaller of the last step and the spacing to the next breakpoint, and in first order, and lets a step at most double, so each 5 ps interval took about four points (0.5, 1, 2 and the rest) and no step exceeded about 2.6 ps. In a toy deck the same source gave 1,711 points in 1.9 ns, and in the probe of commit ee4b0c7 a conversion at a high level took about 5,100 points more than one at a low level for 6.1 ns more window, about 840 points a ns against 62 a ns with only the clock moving. The window thus held about 2,200 of the 3,500 points of a low-level conversion and 7,300 of the 8,700 of a high-level one.

A spacing that gives about 5 ps steps does not help: the arrival bench at tt (words 63, signoff header of commit 2c9fb34, copies of its deck in the run folder) took 2,413 points in its 10.6 ns window with breakpoints every 20 ps, more than the 2,162 of a plain 5 ps maximum step, and read the LSB 40.156 ps against 40.173 ps, 0.04 % short, since its steps reach 10.5 ps and restart in first order.

The deck now keeps the maximum step at 1 ns and limits the steps in the window by truncation error instead. Two 1 pF capacitors across behavioural sources of sin(2 pi 28 GHz t) and cos(2 pi 28 GHz t), each multiplied by the window pulse, hold every step to about 5 ps while the window is open, in second order; the truncation error of the pair does not depend on the amplitude, and at least one of them is near its peak at every instant. Outside the window their voltage is zero and they limit nothing. In a toy deck the longest step in the window was 4.98 to 5.02 ps. The same pair on the arrival bench read the LSB 40.174 ps, against 40.173 ps with a plain 5 ps maximum step and 40.023 ps with the bench's own 20 ps, with 2,394 points in the window.

The arrival bench's convergence at 20, 10 and 5 ps maximum step fell fourfold for each halving (doc/trim.md), so its 5 ps value lies about (40.173 - 40.023) / 15 = 0.010 ps, 0.025 % of D, short of the converged one, and the trim's steps keep that error. The same figures show a hazard outside the trim: the arrival bench, which judges the trim_residual row, runs at 20 ps and reads D 0.37 % short of its 5 ps value, more than the row's 0.2 %, so words that the trim sets to 120 ps in its own transient read about 0.37 % short there, and the design-time words chosen on that bench (63 at tt, residual 0.060 %) read 0.44 % at 5 ps.

In the whole macro the circuit's own truncation error sets the step while the lines are in flight: in the probe at tt (trim_probe, commit 2c9fb34) the 3.1 ns window of a low-level conversion held 1,738 and 1,786 points, about 560 a ns, with no step longer than 2.55 to 2.64 ps, against about 840 a ns with the breakpoints. The limiter bounds the step only where the window is quiet.
