# Drawn tile

The tile is stage i of all three channels: for each channel a controlled cell of the slow line, a fixed cell of the fast line, the TSPC sampler with its data and clock inverters on the complementary wires, and the twin inverters and dummy sampler gates on the true wires, 153 transistors in all (spice/tile.spice). layout/tile.tcl draws it in Magic from plain kit layers and writes build/layout/tile.gds (`make tile-layout`); doc/tile.png is the picture that `make tile-picture` draws from it with layout/plot.py.

The three channels are identical strips side by side, 67.41 um apart, in the same order and orientation, so the controlled and fixed cells of every channel face the same way. Each strip has an nfet row at its foot, a channel of horizontal metal-3 tracks and a pfet row under the vdd rail; one vss rail and one vdd rail on metal 1 run across all three strips, with substrate and well taps under them. Every device terminal but the supplies drops to its net's track on a metal-2 column of its own, and nets whose wires do not overlap share a track. The lines run up the tile on metal 4: each line enters at the foot and leaves at the top at the same x, so tiles stack line to line and every channel's wire to the next tile is the same. The control voltages cross the tile on metal 4 as well, so they join from tile to tile in the same stack.

The tile is 196.73 um wide and 22.70 um tall; the strips stand 6 um apart, since at 1.8 um the sampler at the end of one strip moved the controlled cell at the start of the next (doc/notes/tile-strip-coupling.md). Devices have the schematic's sizes, except that each 10 um starving pfet of the controlled cell (XM1 and XM5) is drawn as two 5 um devices in parallel, which LVS merges.

| Port | Layer | Place (x in channel k: add 67.41 k um) | Function |
|---|---|---|---|
| sa*k*, sab*k* | metal 4 | foot, x 18.90 and 9.45 um | slow line input pair, from the tile below |
| sy*k*, syb*k* | metal 4 | top, x 18.90 and 9.45 um | slow line output pair, to the tile above |
| fa*k*, fab*k* | metal 4 | foot, x 36.90 and 31.05 um | fast line input pair |
| fy*k*, fyb*k* | metal 4 | top, x 36.90 and 31.05 um | fast line output pair |
| q*k* | metal 3 | x 60.74 um, y 10.20 um | sampler output |
| vctrl*k* | metal 4 | foot to top, x 24.30 um | nfet control voltage of channel k |
| vctrlp*k* | metal 4 | foot to top, x 1.35 um | pfet control voltage of channel k |
| vdd | metal 1 | rail at the top, y 21.10 to 22.10 um | 1.8 V analog supply |
| vss | metal 1 | rail at the foot, y 0.30 to 1.30 um | ground |

## Results

`make tile-signoff` runs `signoff run signoff/tile.toml -j 2`: DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic and netgen, 153 devices and 35 ports), extraction of the capacitances, the mismatch bench on five extracted tiles, and the planted fault. The bench benches/tile_mismatch.sp launches both lines of every channel by ideal 60 ps ramps into tile 0 and measures the vernier difference of the two stages from tile 1 to tile 3 of each channel, as benches/mismatch.sp does.

In one `make tile-signoff` run DRC, LVS, extraction and the lock pass, and the planted fault is caught (channel_skew 5.74 to 15.46 ps over the three corners). The stage sigma rows fail: 5.72, 6.07 and 6.60 ps for channels 0, 1 and 2 against 3.0 ps, where the same bench on the schematic reads 2.25, 1.91 and 2.61 ps (`signoff sim signoff/tile.toml mismatch --corner tt --schematic`). The step between channels, channel_skew, reads 0.00045 to 0.0016 ps over the three corners against 0.06 ps.

| Row | Limit | tt | ss_1v71_m20 | ff_1v89_85 |
|---|---|---|---|---|
| stage_sigma (channel 0), ps | at most 3.0 | 5.72, missed | | |
| stage_sigma1, ps | at most 3.0 | 6.07, missed | | |
| stage_sigma2, ps | at most 3.0 | 6.60, missed | | |
| channel_skew, ps | at most 0.06 | 0.00105, met | 0.0016, met | 0.00045, met |

The wires of the drawn tile load each line node with 10.4 fF (slow) and 10.6 fF (fast) of extracted capacitance, plus 3.1 to 3.3 fF of the next tile's input, against the 1.5 fF that spice/tile.spice estimated. In a nominal run at tt (`signoff sim signoff/tile.toml mismatch --corner tt --samples 0`, vctrl 0.9839 V, vctrlp 0.3427 V) a slow stage takes 360.1 ps and a fast stage 137.0 ps, against 154.7 ps and 48.5 ps on the schematic with no wire loads (the same command with --schematic): the drawn lines are 2.3 and 2.8 times slower, and the trim range of the schematic design cannot bring D back to 120 ps (doc/notes/tile-line-load.md).
