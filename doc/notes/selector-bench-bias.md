# Selector benches on a bias of their own

The selector and selector_late benches biased VCTRLP0 through their own diode pfet of 6.5 um by 1 um, while the design's trim_mirror uses 4.6 um by 1 um, and held VCTRL0 on a source with 1 pF to ground. The selector bench then searched VCTRL for D = 120 ps in a short line of its own. Omega, the clkd delay and the late decision were therefore measured at a VCTRLP that the macro never has, with decoupling it does not use. The loads on the launch pair were also those of an older front end (fixed and launch cells on the slow side, three fixed cells on the fast side), and Omega was set against a threshold intercept phi that came from another bench, so three figures of Omega stood on record (6.14 to 6.34, 6.73 to 6.99 and 7.43 to 7.97 LSB).

Every bench that needs a control voltage now takes it from the trim_dac subcircuit at the corner's trim words, through benches/run.tcl, and loads the selector with the interpolator's own front end (interpolator_front: selector, launch cells and the unsampled tile). Omega is measured where the thresholds are: the arrival bench first runs the selector deck, which finds the latest event that the first flip-flop takes on the edge at 5 ns (to 0.15 ps), and then moves the slow launch of its own flight by the difference between that event and its own. The event path to the slow launch shifts with the event, and the clock path to the fast launch does not, since the second flip-flop samples the first on CLKD. The arrival bench prints Omega in its fitted LSB, phi (the fit's intercept) and Omega - phi, which the omega row holds between 5 and 8 LSB.

The mismatch bench keeps its control voltages on sources, since the mirror's and string's own mismatch moves every stage of a channel alike and the trim removes it, but now feeds them through the trim DAC's own coupling network (trim_coupling) for each channel, and launches its lines through interpolator_front.

A search run with the trim DAC in the deck costs about 17 s of analysis at tt, against about 1.2 s without it, since the 3 x 127 tap switches are evaluated at every time point. The searches therefore alter the event source in place, since a changed parameter makes ngspice parse the whole netlist again on reset (about 12 s a run).
