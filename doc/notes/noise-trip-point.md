# Holding a cell at its trip point for .noise

The first jitter bench found each trip point by bisection on a source at the cell's input, one operating point a step. At the trip point the loaded cell has a very high gain, so every operating point needed gmin stepping, the run took ten minutes and still ended 40 mV off. Each half is now held at its own trip point by a 1 Gohm feedback resistor from its output to its input and a 1 nF capacitor on the input, both noiseless bench elements, which converge in one operating point and leave the loop far below the noise band (the aligner is held through its inverting output).

Two more traps were met. ngspice's .meas has no deriv with when, so the slope is taken between the 40 % and 60 % points of the edge. A save list from the transient part makes .noise keep nothing ("no data saved for Noise analysis"), so `delete all` clears it before the noise runs.
