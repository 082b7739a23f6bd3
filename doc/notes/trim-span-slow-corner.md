# Trim span at the slow corner

Once the dac bench's figures became rows, its signoff sim runs on the present cells read:

| Corner | Code for D = 120 ps | VCTRL there | Span below | Span above | Step at that code | String current | Tap error |
|---|---|---|---|---|---|---|---|
| tt | 65 | 0.996 V | 33.0 % | 36.3 % | 0.26 % | 4.90 uA | 0.001 mV |
| ss_1v71_m20 | 20 | 1.024 V | 21.9 % | 52.8 % | 0.54 % | 3.97 uA | 0.005 mV |
| ff_1v89_85 | 79 | 0.992 V | 37.1 % | 33.0 % | 0.27 % | 6.07 uA | 0.001 mV |

With the first keepered cell the codes were 77, 33 and 89, with a span of 27.0 % below at ss_1v71_m20 and a step of 0.28 %. The sampler inputs now go through inverters on both wires (sampler-state-loading.md), which loads every line stage more, so D at a given VCTRL grew and the code for 120 ps moved down by 10 to 13 at every corner. At ss_1v71_m20 it reached the coarse low end of the shaped taps, where the step is 0.54 % of D and less than 25 % of span is left below, so the dac_span_low and dac_step rows are missed there.

The same shift explains why the arrival bench read a period of 95.3 to 96.7 LSB at the words 77, 33 and 89, the codes of the first keepered cell. The remedy is to move every code back up by about 13 rather than to reshape the taps: about 4 ps less per controlled stage at the same code, which by the sensitivities of kickback-wave.md is about 14 mV less on VCTRLP, or a trim_mirror pfet of about 4.3 um in place of 4.6 um. That was not simulated, and it moves D, the launch cells and Omega at every corner, so the words must be chosen again after it.

Two mirror pfets were tried, each with signoff sim arrival runs at the three corners (on commit 6a50d23). At 4.3 um the words 76, 32 and 89 read periods of 98.22, 96.93 and 99.06 LSB, so the codes moved up by about 6 rather than 13. At 4.0 um, the cell's own ratio, the same words read 99.79, 98.20 and 101.38 LSB, so about 13 as estimated, but at ff_1v89_85 the launch offsets fell to 0.88 and 1.84 LSB and the fine INL rose to 0.16 LSB, outside the launch offset rows, and another round of words at every corner did not fit before the sign-off run. The pfet stays at 4.6 um, and the misses at ss_1v71_m20 stand in the pending list.
