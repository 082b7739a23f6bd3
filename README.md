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

Every figure below is from the schematic netlists (no layout is extracted yet), with the design-time trim words in `trim/`. Rows of the specification are from one `.ci/run` on a clean clone of commit 6dfe0a6 (`signoff run` with -j 8, 64 minutes wall and 450 CPU minutes, ending in SIGNOFF OPEN with both planted faults caught); later commits change documents, the pending list and the swap sizing of `.ci/run` only; goals are from `signoff sim` runs of each bench at each corner on the same cells, because signoff runs no bench that only goals read (`make goal-benches` repeats them). The full table of a sign-off run is in `build/signoff/aldvern/` after `make test`.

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
| selector.omega_lsb (goal), LSB | 5 to 8 | 7.54 | 7.97 | 7.43 | selector |
| selector_tau.ff1_tau_ps (goal), ps | at most 30 | | 21.9 | | selector_tau |
| selector_idle false FIRED after 10 us / FIRED after the START (goal) | 0 / 1 | | | 0 / 1 | selector_idle |
| selector_late late_ok (goal) | 1 | 1 | 1 | 1 | selector_late |
| dac.step_pct at the trimmed code (goal), % | at most 0.35 | 0.26 | 0.28 | 0.25 | dac |
| dac.span_low_pct, dac.span_high_pct (goal), % | at least 25 | 37.2, 31.7 | 27.0, 47.3 | 40.5, 29.3 | dac |
| dac_kickback.kickback_lsb over a whole line (goal), LSB | at most 0.05 | 0.088, missed | 0.092, missed | 0.124, missed | dac_kickback |

The whole-macro error misses 2 LSB at one of its nine points, 2.5 ns at ss_1v71_m20. The kickback goal was met at every corner (0.028 to 0.036 LSB) with the first controlled cell and coupling-only decoupling, and is missed again since the controlled cell's starving devices grew 2.5 times to carry its keepers. Rows that are not met, and parts of the specification that are not built, are listed with their figures and reasons in `signoff/pending`, which CI prints.

## Sign-off

The project needs the `signoff` command of this machine (`signoff help`). `signoff run signoff/aldvern.toml` runs every bench at the corners tt, ss_1v71_m20 and ff_1v89_85, holds each figure to the specification's limits in `signoff/aldvern.limits.toml` (an exact copy of the locked file) and to the project's goals, and plants the project's faults. Only SIGNOFF PASS, its last line, is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

## Set-up and use

The machine must carry ngspice 45 with XSPICE and d_cosim, xschem, Verilator, Icarus Verilog, Tcl with tcllib, the sky130A kit under `PDK_ROOT` and `signoff`. `.ci/run` installs the Debian packages and checks for the rest.

| Command | What it does |
|---|---|
| `make convert CORNER=tt INTERVAL=109915ps` | netlists the cells, builds the logic for d_cosim and converts one interval with the whole macro on transistors |
| `make test` | Tcl tests, the logic bench and reset test, then `signoff run` of the whole configuration on 8 cores |
| `make netlist` | xschem netlists of the leaf cells into `build/xschem/` |
| `make cosim` | the Verilator library of the logic for d_cosim, in `build/cosim/` |
| `make spread` | untrimmed D against VCTRL at the three corners (design time, not part of CI) |
| `make trim CORNER=tt` | production trim of one corner on the whole macro, writing `trim/tt.words` (not part of CI; see `doc/trim.md`) |

## CPU time

Time of one run on one core, from the `.ci/run` run above, in which eight runs shared the 8 cores and 6 GB of swap were in use; every run is single-threaded, so its wall time is its CPU time. Design runs are `signoff sim` runs made while designing on the present cells.

| Bench | Runs in CI | Time of one run | Note |
|---|---|---|---|
| convert (whole macro) at 2.5, 40 and 110 ns | 9 | 19 to 20, 30 to 31 and 35 to 42 min | 54, 91 and 161 ns of simulated time |
| function (whole macro) at 99.893 and 109.915 ns | 4 | 29 to 35 min | |
| power (whole macro, 223 ns) | 1 | 41 min | |
| arrival | 3 | 1.7 to 1.9 min | |
| drift | 2 | 2.8 to 3.1 min | two arrival decks each |
| jitter | 1 | 2.2 min | |
| mismatch | 30 samples | 3 to 6 s a sample | |
| logic_bench | 1 | 22 s | Verilator build and run |
| logic_reset | 1 | under 1 s | |
| faults (arrival at three corners on the patched copy, logic bench) | 2 | 86 s in all | |
| selector, selector_tau, selector_idle, selector_late | not run by signoff | 42 to 63 s, 54 s, 14 s, 94 to 103 s | design runs beside other runs, each corner |
| dac, dac_kickback | not run by signoff | 4 min, 10 to 11 min | design runs beside other runs, each corner |
| spread (make spread) | no | about 2.7 min a corner | design runs beside other runs |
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
| tests | Tcl tests, the logic bench and the planted faults |
| doc | design review and design notes |
