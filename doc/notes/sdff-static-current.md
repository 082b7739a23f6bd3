# Static current in the sdff boost

The first power run at tt read 1.60 mW against the specification's 1.5 mW. A copy of the power deck with a 0 V source in the supply of each block of aldvern_core (2.5 ns interval, 60 ns, run once) split the idle current: 0.23 mA in each interpolator, 0.18 mA in the clock block and 0.10 mA in the trim DAC, so the idle macro alone drew 1.33 mW. A copy of the selector bench with its two selectors on their own supplies read 0.17 mA in each selector at an operating point with the clock still, and the operating point's device currents put 43 uA through each of the four sdff instances of a selector.

The boost pull-ups Mbsa and Mbsb had their gates on vss, so they were always on, and the shared node bh behind them joined the master nodes m and mb through two series pfets. Whatever state the flip-flop held, one master node was driven high and the other low, and 43 uA flowed from one to the other. The boost was only meant to act while the pulse holds boost_n low.

Mbsa and Mbsb now take their gates from boost_n. During the pulse boost_n is at vss, so the flip-flop behaves as before while the pair decides; outside it the pull-ups are off. In signoff sim runs after the change, the resolution time constant at ss_1v71_m20 reads 21.9 ps (20.8 ps before) and Omega 6.90, 7.23 and 6.80 LSB at tt, ss_1v71_m20 and ff_1v89_85 (6.22, 6.34 and 6.14 before), inside the goal of 5 to 8 LSB.
