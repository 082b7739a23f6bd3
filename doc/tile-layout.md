# Drawn tile

The tile is stage i of all three channels: for each channel a controlled cell of the slow line, a fixed cell of the fast line, the TSPC sampler with its data and clock inverters on the complementary wires, and the twin inverters and dummy sampler gates on the true wires, 153 transistors in all (spice/tile.spice). layout/tile.tcl draws it in Magic from plain kit layers and writes build/layout/tile.gds (`make tile-layout`); doc/tile.png is the picture that `make tile-picture` draws from it with layout/plot.py.

The three channels are identical strips side by side, 70.11 um apart, in the same order and orientation, so the controlled and fixed cells of every channel face the same way. Each strip has an nfet row at its foot, a channel of ten horizontal metal-3 tracks and a pfet row under the vdd rail; one vss rail and one vdd rail on metal 1 run across all three strips, with substrate and well taps under them. Every device terminal but the supplies drops to its net's track on a metal-2 column of its own, except where two neighbours in a row face each other on one net: a metal-1 strap joins them, and the keeper nodes of the controlled cell and the sampler's inner nodes need no track at all. Nets whose wires do not overlap share a track. The lines run up the tile on metal 4: each line enters at the foot and leaves at the top at the same x, so tiles stack line to line and every channel's wire to the next tile is the same. The control voltages cross the tile on metal 4 as well, so they join from tile to tile in the same stack.

The tile is 204.83 um wide and 22.70 um tall. The strips stand 6 um apart, since at 1.8 um the sampler at the end of one strip moved the controlled cell at the start of the next (doc/notes/tile-strip-coupling.md). Devices have the schematic's sizes, except that the starving devices of the controlled cell are drawn as 5.065 um fingers in parallel, four for each 20.26 um pfet (XM1 and XM5) and two for each 10.13 um nfet (XM4 and XM8), which LVS merges; the cells were sized for the drawn wires (doc/notes/tile-line-load.md).

| Port | Layer | Place (x in channel k: add 70.11 k um) | Function |
|---|---|---|---|
| sa*k*, sab*k* | metal 4 | foot, x 19.80 and 12.15 um | slow line input pair, from the tile below |
| sy*k*, syb*k* | metal 4 | top, x 19.80 and 12.15 um | slow line output pair, to the tile above |
| fa*k*, fab*k* | metal 4 | foot, x 35.10 and 37.35 um | fast line input pair |
| fy*k*, fyb*k* | metal 4 | top, x 35.10 and 37.35 um | fast line output pair |
| q*k* | metal 3 | x 63.44 um, y 13.70 um | sampler output |
| vctrl*k* | metal 4 | foot to top, x 21.60 um | nfet control voltage of channel k |
| vctrlp*k* | metal 4 | foot to top, x 2.25 um | pfet control voltage of channel k |
| vdd | metal 1 | rail at the top, y 21.10 to 22.10 um | 1.8 V analog supply |
| vss | metal 1 | rail at the foot, y 0.30 to 1.30 um | ground |

## Results

`make tile-signoff` runs `signoff run signoff/tile.toml -j 2`: DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic and netgen), extraction of the capacitances, the mismatch bench on five extracted tiles, and the planted fault. The bench benches/tile_mismatch.sp launches both lines of every channel by ideal 60 ps ramps into tile 0 and measures the vernier difference of the two stages from tile 1 to tile 3 of each channel, as benches/mismatch.sp does; vctrl and vctrlp come from sources through the tap-tree resistance and the kit's MIM decoupling capacitors, shared by the three channels.

In one `make tile-signoff` run on commit 106d293 (8.5 min wall, 10.5 CPU min, beside a whole sign-off run of the macro) DRC, LVS (182 devices as netgen counts them, and 35 ports), extraction and the lock pass, and the planted fault is caught. The stage sigma row of the locked file is met; the own rows of channels 1 and 2 miss:

| Row | Limit | tt | ss_1v71_m20 | ff_1v89_85 | Schematic, tt |
|---|---|---|---|---|---|
| stage_sigma (channel 0), ps | at most 3.0 | 2.90, met | | | 1.09 |
| stage_sigma1, ps | at most 3.0 | 3.04, missed | | | 0.86 |
| stage_sigma2, ps | at most 3.0 | 3.39, missed | | | 1.35 |
| channel_skew, ps | at most 0.06 | 0.0047, met | 0.0118, met | 0.0194, met | 0 |
| slow stage, no mismatch, ps | | 209.5 | 293.8 | 176.6 | 84.5 |
| fast stage, no mismatch, ps | | 93.0 | 118.2 | 78.9 | 40.0 |

The schematic column is `signoff sim signoff/tile.toml mismatch --corner tt --schematic`, on the same bench with the schematic tile, which carries no wire loads; the stage rows are `signoff sim signoff/tile.toml mismatch --corner X --samples 0`. All runs hold vctrl at 1.0069 V and vctrlp at 0.3231 V, trim_dac's outputs at the tt word 48.

The wires of the drawn tile load each line output with 9.8 to 11.1 fF of extracted capacitance, plus 3.8 to 5.0 fF at the next tile's input, so they are about half of each node's load and the drawn lines run 2.3 to 2.5 times slower than the schematic tile alone. The cells were sized for that load (doc/notes/tile-line-load.md): the macro's benches simulate this extracted tile in every chain stage, and D per stage is 116.6 ps at the tt word on this bench.
