# The arrival bench ended before the drawn lines did

With the extracted tile in every chain stage, the arrival bench at tt stopped with "measure slow when(WHEN): out of interval": a slow stage of the drawn tile takes about 374 ps against about 155 ps on the schematic, so the slow line of channel 0 reached only stage 20 by the end of the 14 ns window (12.57 ns). The window is now 24 ns, which holds all 36 stages of the drawn lines; on the schematic the crossings all lie before 14 ns, so its figures do not move. The run takes 3.5 min of CPU against 2.0 min before.

At tt the drawn tile reads period_lsb 50.45 LSB, lsb_ps 79.28 ps, inl_lsb 0.551 LSB, launch offsets 1.10 and 2.82 LSB (`signoff sim signoff/aldvern.toml arrival --corner tt`, words 77 77 77). D is twice its design value (see tile-line-load.md), so the words of trim/ no longer reach 40 ps.
