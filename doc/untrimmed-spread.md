# Untrimmed spread of the controlled stage

The trim DAC is sized from the excess delay D of one controlled stage over one fixed stage, measured against VCTRL before any trim. The testbench benches/spread.sp runs a line of nine tiles (spice/tile.spice), so every stage carries the loads it has in the interpolator: the sampler and the dummy sampler gates, the dummy clock gates and 1.5 fF of estimated wire on each output. Channel 0 of each tile is launched through a 1 kOhm source, two kit inverters and the unsampled fixed stage, and channels 1 and 2 rest on the same control voltages. VCTRL comes from a source through 1 kOhm, and VCTRLP from the trim_mirror subcircuit of trim_dac, so the bench and the DAC share one mirror. D is the per-stage delay of the controlled line less that of the fixed line, timed on the rising y edges from tile 2 to tile 8. These six stages hold three odd and three even stages, and their odd-minus-even difference is printed as the alternation (see the line-pair-skew note).

The table was made by `signoff sim signoff/dev-dac.toml spread` at each corner with the schematic cells, one run per corner of about 2 minutes on one core. VCTRL was swept from 0.850 V to 1.250 V in 25 mV steps, and the VCTRL giving D = 120 ps was then found by ten bisection steps.

| VCTRL (V) | D at tt (ps) | D at ss_1v71_m20 (ps) | D at ff_1v89_85 (ps) | Alternation at tt (ps) | Alternation at ss_1v71_m20 (ps) | Alternation at ff_1v89_85 (ps) |
|---|---|---|---|---|---|---|
| 0.850 | 280.8 | 361.5 | 280.1 | -67.9 | -77.1 | -31.7 |
| 0.875 | 230.2 | 289.4 | 233.4 | -56.1 | -60.5 | -26.9 |
| 0.900 | 191.9 | 236.4 | 196.7 | -46.9 | -47.0 | -23.3 |
| 0.925 | 162.3 | 196.8 | 167.8 | -38.6 | -34.0 | -19.5 |
| 0.950 | 139.2 | 167.0 | 144.7 | -31.5 | -21.2 | -17.0 |
| 0.975 | 121.1 | 144.6 | 126.1 | -23.5 | -7.6 | -14.1 |
| 1.000 | 106.8 | 127.6 | 110.8 | -16.0 | +7.1 | -11.5 |
| 1.025 | 95.4 | 114.4 | 98.5 | -7.6 | +20.8 | -8.5 |
| 1.050 | 86.3 | 104.1 | 88.3 | +0.9 | +33.2 | -4.8 |
| 1.075 | 79.1 | 95.9 | 80.2 | +9.0 | +44.4 | -1.1 |
| 1.100 | 73.2 | 89.3 | 73.5 | +16.7 | +54.6 | +3.2 |
| 1.125 | 68.2 | 83.9 | 67.8 | +24.0 | +63.1 | +6.4 |
| 1.150 | 64.1 | 79.2 | 63.1 | +29.4 | +70.0 | +12.2 |
| 1.175 | 60.6 | 75.2 | 59.4 | +35.1 | +76.0 | +16.1 |
| 1.200 | 57.6 | 71.8 | 55.9 | +39.7 | +80.7 | +20.4 |
| 1.225 | 54.9 | 68.8 | 52.9 | +43.7 | +84.4 | +23.7 |
| 1.250 | 52.6 | 66.1 | 50.5 | +47.0 | +87.4 | +27.1 |

| Corner | VCTRL for D = 120 ps | Slope of D there | Fixed stage delay | VCTRLP there |
|---|---|---|---|---|
| tt | 0.9767 V | 0.50 %/mV | 60.8 ps | 0.349 V |
| ss_1v71_m20 | 1.0138 V | 0.44 %/mV | 76.2 ps | 0.215 V |
| ff_1v89_85 | 0.9842 V | 0.52 %/mV | 52.4 ps | 0.473 V |

At a fixed VCTRL the three corners differ by 37 mV, which at tt is about 18% of D. The slow corner needs the highest VCTRL, and the hot fast corner needs slightly more than typical, because the starving nfet runs near its zero temperature coefficient point at D = 120 ps.

## With keepers in the controlled cell

The tables above are of the keeperless ctrl_cell, from which the string was sized. ctrl_cell now has starved keepers, nfet switches of W = 2.52 um, L = 0.3 um, pfet switches of 2 um, and starving devices of 5 um (nfet) and 10 um (pfet) (see doc/notes/controlled-cell-sizing.md). The same bench at each corner, `signoff sim signoff/aldvern.toml spread --corner CORNER`, about 3 minutes on one core a corner, then gives:

