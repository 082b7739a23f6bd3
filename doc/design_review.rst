Design review
=============

The plan was reviewed before design work by reading and hand calculation, and again later by reading the plan against the specification. Each finding below states the failing case as found, its severity, what the design does about it and what covers it now. A finding whose cover is listed as pending stands in ``signoff/pending`` until that bench or part exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Slow lines that follow the event pins read a 2 ns START pulse caught 3 ns before its edge as 50 instead of 76 (26 LSB low), and STOP pulses without a START switch the STOP slow lines.
     - serious
     - Each interpolator has an event latch whose output launches the slow lines and holds until the clear. The STOP latch takes the START latch's output as its data.
     - ``convert`` and ``function`` benches, driven by 1 ns event pulses through pin drivers; logic bench case with STOP pulses before any START.
   * - R2
     - Omega carried the uncancelled latch and FF2 delays and one aligner: 10 to 15 LSB against a window that ends at 10. Events just after a capture lost 2 to 5 LSB.
     - serious
     - The slow path mirrors the fast one (aligner, two fixed cells, replica FF2, aligner), so Omega is twice D plus FF1's setup time.
     - ``arrival`` bench with its ``selector`` deck, the project's omega row: Omega - phi between 5 and 8 LSB at every corner; the planted fault replica_left_out must fail it.
   * - R3
     - A dynamic event latch left armed at ff_1v89_85 loses its node in about 1 us, so a false FIRED_S completes a false conversion about once a microsecond in the dark.
     - serious
     - The event latches, FF1, FF2 and the replica are static regenerative flip-flops (``sdff``) with an asynchronous clear.
     - ``selector_idle`` bench: event latch, FF1 and FF2 armed for 10 us with the clock held still, then one START, at every corner.
   * - R4
     - Flip-flops that do not regenerate rest mid-rail when the event falls within a fraction of a picosecond of FF1's edge, and FIRED comes up to nanoseconds late.
     - serious
     - ``sdff`` has a strong cross-coupled master with a short pull-up boost after the clock edge. The TSPC samplers have a regenerative keeper on the output.
     - ``selector_tau`` bench, FF1 data edge swept in 0.05 ps steps, resolution time constant at most 30 ps as the project's ff1_tau row at every corner.
   * - R5
     - A 7-bit DAC between the rails could not hold D to 0.5 % over corners, and channels rounding apart gave fine INL near 2 LSB.
     - serious
     - The string's foot is a replica of the starving nfet, so VCTRL follows threshold, temperature and supply. Taps are shaped around the trimmed code. The untrimmed spread of D against VCTRL was measured before the string was sized.
     - ``dac`` bench (span, step, string current and tap error as project rows), ``arrival`` bench (period and mean LSB rows) at every corner.
   * - R6
     - The trim procedure used transitions that leave the window, hid the trimmed channel behind a majority, and needed days of CPU per corner.
     - serious
     - The procedure reads raw channel counts in MODE 1 to 3 and places every transition inside Omega + 3 to Omega + 97 LSB. The logic provides the raw counts.
     - Logic bench cases for MODE 1 to 3. The trim procedure itself is not built yet and stands in the pending list.
   * - R7
     - N1 reaches 64 and 65 from 252 to 256 ns, so a wrapping 6-bit counter failed 75 % of START phases at 255 ns.
     - serious
     - The coarse counter keeps its carry, so N1 reaches 65, and OVERFLOW comes only after 66 periods.
     - Logic bench cases at 252, 255 and 256 ns over eight START phases each.
   * - R8
     - The whole-macro error and the fine INL had no written budget, and unequal drive into stage 1 and unbudgeted launch offsets took both over their limits.
     - serious
     - Budgets are written in the datasheet's design section. One unsampled fixed stage follows the launch cells, and each channel's launch offset is printed by the arrival bench.
     - ``arrival`` bench (fine INL and launch offsets), ``convert`` bench (whole-macro error). Fine INL first missed 1.0 LSB at every corner because the two halves of a controlled pair ran as separate chains; with keepers in the controlled cell it reads 0.78 to 0.86 LSB.
   * - R9
     - The CPU time of the whole-macro runs was a guess, and CI could pass its time limit.
     - serious
     - The whole-macro runs start armed, stop one conversion after VALID and save only the vectors that they read, and each gets the kit's MOSFET models cut to the size bins that its devices select, which took a run from 8.4 GB to about 2.1 GB (``doc/notes/whole-macro-memory.md``). Every bench's CPU time is measured and listed in the README.
     - CPU time table in the README.
   * - R10
     - A per-stage sigma budget of 2.83 ps against the 3.0 ps row fails one draw in three, since a 30-sample sigma carries 13 % of its own error.
     - moderate
     - Controlled cell 2.1 ps and fixed cell 1.2 ps, 2.42 ps in all.
     - ``mismatch`` bench, 30 fixed-seed samples: 2.68 ps at tt once the controlled cell's nfet switches were widened to 2.52 by 0.3 um (6.02 ps before, ``doc/notes/controlled-cell-switch-mismatch.md``).
   * - R11
     - A VCTRL kickback rule of 0.5 mV needed about 200 pF for each VCTRL.
     - moderate
     - The rule limits the change of D that one conversion causes, and the decoupling capacitors are sized from it (see S3 for the whole line).
     - ``dac_kickback`` bench, the project's kickback row.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - A START in the re-arm wait after VALID is held by an event latch that is already live, while the logic is not yet watching, so a valid code comes out 100 to 200 LSB low.
     - serious
     - The logic holds both clears low for the whole dead time and releases them on the edge at which it starts watching FIRED_S.
     - Logic bench case with STARTs throughout the dead time.
   * - S2
     - With FIRED taken from FF1, an FF1 decision late enough to miss FF2 moves the fast lines by one period while N1 does not follow, so the code is 100 LSB high.
     - serious
     - FIRED_S and FIRED_P are taken from FF2, the flip-flop that launches the fast lines, so N1 and N2 follow the same decision.
     - Logic bench case with late FF1 decisions; ``selector_late`` bench, which finds FF1's balance point by bisection and checks that FIRED and the fast launch move one period together.
   * - S3
     - A kickback allowance of 0.05 LSB for each stage adds up along the 36 stages that share one VCTRL, to about 1.6 LSB, and builds up at the full rate.
     - serious
     - The kickback allowance is 0.05 LSB for the delay of a whole line, with the conversions repeated at 5 Mconversions/s.
     - ``dac_kickback`` bench, kickback of a whole line over four conversions at 200 ns as the project's kickback row: met at every corner with coupling-only decoupling and the first controlled cell, missed again (0.088 to 0.124 LSB) since the cell's starving devices grew for its keepers, and further since the decoupling went to the rails for the supply step (``doc/notes/supply-step.md``).
   * - S4
     - The trim procedure takes channel 0's offset from one transition whose position depends on the untrimmed D, so a part starting at 138 ps settles 1.1 % off.
     - serious
     - The procedure must trim channel 0 first, locate the lower transition again at the new words after each search, and repeat until no word changes, tested from both ends of the span.
     - Not built yet; the rule is part of the trim procedure's description in the pending list.

