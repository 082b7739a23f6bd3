# Keepers in the controlled cell load it more than they fight it

ctrl_cell now has a pair of cross-coupled keepers between y and yb, each keeper device on its own starving device (nfet W = 0.84 um, pfet W = 1.68 um, both L = 1 um), so that the keepers carry a sixth of the starved drive at every VCTRL. The first tries, timed in a nine-tile line fed like the interpolator's (edge aligners, launch cells and the unsampled fixed stage) on the trim_mirror at VCTRL = 0.9767 V and tt, went wrong in four ways.

Keepers added to the cell as it was (starving nfet 2 um, pfet 4 um) cut the odd-minus-even difference of the channels to between 1 ps and 9 ps, but raised D from 124 ps to between 227 ps and 272 ps, whatever the keepers' strength. Keepers whose starving devices were turned off still gave 205 ps, so the load, not the fight, costs the delay: each wire carries two more gates and, through the conducting keeper device, the drain of a keeper's starving device, and the starved current charges it all slowly. Keepers on starving devices 8 um long, meant to stand in for no keepers at all, were slower still (261 ps), because that long gate hangs on the wire through the keeper. The starving devices were therefore widened, with their pfet-to-nfet ratio of 2 kept, so that the 4.6 um mirror pfet gives the same balance.

With the nfet switches at W = 2.52 um, L = 0.3 um against the switch mismatch, keepers on 0.42 um starving nfets (a twelfth of the drive) let the skew ring on from stage to stage, losing only about a third of its size a stage, and channel 2's first two steps were 164 ps and 86 ps. Keepers at a sixth of the drive leave about 0.45 of it a stage. The stage sigma was 2.74 ps with the weaker keepers and 2.86 ps with the stronger, both at about D = 120 ps, so the keepers' own mismatch costs little.

Starving devices 5.2 um wide put D = 120 ps at 0.967 V (tt), 0.995 V (ss_1v71_m20) and 0.960 V (ff_1v89_85). Against the tap voltages of res_string those are words 113, 61 and 119 on the spread line, and the tt and ff words lie beyond word 106, where the string's fine steps end. At 5 um the three points were 0.982 V, 1.010 V and 0.976 V, words 89, 37 and 106, and the arrival runs met every row at words 82, 32 and 99. The dac bench then found the span from the ff_1v89_85 word to word 127 to be 24.4% of D, against its goal of 25%, while the span from the ss_1v71_m20 word to word 0 was 25.4%. The keepers and the longer nfet switches add a part of D that the starving current does not set, so D changed less across the string than before, and D = 120 ps at ss_1v71_m20 lay 35 mV of VCTRL above that at ff_1v89_85, against 30 mV for the keeperless cell.

Pfet switches of 2.52 um instead of 1.68 um lower that part, and brought D = 120 ps to 0.985 V, 1.007 V and 0.987 V (20 mV from ss_1v71_m20 to ff_1v89_85) with starving devices of 5.1 um and 10.2 um. The spans were then 28.8% or more at every corner, but dac_kickback read 0.066 LSB against its goal of 0.05 LSB, where the cell with 1.68 um switches had read 0.029 LSB: one conversion ran a line 2.35 ps short of its reference against 0.74 ps. With the cell in the dac_kickback bench and spans read from D at the end taps of a nine-tile line, switches of 1.9 um read 0.034 LSB with spans of 26% to 27%, and 2.1 um read 0.043 LSB with spans of 27% to 29%.

The cell therefore has pfet switches of 2 um and starving devices of 5 um and 10 um. D = 120 ps lies at 0.984 V (tt), 1.009 V (ss_1v71_m20) and 0.982 V (ff_1v89_85), 27 mV from ss_1v71_m20 to ff_1v89_85, which are words 85, 38 and 96 on the spread line and 77, 33 and 89 in the interpolator. The dac benches read:

| Corner | Word for D = 120 ps | Span to word 0 | Span to word 127 | Step there | Kickback |
|---|---|---|---|---|---|
| tt | 82 | 37.2% | 31.6% | 0.259% | 0.042 LSB |
| ss_1v71_m20 | 36 | 27.0% | 47.2% | 0.281% | 0.028 LSB |
| ff_1v89_85 | 92 | 40.5% | 29.3% | 0.244% | 0.101 LSB |

The keeperless cell read a kickback of 0.031, 0.025 and 0.072 LSB at the three corners, so the goal of 0.05 LSB was already missed at ff_1v89_85 and is missed by more now: there a conversion runs a line 3.6 ps to 4.0 ps short of its reference, with VCTRLP moved by 0.75 mV. The starving devices are two and a half times as wide as before, and the kickback at ff_1v89_85 is still open.

Those dac and dac_kickback figures are signoff sim runs on the trim DAC with capacitors to the rails and on still gates of the first cell's size. With the coupling-only decoupling and still gates of the present size, kickback reads 0.088, 0.092 and 0.124 LSB (kickback-wave.md).
