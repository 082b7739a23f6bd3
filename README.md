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

Every figure below is from the schematic netlists (no layout is extracted yet), simulated by `signoff sim` of the named bench, with the trim words in `trim/`. The full table of each sign-off run is in `build/signoff/aldvern/` after `make test`.

| Figure | Limit | tt | ss_1v71_m20 | ff_1v89_85 | Run |
|---|---|---|---|---|---|
| period_lsb, LSB | 99.5 to 100.5 | 100.09 | 99.99 | 100.14 | arrival |
| lsb_ps (mean LSB), ps | 39.8 to 40.2 | 39.96 | 40.00 | 39.95 | arrival |
| inl_lsb (fine INL), LSB | at most 1.0 | 1.41 | 1.06 | 1.13 | arrival |
| stage_diff_ps (stage sigma), ps | at most 3.0 | 6.02 (30 samples) | | | mismatch |
| rms_ps (jitter, an estimate from .noise), ps | at most 6 | 2.79 | | | jitter |
| omega_lsb, LSB | 5 to 8 (goal) | 6.22 | 6.34 | 6.14 | selector |
| ff1_tau_ps, ps | at most 30 (goal) | | 20.8 | | selector_tau |
| step_pct (DAC step at the trimmed code), % | at most 0.35 (goal) | 0.27 | 0.30 | 0.31 | dac |
| kickback_lsb, LSB | at most 0.05 (goal) | 0.031 | 0.025 | 0.072 | dac_kickback |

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

CPU_TABLE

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
