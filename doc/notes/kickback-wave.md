# Kickback lasts as long as a line is in flight

With four 20 um x 20 um MIM capacitors on each VCTRL and two on each VCTRLP, a line ran 45 ps (1.16 LSB) faster than the same line on held control voltages. The charge does not return within each stage as expected: a starving device that conducts holds about a third less gate charge than one at rest, and one or two stages of every running line conduct at any time. VCTRL therefore sits about 0.7 mV high and VCTRLP about 1.7 mV low for the whole 6.5 ns flight of each line, and every stage of both lines sees it. Capacitance between VCTRL and VCTRLP cancels most of it, because the two charges have opposite signs and a common move of both voltages barely changes the delay (30 pF between them cut the error to 6 ps).

With eight capacitors to vss, eight to vdd and 24 between VCTRL and VCTRLP (all 20 um x 20 um), the kickback bench reads 0.17 LSB at tt, 0.16 LSB at ss_1v71_m20 and 0.32 LSB at ff_1v89_85, so 0.05 LSB is not met yet. Build-up over four conversions at 5 Mconversions/s adds at most 0.6 ps.

Gate capacitance under every MIM plate (an nfet of W = 18 um, L = 18 um, four fingers, about 2.5 pF) roughly quadruples the capacitance in the same area. The plates to vss get nfets from VCTRL to vss, the plates to vdd get pfets from VCTRLP to vdd, and the plates between the two get nfets with their gate on VCTRL and their source and drain on VCTRLP, which stay inverted since VCTRL exceeds VCTRLP by at least 0.5 V. With the L = 1 um mirror the kickback bench then reads 0.031 LSB at tt, 0.025 LSB at ss_1v71_m20 and 0.072 LSB at ff_1v89_85, so the fast corner still misses 0.05 LSB. Build-up over four conversions stays under 0.1 ps.
