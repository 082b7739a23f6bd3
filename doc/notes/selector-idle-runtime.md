# Idle bench run time

The first idle bench ran both selectors, the clock block and their loads for 10 us with the clock running and did not finish in 18 minutes of CPU. The hazard it guards is a latch losing its state while armed, and a held clock is the worst case for that, since every flip-flop then rests on its own keepers. The bench now runs the event latch, the first and second flip-flops and the fired buffer, with two clock periods before and after a 10 us hold of CLK and CLKD low. With a step limit of 1 ns the static idle costs about 10,000 steps, and the run takes about 9 s.
