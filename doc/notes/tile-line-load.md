# The drawn tile's wires load the lines far beyond the estimate

spice/tile.spice carried 1.5 fF on each line output, for 10 um of metal 1 to the next tile. The first drawn tile put each channel in one strip 74.7 um long with the line running along it, inputs on the left edge and outputs on the right, and every net on a metal-3 track of its own. Extraction gave 25.8 fF on sy0 and 21.8 fF on fy0, and the mismatch bench at tt (nominal) read a fast stage of about 154 ps against 48.5 ps on the schematic with no wire loads: the line has to cross the whole strip once a stage.

The tile was drawn again with the lines running up it: the channels sit side by side, each line enters at the foot and leaves at the top on metal 4 at the same x, so a stage crosses the strip's height rather than its length. Each later step was extracted (`signoff extract signoff/tile.toml tile`) and the slow and fast stages read from a nominal run at tt (`signoff sim signoff/tile.toml mismatch --corner tt --samples 0`, vctrl 0.9839 V):

| Drawing | sy0 (fF) | fy0 (fF) | sa0 (fF) | Slow stage (ps) | Fast stage (ps) |
|---|---|---|---|---|---|
| lines along 74.7 um strips | 25.8 | 21.8 | 5.4 | | about 154 |
| lines up the tile, shared tracks | 15.2 | 12.6 | 3.6 | | |
| line devices together, pairs a track apart | 11.2 | 11.5 | 3.3 | 380.0 | 144.8 |
| narrow metal-2 columns | 10.4 | 10.6 | 3.1 | 360.1 | 137.0 |
| neighbours' facing terminals joined by metal 1, seven tracks | 9.4 | 8.9 | 2.9 | 325.5 | 124.3 |
| output tracks highest, shorter risers | 8.6 | 7.7 | 2.9 | 314.5 | 118.5 |
| schematic, no wire loads | | | | 154.7 | 48.5 |

Two steps were tried and dropped: columns on a 1.2 um grid (sy0 10.9 fF, longer tracks outweighed the wider gaps), and the 5 um starving nfets folded into 2.5 um fingers for a lower row (fast stage 112.8 ps, but the slow stage rose to 325.2 ps, since the folded node sn1 then needed a track).

With the last drawing, D at that vctrl is 196 ps a stage against 106 ps on the schematic. The slow line node carries about 10 fF of its own (estimated from the stage delays with and without wire), so the 11.5 fF of drawn wire on it doubles the stage; the fast node carries about 7.6 fF and gets 10.7 fF. The lines, the trim span and the words were sized for 1.5 fF.

With the extracted tile in every stage (commit 7d55509, which gave the tile its layout key in aldvern.toml), the spread bench at tt (`signoff sim signoff/aldvern.toml spread --corner tt`, 6.8 min) reads a fixed stage of 118.3 ps against 60.8 ps on the schematic with its estimated loads, and D of 192.0 ps at VCTRL 1.000 V against 106.8 ps; D reaches 120 ps at VCTRL 1.165 V against 0.977 V. The macro's own mismatch bench (benches/mismatch.sp, `signoff sim signoff/aldvern.toml mismatch --corner tt`) reads stage_sigma 7.27 ps against 3.0 ps (5.86 and 5.15 ps in channels 1 and 2): the longer stages carry proportionally more mismatch.

What remains is not a matter of tracks: a stage still crosses about 20 um of metal 4 and 13 um of metal 3, and most terminals have their own metal-2 column across the track channel. Reaching a few fF needs the controlled and fixed cells drawn by hand with shared diffusion and local-interconnect wiring and a shorter tile, or cells sized for the drawn load and the trim span set again from the extracted tile.

## Cells sized for the drawn load

The tile was kept as drawn and the cells were sized for its wires. The controlled cell's starving devices went from 5 and 10 um to 10.13 and 20.26 um (two and four 5.065 um fingers, which needed one more metal-3 track for the starving nodes sn1 and sn2 and a new track table, ten tracks in all), its starved keepers in proportion, the fixed cell's four devices to twice their width, and the launch cells were sized again for the fixed cell that they now drive. The trim_mirror keeps its size, since both starving devices grew by the same factor. The tile is now 204.83 um wide and 22.70 um tall; its extraction puts 11.1 fF on sy, 9.8 fF on syb, 10.8 fF on fy and 11.1 fF on fyb, and 3.8 to 5.0 fF on each input.

Every round below is `signoff sim signoff/aldvern.toml arrival` at the three corners on the extracted tile (about 6 CPU min each):

| Round | Cells | Words (tt, ss_1v71_m20, ff_1v89_85) | period_lsb | Result |
|---|---|---|---|---|
| 1 | starving twice as wide, fixed and launch cells twice as wide | 63, 19, 76 | 96.07, none, 104.65 | launch offsets 1.74 and 4.07 LSB at tt; at ss_1v71_m20 the slow line reached stage 35 after the 14 ns window, now 16 ns |
| 2 | launch cells stronger | 76, 60, 62 | 94.13, 80.34, 107.06 | a higher word gives a longer D, so the words moved the wrong way |
| 3 | starving 1.5 % wider, two small inverters at the head of the clkd buffer | 54, 0, 112 | 99.35, 100.56, 100.49 | Omega - phi 6.45, 7.12 and 5.95 LSB |
| 4 | starving 10.13 and 20.26 um, launch cells for 1 and 2 LSB | 50, 0, 112 | 99.77, 100.35, 100.23 | launch offset 1 at 0.58 to 0.85 LSB |
| 5 | launch1 16.36 um, launch2 11.94 um | 48, 0, 112 | 100.10, 100.35, 100.23 | kept |

The dac bench on the cells of round 2 shows what limits the sizing: D at codes 0 and 127 is 101.1 and 153.8 ps at tt, 123.3 and 184.8 ps at ss_1v71_m20 and 90.9 and 137.1 ps at ff_1v89_85. The spread of D between the corners at one word is now about a third of D, against about a sixth on the schematic stage: the drawn wires are half of each node's load, and their capacitance follows the corner's cap setting while the fine taps of res_string span only about 13 % of D. The cells were therefore sized so that ss_1v71_m20 lands on word 0, the top of the span, with its period inside the row, and ff_1v89_85 on word 112, six words into the coarse upper taps. The rows that this costs at those two corners (trim residual, DAC span and step, launch offsets at ss_1v71_m20) are listed in signoff/pending. A trim span that holds both corners on fine taps needs a bias that follows the corner, or a string with a wider fine range; neither was tried in this round.
