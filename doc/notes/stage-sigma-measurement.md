# Measuring one stage's mismatch in a controlled line

The first mismatch bench took the middle stage's delay from y of the stage before to y of its own, and read 3.9 ps. The first controlled cell had no keepers, so y of a stage was driven from yb of the stage before and the step between two sampled wires carried the skew between the y and yb chains as well. Taken from the stage's own input (yb falling to y rising) the pfet half read 3.2 ps, but the nfet half read 7.4 ps, and the 50 % points of the wire between two halves split the delay between them unevenly (the sum over the two halves varied less than either half). A path of two stages from y to y of the same wire has no such split.

The bench therefore measures the vernier difference from y of tile 1 to y of tile 3 and divides it by the square root of 2, which gives the sigma of one stage of a line whose stages are alike. The path must start after tile 1, because tile 1 is fed by the fast edge of the unsampled fixed stage. On the keeperless cell the same path from tile 0 to tile 2 read 2.45 ps a stage against 6.3 ps from tile 1 to tile 3, because an nfet switch driven by a fast edge hardly matters. The cell now has keepers, which tie the halves, but the halves still split a stage unevenly (3.7 ps on the rising half and 2.7 ps on the falling half of tile 2 over the 30 samples), so the two-stage path was kept. Its mean is 175 ps, about the square root of 2 times 124 ps, since the step after tile 1 is still ringing from the fast edge that fed it (see the line-pair-skew note), and only its sigma is judged.

The bench holds vctrl and vctrlp from sources at the values that the trim_dac mirror gives for D = 120 ps at tt: vctrl_120 of benches/spread.sp at tt (0.9839 V), and the vctrlp that the spread bench prints there (0.3427 V, read between its points at 0.975 V and 1.000 V). The mirror's own draw moved vctrlp by about 4 mV from sample to sample, which shifts every stage of a channel alike and is removed by the trim.
