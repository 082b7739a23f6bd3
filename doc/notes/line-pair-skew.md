# Skew between the wires of a controlled pair alternates the stage delay

A line of nine tiles on a trim_dac mirror with a 6.5 um pfet (the width first estimated from a six-tile line) gave controlled-stage excesses that alternated between 97 ps and 145 ps from one stage to the next at tt, although their mean was the expected 120 ps. ctrl_cell has no keepers, so y and yb of a controlled line are two independent chains (y of stage i follows yb of stage i - 1), and a skew between the two wires is carried down the whole line with its sign flipping at every stage. The first controlled stage sets that skew, because it is driven by the sharp edges of a fixed cell while every later stage sees starved edges, and the nfet-starved and pfet-starved edges respond differently to the slope.

Equal nfet-starved and pfet-starved edge delays in mid-line (about 14 um of pfet) made it worse, since the skew comes from the first stage. The mirror pfet width was therefore chosen to make the odd and even stage excesses of the rising y edges equal at D = 120 ps, with the worst corner weighed against the others: 5.1 um balances tt, 4.4 um balances ss_1v71_m20, and 4.6 um was kept. benches/spread.sp prints the odd-minus-even difference (alternation_ps) at every point. It is -23 ps at tt, +14 ps at ss_1v71_m20 and -13 ps at ff_1v89_85 where D = 120 ps, so a threshold of the thermometer sits up to about 6 ps (0.15 LSB) away from its place. In the interpolator the alternation is larger and differs between channels, because the launch cells of channels 1 and 2 leave their own skew on the pair. The arrival runs at the design-time words read odd-minus-even differences of -57, -108 and -120 ps in channels 0 to 2 at tt, and -24, -65 and -75 ps at ss_1v71_m20, which accounts for most of the fine INL of 1.06 to 1.4 LSB. A wider mirror pfet shifts every channel by about +37 ps per um, so about 6.5 um would balance the worst channel of the interpolator, but no mirror width can remove a difference between channels. A pair of weak keepers in ctrl_cell, or launch cells that leave no skew on the pair, would tie the two wires together and remove the alternation at every corner.
