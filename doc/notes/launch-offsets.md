# Launch cell offsets

With launch cells that carried three times and one and a half times the line cell's current (nfet widths 6 um and 3 um), the arrival bench at tt read launch offsets of 0 and 0.5 LSB against 1 and 2 LSB. The launch cells drive only the unsampled fixed stage, a lighter load than a line stage, so their excess is a smaller share of D than the ratio of currents suggests. Fitting the excess as a + b/W through two runs gave widths of 2.4 um and 1.85 um, and the arrival bench at code 117 then read offsets of 1.06 and 1.95 LSB.
