# Production trim

`make trim CORNER=name` sets the three 7-bit trim words of one corner so that D, the excess of a controlled stage over a fixed stage, is 3 LSB = 120 ps in every channel, and writes them to `trim/CORNER.words`, which every bench at that corner reads. It works as a tester would: it simulates the whole macro on transistors (aldvern_core with aldvern_ctrl in d_cosim), drives START against CLK, and reads only CODE, with MODE set to 1, 2 or 3 for the raw count of channel 0, 1 or 2. The words hold at the supply and temperature where they were found, since VCTRL follows the supply, so a part is trimmed at the supply it runs at.

## State on the present circuit

As it stands, make trim fails on the present circuit: its first START, at -120 ps, is taken one period late at ss_1v71_m20, and its word search can alternate between two neighbouring words without finishing. The words of `trim/` are therefore design-time words, found by stepping the word in arrival runs.

- First conversion. `TRIM_OPTIONS='-jobs 1 -limit 1' signoff sim signoff/aldvern.toml trim_probe --corner C` on commit d519f5a, the extracted tile and the words of `trim/`, read 34 at ss_1v71_m20, nearly the whole line, with FIRED_S 5.39 ns after the selecting edge, one period late. At tt and ff_1v89_85 it read 1, taken on its edge (866, 954 and 869 CPU s at tt, ss_1v71_m20 and ff_1v89_85, three runs side by side). A copy of the selector_late deck, whose pins are driven from 50 ps ramps as the trim deck drives them but whose selector carries only the first tile, put FF1's balance point, the latest START that it takes, at -121.5, -150.3 and -109.4 ps at the three corners, 73.4, 96.5 and 64.5 ps ahead of CLK at the pins. At tt, -120 ps thus lies 1.5 ps past the balance point of that deck, while the whole macro took it. The cause is the window's low end: -120 ps was set on the cells of commit ee4b0c7, and on the present selector and clock block (changed since in commits 460b310 and 921d994) FF1's balance point at ss_1v71_m20 lies 30 ps before it in that deck. Neither the window nor the search has been changed; both stay listed under trim-words.
- Word search. trim::settle repeats until the search returns the word at which its level was located. A level located to 1 ps moves the verdict on any word whose D lies within about 0.03 ps of the search's threshold, the target less half a step, since the word test reads a level about 30 levels away. On the stand-in of the raw counts (tests/trim/standin.tcl) with channel 0's D at 119.84 ps at word 28, 0.014 ps above that threshold, steps of 0.29 % a word and launch offsets of 0.69 and 1.60 LSB, a trim from words 64 64 64 located level 2 at -190.81 ps at word 28, where the search returned 29, then at -190.31 ps at word 29, where it returned 28, and so on until its limit of 200 conversions; from words 28 28 28 it finished at 28. Of 201 placements of Omega 0.01 ps apart over 2 ps, 31 did not finish (scratch stand-in runs on commit d519f5a).

## Levels

A START offset s is counted in ps from the CLK edge that selects the event, so s is negative and the fine interval is Omega - s. The raw count of channel k falls by one at each level

    a(k, c) = (Omega - phi) - (c + k/3) * D_k

and two levels N apart lie N * D_k apart in START. The procedure uses only levels whose offsets lie between -3880 and -120 ps, for the D at hand, while the words move. The low level of a channel is the latest level at or before -120 ps, and the high level is the last whose predicted offset lies at or after -3880 ps, about 30 levels further on.

## Procedure

