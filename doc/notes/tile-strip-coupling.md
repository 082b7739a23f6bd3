# Channel 0 ran apart from the others at the slow corner

The first full sign-off of the drawn tile could not judge channel_skew at ss_1v71_m20: the bench's 2 ns window ended before the slow line reached tile 3 (560 ps a slow stage there), so the run stopped with "channel 0 has a line that did not switch". With a 4 ns window the row read 0.352 ps against 0.06 ps: stage_diff of channel 0 was 542.75 ps and of channels 1 and 2 543.25 ps (`signoff sim signoff/tile.toml mismatch --corner ss_1v71_m20 --samples 0`). Channels 1 and 2 each have the sampler end of another strip 1.8 um to their left, next to the keeper's starving devices of their controlled cell; channel 0 has nothing there. With the strips 6 um apart the same run reads 542.83 ps in all three channels and a skew of 0.0016 ps. The tile grew by 8.4 um in width.
