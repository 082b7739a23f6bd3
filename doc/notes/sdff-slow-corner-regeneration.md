# sdff regeneration at the slow corner

The first sdff used a transmission-gate master with a clocked nand feedback, and a second one a master of two cross-coupled inverters on a clocked foot and head. Their resolution time constants at ss_1v71_m20 were 68 ps and 74 ps, against 25 ps at tt. A bare pair of such inverters (nfet 1.5 um, pfet 1.5 um) settles at 48 ps on its own at ss_1v71_m20, because its balance point sits near mid-rail where both devices have little overdrive at 1.71 V and -20 C, so no sizing of a plain pair reaches 30 ps.

The fix is a pair of pull-ups on the master nodes that is switched on by a short pulse after the rising clk edge. They raise the balance point to about 1.0 V, where the nfets carry far more current, and the bare pair then settles at 16 ps. The pulse (clk nand a delayed clkb, about 0.5 ns at ss_1v71_m20) stops the boost current once the pair has decided, and the plain pair holds the state afterwards. The flip-flop reads 21 ps at ss_1v71_m20 with it (21.9 ps since the pull-ups take their gates from boost_n, see sdff-static-current.md).
