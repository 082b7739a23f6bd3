# Edge aligner skew across corners

The aligner makes y through two inverters and yb through a pass gate and one inverter. With a 1.68 um pass gate and 0.84/0.42 um keepers its launch-edge skew was +1.4 ps at tt, -8.8 ps at ss_1v71_m20 and +4.0 ps at ff_1v89_85, because the pass gate and the inverter do not scale alike over process, supply and temperature. Sweeping the keeper width showed that stronger output keepers pull the two crossings together, and a cross-coupled pair on the inner nodes slowed the aligner by 160 ps and latched at twice its size.

The skew also moves by about 3 ps with the input edge, so a sweep with a slow bench driver chose a pass gate too wide for the sdff outputs that drive it in place. The aligner now has a 1.12 um pass gate and 1.68/0.84 um keepers, and reads 0.2 to 1.6 ps on both selector outputs at the three corners with three launch cells as its load. A new driver of an aligner must be checked with the selector bench.
