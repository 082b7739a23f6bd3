# Systematic offset between the START and STOP interpolators

The code's fine part is N2 - N3, the START count less the STOP count. Each count is the number of thresholds that the interval between the slow and the fast launch exceeds, so, in LSB and before truncation, an interpolator reads (fast launch - slow launch) / LSB - phi, with phi the intercept of its own thresholds. For a START and a STOP at the same phase of the clock, whole periods apart, the ideal code is 100 a period exactly, and the difference of the two readings is the offset that the whole-macro budget holds to 0.2 LSB (FF2 clock skew, unequal loads). The scale of the LSB drops out, since both events sit at one phase.

This offset is not the difference of the two interpolators' Omega as the arrival bench defines it. Omega is taken at the latest event that FF1 takes, so a delay on the event latch output q moves the catch point and the slow launch alike and leaves Omega where it was, while the reading at a given event time drops by the same delay. The catch point decides only which edge takes an event, and N1 counts the edges between the two catches, so a difference of the catch points costs no code error while both readings stay inside the lines.

## Bench

benches/systematic.sp runs aldvern_core itself: the trim DAC at the corner's words from trim/ (written in by benches/run.tcl), the clock block with both CLK and CLKD drivers, both selectors and both interpolators with all 36 stages of each, as the core wires them. Every thermometer bit and both FIRED outputs carry a logic input. START comes 1.5 ns ahead of the clock edge at 5 ns, as in the arrival bench, and STOP at the same phase three periods later, after the START lines have ended. The number of periods follows from flight_ns, the time from an event to the last crossing of its lines (10.8 ns on the schematic stage); the extracted tile needs about 20 ns there. Both clears then fall, and the falling edges of the aligners are measured.

The bench is `signoff sim signoff/aldvern.toml systematic --corner X`, a command bench through benches/run.tcl with `-measure systematic` (systematic_figures in benches/measure.tcl). It prints:

| Figure | Meaning |
|---|---|
| offset_lsb | \|START reading - STOP reading\|, the row systematic_offset (at most 0.2 LSB at every corner) |
| start_minus_stop_lsb | the same with its sign: negative reads the code low |
| launch_part_lsb, threshold_part_lsb | the part from the launches and the part from the two fits' phi |
| reading_start_lsb, reading_stop_lsb | each interpolator's reading |
| lsb_start_ps, lsb_stop_ps, inl_start_lsb, inl_stop_lsb | each side's fitted LSB and fine INL |
| ff1_skew_ps, ff2_skew_ps | START clock less STOP clock at CLK and at CLKD, edges three periods apart |
| aligner_rise_skew_ps, aligner_fall_skew_ps | largest skew of y against yb over the four aligners, on the launch and after the clear |

A run costs 317 to 453 s of analysis and 459 to 543 s of CPU in all (two runs at once beside other work), and holds 3.8 to 4.6 GB, about as much as a whole-macro conversion, since both interpolators are complete. It refuses a STOP that launches while the START lines are still in flight.

## Failure and fix

The first runs (commit 5af7b7c) read the START count low at every corner:

| Corner | start_minus_stop_lsb | launch part | threshold part | START slow launch later by |
|---|---|---|---|---|
| tt | -0.319 LSB | -0.300 LSB | -0.019 LSB | 12.0 ps |
| ss_1v71_m20 | -0.458 LSB | -0.454 LSB | -0.004 LSB | 18.2 ps |
| ff_1v89_85 | -0.303 LSB | -0.316 LSB | +0.013 LSB | 12.7 ps |

The fast launches of the two sides agreed within the 0.1 ps that those records printed (absolute times; the deck now prints each side's times from its own event), and the CLKD edges at the two FF2s within 0.05 ps. The START slow launch came late because start_q, the START event latch output, also drives the data input of the STOP event latch, which the core arms from it, while stop_q drives nothing outside its interpolator. The extra gate load slows the q edge that starts the slow path.

aldvern_core now puts an idle event latch on stop_q: an sdff with its data on stop_q, its clock on vss and its clear on clear_p_n, which is the state of the STOP latch while it waits for STOP. Its clock never rises, so its output stays cleared. One sdff held so draws 2.0 to 2.5 nA at tt and 0.31 to 0.36 uA at ff_1v89_85, leakage only (a scratch deck of the one cell, signoff sim). Its clear input loads clear_p_n, so the STOP side's falling edges after a clear come 5 to 9 ps later than the START side's. The runs of commit 0ca63e9 read:

| Corner | offset_lsb | launch part | threshold part | ff1_skew_ps, ff2_skew_ps | aligner_rise_skew_ps | aligner_fall_skew_ps | CPU of the run |
|---|---|---|---|---|---|---|---|
| tt | 0.00023 LSB | +0.00054 LSB | -0.00031 LSB | 0, 0 | 2.27 ps | 0.85 ps | 459 s |
| ss_1v71_m20 | 0.00016 LSB | +0.00038 LSB | -0.00022 LSB | 0, 0 | 0.39 ps | 6.63 ps | 526 s |
| ff_1v89_85 | 0.00014 LSB | +0.00018 LSB | -0.00004 LSB | 0, 0 | 2.65 ps | 1.90 ps | 543 s |

Both interpolators and both clock branches are the same subcircuits with the same estimated wire loads, so the clock skews read zero to the 0.01 ps that the records print, and what is left of the offset is numerical. The routed wires of the macro are not drawn, so their imbalance is not in these figures.

The threshold parts of the first runs vanished with the fix, so they came from the unequal launch intervals, since the thresholds move slightly with the time between the launches. Overlapping flights do move them: with STOP one period after START, launched while the START lines still ran (run.tcl with `-param interval_periods=1` from a scratch configuration at tt, commit 5430683, before the measure refused such runs), the STOP thresholds lay 0.019 LSB earlier and the offset read 0.017 LSB. One flight's effect on the next is the kickback row's, so the row's bench keeps the flights apart.

The largest falling-edge skew is that of the slow pair, where yb rises 6.5 to 6.6 ps after y falls at ss_1v71_m20. The falling edges end a conversion and carry no time, since the samplers take rising edges only, so no row reads it. The rising pair skews here are those of the slow_pair_skew and fast_pair_skew rows, now for both sides.

The fix moves the whole-macro code up by 0.30 to 0.46 LSB, the figures of the first runs. The convert bench was not run again with it.

## On the extracted tile

With the extracted tile in every stage the bench read readings outside the lines at first: its cell list lacked the tile, so it ran the schematic stage with the new cell sizes, whose stages are far faster. With the tile listed, and the flight window widened to 12.8 ns for the extracted lines at ss_1v71_m20, `signoff sim signoff/aldvern.toml systematic` on commit 2deb0e4 reads an offset of 0.039, 0.0066 and 0.052 LSB at tt, ss_1v71_m20 and ff_1v89_85, FF2 clock skews of 0.26, 0.23 and 0.41 ps, and aligner falling-edge skews of 3.4, 9.6 and 1.9 ps (13 to 14 min wall each, three at once beside other runs).

