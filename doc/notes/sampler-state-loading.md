# A sampler's decision loaded the line

Every whole-macro error of the first sign-off runs was zero or negative, 1.2 LSB low on average, and the error appeared when the STOP count lay far below the START count. The arrival bench takes the thresholds of one launch, with the event 1.5 ns ahead of the capturing edge, so the slow edge leads at the first 15 stages or so and the fast edge at the rest. Three arrival runs at tt on the words of the time (77), with the event 3.8, 1.5 and 0.2 ns ahead of the edge, read the LSB as 40.53, 39.99 and 39.78 ps (signoff sim of a copy of the arrival deck with the event time as a parameter, commit 6bc49cb). A stage's vernier difference therefore depended on which edge reached its sampler first, by 2.25 ps (0.056 LSB) a stage.

The TSPC sampler hung directly on the line wires, its data input on the slow wire and its clock input on the fast wire. Its first stage fights the data edge while the clock is low and floats once the clock has risen, and its clock devices see a switching or a still internal node depending on the data, so both wires were loaded differently before and after the crossing. In a conversion every stage below the crossing sees the slow edge first, so the LSB that counts is the 40.53 ps of a crossing near the top, while the words had been chosen on the 39.99 ps of the mixed launch. A count near 100 then read about 1.3 LSB low and a count near 50 about 0.7 LSB low, and the difference of the two showed as the low codes.

Each sampler now takes its data and its clock through an inverter on the complementary wire (data_buffer on the slow pair, clock_buffer of twice the width on the fast pair), and a twin inverter with the same load sits on the true wire, so every wire drives exactly one inverter whatever the sampler decides. The same three runs then read 41.602, 41.611 and 41.615 ps (commit fe43a4e), so the LSB no longer depends on where the crossing lies. The fast wire now drives 2.52 um of gate instead of 3.36 um, so the fast line is faster and D rose by about 4 %, which the trim words take up.

The thermometer bits of one whole-macro run on the cells before the fix (110 ns at tt, commit 6bc49cb, code 2748 against 2750, 2795 s of analysis) agree with this. Every channel of the START interpolator read 31 and every channel of the STOP interpolator 15, so the crossings lay near stages 31 and 15. Taken with the thresholds of the bench's own launch (crossing near stage 15), the three START channels place the START interval in 3794.0 to 3832.5 ps and the STOP channels place the STOP interval in 1887.3 to 1925.1 ps, a difference of 1869 to 1945 ps against the 2000 ps that the pins give. Taking the START thresholds from the launch with its crossing near stage 34 moves the START interval to 3839.9 to 3877.4 ps and the difference to 1915 to 1990 ps: the START count read low by about 46 ps (1.15 LSB) because its thresholds were those of stages that see the fast edge first.
