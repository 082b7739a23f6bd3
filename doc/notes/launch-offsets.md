# Launch cell offsets

With launch cells that carried three times and one and a half times the line cell's current (nfet widths 6 um and 3 um), the arrival bench at tt read launch offsets of 0 and 0.5 LSB against 1 and 2 LSB. The launch cells drive only the unsampled fixed stage, a lighter load than a line stage, so their excess is a smaller share of D than the ratio of currents suggests. Fitting the excess as a + b/W through two runs gave widths of 2.4 um and 1.85 um, and the arrival bench at code 117 then read offsets of 1.06 and 1.95 LSB.

With keepers in ctrl_cell (at first with 2.52 um pfet switches and 5.1 um starving nfets) those widths read offsets of 1.24 and 2.17 LSB at tt, 1.40 and 2.40 LSB at ss_1v71_m20, and 1.13 and 2.03 LSB at ff_1v89_85, and the channel 0 thresholds then lay lowest against the line through all of them. Exact offsets of 1 and 2 LSB at ss_1v71_m20 would push tt and ff_1v89_85 the other way: refitting the measured thresholds with the offsets moved gave the lowest worst fine INL over the three corners near 0.1 LSB less of each. The launch cells' starving nfets are now 2.55 um and 1.9 um (pfets twice as wide), which took 0.14 to 0.17 LSB off channel 1 and 0.11 to 0.12 LSB off channel 2, and the worst fine INL from 0.93 to 0.84 LSB. With the cell as it now stands, and the sdff boost fixed (sdff-static-current.md), the arrival runs of the CI run of commit 6dfe0a6 read:

| Corner | Offset of channel 1 | Offset of channel 2 | Fine INL |
|---|---|---|---|
| tt | 1.07 LSB | 2.04 LSB | 0.86 LSB |
| ss_1v71_m20 | 1.23 LSB | 2.23 LSB | 0.82 LSB |
| ff_1v89_85 | 0.98 LSB | 1.96 LSB | 0.78 LSB |

Before the sdff fix the same cells read 1.09 and 2.05, 1.21 and 2.24, and 0.97 and 1.91 LSB, with fine INL of 0.86, 0.83 and 0.85 LSB, in signoff sim runs.

The launch offsets are now the project's launch_offset1 and launch_offset2 rows, each within 0.1 LSB of 1 and 2 LSB at every corner, the share of the fine INL budget that they are given. The arrival bench on the circuit of commit 3c569da, at the words 77, 33 and 89 (whose period is 95.3 to 96.7 LSB, trim-span-slow-corner.md), read:

| Corner | Offset of channel 1 | Offset of channel 2 | Fine INL |
|---|---|---|---|
| tt | 0.969 LSB | 2.059 LSB | 0.068 LSB |
| ss_1v71_m20 | 0.956 LSB | 2.118 LSB | 0.129 LSB |
| ff_1v89_85 | 0.967 LSB | 1.925 LSB | 0.097 LSB |

Channel 2's offset is launch2's excess alone, and it spans 0.19 LSB over the corners, so the 0.2 LSB that the row allows leaves no room for a centring error: it misses by 0.018 LSB at ss_1v71_m20. Channel 1's offset, the difference of the two launch cells, stays within 0.015 LSB over the corners. Shortening launch2 by about 0.02 LSB would centre channel 2 (2.10 and 1.905 LSB at the extremes), with launch1 shortened by about 0.05 LSB to keep channel 1 near 1 LSB. That was not run, since the words must first be chosen again at every corner and the offsets are in the LSB of those words.
