# Sparse 1.3 in the plain decks

The dac, dac_kickback, selector_tau and selector_idle decks never chose a linear solver, so ngspice ran them on its default, Sparse 1.3, while every command bench sets KLU. On the dac deck at tt (a copy of its run folder with `rusage all`, 15,486 equations) Sparse spent 9.4 s of a 12.2 s operating point, and 17.6 s of the 55.6 s of analysis up to the end of one transient, in reordering the matrix; with KLU the operating point took 0.94 s and one 4 ns transient 18.3 s of transient analysis against 31.4 s. The dac bench runs an operating point and about nine such transients a corner (nine at tt).

The four decks now set `option klu`. Runs at tt (`signoff sim signoff/aldvern.toml BENCH --corner tt`, beside four to seven other runs; Sparse on the decks of commit 71937cc, KLU on those of commit 5f08854 before it was committed):

| Bench | Sparse 1.3 | KLU |
|---|---|---|
| dac | code 71, span 30.978 / 50.023 %, step 0.30558 %, 4.9011 uA, 10.9 min wall | code 71, span 30.978 / 50.034 %, step 0.30096 %, 4.9011 uA, 3.3 min wall |
| dac_kickback | 0.1154 LSB, 15.6 min wall | 0.1154 LSB, every printed figure the same, 4.5 min wall |
| selector_tau | 16.719 ps, 1.7 min wall | 16.719 ps, 1.4 min wall |
| selector_idle | 0 false, 1 after, 15 s wall | the same, 15 s wall |

The dac bench's nine stage excesses agree within 0.013 ps between the solvers, and its step, the difference of two neighbouring excesses of about 0.36 ps, moves by 1.5 % of itself with them; the step row's margin (0.35 %) is ten times that.
