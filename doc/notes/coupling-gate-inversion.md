# Coupling gates only partly inverted at the fast corner

The first gates between VCTRL and VCTRLP were standard nfets with the gate on VCTRL, source and drain on VCTRLP and the body on vss, taken to stay inverted because VCTRL exceeds VCTRLP by at least 0.5 V. Their body sits 0.24 V to 0.47 V below the channel, which raises the threshold, and at ff_1v89_85 VCTRL exceeds VCTRLP by only 0.51 V. Under a 20 um x 20 um plate such a gate gave 1.48 pF across at ff_1v89_85, against 2.17 pF at ss_1v71_m20 and 2.4 pF for a gate to a rail. The coupling was therefore weakest at the corner with the largest charge, and ff_1v89_85 missed 0.05 LSB while the other corners met it.

Moving the rail capacitance into the coupling with these gates (6 pfets to vdd, 34 nfets across, all 40 plates across) brought ff_1v89_85 from 0.072 to 0.042 LSB with no area saved. A low-threshold nfet (nfet_01v8_lvt) in the same place gives 1.84 pF at ff_1v89_85, and with it 32 sites across reach 0.031 to 0.036 LSB at that corner. An nfet in an isolated p-well with its body on VCTRLP would give 2.13 pF, but asks for a deep n-well around the array and was not taken.

Capacitance of a MOS gate depends on its bias, and small-signal capacitance at the operating voltages of every corner (an ac run with the gate and channel on sources at those voltages) is the check, not the gate area.
