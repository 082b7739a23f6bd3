# The drawn tile's wires load the lines far beyond the estimate

spice/tile.spice carried 1.5 fF on each line output, for 10 um of metal 1 to the next tile. The first drawn tile put each channel in one strip 74.7 um long with the line running along it, inputs on the left edge and outputs on the right, and every net on a metal-3 track of its own. Extraction gave 25.8 fF on sy0 and 21.8 fF on fy0, and the mismatch bench at tt (nominal) read a fast stage of about 154 ps against 48.5 ps on the schematic: the line has to cross the whole strip once a stage.

The tile was drawn again with the lines running up it: the channels sit side by side, each line enters at the foot and leaves at the top on metal 4 at the same x, so a stage crosses the strip's height (22.7 um) rather than its length. The line devices, the twin and data inverters sit together in the middle of each cell; nets whose wires do not overlap share a track; sy and syb, and fy and fyb, are kept a track apart, since the two wires of a pair switch in opposite directions; the metal-2 columns are narrow between their pads. Each step was extracted (`signoff extract signoff/tile.toml tile`):

| Drawing | sy0 (fF) | fy0 (fF) | sa0 (fF) |
|---|---|---|---|
| lines along 74.7 um strips | 25.8 | 21.8 | 5.4 |
| lines up the tile, shared tracks | 15.2 | 12.6 | 3.6 |
| line devices together, pairs a track apart | 11.2 | 11.5 | 3.3 |
| narrow columns | 10.4 | 10.6 | 3.1 |

With the last drawing, a nominal run at tt (`signoff sim signoff/tile.toml mismatch --corner tt --samples 0`, vctrl 0.9839 V) gives 360.1 ps a slow stage and 137.0 ps a fast stage, and the schematic with no wire loads 154.7 ps and 48.5 ps (the same command with --schematic). D at that vctrl is 223 ps a stage on the drawn tile against 106 ps, so the lines, the trim span and the words were sized for a load about a tenth of what a drawn stage carries.

What remains is not a matter of tracks: a stage still crosses 20 um of metal 4 and 10 um of metal 3, and each terminal has its own metal-2 column. Reaching a few fF needs the controlled and fixed cells drawn by hand with shared diffusion and local-interconnect wiring, the lines kept on one layer across a shorter tile, or cells sized for the drawn load and the trim span set again from the extracted tile.

With the extracted tile in every stage, the spread bench at tt (`signoff sim signoff/aldvern.toml spread --corner tt`, 3.7 min) reads a fixed stage of 136.5 ps against 60.8 ps on the schematic with its estimated loads, and D of 222.1 ps at VCTRL 1.000 V against 106.8 ps. D falls to 121.0 ps only at 1.250 V, the top of the sweep, so the bench finds no 120 ps crossing. The macro's own mismatch bench (benches/mismatch.sp, `signoff sim signoff/aldvern.toml mismatch --corner tt`) reads stage_sigma 6.15 ps against 3.0 ps, as the tile's bench does: the longer stages carry proportionally more mismatch.
