# Controlled cell sizing

The first ctrl_cell had starving devices of W = 1 um, L = 1 um (nfet) and 2 um by 1 um (pfet). It never came down to D = 120 ps: the excess over the fixed cell flattened at about 150 ps for VCTRL above 1.3 V, because the pfet starving device limited the current once VCTRLP fell near ground. Halving L to 0.5 um with W = 2 um reached D = 120 ps at VCTRL = 0.9 V, but there the excess changed by 1.1 ps per mV, which would have asked for trim steps of 0.4 mV and made threshold mismatch worth about 5 ps a stage.

The keeperless cell that followed had W = 2 um, L = 1 um nfets and W = 4 um, L = 1 um pfets. In a six-tile line at tt, a mirror pfet of 4 um left the rising edge 111 ps faster than the falling one, 6 um left it 27 ps faster and 8 um 39 ps slower, and the mirror pfet was later set to 4.6 um to balance the odd and even stages of a line (see the line-pair-skew note).

The cell now has these sizes:

| Device | Role | W (um) | L (um) |
|---|---|---|---|
| XM1, XM5 | starving pfets, on VCTRLP | 10 | 1 |
| XM2, XM6 | pfet switches | 2 | 0.15 |
| XM3, XM7 | nfet switches | 2.52 | 0.3 |
| XM4, XM8 | starving nfets, on VCTRL | 5 | 1 |
| XM9, XM13 | keeper starving pfets | 1.68 | 1 |
| XM10, XM14 | keeper pfets | 0.42 | 0.15 |
| XM11, XM15 | keeper nfets | 0.42 | 0.15 |
| XM12, XM16 | keeper starving nfets | 0.84 | 1 |

The nfet switches are large against mismatch (see the controlled-cell-switch-mismatch note), and the keepers tie y to yb (see the line-pair-skew and controlled-cell-keepers notes). Both load the stage, so the starving devices are two and a half times those of the keeperless cell, with the same pfet-to-nfet ratio against the 2 um nfet and 4.6 um pfet of trim_mirror. The pfet switches are wider than the keeperless cell's so that the part of D that the starving current does not set stays small, which keeps the trim string's span at every corner, but not so wide that the kickback of a conversion on the control voltages passes its goal of 0.05 LSB at tt; at ff_1v89_85 it is 0.10 LSB, against 0.072 LSB for the keeperless cell (see the controlled-cell-keepers note). D = 120 ps then lies at VCTRL = 0.984 V at tt, with 0.55 ps per mV.
