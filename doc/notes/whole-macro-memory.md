# Whole-macro runs and memory

Two whole-macro runs at tt were killed by the kernel's out-of-memory killer after 28 minutes each. Every kit MOSFET is a subcircuit that holds all of its size bins as .model cards (48 for nfet_01v8 in the continuous models), and ngspice copies every card into every instance before it picks the one bin that the instance's length and width select. One whole-macro run therefore held 8.4 GB, and three of them with the other benches filled the 24 GB machine. Swap carried the first CI runs, but the nine macro_error runs and the power run still did not fit beside the function runs.

benches/kit_bins.tcl now gives every command bench a copy of the corner header whose MOSFET subcircuits keep only the bins that some instance reachable from the deck's top level can select (10 of 48 for nfet_01v8 and 11 for pfet_01v8 in the whole macro). The copy is written into the run folder; the cards it keeps are the kit's text, unchanged. Selection is widened by a part in a million, so a bin is only ever kept in doubt, and a size given as an expression keeps every bin of that device. In a 10 ns whole-macro run at tt with signoff's start-up settings, memory fell from 8.4 GB to 2.1 GB and analysis time from 119 s to 89 s. With the keepers added to the controlled cell, the whole-macro runs of the CI run of commit 6dfe0a6 held 2.7 to 3.5 GB each, and eight of them ran side by side with 6 GB of swap in use and no paging once they had started. The arrival bench at tt read the same records before and after to the last printed digit (period_lsb 100.09, lsb_ps 39.962, inl_lsb 1.4054).

Device bypass (option bypass=1) was tried as well: it shortened an arrival run at tt from 86 to 72 CPU seconds, but moved the slow-minus-fast arrival difference of a stage by up to 5.9 ps, so it is not used.

The kit's sky130_fd_sc_hd__buf_1 loads on the 222 logic inputs were replaced earlier by their Liberty input capacitance (2.1 fF), which saved about 0.5 GB a run before the bins were cut.

Cut to its bins, each instance still held its own copy of the 10 to 15 cards that it could select, so a whole-macro run on the extracted tile (27,863 MOSFETs, 83,047 equations) held 4.3 GB and spent 150 s expanding subcircuits and parsing before its first time point. The only value of those cards that depends on the instance is rsh = {swx_nrds} (89.1 nf/w + 443.5 ohms a square), and BSIM4 with rgeomod 0 reads the sheet resistance only in the products rsh*nrd and rsh*nrs. kit_bins.tcl therefore moves such cards to the top level under the device's name, with rsh = 1, and multiplies nrd and nrs on the device line by swx_nrds; a card that reads the instance in any other way, or draws a random value, stays where it was. A 4 ns window of the whole macro at tt gave the same supply current and clear time to seven digits, the same 1,514 iterations and 439 time points, 0.37 GB in place of 4.39 GB and 11 s of set-up in place of 150 s; its load time fell from 73 to 47 s. A 2.5 ns conversion at tt (`signoff sim`, commit 65032d7 with this change) read code 62, as before, in 656 CPU s against 1,021 s. The test tests/bins/bins.test compares the drain currents of the kit's own nfet_01v8, nfet_01v8_lvt and pfet_01v8 with and without shared cards.
