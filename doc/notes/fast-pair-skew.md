# Fast pair skew under the launch cells

The selector's fast aligner (xfast) drives launch2, launch1 and a fixed cell, now twice as wide as when the aligner was balanced (edge-aligner-skew.md). Its y output rises through two inverters and its yb output falls through the pass gate and one inverter. Under that load fast_yb fell early: the arrival bench on the extracted tile of commit c42113c read a fast pair skew of 2.98, 5.31 and 1.26 ps at tt, ss_1v71_m20 and ff_1v89_85 against the row's 3 ps.

The aligner is shared by the slow path, so it is not resized. A 4.2 um output pfet on y (in place of 3.36 um) turned the fast pair to 2.25 ps with y leading, but took the slow pair, under one controlled cell, to 8.31 ps at tt. The fix is a gate load on fast_yb alone in the selector, a 2.24 um pfet and a 1.12 um nfet with their terminals on the rails, which slows fast_yb in step with the corner.

Each run is `signoff sim signoff/aldvern.toml arrival --corner C` (about 200 CPU s at tt):

| Change | Corner | fast_pair_skew | slow_pair_skew | clkd_skew | omega_phi | launch offsets | inl_lsb |
|---|---|---|---|---|---|---|---|
| aligner output pfet 4.2 um (dropped) | tt | 2.249 ps | 8.307 ps | 0.090 ps | 6.330 LSB | 0.935, 1.990 LSB | 0.062 |
| fast_yb gate load 2.24/1.12 um | tt | 0.491 ps | 1.999 ps | 0.085 ps | 6.391 LSB | 0.923, 1.929 LSB | 0.090 |
| fast_yb gate load 2.24/1.12 um | ss_1v71_m20 | 1.936 ps | 0.157 ps | 0.213 ps | 7.081 LSB | 0.706, 1.591 LSB | 0.344 |
| fast_yb gate load 2.24/1.12 um | ff_1v89_85 | 2.217 ps | 2.620 ps | 0.017 ps | 5.828 LSB | 1.054, 2.089 LSB | 0.060 |

With the load (commit 921d994) the fast pair meets the row at all three corners, fast_yb now falling 0.5 ps late at tt and 2.2 ps late at ff_1v89_85, and 1.9 ps early at ss_1v71_m20. The launch offsets at ss_1v71_m20 are unchanged (launch-offsets.md).
