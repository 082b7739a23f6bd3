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

Every figure below is from the schematic netlists (no layout is extracted yet), with the design-time trim words in `trim/`. Rows of the specification are from one `.ci/run` on a clean clone of commit 6dfe0a6 (`signoff run` with -j 8, 64 minutes wall and 450 CPU minutes, ending in SIGNOFF OPEN with both planted faults caught); later commits change documents, the pending list and the swap sizing of `.ci/run` only. The full table of a sign-off run is in `build/signoff/aldvern/` after `make test`.

| Figure | Limit | tt | ss_1v71_m20 | ff_1v89_85 | Bench |
|---|---|---|---|---|---|
| function.error_lsb at 109.915 ns, LSB | at most 2 | 1.875 (code 2746) | | | function |
| function.error_lsb at 99.893 ns, LSB | at most 2 | 0.325 (code 2497) | 1.325 (code 2496) | 0.325 (code 2497) | function |
| convert.error_lsb at 2.5 ns, LSB | at most 2 | 1.5 (code 61) | 2.5 (code 60), missed | 1.5 (code 61) | convert |
| convert.error_lsb at 40 ns, LSB | at most 2 | 1 (code 999) | 0 (code 1000) | 0 (code 1000) | convert |
| convert.error_lsb at 110 ns, LSB | at most 2 | 2 (code 2748) | 2 (code 2748) | 1 (code 2749) | convert |
| power.core_mw, one conversion in 200 ns, mW | at most 1.5 | 1.11 | | | power |
| arrival.period_lsb, LSB | 99.5 to 100.5 | 100.02 | 99.97 | 99.76 | arrival |
| arrival.lsb_ps (mean LSB), ps | 39.8 to 40.2 | 39.99 | 40.01 | 40.10 | arrival |
| arrival.inl_lsb (fine INL), LSB | at most 1.0 | 0.86 | 0.82 | 0.78 | arrival |
| launch offsets of channels 1 and 2, LSB | 1 and 2 | 1.07, 2.04 | 1.23, 2.23 | 0.98, 1.96 | arrival |
| mismatch.stage_diff_ps (sigma of 30 samples), ps | at most 3.0 | 2.68 | | | mismatch |
| jitter.rms_ps (an estimate from .noise), ps | at most 6 | 2.24 | | | jitter |
| drift.lsb_drift_pct at 0 and 70 C with the 27 C words (stretch), % | at most 8 | 5.7, 8.7 (missed at 70 C) | | | drift |

The whole-macro error misses 2 LSB at one of its nine points, 2.5 ns at ss_1v71_m20.

The project's own rows (edge selection, trim DAC, launch offsets, stage sigma budget and supply step) are held at every corner by the same `signoff run`. The figures below are from `signoff sim` runs of each bench on the circuit of commit d210e1a, with the trim DAC's decoupling on the rails, at the words 77, 33 and 89 (tt, ss_1v71_m20, ff_1v89_85) of the first keepered cell, which give a period of 95.3 to 96.7 LSB on these cells (`doc/notes/trim-span-slow-corner.md`). Words chosen again for these cells move every figure that depends on D. The stage sigma rows run at tt alone, over the 30 fixed-seed samples.

| Row | Figure | Limit | tt | ss_1v71_m20 | ff_1v89_85 |
|---|---|---|---|---|---|
| omega | arrival.omega_phi_lsb (Omega - phi), LSB | 5 to 8 | 7.03 | 6.71 (a) | 7.09 |
| clkd_skew | arrival.clkd_skew_ps, ps | at most 4 | 0.057 | 0.053 (a) | 0.074 |
| fast_pair_skew | arrival.fast_pair_skew_ps, ps | at most 3 | 0.88 | 0.29 (a) | 0.79 |
| slow_pair_skew | arrival.slow_pair_skew_ps, ps | at most 3 | 1.82 | 0.05 (a) | 2.54 |
| ff1_tau | selector_tau.ff1_tau_ps, ps | at most 30 | 16.7 | 21.9 | 12.6 |
| idle_false_fired, idle_fired_after | selector_idle.false_fired, fired_after | 0, at least 1 | 0, 1 | 0, 1 | 0, 1 |
| late_decision | selector_late.late_ok | at least 1 | 1 | 1 | 1 |
| dac_span_low, dac_span_high | dac.span_low_pct, span_high_pct, % | at least 25 | 33.0, 36.3 | 21.9 (missed), 52.8 | 37.1, 33.0 |
| dac_step | dac.step_pct, % | at most 0.35 | 0.26 | 0.54 (missed) | 0.27 |
| dac_string_current | dac.string_ua, uA | at most 50 | 4.90 | 3.97 | 6.07 |
| dac_tap_error | dac.tap_error_mv, mV | at most 0.1 | 0.0012 | 0.0053 | 0.0007 |
| kickback | dac_kickback.kickback_lsb, LSB | at most 0.05 | 0.134 (missed) | 0.156 (missed) | 0.175 (missed) |
| launch_offset1 | arrival.launch_offset1_lsb, LSB | 0.9 to 1.1 | 0.989 | 0.956 (a) | 0.985 |
| launch_offset2 | arrival.launch_offset2_lsb, LSB | 1.9 to 2.1 | 2.081 | 2.118 (a, missed) | 1.942 |
| stage_sigma_budget0, 1, 2 | mismatch.stage_diff_ps, stage_diff1_ps, stage_diff2_ps (sigma of 30 samples), ps | at most 2.42 | 3.34, 3.03, 3.03 (missed; the locked 3.0 ps row on channel 0 too) | tt only | tt only |
| supply_step | supply_step.threshold_move_lsb, LSB | at most 0.1 | 0.093 | 0.44 (b, missed) | 0.43 (b, missed) |

