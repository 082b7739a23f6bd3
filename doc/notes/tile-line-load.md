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
