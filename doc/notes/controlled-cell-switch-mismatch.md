# Stage sigma is set by the controlled cell's nfet switch

The mismatch bench read 6.33 ps a stage over 30 samples at tt, against the specification's 3.0 ps. Stepping each device's threshold by its own sigma in a nominal run (the kit's matching constants of 3.356 mV um for nfet_01v8 with its small-geometry factors, and 5.856 mV um for pfet_01v8) gives 6.50 ps in all, and 5.82 ps of it comes from the nfet switch of the yb half (XM7, W = 0.84, L = 0.15, 24.3 mV). Its gate is driven by the slow rising edge of a pfet-starved stage, so the switch rather than the starving device sets when yb starts to fall. Then follow the pfet switch of the next stage (XM2, 11.7 mV, 1.25 ps), the starving nfet (XM8, 2.8 mV, 1.14 ps) and the nfet of the fixed cell (XM4, 24.3 mV, 1.10 ps). Without XM7 the stage would read about 2.9 ps.

No fix has been made to the cells. The nfet switches XM3 and XM7 at W = 2.52 and L = 0.3 would draw about 5.3 mV and bring the stage to about 3.2 ps at the same sensitivity, and the pfet switches and the fixed cell's nfets at twice their width would take it near 2.8 ps. Both load the stage before, so vctrl must be found again for D = 120 ps. Keepers between the halves, as in the fixed cell, would also tie the y and yb chains together.