(a) From the circuit of commit 3c569da, whose decoupling was still across VCTRL and VCTRLP; at tt that circuit read 7.04, 0.059, 0.94, 1.82, 0.969 and 2.059 in the same rows. (b) From a copy of the worktree with the devices of commit d210e1a. The planted fault replica_left_out moves Omega - phi from 7.03 to 11.65 LSB at tt, so the omega row catches it there (the other corners were not run). The notes in `doc/notes/` give the causes of the misses: the trim span and step at ss_1v71_m20 (`trim-span-slow-corner.md`), kickback and supply step, which pull the decoupling in opposite directions (`kickback-wave.md`, `supply-step.md`), the stage sigma (`stage-sigma-budget.md`) and the launch offsets (`launch-offsets.md`).

Rows that are not met, and parts of the specification that are not built, are listed with their figures and reasons in `signoff/pending`, which CI prints.

## Sign-off

The project needs the `signoff` command of this machine (`signoff help`). `signoff run signoff/aldvern.toml` runs every bench at the corners tt, ss_1v71_m20 and ff_1v89_85, holds each figure to the specification's limits in `signoff/aldvern.limits.toml` (an exact copy of the locked file) and to the project's own rows, and plants the project's faults. Only SIGNOFF PASS, its last line, is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

## Drawn tile

