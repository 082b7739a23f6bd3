# Kickback lasts as long as a line is in flight

Each channel of trim_dac decouples its control voltages with 32 MIM plates of 20 um x 20 um between VCTRL and VCTRLP, each over a low-threshold nfet (W = 18 um, L = 18 um, four fingers) with its gate on VCTRL and its source and drain on VCTRLP. No capacitor goes to a rail. The rails see the starving gates of the lines and the channel-to-body capacitance of the coupling nfets, about 12 pF on VCTRLP at ff_1v89_85.

## Why the capacitance sits between the two voltages

A starving device that conducts holds about a third less gate charge than one at rest, and one or two stages of every running line conduct at any time. The charge does not return within each stage: it stays out for the whole 6.5 ns flight of a line, and every stage of every line on that channel sees it. One line of the kickback bench on voltage sources gives the charge and sensitivity below: the charge is the integral of the source currents while the line runs, and the sensitivity comes from 2 mV steps of one source at a time.

| Corner | VCTRL | VCTRLP | Line | Line per mV of VCTRL | Line per mV of VCTRLP | Charge on VCTRL | Charge on VCTRLP |
|---|---|---|---|---|---|---|---|
| tt | 0.980 V | 0.346 V | 7064 ps | -15.2 ps | +10.4 ps | +4.2 fC | -10.7 fC |
| ss_1v71_m20 | 0.979 V | 0.237 V | 8584 ps | -19.8 ps | +13.9 ps | +2.9 fC | -8.0 fC |
| ff_1v89_85 | 0.984 V | 0.473 V | 6756 ps | -12.8 ps | +11.9 ps | +5.8 fC | -14.1 fC |

Both charges speed the line up. On capacitors to the rails their effects add. Across a coupling capacitor the two voltages move together, and a common move changes the line by only 1 ps per mV at ff_1v89_85 and 5 to 6 ps per mV at tt and ss_1v71_m20. With coupling only, the line error is about the VCTRL charge times its sensitivity over the coupling capacitance (negative, the line runs fast), plus the sum of the two charges times the sum of the two sensitivities over the rail capacitance (positive, the line runs slow). The first part dominates at ff_1v89_85 and sets the coupling capacitance. The second grows at tt and ss_1v71_m20 as rail capacitance is taken away, and there a capacitor to a rail is worth far less than the same capacitor across. The signs in the results below follow from this.

## Capacitance per plate

Small-signal capacitance at 1 MHz at the operating voltages of the bench word, per 20 um x 20 um plate or per W = 18 um, L = 18 um gate with its channel on a source.

| Corner | MIM plate | nfet, VCTRL to vss | pfet, VCTRLP to vdd | Standard nfet across | Low-threshold nfet across | Its VCTRLP to vss |
|---|---|---|---|---|---|---|
| tt | 0.81 pF | 2.45 pF | 2.35 pF | 1.89 pF | 2.10 pF | 0.46 pF |
| ss_1v71_m20 | 0.91 pF | 2.46 pF | 2.36 pF | 2.17 pF | 2.25 pF | 0.50 pF |
| ff_1v89_85 | 0.72 pF | 2.44 pF | 2.33 pF | 1.48 pF | 1.84 pF | 0.39 pF |

The nfet across is only partly inverted where VCTRL and VCTRLP are closest, at ff_1v89_85, which is also the corner with the largest charge (see coupling-gate-inversion.md).

## Results

kickback_lsb of the present design, each from `signoff sim signoff/aldvern.toml dac_kickback --corner CORNER`:

| Corner | kickback_lsb | Start line | Stop line | Build-up over four conversions | VCTRL kick | VCTRLP kick |
|---|---|---|---|---|---|---|
| tt | 0.033 | +0.96 ps | +1.25 ps | 0.08 ps | 0.52 mV | 0.63 mV |
| ss_1v71_m20 | 0.032 | +1.03 ps | +1.14 ps | 0.12 ps | 0.39 mV | 0.47 mV |
| ff_1v89_85 | 0.031 | -1.18 ps | -1.21 ps | 0.04 ps | 0.66 mV | 0.84 mV |

The figures scatter by about 0.005 LSB with the order of the netlist. The same circuit with its instances in another order read 0.028 at tt, 0.029 at ss_1v71_m20 and 0.036 at ff_1v89_85, since the time steps differ and the reference line moved by 2 ps.

Area per channel is 32 sites of 20 um x 20 um, each one plate over one gate, against 40 before: 38,400 um2 for the three channels instead of 48,000 um2. Thirty sites read 0.038 LSB at ff_1v89_85, which leaves less room for the 0.005 LSB scatter, so 32 were kept.

## Earlier arrangements

With four MIM plates on each VCTRL and two on each VCTRLP, a line ran 45 ps (1.16 LSB) faster than the same line on held control voltages, and 30 pF between VCTRL and VCTRLP cut that to 6 ps. The arrangements since then read as follows in the kickback bench (kickback_lsb; every plate 20 um x 20 um).

