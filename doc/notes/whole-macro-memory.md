# Whole-macro runs and memory

Two whole-macro runs at tt were killed by the kernel's out-of-memory killer after 28 minutes each. ngspice expands every kit MOSFET into a subcircuit with its own model card and parameter table, about 0.8 MB a device (2,000 devices took 1.6 GB in a test deck), so one whole-macro run holds about 8.4 GB before its first time step, and three of them with the other benches filled the 24 GB machine. Of those 8.4 GB a run touched about 0.3 GB in 30 s of simulation, read from the kernel's referenced-page counts, so the rest is parse-time data that can wait on disk. `.ci/run` therefore adds swap up to 76 GB of memory and swap, and sets signoff's job count from what memory and swap allow. The kit's sky130_fd_sc_hd__buf_1 loads on the 222 logic inputs were replaced by their Liberty input capacitance (2.1 fF), which saved about 0.5 GB a run.