The tile, stage i of all three channels, is drawn by `layout/tile.tcl` in Magic and signed off by `make tile-signoff` (`signoff run signoff/tile.toml -j 2`): DRC, LVS and extraction pass, the planted fault (channel 2's slow output wire made longer) is caught by the row channel_skew, and the stage sigma rows fail. `doc/tile.png` shows it: the three channels side by side, each with its nfet row at the foot, a channel of metal-3 tracks and its pfet row under the vdd rail, with the lines running up the tile on metal 4. `doc/tile-layout.md` describes it and lists its ports. Every chain stage of the macro's benches is now the extracted tile.

The drawn wires load each line node with 11.5 fF (slow) and 10.7 fF (fast), the next tile's input included, against the 1.5 fF that the schematic estimated, so the lines run 2.0 and 2.4 times slower than on the schematic, D nearly doubles, and the words of `trim/` no longer reach 40 ps. Figures of one `make tile-signoff` run and of `signoff sim` runs at tt on this commit:

| Figure | Limit | Drawn tile | Schematic | Run |
|---|---|---|---|---|
| mismatch.stage_diff_ps of the tile bench, sigma of 30 samples, channels 0, 1, 2, ps | at most 3.0 | 5.20, 5.20, 6.56 | 2.25, 1.91, 2.61 | make tile-signoff; `signoff sim signoff/tile.toml mismatch --corner tt --schematic` |
| mismatch.channel_skew_ps, no mismatch, ps | at most 0.06 (own row) | 0.0031 (0.0022 to 0.0059 over the three corners) | 0 | the same |
| slow and fast stage at vctrl 0.9839 V, ps | | 314.5, 118.5 | 154.7, 48.5 | the same |
| arrival.period_lsb, LSB | 99.5 to 100.5 | 58.80 | 107.53 (96.17 with the estimated wire loads) | `signoff sim signoff/aldvern.toml arrival --corner tt`, with --schematic for the schematic |
| arrival.lsb_ps, ps | 39.8 to 40.2 | 68.03 | 37.20 (41.59) | the same |
| arrival.inl_lsb, LSB | at most 1.0 | 0.697 | 0.130 (0.068) | the same |
| launch offsets of channels 1 and 2, LSB | 1 and 2 | 1.21, 3.08 | 1.04, 2.14 | the same |

The schematic figures in brackets are from commit 3c8d6d7, whose tile still carried the estimated 1.5 fF on each line output; LVS refuses such ideal elements, so they are gone.

## Set-up and use

The machine must carry ngspice 45 with XSPICE and d_cosim, xschem, Magic, Verilator, Icarus Verilog, Tcl with tcllib, the sky130A kit under `PDK_ROOT` and `signoff`. `.ci/run` installs the Debian packages and checks for the rest.

| Command | What it does |
|---|---|
| `make convert CORNER=tt INTERVAL=109915ps` | netlists the cells, builds the logic for d_cosim and converts one interval with the whole macro on transistors |
| `make test` | Tcl tests, the logic bench and reset test, then `signoff run` of the whole configuration on 8 cores |
| `make netlist` | xschem netlists of the leaf cells into `build/xschem/` |
| `make cosim` | the Verilator library of the logic for d_cosim, in `build/cosim/` |
| `make spread` | untrimmed D against VCTRL at the three corners (design time, not part of CI) |
| `make tile-layout` | draws the tile with Magic into `build/layout/tile.gds` |
| `make tile-signoff` | DRC, LVS, extraction, rows and planted fault of the drawn tile (`signoff/tile.toml`), about 5 min on 2 cores |
| `make tile-picture` | redraws `doc/tile.png` from the layout with KLayout's Python module (`$PYTHON_EXE`) |
| `make trim CORNER=tt` | production trim of one corner on the whole macro, writing `trim/tt.words` (not part of CI; see `doc/trim.md`) |

## CPU time

Time of one run on one core, from the `.ci/run` run above, in which eight runs shared the 8 cores and 6 GB of swap were in use; every run is single-threaded, so its wall time is its CPU time. Design runs are `signoff sim` runs made while designing on the present cells.

| Bench | Runs in CI | Time of one run | Note |
|---|---|---|---|
| convert (whole macro) at 2.5, 40 and 110 ns | 9 | 19 to 20, 30 to 31 and 35 to 42 min | 54, 91 and 161 ns of simulated time |
| function (whole macro) at 99.893 and 109.915 ns | 4 | 29 to 35 min | |
| power (whole macro, 223 ns) | 1 | 41 min | |
| arrival | 3 | 5.3 to 6.4 min | the selector deck's search (about 4 min) runs first; design runs |
| drift | 2 | 2.8 to 3.1 min | two arrival decks each |
| jitter | 1 | 2.2 min | |
| mismatch | 30 samples | about 18 s a sample | through the interpolator's front end since commit 3c569da; design runs |
| logic_bench | 1 | 22 s | Verilator build and run |
| logic_reset | 1 | under 1 s | |
| faults (arrival at three corners on the patched copy, logic bench) | 2 | 86 s in all | |
| fault replica_left_out (arrival at three corners on the patched copy) | 3 runs | 5.3 min at tt | design run |
| selector_tau, selector_idle | 3 each | 52 to 61 s, 10 to 14 s | design runs beside one other run, each corner |
| selector_late | 3 | 10.5 to 11.6 min | design runs beside one other run, each corner |
| dac, dac_kickback | 3 each | 3.5 to 4.7 min, 8.9 to 10.1 min | design runs beside one other run, each corner |
| supply_step | 3 | 3.5 to 5.5 min | two flights of one interpolator; design runs |
| spread (make spread) | no | about 2.7 min a corner | design runs beside other runs |
| make tile-signoff (DRC, LVS, extraction, 30 mismatch samples, three corners, the fault at three corners) | no | 4.5 min wall, 8.5 CPU min on 2 cores | design run beside other runs |
| arrival with the extracted tile, tt | no | 3.8 min | design run, 24 ns window |
| trim_probe (whole macro, make trim's first steps) | no | 644 to 807 CPU s a conversion at a low level, 1,456 at a high level | at tt, two sessions beside other runs; see `doc/trim.md` |

A whole-macro run held about 8.4 GB while ngspice copied every size bin of the kit's MOSFET models into every device. The command benches now cut the model file to the bins that their devices select (`benches/kit_bins.tcl`, `doc/notes/whole-macro-memory.md`), and a run holds 2.7 to 3.5 GB, so eight run side by side on the 24 GB machine with a few GB of swap. The 110 ns whole-macro run at ss_1v71_m20 was timed first, before the whole-macro rows went back into CI: 31 minutes (1840 CPU seconds) beside two other whole-macro runs and a few short benches, on the cells before the controlled cell got its keepers.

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
