# Controlled cell sizing

The first ctrl_cell had starving devices of W = 1 um, L = 1 um (nfet) and 2 um by 1 um (pfet). It never came down to D = 120 ps: the excess over the fixed cell flattened at about 150 ps for VCTRL above 1.3 V, because the pfet starving device limited the current once VCTRLP fell near ground. Halving L to 0.5 um with W = 2 um reached D = 120 ps at VCTRL = 0.9 V, but there the excess changed by 1.1 ps per mV, which would have asked for trim steps of 0.4 mV and made threshold mismatch worth about 5 ps a stage.

The cell now has W = 2 um, L = 1 um nfets and W = 4 um, L = 1 um pfets, and the mirror that makes VCTRLP feeds a 6.5 um by 1 um diode-connected pfet from a 2 um by 1 um nfet. In a loaded interpolator line at tt, D = 120 ps lies near VCTRL = 1.0 V with about 0.6 ps per mV. In a six-tile line at tt, a mirror pfet of 4 um left the rising edge 111 ps faster than the falling one, 6 um left it 27 ps faster and 8 um 39 ps slower. The 6.5 um mirror was taken between those runs and was not simulated on its own in that line.
