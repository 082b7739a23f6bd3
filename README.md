# Aldvern

Aldvern is a time-to-digital converter hard macro in SKY130 (sky130A, 1.8 V devices) for a fluorescence-lifetime sensor. It measures the time from an avalanche START to the next laser STOP and returns a 13-bit code with a 40 ps LSB over 256 ns. A 250 MHz clock splits the interval into whole periods, which the conversion control counts, and two identical three-channel vernier interpolators measure each event to its selected clock edge:

    CODE = 100 * N1 + N2 - N3

N1 is the number of clock periods between the two selected edges, N2 the START interpolator's thermometer sum and N3 the STOP interpolator's. Each interpolator has three channels of 36 stages. A stage of a slow line is a current-starved controlled cell whose delay exceeds the fixed cell of the fast line by D = 3 LSB, and the slow lines of channels 1 and 2 launch 1 and 2 LSB later than channel 0, so the 108 TSPC samplers of one interpolator resolve 1 LSB while each line is only 36 stages long. A resistor-string trim DAC sets each channel's control voltage from a 7-bit word.

```
           START ──► event latch ─► slow path ──► launch cells ─► 3 slow lines (ctrl_cell) ──┐
                        │ FF1 (CLK) ─► FF2 (CLKD) ─► launch cells ─► 3 fast lines (fixed_cell) ┤ 108 TSPC
                        │                │                                                   ▼ samplers
                        │             FIRED_S                                           THERM_S[107:0]
           STOP  ──► event latch (armed by the START latch) ── same interpolator ──► FIRED_P, THERM_P
           CLK   ──► clock block: CLK and CLKD (aligner + controlled cells on VCTRL0) to both
           TRIM0..2 ──► trim_dac: res_high_po string, three 7-bit tap trees ──► VCTRL0..2, VCTRLP0..2
           aldvern_ctrl (SystemVerilog): clears, N1 counter, bubble correction, CODE, VALID, OVERFLOW
```

## Ports

| Port | Direction | Function |
|---|---|---|
| START | input | avalanche event, rising edge |
| STOP | input | laser reference, rising edge |
| CLK | input | 250 MHz reference clock |
| RST_N | input | asynchronous reset, active low |
| TRIM0[6:0], TRIM1[6:0], TRIM2[6:0] | input | static trim words of channels 0 to 2 |
| MODE[1:0] | input | 0 converts; 1 to 3 put the raw START count of channel 0 to 2 on CODE |
| CODE[12:0] | output | result, valid while VALID is high |
| VALID | output | high for one CLK period after each conversion |
| OVERFLOW | output | no STOP within 66 periods of the selected START edge |
| VDD, VDDD, VSS | supply | 1.8 V analog, 1.8 V logic, ground |

## Results

Every chain stage of every bench is the extracted tile, with cells sized for its wires, and every bench reads the words of `trim/`: 73, 28 and 105 at tt, ss_1v71_m20 and ff_1v89_85, design-time words found by stepping the word in arrival runs, since `make trim` fails as it stands and costs hours a corner (see below). The selector, clock and DAC blocks are not drawn and are simulated from their schematics, with estimated wires.

### Rows

The rows below are from the `.ci/run` of commit 5f08854 on a clean clone (its `signoff run signoff/aldvern.toml -j 8`), with the words 73, 28 and 105. "Missed" marks a row on the pending list.

