# Whole-macro runs and memory

Two whole-macro runs at tt were killed by the kernel's out-of-memory killer after 28 minutes each. Every kit MOSFET is a subcircuit that holds all of its size bins as .model cards (48 for nfet_01v8 in the continuous models), and ngspice copies every card into every instance before it picks the one bin that the instance's length and width select. One whole-macro run therefore held 8.4 GB, and three of them with the other benches filled the 24 GB machine. Swap carried the first CI runs, but the nine macro_error runs and the power run still did not fit beside the function runs.

benches/kit_bins.tcl now gives every command bench a copy of the corner header whose MOSFET subcircuits keep only the bins that some instance reachable from the deck's top level can select (10 of 48 for nfet_01v8 and 11 for pfet_01v8 in the whole macro). The copy is written into the run folder; the cards it keeps are the kit's text, unchanged. Selection is widened by a part in a million, so a bin is only ever kept in doubt, and a size given as an expression keeps every bin of that device. In a 10 ns whole-macro run at tt with signoff's start-up settings, memory fell from 8.4 GB to 2.1 GB and analysis time from 119 s to 89 s. With the keepers added to the controlled cell, the whole-macro runs of the CI run of commit 6dfe0a6 held 2.7 to 3.5 GB each, and eight of them ran side by side with 6 GB of swap in use and no paging once they had started. The arrival bench at tt read the same records before and after to the last printed digit (period_lsb 100.09, lsb_ps 39.962, inl_lsb 1.4054).

Device bypass (option bypass=1) was tried as well: it shortened an arrival run at tt from 86 to 72 CPU seconds, but moved the slow-minus-fast arrival difference of a stage by up to 5.9 ps, so it is not used.

The kit's sky130_fd_sc_hd__buf_1 loads on the 222 logic inputs were replaced earlier by their Liberty input capacitance (2.1 fF), which saved about 0.5 GB a run before the bins were cut.
