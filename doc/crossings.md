# Crossings of the ranges

The three sign-off corners put slow devices with low supply and cold, and fast devices with high supply and hot. Each block's shortest bench was run once more, outside CI, where the ranges cross: slow devices hot or with low-value passives, fast devices cold, at low supply, or with high-value passives. The corners and benches are in `signoff/design/crossings.toml`; `make crossings` repeats the runs (`signoff sim` of each bench at each corner, one run at a time, about 40 minutes of CPU in all). The figures are from the cells of commit 5e0e786 with the words of commit 3451427.

No trim exists at a crossing, so the arrival bench runs on the words of the corner with the same devices, and shows how far the untrimmed D lies; the dac bench finds the code that gives D = 120 ps there and the step of the string at that code, which is what a trim at that crossing would reach.

| Crossing | Process, supply, temperature, passives | Arrival on its corner's words: period, fine INL, launch offsets (LSB) | DAC: code for 120 ps, step there, low and high span (%) | Selector: Omega, raw (LSB) | Idle FIRED / FIRED after START | Verdict |
|---|---|---|---|---|---|---|
| ss_1v71_m20_rc_low | ss, 1.71 V, -20 C, low | 105.07, 0.116, 0.95 and 2.10 | 36, 0.24, 23.6 and 39.9 | 9.94 | 0 / 1 | trims; span low under its 25 % |
| ss_1v71_85 | ss, 1.71 V, 85 C, high | 86.26, 0.126, 0.98 and 2.13 | 6, 1.59, 10.1 and 76.9 | not measured: FF1 did not rise in the bench's window | 0 / 1 | fails: the step at code 6 leaves up to 0.8 % of trim residual; selector bench not read |
| ff_1v71_85 | ff, 1.71 V, 85 C, low | 84.05, 0.080, 0.94 and 1.93 | 17, 0.70, 20.9 and 54.3 | 10.06 | 0 / 1 | fails: step 0.70 % against 0.35 |
| ff_1v89_m20 | ff, 1.89 V, -20 C, low | 131.78, 0.163, 0.84 and 1.76 | 126, 2.37, 52.1 and 1.3 | 9.64 | 0 / 1 | fails: 120 ps sits at the top of the string, step 2.37 % |
| ff_1v89_85_rc_high | ff, 1.89 V, 85 C, high | 92.28, 0.074, 0.94 and 1.93 | 52, 0.32, 35.2 and 48.1 | 9.90 | 0 / 1 | trims |

Raw Omega is the figure of the standalone selector bench of that commit, before phi is taken off; at tt on the same cells it read 10.0 LSB, and Omega less phi 7.3 LSB. The selector deck now runs inside the arrival bench, which prints Omega less phi, so `make crossings` reads Omega from the arrival runs as the sign-off does; the table's figures are from the runs of commit 5e0e786 and were not made again.

The string's taps are shaped finely around the codes that trim the three sign-off corners, and coarsely elsewhere. Three crossings need codes where the taps are coarse (6, 17 and 126), so a trim there would leave 0.35 to 1.2 % of D as residual against the 0.2 % row, and at ff_1v89_m20 the code for 120 ps lies one step from the end of the string. The string is not mended yet: the crossings stand in `signoff/pending` with these figures. The selector bench at ss_1v71_85 found no rising FF1 output in its window, while the arrival bench at the same crossing launched both lines through the same selector, so the bench's event placement is the first suspect; it is not diagnosed yet and is listed too.

CPU time of each run, on one core beside up to seven other runs: arrival 101 to 185 s, selector 49 to 89 s, selector_idle 9 to 14 s, dac 155 to 239 s.
