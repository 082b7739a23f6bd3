# Skew between the wires of a controlled pair alternates the stage delay

The first ctrl_cell had no keepers, so y and yb of a controlled line were two independent chains (y of stage i follows yb of stage i - 1), and a skew between the two wires was carried down the whole line with its sign flipping at every stage. The first controlled stage sets that skew, because it is driven by the sharp edges of a fixed cell while every later stage sees starved edges, and the nfet-starved and pfet-starved edges respond differently to the slope. In a line of nine tiles at tt the controlled-stage excesses alternated between 97 ps and 145 ps from one stage to the next, around the expected mean of 120 ps.

The mirror pfet width could only balance the odd and even stages of one line: 5.1 um balanced tt, 4.4 um balanced ss_1v71_m20, and 4.6 um was kept. In the interpolator the launch cells of channels 1 and 2 leave their own skew on the pair, and the arrival runs read odd-minus-even differences of -57, -108 and -120 ps in channels 0 to 2 at tt, which gave a fine INL of 1.06 to 1.41 LSB over the corners. No mirror width can remove a difference between channels.

ctrl_cell now has starved cross-coupled keepers between y and yb (see the controlled-cell-keepers note), which tie the two chains together, so a skew left by the first stage or a launch cell rings down in a few stages instead of alternating along the line. benches/spread.sp prints the odd-minus-even difference (alternation_ps) at every point, and where D = 120 ps it is -4.4 ps at tt, -2.1 ps at ss_1v71_m20 and -3.6 ps at ff_1v89_85. Over the 36 stages of the interpolator at the trimmed words it is -2.3, -3.4 and -3.9 ps in channels 0 to 2 at tt, -1.7 to -3.0 ps at ss_1v71_m20 and -2.3 to -3.3 ps at ff_1v89_85.

What is left of the skew is the first steps. The step from the first sampled stage to the second is 19 to 37 ps longer than D, and the next steps ring about D and die out within about five stages (145, 112, 126, 119 and 123 ps in channel 0 at tt). The first sampled stage of every channel therefore sits 0.6 to 0.9 LSB early against the line through all thresholds, and it sets the fine INL at every corner (0.86 LSB at tt, 0.83 LSB at ss_1v71_m20, 0.85 LSB at ff_1v89_85). The mirror pfet stays at 4.6 um, and the starving pfets of the cell are twice its starving nfets, as before.