Review of the first landing
---------------------------

The first landing's sign-off runs were read against the plan; the failing cases below are those runs' figures.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - Every one of the 13 whole-macro errors was zero or negative (mean -1.2 LSB), and 110 ns read 2748 at tt and ss_1v71_m20 although both truncations see the same fraction.
     - serious
     - Cause found from the thermometer bits of one 110 ns run and from arrival runs with the event at three phases (``doc/notes/sampler-state-loading.md``): a sampler hung on the line wires loaded them differently before and after its decision, so the LSB was 40.53 ps where the slow edge leads and 39.78 ps where the fast edge leads, and the START count read about 1.15 LSB low. Each sampler now takes data and clock through inverters on the complementary wires, with twins on the true wires; the LSB reads 41.602, 41.611 and 41.615 ps at the three phases. Stage 1 is now a whole tile behind controlled launch cells, with the launch offsets made on the fast side (``doc/notes/first-stage-drive.md``); fine INL reads 0.070 LSB at tt with stage 1 counted.
     - Project rows ``fine_inl_budget`` (at most 0.3 LSB) and ``trim_residual`` (at most 0.2 % of D) at every corner; ``macro_error``. Fixed; the trim residual at ss_1v71_m20 (0.22 %) is listed. The systematic part of the budget (at most 0.2 LSB) has its own row, ``systematic_offset``, on the core with both interpolators (``doc/notes/systematic-offset.md``).
   * - T2
     - All whole-macro runs put START 0.3 ns after a clock edge, so N2 was read at one place.
     - serious
     - The convert deck places START 0.05 ns after an edge at 2.5 ns, mid-period at 40 ns and 0.2 ns before an edge at 110 ns; the function rows put it 1.3 ns after an edge. Each run ends 1 ns after VALID.
     - ``macro_error``, ``function``
   * - T3
     - With coupling-only decoupling a 10 mV vdd step between the flights of a 110 ns conversion moves the STOP thresholds by 1.2 to 1.6 LSB.
     - serious
     - The trim DAC's decoupling moved from across VCTRL and VCTRLP to the rails (VCTRL to vss, VCTRLP to vdd with 22 of its 32 plates to vss), and ``supply_step`` flies one interpolator with and without a 10 mV step just ahead of the flight: 1.85 LSB before at tt, and 0.059, 0.469 and 0.387 LSB after at tt, ss_1v71_m20 and ff_1v89_85 against 0.1 (CI run of commit 2cde8cf) (three decoupling ratios tried, ``doc/notes/supply-step.md``). With the extracted tile and the wider starving devices it reads 0.70, 1.30 and 0.29 LSB (``signoff sim`` on commit ff8fc96). Open and listed.
     - Project row ``supply_step`` (pending)
   * - T4
     - The logic's 48 flip-flops run on the free 250 MHz clock, 0.49 mW before the clock tree, which takes the macro over 1.5 mW.
     - serious
     - Not fixed: clock gating of the code and both sums comes with the hardened logic and its flow.
     - Pending (``logic-clock-power``)
   * - T5
     - signoff runs only benches that rows read, so the selector and DAC targets were never judged and no fault could aim at them.
     - serious
     - The selector and DAC targets are the project's own rows in ``signoff/aldvern.toml``, and no goal is left; the replica flip-flop left out of the slow path is planted and moves Omega - phi from 7.03 to 11.65 LSB at tt. Fixed; the DAC's span and step at ss_1v71_m20 are missed and listed (the codes moved onto the coarse taps, ``doc/notes/trim-span-slow-corner.md``).
     - Omega, FF1, idle, late decision, DAC and kickback rows; fault ``replica_left_out``
   * - T6
     - A 2.5 ns whole-macro run took 993 s, 29 of its 54 ns before START; R9 said the runs start armed, which they did not.
     - moderate
     - The logic arms at the first edge after reset; START follows the edge at 5 ns; the run ends 1 ns after VALID; power is one conversion's energy plus three idle periods. The 2.5 ns run at tt took 555 s of analysis beside three other runs (code 59 on the older words), against 993 s before. R9's claim that the runs started armed was wrong until this change; this row corrects it. No run of the old and the new deck on the same cells and words was made, so that no code moved is not shown; the arrival bench is unchanged by it. CI on commit 2cde8cf took 95 minutes, over its 90 and the aim of 30; listed (``ci-time``). The whole-macro runs also stepped under a trtol that ngspice lowers from 7 to 1 for any circuit with an XSPICE device; the convert deck now keeps 7 (``doc/notes/xspice-trtol.md``): the 2.5 ns power deck at tt read code 62 both ways and 1.846 against 1.855 mW, in 1,884 against 1,362 s side by side, and the 110 ns, 99.893 ns and power runs at tt read the codes and figures of the CI run of commit 0b0e47d. In the CI run of commit 13d799b only the 110 ns code at ff_1v89_85 moved, from 1 LSB off to 2750; a 2.5 ns conversion side by side took 1,681 s with trtol 1 and 1,427 s with 7. That CI run took 134 minutes on a machine that was slower throughout (its systematic runs, untouched by the change, took twice their earlier time). The flight windows then limited the step by breakpoints every 20 ps, which cost about four points each; a truncation-error limiter replaced them (``doc/notes/convert-flight-step.md``), and four plain decks moved from Sparse 1.3 to KLU (``doc/notes/plain-deck-solver.md``). CI on commit 5f08854 took 104 minutes, with the whole-macro runs a quarter shorter and macro_error at tt reading 0.5, 1 and 0 LSB; listed (``ci-time``).
     - CPU table in the README; CI time
   * - T7
     - Stage sigma read 2.68 ps against R10's 2.42 ps budget, channel 0 only, on decoupling the design does not use.
     - moderate
     - The mismatch bench prints all three channels and feeds them through the trim DAC's own decoupling network: 3.34, 3.03 and 3.03 ps at tt, over both the 2.42 ps budget and the 3.0 ps row. Larger keeper switches gave 2.90, 3.36 and 3.17 ps but slowed each stage by 62 ps and were not kept (``doc/notes/stage-sigma-budget.md``). With the extracted tile, and the cells sized for its wires (starving devices twice as wide), the macro's bench reads 2.69, 3.41 and 2.64 ps at tt (``signoff run`` on commit 89b475d), so the locked row is met in channel 0 and the tile's own bench reads 2.90, 3.04 and 3.39 ps; the 2.42 ps budget is missed in every channel. Open and listed.
     - ``stage_sigma``; ``stage_sigma_budget0`` to ``2`` (pending)
   * - T8
     - Kickback over a whole line read 0.088 to 0.124 LSB against 0.05.
     - moderate
     - Three decoupling arrangements were tried: across the two voltages 0.088 to 0.124 LSB, on the rails 0.134 to 0.175 LSB, 48 sites a rail 0.123 LSB at ff_1v89_85. The supply step needs the rails, and about 220 sites a channel would meet 0.05 (``doc/notes/kickback-wave.md``). With the extracted tile's wire on the bench's line and the wider starving devices it reads 0.116, 0.120 and 0.129 LSB (``signoff sim`` on commit ff8fc96). Open and listed.
     - Project row ``kickback`` (pending)
   * - T9
     - Channel 1's launch offset read 1.23 LSB at ss_1v71_m20.
     - moderate
     - Launch offsets are made on the fast side (launch1 and launch2 on the fast lines, fixed cells on the slow ones): on the extracted tile, with the launch cells sized again for the wider fixed cell, channel 1 reads 0.93, 0.71 and 1.04 LSB and channel 2 1.94, 1.58 and 2.06 LSB at tt, ss_1v71_m20 and ff_1v89_85 (arrival runs on commit c42113c). At ss_1v71_m20, where the word sits at the top of the DAC's span, the starved launch cells run ahead of the fixed cell; both offsets there stay open and listed.
     - Project rows ``launch_offset1`` and ``launch_offset2`` (the second pending)
   * - T10
     - Omega had three figures on record, 7.97 LSB at ss_1v71_m20 against 8.
     - minor
     - Omega is measured in the arrival bench, where the thresholds are: the selector deck finds the latest event that FF1 takes and the arrival flight is moved to it, so Omega - phi comes from one fit. Doubling the CLKD buffer made CLKD 3.7 ps later, so that buffer stayed; on the extracted tile Omega - phi fell to 4.4 to 4.6 LSB, and two small inverters at the head of the buffer put it at 6.28, 6.96 and 5.72 LSB at tt, ss_1v71_m20 and ff_1v89_85 (``signoff run`` on commit 89b475d). Fixed; the README keeps this one figure.
     - Project row ``omega``
   * - T11
     - The selector benches biased VCTRLP0 through a 6.5 um copy of a 4.6 um mirror; the mismatch bench held VCTRL on sources.
     - moderate
     - Every bench that needs a control voltage takes it from ``trim_dac`` at the corner's words, the selector is loaded by the interpolator's own front end, and the mismatch bench feeds its sources through the DAC's own decoupling network (``doc/notes/selector-bench-bias.md``). Fixed, except that the mismatch decks still type the DAC's operating point at the tt word rather than drive ``trim_dac``, whose own mismatch a part's trim removes (``doc/notes/mismatch-bench-dac.md``); listed (``mismatch-bias``).
     - Omega, late decision and stage sigma rows
