# Whole-macro runs stepped seven times finer

The whole-macro runs (convert, function and power) cost about 10 CPU s a nanosecond of clocking, some 44 time points a nanosecond while only the clock moves. Their logs hold the line "Reducing trtol to 1 for xspice 'A' devices": once a circuit holds an XSPICE device, ngspice lowers the truncation-error factor trtol from its default of 7 to 1 for the whole circuit, so every transistor node of the macro was held to a truncation-error tolerance seven times tighter than in any other bench. The cosimulated logic and its bridges are the only XSPICE devices in the deck.

The convert deck now sets the control variable xtrtol to 7, which ngspice takes in place of its reduction ("Override trtol to 7 for xspice 'A' devices"). The arrival bench has no XSPICE device and has always run at 7. The flight windows held their step through breakpoints until a later commit put a truncation-error limiter in their place (convert-flight-step.md); the runs below are of the breakpoint deck.

| Run at tt, words 73 | trtol | Code | Power | Analysis time |
|---|---|---|---|---|
| 2.5 ns, power deck, three idle periods | 1 | 62 | 1.8463 mW | 1,884 s |
| 2.5 ns, power deck, three idle periods | 7 | 62 | 1.8553 mW | 1,362 s |

Both runs are of one deck (a `signoff sim` of the power bench with the interval set to 2.5 ns, and a copy of its deck with xtrtol added), side by side with three other runs on the machine.

The first 16 ns of the same deck, START not yet come, took 758 time points and 406 s of analysis with trtol 1 (45 points a nanosecond of clocking between 4.5 and 16 ns) and 356 points and 232 s with xtrtol 7 (20 a nanosecond). With the logic taken out and the clears tied high, so that no XSPICE device is left and ngspice keeps 7 of itself, it took 381 points (22 a nanosecond), so the clocking's points come from the transistors, not from the bridges.

With xtrtol 7 the rows' own runs at tt, each beside four other runs, read the same codes and figures as the CI run of commit 0b0e47d (trtol 1, eight runs at once):

| Bench at tt | xtrtol 7 | CI run of commit 0b0e47d |
|---|---|---|
| convert, 110 ns | code 2751, error 1 LSB, 2,740 s | error 1 LSB, 2,684 to 2,808 s at the three corners |
| function, 99.893 ns | code 2498, error 0.675 LSB, 2,586 s | error 0.675 LSB, 2,405 to 2,639 s |
| power | 1.9734 mW, code 2751, 2,868 s | 1.97 mW, 3,053 s |

These long runs did not get shorter in proportion to the clocking's points. A stretch of 40 ns with START at 8.8 ns (a scratch copy of the power deck of commit 7b54df5 with STOP beyond its end, 2,072 s of analysis) shows why: the START flight window held 224 points a nanosecond with xtrtol 7, the armed clocking after it 27 and the idle clocking before it 20 to 27, so the two flights hold about half of a long run's points, and trtol does not thin them.

The CI run of commit 13d799b, the first with xtrtol 7, read every figure of the run of commit 0b0e47d but one: the 110 ns conversion at ff_1v89_85 reads 2750, error 0, where it read 1 LSB off. Its runs were 5 to 40 % slower than those of 0b0e47d, on a machine that was slower throughout (the systematic runs, with no XSPICE device, took twice as long). Two copies of that run's 2.5 ns deck at tt, one with xtrtol and one without, run side by side on the same load read code 62 both, in 1,427 s and 1,681 s of analysis.