| Arrangement per channel | Sites | tt | ss_1v71_m20 | ff_1v89_85 | Run |
|---|---|---|---|---|---|
| 8 MIM to vss, 8 to vdd, 24 across | 40 | 0.17 | 0.16 | 0.32 | kickback bench |
| the same with a standard gate under every plate (nfet to vss, pfet to vdd, nfet across) | 40 | 0.031 | 0.025 | 0.072 | kickback bench; ff_1v89_85 read 0.072 again |
| 6 standard pfets to vdd and 34 standard nfets across, all 40 plates across | 40 | | | 0.042 | bench deck, capacitors replaced |
| 5 standard pfets to vdd and 29 low-threshold nfets across, all 34 plates across | 34 | | | 0.041 | bench deck, capacitors replaced |
| 34 low-threshold nfets and 34 plates across | 34 | | | 0.035 | bench deck, capacitors replaced |
| 32 low-threshold nfets and 32 plates across | 32 | 0.028 | 0.029 | 0.036 | bench deck, capacitors replaced |
| 30 low-threshold nfets and 30 plates across | 30 | 0.029 | | 0.038 | bench deck, capacitors replaced |

A bench deck with its capacitors replaced is the deck that signoff writes for the kickback bench, with the capacitor section of trim_dac swapped, run by plain ngspice.

## Settling from power-up

The dac bench's DAC and loads (its probe tiles replaced by the starving gates of the same 72 cells), with both supplies ramped from 0 in 10 ns and words 92, 0 and 127 on channels 0, 1 and 2, gives the time each VCTRL needs to come within 1 mV of its value after 3 ms:

| Corner | Word | Before | After |
|---|---|---|---|
| tt | 92 | 0.32 ms | 0.37 ms |
| tt | 0 | 0.27 ms | 0.30 ms |
| tt | 127 | 0.29 ms | 0.35 ms |
| ss_1v71_m20 | 92 | 1.9 ms | 2.3 ms |
| ss_1v71_m20 | 0 | 1.0 ms | 1.2 ms |
| ss_1v71_m20 | 127 | still moving at 3 ms | still moving at 3 ms |

The coupling slows settling by about a fifth, although the area is smaller: all of the capacitance now sits across the mirror, which turns a move of VCTRL into an opposite move of VCTRLP and so multiplies the coupling capacitance as seen from VCTRL, where 16 of the 40 sites used to go to the rails. Either way settling takes a fraction of a millisecond to milliseconds, so no bench relies on it: the arrival and whole-macro benches start from the operating point, so the whole-macro conversion at 29.3 ns finds VCTRL already settled.

## Supply noise

With no capacitor to a rail, VCTRLP follows vss rather than vdd above the mirror's bandwidth, through the channel-to-body capacitance of the coupling gates, and VCTRL follows VCTRLP. A fast move of vdd then reaches the starving pfets in full. No bench drives noise on the supplies of the lines yet.

## With the keepers in the controlled cell

The controlled cell then got cross-coupled keepers, and its starving devices grew from 2 um and 4 um to 5 um and 10 um, with keeper starving devices of 0.84 um and 1.68 um beside them (controlled-cell-keepers.md), so each stage holds about 2.9 times the gate area on VCTRL and VCTRLP. The still gates of dac.sp and dac_kickback.sp were sized to match. With the 32 coupling sites above, signoff sim runs of dac_kickback read 0.088 LSB at tt, 0.092 LSB at ss_1v71_m20 and 0.124 LSB at ff_1v89_85, so 0.05 LSB is missed again at every corner. The dac bench's span, step and string current still meet their goals (span 37.2 / 31.7, 27.0 / 47.3 and 40.5 / 29.3 %, step 0.26, 0.28 and 0.25 %). More coupling sites were not simulated: 34 sites gained only 0.001 LSB over 32 at ff_1v89_85 with the old cell, so the remainder may not fall as the capacitance grows.

## With the decoupling on the rails

The supply step (supply-step.md) needs VCTRLP held to vdd and VCTRL to vss, so the coupling sites became 32 sites from VCTRL to vss (plate and standard nfet gate) and 32 from VCTRLP to vdd (standard pfet gate, plates split between vdd and vss) in each channel: 64 sites instead of 32. A line's two charges no longer cancel, and kickback_lsb, from signoff sim runs of dac_kickback, rose again:

| Decoupling of each channel | tt | ss_1v71_m20 | ff_1v89_85 |
|---|---|---|---|
| 32 sites across (the design before) | 0.088 | 0.092 | 0.124 |
| 32 sites to vss and 32 to vdd (the design now, commit d210e1a) | 0.134 | 0.156 | 0.175 |
| 48 sites to vss and 48 to vdd, in a copy of the worktree | | | 0.123 |

Where the VCTRLP plates go makes no difference here, since vdd and vss are both still in this bench: 16 and 22 plates to vss read the same 0.1745 LSB at ff_1v89_85, with VCTRL kicked by 0.25 mV and VCTRLP by 0.61 mV. Half as much capacitance again took the figure at ff_1v89_85 down by the same share, so 0.05 LSB on the rails alone would take about three and a half times the capacitance of the present design, about 220 sites per channel, which no floorplan of the macro carries. A smaller charge, from smaller starving devices, would cost stage sigma (stage-sigma-budget.md), which is over its budget as it is. The kickback row is therefore missed at every corner.