| Row | Figure | Limit | tt | ss_1v71_m20 | ff_1v89_85 | Run |
|---|---|---|---|---|---|---|
| period_lsb | arrival.period_lsb, LSB | 99.5 to 100.5 | 99.86 | 100.15 | 100.03 | CI, 5f08854 |
| mean_lsb | arrival.lsb_ps, ps | 39.8 to 40.2 | 40.05 | 39.94 | 39.99 | the same |
| fine_inl, fine_inl_budget | arrival.inl_lsb, LSB | at most 1.0; at most 0.3 | 0.088 | 0.342 (budget missed) | 0.063 | the same |
| trim_residual | arrival.trim_residual_pct, % | at most 0.2 | 0.159 | 0.154 | 0.052 | the same |
| omega | arrival.omega_phi_lsb (Omega - phi), LSB | 5 to 8 | 6.38 | 7.08 | 5.82 | the same |
| clkd_skew, fast_pair_skew, slow_pair_skew | arrival skews, ps | at most 4, 3, 3 | 0.083, 0.49, 2.00 | 0.21, 1.93, 0.15 | 0.018, 2.26, 2.62 | the same |
| launch_offset1, launch_offset2 | arrival launch offsets, LSB | 0.9 to 1.1, 1.9 to 2.1 | 0.924, 1.933 | 0.709, 1.595, both missed | 1.057, 2.094 | the same |
| stage_sigma | mismatch.stage_diff_ps, sigma of 30 samples, ps | at most 3.0 | 2.90 | | | the same |
| stage_sigma_budget0, 1, 2 | mismatch.stage_diff_ps, stage_diff1_ps, stage_diff2_ps, ps | at most 2.42 | 2.90, 3.06, 3.54, missed | | | the same |
| macro_error at 2.5, 40 and 110 ns | convert.error_lsb, LSB | at most 2 | 0.5, 1, 0 | 0.5, 0, 0 | 0.5, 0, 0 | the same |
| function at 99.893 ns | function.error_lsb, LSB | at most 2 | 0.675 | 0.325 | 0.325 | the same |
| function_typical at 109.915 ns | function.error_lsb, LSB | at most 2 | 0.125 | | | the same |
| systematic_offset | systematic.offset_lsb, LSB | at most 0.2 | 0.039 | 0.0063 | 0.054 | the same |
| drift (stretch) | drift.lsb_drift_pct at 0 and 70 C, % | at most 8 | 3.92, 5.46 | | | the same |
| late_decision | selector_late.late_ok | at least 1 | 1 | 1 | 1 | the same |
| jitter | jitter.rms_ps (an estimate from .noise), ps | at most 6 | 1.22 | | | the same |
| power | power.core_mw (one conversion at 110 ns and idle periods at 5 Mconversions/s), mW | at most 1.5 | 1.974, missed | | | the same |
| ff1_tau | selector_tau.ff1_tau_ps, ps | at most 30 | 16.7 | 21.9 | 12.6 | the same |
| idle_false_fired, idle_fired_after | selector_idle, count | 0; at least 1 | 0, 1 | 0, 1 | 0, 1 | the same |
| dac_span_low, dac_span_high | dac span, % | at least 25 | 31.0, 50.0 | 14.8 (missed), 80.3 | 37.8, 33.1 | the same |
| dac_step | dac.step_pct, % | at most 0.35 | 0.301 | 0.298 | 0.278 | the same |
| dac_string_current, dac_tap_error | dac, uA, mV | at most 50, 0.1 | 4.90, 0.0010 | 3.97, 0.0050 | 6.08, 0.0010 | the same |
| supply_step | supply_step.threshold_move_lsb, LSB | at most 0.1 | 0.68, missed | 1.30, missed | 0.28, missed | the same |
| kickback | dac_kickback.kickback_lsb, LSB | at most 0.05 | 0.115, missed | 0.116, missed | 0.128, missed | the same |

The model and flow rows are not measured, as neither is built. res_string was drawn again for the extracted tile's curves (`doc/notes/dac-span-corners.md`), so each corner's word lies on a run of fine taps, and the trim residual and the DAC's step are met at every corner and its span at tt and ff_1v89_85. The span below the trimmed D stays short at ss_1v71_m20, where no VCTRL gives 90 ps, and the launch offsets there follow the cells at that corner's VCTRL.

An event taken close to FF1's balance point launches the fast lines late, by 193 to 517 ps at the balance point itself (`signoff sim` of selector_late at the three corners on commit d519f5a, `doc/notes/selector-late-balance.md`), so its code can read long by that much; such events are rare.

### Earlier runs on the schematic stage

