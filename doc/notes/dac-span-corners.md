# Trim span on the extracted tile

Once every chain stage was the extracted tile, the design-time words were 48 at tt, 0 at ss_1v71_m20 and 112 at ff_1v89_85. At ss_1v71_m20 the target lay beyond code 0, so no word met it (trim residual 0.333 %, span below -1.4 %, no step), and at ff_1v89_85 the word sat on the coarse lower taps (trim residual 0.293 %, span above 12.1 %, step 0.348 %). The arrival runs of the CI run of commit 4a6bdb5 and its dac runs gave these figures.

The cause was the string, not the cells. The drawn wires make half of each line node's load, so D at one VCTRL spread by about a third between the corners, while the fine taps of res_string covered about 13 % of D around the schematic stage's three points (1.02 to 0.97 V at tt). D = 120 ps on the extracted tile needs 1.127 V at ss_1v71_m20, 1.006 V at tt and 0.967 V at ff_1v89_85.

The string was drawn again for the extracted tile's curves (doc/untrimmed-spread.md): three fine runs of 0.29 % steps, one where each corner trims, at most 0.6 % between them, and a span from 1.450 V down to 0.897 V at tt. The dac bench then meets span and step at tt and ff_1v89_85 and the step at ss_1v71_m20 (0.278 to 0.306 %), and the arrival bench's trim residual is 0.052 to 0.159 % at the three corners (signoff sim runs on commit 13288a6, and the CI run of commit 0b0e47d).

On the new string the dac bench's search at ss_1v71_m20, which interpolated ln D linearly in VCTRL, crept towards the target one code at a time where D flattens, and took 14 transients, the most that the search allows. It now bisects whenever a step leaves more than half of the bracket, and it measures D at both neighbours of the trimmed code for the step: 12 transients at ss_1v71_m20 and 9 at tt and ff_1v89_85, the neighbour included.

The span below the trimmed D stays at 14.8 % at ss_1v71_m20 against 25 %, since D there does not fall below about 97 ps even at 1.6 V. It is listed; the launch offsets and fine INL at ss_1v71_m20, which follow the cells at that corner's VCTRL rather than the string, are unchanged (0.709 and 1.595 LSB, 0.342 LSB).
