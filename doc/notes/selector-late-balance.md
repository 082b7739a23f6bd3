# First flip-flop at its balance point

selector_late searches the START time in 50 steps for the point where FIRED moves to the next period. The event time is split into a base and a small offset, because ngspice writes a parameter back as text with six digits, and a single time stopped the search near 1 fs. The search ends with a window of about 5e-25 s, the resolution of a double near 2 ns.

At that point the first flip-flop resolves 523 ps (ff_1v89_85) to 768 ps (ss_1v71_m20) after CLK, within 60 to 114 ps of CLKD. On the side that is still caught, the second flip-flop is then close to its own balance and the fast launch is 32 to 160 ps late. The window of START times that does this is far below a femtosecond, so no code error budget carries it. On the side that is missed, FIRED and the fast launch both move by one period within 13 ps, which is what the logic expects.
