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

Every figure is from the schematic cells, with the chains built of `stage` (the tile with its estimated wire loads), and from the words in `trim/`: 63, 19 and 76 at tt, ss_1v71_m20 and ff_1v89_85, design-time words found by stepping the word in arrival runs, since `make trim` costs hours a corner (see below). No figure is from the extracted tile except those of the drawn tile's own section.

### Sign-off run

The rows below are from one `.ci/run` on a clean clone of commit 2cde8cf (`signoff run signoff/aldvern.toml` with -j 7, then `signoff/tile.toml`; the run's time is in the CPU time section), which ended in SIGNOFF OPEN: every row that failed is on the pending list. Later commits change documents, the pending list's figures and the swap sizing of `.ci/run` only. "Missed" marks a row on the pending list.

| Row | Figure | Limit | tt | ss_1v71_m20 | ff_1v89_85 |
|---|---|---|---|---|---|
| period_lsb | arrival.period_lsb, LSB | 99.5 to 100.5 | 99.94 | 100.21 | 100.13 |
| mean_lsb | arrival.lsb_ps, ps | 39.8 to 40.2 | 40.02 | 39.92 | 39.95 |
| fine_inl, fine_inl_budget | arrival.inl_lsb, LSB | at most 1.0; at most 0.3 | 0.069 | 0.129 | 0.092 |
| trim_residual | arrival.trim_residual_pct, % | at most 0.2 | 0.060 | 0.220, missed | 0.152 |
| macro_error at 2.5, 40 and 110 ns | convert.error_lsb, LSB | at most 2 | 1.5, 0, 0 | 1.5, 1, 0 | 0.5, 0, 0 |
| function at 99.893 ns | function.error_lsb, LSB | at most 2 | 0.675 | 0.325 | 0.325 |
| function_typical at 109.915 ns | function.error_lsb, LSB | at most 2 | 0.125 | | |
| power | power.core_mw (one conversion and idle periods at 5 Mconversions/s), mW | at most 1.5 | 1.21 | | |
| jitter | jitter.rms_ps (an estimate from .noise), ps | at most 6 | 2.05 | | |
| stage_sigma | mismatch.stage_diff_ps, sigma of 30 samples, ps | at most 3.0 | 3.34, missed | | |
| stage_sigma_budget0, 1, 2 | mismatch.stage_diff_ps, stage_diff1_ps, stage_diff2_ps, ps | at most 2.42 | 3.34, 3.03, 3.03, missed | | |
| drift (stretch) at 0 and 70 C | drift.lsb_drift_pct, % | at most 8 | 5.62, 8.50 (missed, stretch) | | |
| omega | arrival.omega_phi_lsb (Omega - phi), LSB | 5 to 8 | 7.05 | 6.67 | 7.14 |
| clkd_skew, fast_pair_skew, slow_pair_skew | arrival skews, ps | at most 4, 3, 3 | 0.054, 0.93, 1.71 | 0.067, 0.27, 0.20 | 0.074, 1.07, 2.70 |
| launch_offset1, launch_offset2 | arrival launch offsets, LSB | 0.9 to 1.1, 1.9 to 2.1 | 0.950, 1.994 | 0.986, 2.124 (missed) | 0.956, 1.950 |
| ff1_tau | selector_tau.ff1_tau_ps, ps | at most 30 | 16.7 | 21.9 | 12.6 |
| idle_false_fired, idle_fired_after | selector_idle, count | 0; at least 1 | 0, 1 | 0, 1 | 0, 1 |
| late_decision | selector_late.late_ok | at least 1 | 1 | 1 | 1 |
| dac_span_low, dac_span_high | dac span, % | at least 25 | 33.0, 36.3 | 21.9 (missed), 52.8 | 37.1, 33.0 |
| dac_step | dac.step_pct, % | at most 0.35 | 0.26 | 0.54, missed | 0.27 |
| dac_string_current, dac_tap_error | dac, uA, mV | at most 50, 0.1 | 4.90, 0.0012 | 3.97, 0.0053 | 6.07, 0.0007 |
| kickback | dac_kickback.kickback_lsb, LSB | at most 0.05 | 0.134, missed | 0.156, missed | 0.175, missed |
| supply_step | supply_step.threshold_move_lsb, LSB | at most 0.1 | 0.059 | 0.469, missed | 0.387, missed |
| logic_bench, logic_reset | failures, unknown outputs | 0, 0 | 0, 0 | | |

The model and flow rows are not measured, as neither is built. Against the first landing, the whole-macro error no longer leans low at long intervals: 110 ns reads 2750 at every corner, where it read 2748 and 2749. The three planted faults of the macro, tap_select_crossed, replica_left_out and coarse_without_carry, were each caught (faults 3 of 3, 631 s).

### Design runs

The runs below are `signoff sim` runs, each named with the commit of its cells.

| Figure | tt | ss_1v71_m20 | ff_1v89_85 | Run |
|---|---|---|---|---|
| arrival: period_lsb, lsb_ps, fine INL, trim residual | 99.943 LSB, 40.023 ps, 0.069 LSB, 0.06 % | 100.21 LSB, 39.917 ps, 0.129 LSB, 0.22 % | 100.13 LSB, 39.950 ps, 0.092 LSB, 0.15 % | arrival, commit 09f0a69 (tt on word 63 of commit 6a50d23) |
| arrival: launch offsets of channels 1 and 2, Omega - phi | 0.950, 1.994, 7.05 LSB | 0.986, 2.124, 6.67 LSB | 0.956, 1.950, 7.14 LSB | the same |
| convert: code at 2.5, 40 and 110 ns (interval / 40 ps: 62.5, 1000, 2750) | 62, 999, 2749 on word 62 | 62 at 2.5 ns on word 19 | | convert, commit 3451427 |
| systematic: offset of the START and STOP readings, before and after the idle event latch on stop_q | -0.319, then 0.00023 LSB | -0.458, then 0.00016 LSB | -0.303, then 0.00014 LSB | systematic, commits 5af7b7c and 0ca63e9 (doc/notes/systematic-offset.md) |
| fine INL over 10 fixed-seed mismatch samples | 0.29 to 0.98 LSB, mean 0.70, sigma 0.25, mean + 3 sigma 1.45 LSB | | | arrival with --samples 10, commit 3451427, word 62 |

The fine INL of the nominal run is far inside its 1 LSB row, but under mismatch it follows stage sigma, which misses its row: mean plus three sigma of the ten samples is 1.45 LSB, the datasheet's figure until stage sigma is mended. Each block's shortest bench was also run at the crossings of the ranges (`doc/crossings.md`): the string's taps are coarse where three of them need their code. The repairs of the review of the first landing, T1 to T11, are in `doc/design_review.rst`, and every row that is not met stands in `signoff/pending` with its figure and reason, which CI prints.

### Production trim

`make trim CORNER=name` (`doc/trim.md`) trims the three words on the whole macro as a tester would, reading only CODE in MODE 1 to 3, and writes `trim/CORNER.words`. It has run its probe at tt only: channel 0's low level located to 1 ps in 10 conversions (8,830 CPU s for 11 conversions, 85 min wall), and the high level at word 77 (5,669 CPU s for 4 conversions), which put D at 125.37 +- 0.28 ps there. A conversion costs 644 to 807 CPU s at a low level and 1,356 to 1,456 s at a high level, so a re-trim from its own words (35 conversions on the stand-in) is about 11 CPU hours a corner and a first trim (79 to 101 conversions) 25 to 31 hours, against the aim of three corners in 90 minutes on 8 cores. The words of `trim/` are therefore design-time words, and both figures are listed as pending.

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

The `.ci/run` of commit 2cde8cf on a clean clone took 5,713 s (95 minutes) from start to end on the 8-core, 24 GB machine: the macro's `signoff run` 82 minutes for its rows (-j 7, seven whole-macro runs at once with 9 GB of swap that `.ci/run` added) and 10.5 minutes for its three faults, the tile's `signoff run` about 1.5 minutes, the rest installing, building and testing. This misses the 90 minutes that CI must hold and is three times the specification's aim of 30 minutes; it stands in the pending list. Whole-macro runs each held up to 4.2 GB resident and 4.9 GB of address space, so `.ci/run` now sizes its swap for 5 GB a run, which gives eight at once.

Analysis time of one run as ngspice reported it in that CI run, beside six other runs; every run is single-threaded.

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
