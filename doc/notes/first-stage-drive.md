# Stage 1 was driven by a fixed cell

With the samplers buffered (sampler-state-loading.md), the arrival bench at tt still put the thresholds of stage 1 0.38 to 0.60 LSB early and those of stage 2 0.17 to 0.32 LSB late, against residuals within 0.06 LSB from stage 3 on, so the fine INL read 0.60 LSB (commit fe43a4e, word 77). The unsampled stage of each slow line was a fixed cell, so the first controlled cell was driven by a sharp edge and ran faster than a controlled cell driven by a controlled cell; the skew it left between the two wires of the pair rang on into stage 2.

Four arrangements were run at tt, each once, all with the unsampled stage a whole tile:

| Slow launch cells (channels 0, 1, 2) | Fast launch cells | Stage 1 against the later stages | Launch offsets | Fine INL |
|---|---|---|---|---|
| fixed, launch1, launch2 | controlled cells | +0.26, -0.27, -0.46 LSB | 2.70, 4.61 LSB | 1.50 LSB |
| fixed, launch1, launch2 | fixed cells | +0.20, -0.31, -0.50 LSB | 2.68, 4.61 LSB | 1.52 LSB |
| fixed cells | launch2, launch1, fixed | +0.30, +0.28, +0.17 LSB | 1.03, 2.29 LSB | 0.34 LSB |
| controlled cells | launch2, launch1, fixed | +0.08, +0.05, -0.05 LSB | 1.03, 2.29 LSB | 0.22 LSB |

The launch cells had been sized to drive a fixed cell, so on the slow side, driving a controlled cell, their offsets nearly doubled, and the edges they gave left a skew that rang into stages 1 and 2 differently in each channel.

A controlled launch cell drives the controlled cell of the unsampled tile, which then drives stage 1 as every controlled cell drives the next, so the slow lines start as they run. The launch offsets moved to the fast side, where fixed cells restore a disturbed edge within a stage: the fast launch of channel 0 is launch2 and that of channel 1 launch1, so channel k's offset is launch2's excess less its own launch cell's. With launch2's starving nfet at 2.02 um and launch1's at 2.74 um (pfets twice as wide) the arrival bench at tt reads offsets of 0.97 and 2.06 LSB and fine INL of 0.068 LSB (commit 5e0e786, word 77, period 96.17 LSB before the words were chosen again).

The slow line now holds two controlled cells more than before ahead of stage 1 and the fast line one launch cell's excess, so every threshold moved up by about 4 LSB. The clkd path got a third controlled cell and the selector's slow path a fourth fixed cell, which moves Omega up by one D, and the selector bench at tt read Omega at 10.0 LSB against a threshold intercept phi of 2.74 LSB, so Omega - phi is 7.3 LSB.
