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

Every figure below is from the schematic netlists (no layout is extracted yet), with the design-time trim words in `trim/`. The full table of a sign-off run is in `build/signoff/aldvern/` after `make test`.

| Figure | Limit | tt | ss_1v71_m20 | ff_1v89_85 | Bench |
|---|---|---|---|---|---|
| function.error_lsb at 109.915 ns, LSB | at most 2 | 0.875 (code 2747) | | | function |
| function.error_lsb at 99.893 ns, LSB | at most 2 | 0.325 (code 2497) | 0.325 (code 2497) | 1.325 (code 2496) | function |
| convert.error_lsb at 2.5 ns, LSB | at most 2 | 2.5 (one run outside CI) | not run | not run | convert |
| arrival.period_lsb, LSB | 99.5 to 100.5 | 100.09 | 99.99 | 100.14 | arrival |
| arrival.lsb_ps (mean LSB), ps | 39.8 to 40.2 | 39.96 | 40.00 | 39.95 | arrival |
| arrival.inl_lsb (fine INL), LSB | at most 1.0 | 1.41 | 1.06 | 1.13 | arrival |
| launch offsets of channels 1 and 2, LSB | 1 and 2 | 0.94, 1.78 | 1.05, 1.94 | 0.89, 1.78 | arrival |
| mismatch.stage_diff_ps (sigma of 30 samples), ps | at most 3.0 | 6.02 | | | mismatch |
| jitter.rms_ps (an estimate from .noise), ps | at most 6 | 2.79 | | | jitter |
| drift.lsb_drift_pct at 0 and 70 C with the 27 C words (stretch), % | at most 8 | 6.6, 12.3 | | | drift |
| selector.omega_lsb (goal), LSB | 5 to 8 | 6.22 | 6.34 | 6.14 | selector |
| selector_tau.ff1_tau_ps (goal), ps | at most 30 | | 20.8 | | selector_tau |
| dac.step_pct at the trimmed code (goal), % | at most 0.35 | 0.27 | 0.30 | 0.31 | dac |
| dac.span_low_pct, dac.span_high_pct (goal), % | at least 25 | 43.8, 28.5 | 28.3, 52.1 | 47.1, 33.6 | dac |
| dac_kickback.kickback_lsb over a whole line (goal), LSB | at most 0.05 | 0.031 | 0.025 | 0.072 | dac_kickback |

The function, arrival, mismatch, jitter and drift figures are from one `signoff run` of the whole configuration through `.ci/run` on a clean clone (46 minutes on 8 cores). That run ended in SIGNOFF FAIL on its goals and faults checks, which were configured wrongly: goals read benches that signoff does not run, and the planted fault aimed at a goal. Both were changed after it (the goals stand in `signoff/pending` with a tool reason, and the planted fault now caps the coarse count at 63, which the logic bench catches with 18 failures), and the whole run was not repeated. The goal figures are from `signoff sim` runs of each bench at each corner made while designing, because signoff runs no bench that only goals read; `make goal-benches` repeats them. The power row and the whole-macro error row are not run in CI, because each whole-macro run holds about 8.4 GB while ngspice expands the kit's models, and the 14 such runs did not fit the 24 GB machine and the time limit together; `signoff/pending` gives the reasons and the one figure made.

Rows that are not met, and parts of the specification that are not built, are listed with their figures and reasons in `signoff/pending`, which CI prints.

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

## CPU time

CPU time of one run on one core, from the `.ci/run` run above unless marked. Runs that shared the machine with three whole-macro runs and swap ran about twice as slow as alone.

| Bench | Runs in CI | Time of one run | Note |
|---|---|---|---|
| function (whole macro, 161 ns) | 4 | 44 to 45 min | four at once, with swap |
| convert (whole macro, 54 ns at 2.5 ns) | not in CI | 16 min | alone; 14.5 min of it analysis |
| power (whole macro, 230 ns) | not in CI | not run | |
| arrival | 3 | 5 min; 1.6 to 2 min alone | |
| drift | 2 | 3.8 to 4.7 min | two arrival decks each |
| jitter | 1 | 2.2 min | |
| mismatch | 30 samples | 3.6 s a sample | |
| logic_bench | 1 | 23 s | Verilator build and run |
| logic_reset | 1 | under 1 s | |
| selector, selector_tau, selector_idle, selector_late | not run by signoff | 39 to 46 s, 43 s, 9 to 10 s, 80 to 94 s | alone, each corner |
| dac, dac_kickback | not run by signoff | 2.6 to 3.1 min, 5.0 to 5.4 min | alone, each corner |
| spread (make spread) | no | about 2 min a corner | alone |

A whole-macro run held about 8.4 GB while ngspice copied every size bin of the kit's MOSFET models into every device. The command benches now cut the model file to the bins that their devices select (`benches/kit_bins.tcl`, `doc/notes/whole-macro-memory.md`), and a run holds about 2.1 GB, so eight run side by side on the 24 GB machine. The 110 ns whole-macro run at ss_1v71_m20 was timed first, before the whole-macro rows went back into CI: 31 minutes (1840 CPU seconds) beside two other whole-macro runs and two worker processes.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells: fixed_cell, ctrl_cell, launch1, launch2, tspc_dff, sdff, edge_aligner, res_string, tap_switch |
| spice | tile, interpolator, selector, clock, trim_dac, aldvern_core, and the logic harness for d_cosim |
| rtl | aldvern_ctrl and its d_cosim wrapper |
| benches | ngspice decks, their runner and the measurement procedures |
| trim | design-time trim words of each corner |
| signoff | configuration, locked limits and the pending list |
| tests | Tcl tests, the logic bench and the planted faults |
| doc | design review and design notes |