1. Locate the low level of channel 0 to 1 ps or better: one conversion at -120 ps gives the count c, so level c + 1 lies within 160 ps before it, and each round of conversions then splits the bracket in two, or in three with two sessions.
2. Search the word of channel 0. Each test is one conversion at the offset where the high level would lie if D were the target less half a DAC step, a(low) - N * D; a count below the high level means D exceeds that, so the binary search finds the smallest such word, which lies within half a step of the target. The search gallops out from the starting word, and a count far from its level moves the first guess to the word that the taps predict.
3. Locate the low level again at the new word, within the shift that the taps predict (channel 0's word also moves Omega by twice its change of D, through the CLKD path), and search again from there. This repeats until the word holds.
4. Locate the high level at the final word within the bracket that the last test leaves, and fit the channel's increment through the two levels.
5. Channels 1 and 2 follow side by side at channel 0's final word, and go through steps 2 to 4, with channel 0's low level moved by their launch offsets (within 12 ps) taken as located for their first search. Their words move neither Omega nor channel 0.

Each word test compensates the located level for the shift that the taps predict between the words where it was read and the words under test, taking D at the tested word as the target, since that is where the answer matters. The taps' model is the design of res_string at tt, as runs of equal steps in fine steps of 0.29% of D: coarse steps at words 0 to 7, fine runs at words 8 to 36, 57 to 86 and 92 to 120, which hold the words where ss_1v71_m20, tt and ff_1v89_85 trim, steps of twice the fine step between them, and coarse steps again from word 121. A word at an end of the span is kept only if it lies within a step of the target; otherwise the trim fails.

## Files

| File | Contents |
|---|---|
| trim/trim.tcl | the procedure's entry, run by the trim bench: deck, ngspice sessions, the words file |
| trim/search.tcl | level location, word search and the order of the channels |
| trim/codes.tcl | code files, the increment fit, the words file's lines |
| benches/trim.sp | the whole macro for one raw count: START, MODE and the words as parameters, STOP held low |
| trim/CORNER.words | the words, with the levels and the fitted increment of each channel and the commit that made them |
| CORNER.codes (run folder) | every conversion: channel, words, START offset, count, closed by an end line |
| tests/trim/trim.test | tests on a Tcl stand-in of the raw counts (tests/trim/standin.tcl) and cases in tests/cases/ |

A code file holds one conversion a line and ends with `# end of N conversions`, so that a file cut short fails to read. The fit brackets each level by neighbouring START offsets whose counts differ by one, no more than 4 ps apart, and takes a least-squares line through at least two levels. It fails when a count rises as START moves later (as with START and STOP swapped), and when the increment lies outside 80 to 200 ps, which is beyond the DAC's span at every corner (a doubled LSB gives 240 ps).

The words file keeps the format that benches/measure.tcl reads (`trimK WORD` lines under comments). Its comment lines carry each channel's low level and the words where it was read, and a later trim from those words starts by locating each level within 8 ps of it.

## Running

    make trim CORNER=tt
    signoff sim signoff/aldvern.toml trim --corner tt        (the same, without the netlist and cosim rules)
    signoff sim signoff/aldvern.toml trim_probe --corner tt  (channel 0's low level and one word test, for cost)

The trim bench is a command bench that no row reads, so `signoff run` never runs it. It runs two ngspice sessions (`-jobs`), each with one thread, in the run folder of signoff, and prints each conversion with its count, FIRED_S and VALID times, accepted time points before, in and after the flight window, the longest step in the window and CPU seconds. A trim from words whose levels the file carries stops after 40 conversions; one from design-time words, after 100. Options of trim/trim.tcl can be added through the environment variable TRIM_OPTIONS, since the bench's command is fixed:

| Option | Meaning |
|---|---|
| -jobs N | ngspice sessions (2) |
| -limit N | conversions before the trim stops and fails |
| -words FOLDER | folder of the words file (trim) |
| -resolution PS | width to which a level is bracketed (1) |
| -probe 1 | locate channel 0's low level and make one word test, then stop |
| -probe 2 | also locate the level right of the word test, for the increment at the starting words |
| -low {LEVEL OFFSET}, -tested {START COUNT} | a low level and a word test from an earlier probe |

Each conversion is a transient of its own in one session. It resets the circuit, which keeps the session's parse and its mismatch draw (doc/notes/cosim-reset.md) and costs about 56 CPU s of expansion, and then sets the words, START, MODE and the flight window on their sources with `alter`; without the reset the cosimulated logic of a second transient never arms (doc/notes/trim-cosim-no-reset.md). RST_N falls at 0.1 ns and rises at 0.55 ns, the CLK edge at 1 ns arms the logic, START follows the edge at 5 ns, and the edge at 9.025 ns selects it, as in the convert bench (doc/notes/cosim-reset-edge.md). The run stops as soon as VALID rises, four periods after the selecting edge, then goes on to read CODE 0.5 ns later, and is dropped.

Conversions are not chained within one transient: after VALID the logic holds the clears low and waits five periods before it re-arms, so a second conversion in the same transient would cost 44 ns of simulated time from one selecting edge to the next, against about 26 ns for a fresh transient after a reset.

The maximum step is 5 ps from 0.1 ns before START until 2 ns after the selecting edge plus 85 ps for each stage up to four beyond the level read, which leaves the fast lines that much margin (FIRED_S rose 1.36 ns after the edge at tt, and a fixed stage takes 52 to 76 ps over the corners), and 1 ns elsewhere. The 5 ps comes from the truncation error of two capacitors that follow a 28 GHz sine and cosine while the window is open, not from breakpoints, which restart every step in first order at a tenth of their spacing (doc/notes/trim-flight-step.md). At tt at word 77 on earlier cells the arrival bench's LSB read 41.611, 41.732 and 41.763 ps at maximum steps of 20, 10 and 5 ps. The differences fall fourfold as the step halves, so 5 ps is about 0.03% short of the converged value, against 0.1% at 10 ps, which would take the whole fit budget. At words 63 on the present cells the bench read 40.023 ps at 20 ps, 40.173 ps at 5 ps and 40.174 ps with the trim's limiter in place of the maximum step, so the limiter keeps the error of 5 ps, about 0.025%, within the 0.2% of the trim_residual row beside half a DAC step (0.135%) and the fit (about 0.03%).

## Cost

The probe at tt (`signoff sim signoff/aldvern.toml trim_probe --corner tt`, commit ee4b0c7, two sessions beside other work on the 8 cores) located channel 0's level 3 at -207.41 ps (-207.90 to -206.91 ps) at words 77 77 77 in ten conversions, and its word test at -3802.55 ps read 31 against level 33, so D at word 77 exceeds the target: the count puts it between 124.0 and 128.4 ps. A second probe from that level and test (`TRIM_OPTIONS='-probe 2 -low {3 -207.4075} -tested {-3802.547 31} -resolution 16 -limit 4'`, commit 6d63283) put level 31 between -3725.46 and -3710.04 ps in four conversions, so D at word 77 is 125.37 +- 0.28 ps, a period of 95.7 LSB and an LSB of 41.79 ps, about 16 fine steps of the DAC above the target. The probes ran on the cells of commit 3c8d6d7.

The present deck was probed at tt on the cells last changed in commit 09f0a69, at words 63 63 63, beside other work that held 8 to 10 runnable processes on the 8 cores and pushed the machine into swap. The probe `signoff sim signoff/aldvern.toml trim_probe --corner tt` (commit 2c9fb34) read count 2 at START offsets of -120 and -200 ps and then stopped, since that deck set the sources of the second conversion of a session without a reset (doc/notes/trim-cosim-no-reset.md). A second probe (`TRIM_OPTIONS='-probe 2 -low {3 -240} -limit 3'`, commit d02e6f5) made the word test at -3835.14 ps from level 3 taken at -240 ps, the middle of the bracket that the first two counts leave (-280 to -200 ps), and read 32 against level 33, so D at word 63 lies above 119.84 ps as far as a level known to 40 ps can tell; its next two conversions, at -3790.46 and -3745.77 ps, also read 32, the first of them the second transient of its session after a reset.

| Figure | Deck of commit ee4b0c7 | Present deck |
|---|---|---|
| loading one session (parse and expansion), CPU | 56 s and 101 s, the two side by side | 67 to 105 s, two side by side |
| conversion at a low level | flight window 2.6 ns; 3,525 to 3,710 accepted points; 644 to 807 CPU s | window 3.1 ns; 2,926 and 2,973 points, of which 410 before the window, 1,738 and 1,786 in it and 777 after; 683 and 699 CPU s without a reset |
| conversion at a high level | window 8.7 to 8.8 ns; 8,597 to 8,877 points; 1,356 to 1,456 CPU s (five conversions) | window 9.0 to 9.1 ns; 5,830 to 5,917 points, 248 to 256 before, 4,994 to 5,089 in it and 580 or 581 after; 1,451 to 1,480 CPU s (three conversions, one of them after a reset) |
| accepted points a ns in the flight window | about 840 | 560 to 580 |
| longest step in the flight window | about 2.6 ps (breakpoints every 5 ps) | 2.40 to 2.64 ps |
| simulated time of a run | 30 ns | VALID + 0.5 ns, 25.64 ns |
| reset between conversions (expansion) | 56 CPU s | 56 CPU s |
| memory | 4.0 GB a session | 4.2 GB a session |
| the probes | 11 conversions in 8,830 CPU s and 85 min wall; 4 in 5,669 CPU s and 46 min | 2 conversions, then the stop; the second, 3 conversions (the word test and two at level 32 or 33, stopped by its limit) in 4,588 CPU s and 54 min |
| CPU a point | 0.15 to 0.20 s net of the reset | 0.23 to 0.25 s, on the loaded machine |

The present deck takes about 18 % fewer points at a low level and 32 % fewer at a high level. The CPU per conversion measured no lower, since each point cost about 40 % more CPU on the loaded machine than the earlier probe's 0.17 s on average; at 0.17 s a point and 56 s a reset, a low-level conversion comes to about 560 CPU s and a high-level one to about 1,060 s. The flight window now holds 60 % of a low-level conversion's points and 86 % of a high-level one's, and there the step is set by the circuit's own truncation error, not by the 5 ps limit.

The stand-in's trims give the number of each kind of conversion, and with those figures an estimate for a corner; the wall time on two sessions is scaled from the earlier estimate, which held the rounds of one conversion:

| Trim | Conversions (low, high) | CPU, deck of ee4b0c7 | CPU, present deck at 0.17 s a point | Wall on two sessions, present deck |
|---|---|---|---|---|
| first, from design-time words 7 to 14 words off | 79 (32, 47) | 25 h | 19 h | 12 h |
| first, from words at an end of the span | 95 to 101 | 30 to 31 h | 23 h | 14 to 17 h |
| re-trim from its own words and levels | 35 (14, 21) | 11 h | 8.4 h | 4.8 h |

At the CPU per point of the loaded machine the present deck's figures are those of the earlier one. Three corners in 90 minutes on the 8 cores would allow about 14,000 CPU s a corner, under half of a re-trim even at 0.17 s a point, and the 24 GB of the machine hold at most five sessions of 4 GB. See doc/notes/trim-conversions.md for the conversion count against its aim of 40.
