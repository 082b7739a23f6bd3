# ngspice vectors across runs in .control

Vectors created with let after a tran belong to that run's plot and vanish after the next tran, so a loop that filled an array after its first run read back nothing. Every vector a loop updates is now created before the first tran, in the constant plot, and updating it later writes there. The parameter vdd is no vector in .control either, so thresholds are taken as v(vdd)[0]/2 after each run and passed to meas as $&half.
