# Stage sigma is set by the controlled cell's nfet switch

The mismatch bench read 6.33 ps a stage over 30 samples at tt on the first ctrl_cell, against the specification's 3.0 ps. Stepping each device's threshold by its own sigma in a nominal run (the kit's matching constants of 3.356 mV um for nfet_01v8 with its small-geometry factors, and 5.856 mV um for pfet_01v8) gave 6.50 ps in all, and 5.82 ps of it came from the nfet switch of the yb half (XM7, then W = 0.84, L = 0.15, 24.3 mV). Its gate is driven by the slow rising edge of a pfet-starved stage, so the switch rather than the starving device sets when yb starts to fall. Then followed the pfet switch of the next stage (XM2, 11.7 mV, 1.25 ps), the starving nfet (XM8, 2.8 mV, 1.14 ps) and the nfet of the fixed cell (XM4, 24.3 mV, 1.10 ps).

The nfet switches XM3 and XM7 are now W = 2.52 um, L = 0.3 um, which draw about 5.3 mV. Their gates load the stage before, and the cell's keepers load it more, so the starving devices were widened to keep D = 120 ps near VCTRL = 0.98 V at tt (see the controlled-cell-keepers note). The pfet switches were then widened from 1.68 um to 2 um for the trim span (see the controlled-cell-keepers note). With these sizes the mismatch bench reads 2.68 ps a stage over its 30 samples at tt, at the control voltages of benches/mismatch.sp (0.9839 V and 0.3427 V), and 2.34 ps and 2.67 ps in channels 1 and 2. Keepers alone, with the old switches and 2.9 um starving nfets, brought it from 6.02 ps to 4.36 ps, because they average the two halves of a stage.

| Cell | Stage sigma at tt |
|---|---|
| no keepers, nfet switches 0.84/0.15 | 6.02 ps |
| keepers, nfet switches 0.84/0.15 | 4.36 ps |
| keepers, nfet switches 2.52/0.3, pfet switches 1.68/0.15 | 2.68 ps |
| keepers, nfet switches 2.52/0.3, pfet switches 2.52/0.15 | 2.65 ps |
| keepers, nfet switches 2.52/0.3, pfet switches 2/0.15 | 2.68 ps |

The fixed cell's nfets still draw 24.3 mV, and the architecture gives the fixed cell 1.2 ps of the 3.0 ps. Widening them is the next step if the extracted tile reads above 3.0 ps.