| VCTRL (V) | D at tt (ps) | D at ss_1v71_m20 (ps) | D at ff_1v89_85 (ps) | Alternation at tt (ps) | Alternation at ss_1v71_m20 (ps) | Alternation at ff_1v89_85 (ps) |
|---|---|---|---|---|---|---|
| 0.850 | 282.5 | 352.1 | 265.0 | -8.0 | -6.0 | -6.7 |
| 0.875 | 232.4 | 280.5 | 221.3 | -7.2 | -5.5 | -5.6 |
| 0.900 | 194.5 | 228.3 | 187.5 | -6.0 | -5.5 | -5.1 |
| 0.925 | 165.4 | 190.0 | 161.2 | -5.7 | -5.8 | -4.3 |
| 0.950 | 142.8 | 161.5 | 140.4 | -5.2 | -5.2 | -3.9 |
| 0.975 | 125.3 | 140.5 | 123.9 | -4.5 | -4.2 | -3.6 |
| 1.000 | 111.6 | 124.8 | 110.7 | -4.1 | -2.6 | -3.5 |
| 1.025 | 100.9 | 112.8 | 100.0 | -3.6 | -1.3 | -3.0 |
| 1.050 | 92.5 | 103.3 | 91.5 | -2.8 | -0.0 | -2.4 |
| 1.075 | 85.8 | 96.0 | 84.8 | -1.9 | +1.1 | -2.1 |
| 1.100 | 80.4 | 90.2 | 79.3 | -1.3 | +2.4 | -1.4 |
| 1.125 | 76.1 | 85.4 | 74.8 | -0.4 | +3.4 | -1.0 |
| 1.150 | 72.3 | 81.6 | 71.1 | +0.5 | +3.9 | -0.6 |
| 1.175 | 69.3 | 78.4 | 68.0 | +1.1 | +4.6 | -0.1 |
| 1.200 | 66.8 | 75.5 | 65.3 | +1.3 | +5.0 | +0.1 |
| 1.225 | 64.5 | 73.0 | 63.0 | +2.1 | +5.0 | +0.6 |
| 1.250 | 62.5 | 70.8 | 61.0 | +2.1 | +5.2 | +0.8 |

| Corner | VCTRL for D = 120 ps | Slope of D there | Fixed stage delay | VCTRLP there |
|---|---|---|---|---|
| tt | 0.9839 V | 0.46 %/mV | 60.9 ps | 0.343 V |
| ss_1v71_m20 | 1.0091 V | 0.40 %/mV | 76.2 ps | 0.217 V |
| ff_1v89_85 | 0.9819 V | 0.44 %/mV | 52.4 ps | 0.476 V |

The keepers hold the alternation within 9 ps over the whole sweep. D = 120 ps at ss_1v71_m20 lies 27 mV above that at ff_1v89_85, against 30 mV for the keeperless cell, and the hot fast corner now needs 2 mV less than typical, where the keeperless cell needed 7 mV more. Against the tap voltages those points are words 85, 38 and 96 on this line, inside the fine steps of words 27 to 106.

## Mirror

trim_mirror is a replica of the starving pair of the keeperless ctrl_cell: an nfet of W = 2 um, L = 1 um on VCTRL into a diode-connected pfet of L = 1 um. Its pfet is 4.6 um wide, against 4 um in that cell, so that the pfet-starved edges run at about 87% of the nfet current. That width balanced the alternation of the odd and even stages over the three corners while the two wires of a controlled pair were not tied together. The cell's starving pair is now two and a half times as wide with the same ratio, so the mirror gives the same balance, and its keepers tie the wires. Each mirror draws about 35 uA at the trimmed code at tt, so the three draw 105 uA, about half of the 205 uA of the previous mirror with L = 0.5 um. A half-size pair (nfet W = 1 um into pfet W = 2 um) would save another 52 uA, but its narrow devices move VCTRLP by +7 mV at ss_1v71_m20 and -10 mV at ff_1v89_85 against the full pair, which added about 7 ps to the worst alternation of the keeperless cell, so the full pair was kept.

## String built from it

res_string is one res_high_po string from vdd through an upper end (13 segments of W = 0.69 um, L = 20 um and one of L = 13.7 um), 127 tap segments of W = 5.73 um, and a lower end (four of L = 20 um and one of L = 7.45 um) to a diode-connected replica of the starving nfet (W = 2 um, L = 1 um). It carries 4.9 uA at tt, 4.0 uA at ss_1v71_m20 and 6.1 uA at ff_1v89_85. The 128 taps are tap0 (highest voltage, shortest D) to tap127, and word k selects tap k, so a larger word gives a larger delay.

Each tap segment length sets its step. The short segments (L = 0.61 um to 1.47 um) run from word 27 to word 106, which holds the D = 120 ps word of all three corners with 4 mV to spare, and each is sized to give a step of 0.30% of D under the local slope of the corner whose D = 120 ps point lies nearest. Outside that region the segments grow by 10.4% a word up to L = 38.8 um at the top and L = 13.6 um at the bottom, so that every corner keeps at least 25% of D on either side of its trimmed word.

| Corner | Taps (V) | D at word 0 | D at word 127 | Span | Word for D = 120 ps | Step there |
|---|---|---|---|---|---|---|
| tt | 1.1323 to 0.9341 | 67.5 ps | 154.2 ps | -43.8 / +28.5% | 97 | 0.27% |
| ss_1v71_m20 | 1.1159 to 0.9369 | 86.1 ps | 182.6 ps | -28.3 / +52.1% | 30 | 0.30% |
| ff_1v89_85 | 1.1500 to 0.9337 | 63.5 ps | 160.3 ps | -47.1 / +33.6% | 89 | 0.31% |