The runs below are `signoff sim` runs on the schematic stage (the tile with 1.5 fF of estimated wire on each line output), before the extracted tile replaced it, each named with the commit of its cells. The systematic offset runs were made on that stage as well.

| Figure | tt | ss_1v71_m20 | ff_1v89_85 | Run |
|---|---|---|---|---|
| arrival: period_lsb, lsb_ps, fine INL, trim residual | 99.943 LSB, 40.023 ps, 0.069 LSB, 0.06 % | 100.21 LSB, 39.917 ps, 0.129 LSB, 0.22 % | 100.13 LSB, 39.950 ps, 0.092 LSB, 0.15 % | arrival, commit 09f0a69 (tt on word 63 of commit 6a50d23) |
| arrival: launch offsets of channels 1 and 2, Omega - phi | 0.950, 1.994, 7.05 LSB | 0.986, 2.124, 6.67 LSB | 0.956, 1.950, 7.14 LSB | the same |
| convert: code at 2.5, 40 and 110 ns (interval / 40 ps: 62.5, 1000, 2750) | 62, 999, 2749 on word 62 | 62 at 2.5 ns on word 19 | | convert, commit 3451427 |
| systematic: offset of the START and STOP readings, before and after the idle event latch on stop_q | -0.319, then 0.00023 LSB | -0.458, then 0.00016 LSB | -0.303, then 0.00014 LSB | systematic, commits 5af7b7c and 0ca63e9 (doc/notes/systematic-offset.md) |
| fine INL over 10 fixed-seed mismatch samples | 0.29 to 0.98 LSB, mean 0.70, sigma 0.25, mean + 3 sigma 1.45 LSB | | | arrival with --samples 10, commit 3451427, word 62 |

On that stage the fine INL under mismatch followed stage sigma: mean plus three sigma of the ten samples was 1.45 LSB. On the extracted tile, at word 73 with the string of commit 13288a6, the same run (`signoff sim signoff/aldvern.toml arrival --corner tt --samples 10 -j 3`, eleven arrival runs in 16 minutes wall on three cores) read a fine INL of 0.38 to 0.73 LSB over the ten samples, mean 0.55, sigma 0.11, mean plus three sigma 0.90 LSB, against 0.088 LSB without mismatch. The launch offsets of the samples spread with a sigma of 0.29 LSB (channel 1) and 0.28 LSB (channel 2), and every sample keeps the nominal words, so their trim residual (0.26 to 1.63 %) is not that of a trimmed part. Each block's shortest bench was also run at the crossings of the ranges on those cells (`doc/crossings.md`). The repairs of the review of the first landing, T1 to T11, are in `doc/design_review.rst`, and every row that is not met stands in `signoff/pending` with its figure and reason, which CI prints.

### Production trim

`make trim CORNER=name` (`doc/trim.md`) trims the three words on the whole macro as a tester would, reading only CODE in MODE 1 to 3, and writes `trim/CORNER.words`. The words hold at the supply and temperature where they were found, since VCTRL follows the supply, so a part is trimmed at the supply it runs at. As it stands, make trim fails on the present circuit: its first START, at -120 ps, is taken one period late at ss_1v71_m20, and its word search can alternate between two neighbouring words without finishing (`doc/trim.md` gives the runs). It has run only probes at tt on the schematic stage, and one first conversion at each corner on the extracted tile. The first probe located channel 0's low level to 1 ps in 10 conversions (8,830 CPU s for 11 conversions, 85 min wall). With the deck's later timing, its stop at VALID and a step limiter in place of breakpoints, a conversion takes about 2,950 accepted points at a low level and 5,900 at a high level, 18 and 32 % fewer than before; at the 0.17 CPU s a point of an unloaded machine that is about 560 and 1,060 CPU s, and the probes on a loaded machine took 683 to 699 and 1,451 to 1,480 CPU s. A re-trim from its own words (35 conversions on the stand-in) is therefore about 8.4 CPU hours a corner and a first trim (79 to 101 conversions) about 19 to 23, against the aim of three corners in 90 minutes on 8 cores. The words of `trim/` are therefore design-time words, and both figures are listed as pending. The trim's deck holds the step in flight to about 5 ps, 0.025 % short of the converged D; the arrival bench, which judges the trim residual, runs at 20 ps and reads D about 0.37 % short at tt, which is listed.

