# A supply step moved the thresholds

With all of the trim DAC's decoupling across VCTRL and VCTRLP (32 sites of a MIM plate over a low-threshold nfet gate in each channel), nothing held VCTRLP to vdd: the coupling gates' channel-to-body capacitance tied it to vss, and VCTRL followed it across the coupling. A step of vdd then landed on the starving pfets in full for the microseconds that the mirror takes to settle, and between the START and STOP flights of one conversion the STOP thresholds moved against the START ones.

The supply_step bench runs the arrival bench's circuit (one interpolator on the trim DAC at the corner's words, the clock block and pin drivers) twice: once with vdd stepped by 10 mV in 100 ps, 0.9 ns ahead of the event, and once without the step. Its figure is the largest move of any of the 108 thresholds between the two runs, in the LSB of the unstepped run's fit, and it is the project's supply_step row (at most 0.1 LSB, the share that the fine INL budget gives the launch offsets).

| Decoupling of each channel | tt | ss_1v71_m20 | ff_1v89_85 |
|---|---|---|---|
| 32 sites across VCTRL and VCTRLP (the design before) | 1.85 LSB (top threshold -77 ps) | | |
| 32 sites VCTRL to vss, 32 sites VCTRLP to vdd | 0.35 LSB (top +13 ps) | | |
| the same with 16 of the VCTRLP plates to vss | 0.16 LSB (top +4.8 ps) | | |
| the same with 22 of the VCTRLP plates to vss (the design now) | 0.093 LSB (top +1.6 ps) | 0.44 LSB (top -18.3 ps) | 0.43 LSB (top +17.8 ps) |

A site is a 20 um x 20 um MIM plate over an 18 um x 18 um gate of four fingers, with its channel on the rail it decouples to. The first row is a signoff sim run of commit 3c569da, and the tt figure of the last row one of commit d210e1a. The other figures are signoff sim runs of a copy of the worktree with only the decoupling changed, the last row's with the same devices as d210e1a.

With VCTRL held to vss and VCTRLP to vdd, the step leaves every starving current as it was, and what is left is the fast line's own speed-up with vdd, which the controlled cells do not share. Letting VCTRLP follow only part of the step gives the starving pfets a little more drive to match it: at tt the top threshold moved +13 ps with VCTRLP following the whole step, +4.8 ps with about 0.87 of it, and near zero with about 0.8. The share that cancels it is not the same at every corner. It is lower at ff_1v89_85 and higher at ss_1v71_m20, so a fixed capacitive divider leaves about 0.43 LSB at the two extremes, against 0.1 LSB. A bias whose VCTRLP tracks vdd by a ratio that follows the corner, or fixed cells whose delay depends less on vdd, would be needed to meet the row, and neither was tried.

Moving the capacitance from across the two voltages to the rails gave back the kickback that the coupling cancelled (kickback-wave.md).