These figures come from benches/dac.sp, which sets the word of channel 1 and times nine tiles on the VCTRL and VCTRLP that trim_dac delivers, with the starving gates of the other cells held still as loads.

The table above is of the keeperless cell. With the present cell the dac testbench finds words 82, 36 and 92, with spans of at least 27.0% on either side and steps of 0.244% to 0.281% (see doc/notes/controlled-cell-keepers.md). The design-time words of trim/ (77 at tt, 33 at ss_1v71_m20, 89 at ff_1v89_85) sit three to five words below those, because the lines of the whole interpolator run slightly faster at a given VCTRL than the nine probe tiles. Each was checked with one arrival run at its corner, and the three channels there differ by 0.2 ps or less in D, so one word serves all three.

## String for the extracted tile

With the drawn wires on every line node, D at one VCTRL differs by about a third between the corners, and D flattens at high VCTRL. The spread bench on the extracted tile (`signoff sim signoff/aldvern.toml spread --corner CORNER`, the sweep now 0.900 to 1.600 V in 25 mV steps, 9 to 10 minutes a corner with the three side by side, on the cells of commit 5f20bff) reads:

| VCTRL (V) | D at tt (ps) | D at ss_1v71_m20 (ps) | D at ff_1v89_85 (ps) |
|---|---|---|---|
| 0.900 | 175.1 | 218.9 | 152.5 |
| 0.950 | 141.0 | 170.7 | 126.2 |
| 1.000 | 121.7 | 145.9 | 110.5 |
| 1.050 | 110.4 | 132.3 | 100.7 |
| 1.100 | 103.1 | 123.6 | 94.2 |
| 1.150 | 97.8 | 117.5 | 89.5 |
| 1.200 | 93.8 | 112.9 | 85.9 |
| 1.300 | 88.1 | 106.3 | 80.7 |
| 1.400 | 84.2 | 102.0 | 77.2 |
| 1.600 | 79.3 | 96.8 | 72.5 |

D = 120 ps lies at 1.006 V at tt, 1.127 V at ss_1v71_m20 and 0.967 V at ff_1v89_85. The string of the schematic stage put its fine taps between 1.02 and 0.97 V, so ss_1v71_m20 trimmed at word 0, beyond the span, and ff_1v89_85 on the coarse lower taps (doc/notes/dac-span-corners.md).

The string was laid out again for these curves. Its taps run from 1.450 V to 0.897 V at tt. Each tap segment gives a step of 0.29% of D wherever one of the corners has D within 115 to 125 ps, about 28 words a corner, and at most 0.6% between those runs; outside them the step grows with the distance from the nearest run. The upper end is now 14 segments of W = 0.69 um, L = 9.72 um and the lower end five of L = 14.25 um, so the string still carries 4.9 uA at tt. The fine segments are 1.97 to 14.2 um long at W = 5.73 um, and the seven coarse segments at the top and three at the bottom are of W = 0.69 um, up to 42.3 um long. The lengths were fitted to the target tap voltages with operating points of the string alone at the three corners.

The dac bench now bisects when its interpolation leaves more than half of the bracket, since the flat top of the curve at ss_1v71_m20 made the interpolation creep one code at a time (14 transients, the most that the bench's search allows). It measures D at both neighbours of the trimmed code and prints the larger step, in place of a slope taken over a code 3 to 16 words away. `signoff sim signoff/aldvern.toml dac` at each corner on commit 13288a6 (5 to 7 minutes a corner) then reads, as did the CI run of commit 0b0e47d:

| Corner | Code for D = 120 ps | VCTRL there | Span below | Span above | Step there | String current |
|---|---|---|---|---|---|---|
| tt | 71 | 1.009 V | 31.0 % | 50.0 % | 0.306 % | 4.90 uA |
| ss_1v71_m20 | 22 | 1.131 V | 14.8 % | 80.3 % | 0.305 % | 3.97 uA |
| ff_1v89_85 | 105 | 0.970 V | 37.8 % | 33.1 % | 0.278 % | 6.08 uA |

The span below the trimmed D stays short at ss_1v71_m20, because there D cannot fall to 90 ps at any VCTRL: it is 102.2 ps at code 0 (1.399 V) and 96.8 ps at 1.6 V. Reaching 90 ps there needs a controlled cell whose delay at full drive lies closer to the fixed cell's.

The arrival bench, which sees the whole interpolator, sets the words of trim/: 73 at tt, 28 at ss_1v71_m20 and 105 at ff_1v89_85, with trim residuals of 0.159, 0.154 and 0.052 % (one signoff sim arrival run a word on the string of commit 13288a6, 5 to 6 minutes each; words 72 at tt and 29 at ss_1v71_m20 read 0.202 and 0.179 %).