## Sign-off

The project needs the `signoff` command of this machine (`signoff help`). `signoff run signoff/aldvern.toml` runs every bench at the corners tt, ss_1v71_m20 and ff_1v89_85, holds each figure to the specification's limits in `signoff/aldvern.limits.toml` (an exact copy of the locked file) and to the project's own rows, and plants the project's faults; `signoff run signoff/tile.toml` does the same for the drawn tile (DRC, LVS, extraction and its mismatch rows, with `signoff/tile.limits.toml`). Only SIGNOFF PASS, its last line, is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

## Drawn tile

The tile, stage i of all three channels, is drawn by `layout/tile.tcl` in Magic and signed off by `make tile-signoff` (`signoff run signoff/tile.toml -j 2`): DRC, LVS and extraction pass, the planted fault (channel 2's slow output wire made longer) is caught by the row channel_skew, the locked stage sigma row is met, and the project's rows for channels 1 and 2 miss. `doc/tile.png` shows it: the three channels side by side, each with its nfet row at the foot, a channel of metal-3 tracks and its pfet row under the vdd rail, with the lines running up the tile on metal 4. `doc/tile-layout.md` describes it and lists its ports.

![The drawn tile: channels 0, 1 and 2 from left to right](doc/tile.png)

Every chain stage of the macro's benches is the extracted tile: `signoff/aldvern.toml` gives the tile its layout key, so signoff extracts it and the benches simulate its netlist in place of the schematic. The drawn wires put 9.8 to 11.1 fF on each line output and 3.8 to 5.0 fF on each input, about half of each node's load, so the cells were sized for them (`doc/notes/tile-line-load.md`): the controlled cell's starving devices are 10.13 and 20.26 um, twice their first size, and the fixed cell and launch cells were widened to match. Figures of one `make tile-signoff` run on commit 106d293 and `signoff sim signoff/tile.toml mismatch` runs, at trim_dac's outputs for the tt word:

| Figure | Limit | Drawn tile | Schematic tile | Run |
|---|---|---|---|---|
| mismatch.stage_diff_ps of the tile bench, sigma of 30 samples, channels 0, 1, 2, ps | at most 3.0 | 2.90, 3.04, 3.39 | 1.09, 0.86, 1.35 | make tile-signoff; `signoff sim signoff/tile.toml mismatch --corner tt --schematic` |
| mismatch.channel_skew_ps, no mismatch, ps | at most 0.06 (own row) | 0.0047, 0.0118, 0.0194 at the three corners | 0 | the same |
| slow and fast stage at tt, no mismatch, ps | | 209.5, 93.0 | 84.5, 40.0 | `--samples 0` |

The schematic tile carries no wire, so its stages are fast and its figures are not comparable with the drawn tile's; they show how much of the stage the wires make.

## Set-up and use

The machine must carry ngspice 45 with XSPICE and d_cosim, xschem, Magic, Verilator, Icarus Verilog, Tcl with tcllib, the sky130A kit under `PDK_ROOT` and `signoff`. `.ci/run` installs the Debian packages and checks for the rest.

| Command | What it does |
|---|---|
| `make convert CORNER=tt INTERVAL=109915ps` | netlists the cells, builds the logic for d_cosim and converts one interval with the whole macro on transistors |
| `make test` | Tcl tests, the logic bench and reset test, then `signoff run` of every configuration in `signoff/` (the macro, then the drawn tile), whole; the README's test command, which `.ci/run` calls |
| `make netlist` | xschem netlists of the leaf cells into `build/xschem/` |
| `make cosim` | the Verilator library of the logic for d_cosim, in `build/cosim/` |
| `make spread` | untrimmed D against VCTRL at the three corners (design time, not part of CI) |
| `make crossings` | each block's shortest bench at the crossings of the ranges (`signoff/design/crossings.toml`, `doc/crossings.md`; not part of CI) |
| `make tile-layout` | draws the tile with Magic into `build/layout/tile.gds` |
| `make tile-signoff` | DRC, LVS, extraction, rows and planted fault of the drawn tile (`signoff/tile.toml`), about 5 min on 2 cores |
| `make tile-picture` | redraws `doc/tile.png` from the layout with KLayout's Python module (`$PYTHON_EXE`) |
| `make trim CORNER=tt` | production trim of one corner on the whole macro, writing `trim/tt.words` (not part of CI; see `doc/trim.md`) |

## CPU time

The `.ci/run` of commit 5f08854 on a clean clone, with HOME an empty folder, exited 0 in 6,240 s (104 min) wall and about 710 CPU minutes of user time on the 8-core, 24 GB machine, with no other run beside it: the macro's rows 4,986 s with `-j 8`, its three faults 943 s, the tile's configuration about 4 minutes. It is 14 minutes over the 90 that CI must hold and three and a half times the specification's aim of 30; both stand in the pending list. Against the run of commit 13d799b below, the whole-macro runs took about a quarter less: their flight windows now limit the step by truncation error instead of a comb of breakpoints every 20 ps, after which ngspice restarted every step at a tenth of the spacing (`doc/notes/convert-flight-step.md`). The dac, dac_kickback, selector_tau and selector_idle decks now use KLU, where they ran on Sparse 1.3 (`doc/notes/plain-deck-solver.md`). Every figure is that of the run of 13d799b except macro_error at tt (40 ns now reads 999, 1 LSB off, and 110 ns 2750, where they read 1000 and 2751), dac_step (0.301 and 0.298 % at tt and ss_1v71_m20, against 0.306 and 0.305 %) and power (1.974 against 1.973 mW). A 2.5 ns conversion at tt (`signoff sim`, decks of commits 71937cc and 5f08854) read code 62 in 1,051 s of analysis with the breakpoints and in 645 s with the limiter, each with one to five other runs on the machine.

The `.ci/run` of commit 13d799b on a clean clone exited 0 in 8,042 s (134 min) wall and about 905 CPU minutes, including two scratch runs of about 52 CPU minutes in its last 40 minutes: the macro's rows 6,952 s, its faults 786 s. It was the first with trtol kept at 7 under the cosimulated logic, where ngspice had lowered it to 1 (`doc/notes/xspice-trtol.md`); the machine was slower throughout that run, and the kernel counted about 880 CPU s stolen by the host, against 51 s in the run of 5f08854.

The `.ci/run` of commit 0b0e47d on a clean clone, with HOME an empty folder, exited 0 in 5,448 s (90 min 48 s) wall and 659 CPU minutes on the 8-core, 24 GB machine: the macro's rows 4,801 s with `-j 8`, its three faults 523 s, the tile's configuration about 1.5 minutes. That is 48 s over the 90 minutes that CI must hold, and three times the specification's aim of 30 minutes; both stand in the pending list. Every whole-macro run took 25 to 30 % longer than in the run of commit 4a6bdb5 below, while a 2.5 ns conversion at tt run twice side by side on the otherwise idle machine took 676 s of analysis on the string before commit 13288a6 and 695 s on the present one, so the new string costs about 3 % and the rest is the machine's speed with eight runs at once. The `.ci/run` of commit 4a6bdb5 took 4,275 s (71 minutes) wall and 513 CPU minutes (rows 3,751 s, faults 410 s), and that of commit 9d9a431, with the same circuits, 5,058 s (84 minutes) and 613 CPU minutes (rows 4,496 s, faults 429 s). Since the kit's MOSFET cards are shared by their instances (`benches/kit_bins.tcl`, `doc/notes/whole-macro-memory.md`), a whole-macro run holds about 0.37 GB and starts in 11 s, where it held 4.3 GB and spent 150 s before its first point, so eight runs go at once with no swap. A 2.5 ns conversion at tt took 656 CPU s against 1,021 s before the change, with the same code. Between events a whole-macro run cost about 10 CPU s a nanosecond of clocking under the trtol of 1 that ngspice set for the cosimulated logic (44 time points a nanosecond, about 5 iterations a point); with trtol kept at 7 it takes 20 to 27 points a nanosecond, and the two flights, at about 224 points a nanosecond, hold about half of a long run's points.

Analysis time of the whole-macro and systematic runs as ngspice reported it in the CI runs of commits 5f08854, 13d799b, 0b0e47d and 4a6bdb5, eight runs at once (for 13d799b the systematic runs' wall time, since their logs give none):

| Bench | Runs | Time of one run, 5f08854 (limiter) | Time of one run, 13d799b (trtol 7) | Time of one run, 0b0e47d | Time of one run, 4a6bdb5 |
|---|---|---|---|---|---|
| convert at 2.5, 40 and 110 ns | 9 | 639 to 744 s, 1,386 to 1,392 s, 2,357 to 2,414 s | 954 to 1,150 s, 1,888 to 2,006 s, 2,786 to 3,033 s | 812 to 825 s, 1,598 to 1,643 s, 2,684 to 2,808 s | 631 to 647 s, 1,266 to 1,340 s, 2,035 to 2,164 s |
| function at 99.893 and 109.915 ns | 4 | 2,061 to 2,307 s | 2,766 to 3,038 s | 2,405 to 2,639 s | 1,851 to 2,062 s |
| power (110 ns and three idle periods) | 1 | 2,565 s | 3,217 s | 3,053 s | 2,417 s |
| systematic | 3 | not logged | 14 to 15 min of wall time | 437 to 449 s | 363 to 376 s |

The table below is from the CI run of commit 2cde8cf, on the schematic stage, beside six other runs, before the cards were shared; every run is single-threaded.

| Bench | Runs | Time of one run | Note |
|---|---|---|---|
| convert (whole macro) at 2.5, 40 and 110 ns | 9 | 806 to 932 s, 1,420 to 1,510 s, 2,206 to 2,376 s | armed at the first edge after reset, START after the 5 ns edge, ended 1 ns after VALID |
| function (whole macro) at 99.893 and 109.915 ns | 4 | 1,952 to 2,070 s | |
| power (whole macro, 110 ns and three idle periods) | 1 | 2,591 s | ends 21 ns after VALID, when the lines are low again |
| arrival, with the selector deck's search first | 3 | about 6 min | the search is about 4 min of it, 17 s a step with the DAC in the deck |
| mismatch | 30 samples at tt | about 18 s a sample | |
| selector_late, dac_kickback, dac, supply_step | 3 each | about 11, 10, 4 and 5 min | design runs of the same benches |
| systematic (core with both interpolators, no logic) | 3 | 317 to 453 s of analysis, 459 to 543 s of CPU in all, 3.8 to 4.6 GB | design runs of commit 0ca63e9, two at once |
| faults (arrival at three corners on each patched copy, logic bench) | 3 | 631 s in all, after the rows | |
| tile signoff (DRC, LVS, extraction, 30 samples, fault) | 1 | about 1.5 min | |

Before the deck's timing was reworked, a 2.5 ns whole-macro run took 993 s for 5,547 points and 29 of its 54 ns came before START; with the new deck, the same interval at tt took 555 s of analysis beside three other runs (`signoff sim`, commit 3451427, older words). The 110 ns run did not get shorter in proportion (2,253 s then, 2,206 to 2,376 s now) because each stage now carries the sampler's input inverters.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells: fixed_cell, ctrl_cell, launch1, launch2, tspc_dff, sdff, edge_aligner, res_string, tap_switch |
| spice | tile, interpolator, selector, clock, trim_dac, aldvern_core, and the logic harness for d_cosim |
| rtl | aldvern_ctrl and its d_cosim wrapper |
| benches | ngspice decks, their runner and the measurement procedures |
| trim | trim procedure and the words of each corner |
| signoff | configuration, locked limits and the pending list |
| layout | Magic Tcl script of the tile, and its picture script |
| tests | Tcl tests, the logic bench and the planted faults |
| doc | design review and design notes |
