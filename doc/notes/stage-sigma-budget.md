# Stage sigma over its budget

The plan gives one stage's vernier difference a sigma of 2.42 ps (2.1 ps for the controlled cell and 1.2 ps for the fixed cell), so that a 30-sample sigma, which carries 13 % of its own error, stays under the specification's 3.0 ps. The mismatch bench now prints the figure for each of the three channels, which the project's stage_sigma_budget rows hold to 2.42 ps, and feeds the lines as the macro does: through interpolator_front, with the control voltages of each channel on the trim DAC's own decoupling network (selector-bench-bias.md).

Over the same 30 fixed-seed samples at tt (signoff sim runs):

| Controlled cell | Channel 0 | Channel 1 | Channel 2 | Two controlled stages | Two fixed stages | Two-stage slow path |
|---|---|---|---|---|---|---|
| as drawn, commit a40bc47, bench launched 1.5 ns ahead of the second clock edge | 3.55 ps | 3.59 ps | 3.11 ps | 4.40 ps | 2.04 ps | 369 ps |
| keeper switches 0.84 um by 0.3 um in place of 0.42 um by 0.15 um, bench launched at the first clock edge | 2.90 ps | 3.36 ps | 3.17 ps | 3.34 ps | 2.05 ps | 493 ps |
| as drawn, decoupling on the rails, commit d210e1a, bench launched at the first clock edge | 3.34 ps | 3.03 ps | 3.03 ps | 3.65 ps | 2.92 ps | 366 ps |

One controlled stage therefore reads about 3.1 ps and one fixed stage about 1.4 ps, against 2.1 ps and 1.2 ps. The keeper switches are the smallest devices of the controlled cell (a threshold sigma near 20 mV), and four times their area took a quarter off the controlled part, but the keepers then held each edge 62 ps longer, far beyond the trim span, so the change was not kept. The specification's 3.0 ps row, which reads channel 0, is missed as well. The decoupling change adds devices to the netlist and so changes every sample's draws; the fixed pair's 2.04 ps against 2.92 ps on unchanged fixed cells shows how far two sets of 30 draws can differ.

What would meet the budget is not settled. The keeper switches could grow in area at their present ratio only if the keeper's starving devices shrink to give back the delay, and the main switches (2 um by 0.15 um pfets, 2.52 um by 0.3 um nfets) were not varied. Larger starving devices would also lower the mismatch, but they carry the charge that sets the kickback (kickback-wave.md), which is already over its row.
