# The arrival bench ended before the drawn lines did

With the extracted tile in every chain stage (commit 7d55509), the arrival bench at tt stopped with "measure slow when(WHEN): out of interval": a slow stage of the first side-by-side drawing took about 374 ps against about 155 ps on the schematic, so the slow line of channel 0 reached only stage 20 by the end of the 14 ns window (12.57 ns). The window is now 24 ns, which holds all 36 stages of the drawn lines; on the schematic the crossings all lie before 14 ns, so its figures do not move. The run takes 3.8 min of CPU against 2.0 min before.

With the final drawing the arrival bench at tt reads period_lsb 58.80 LSB, lsb_ps 68.03 ps, inl_lsb 0.697 LSB and launch offsets of 1.21 and 3.08 LSB (`signoff sim signoff/aldvern.toml arrival --corner tt`, words 77 77 77), against 107.53 LSB, 37.20 ps, 0.130 LSB, 1.04 and 2.14 LSB on the schematic (the same command with --schematic). D is nearly twice its design value (see tile-line-load.md), so the words of trim/ no longer reach 40 ps.

The macro's benches simulate the schematic stages for now (see tile-line-load.md), so the arrival bench keeps its 14 ns window; the 24 ns window comes back with the extracted tile.
