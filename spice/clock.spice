.subckt clock clk_in clk_s clk_p clkd_s clkd_p vctrl0 vctrlp0 vdd vss

* receiver
xrx1p clk_n clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrx1n clk_n clk_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrx2p clk_r clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrx2n clk_r clk_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clk to the two first flip-flops
xclk_s clk_r clk_s vdd vss clock_driver
xclk_p clk_r clk_p vdd vss clock_driver

* clkd through an aligner and three controlled cells on channel 0
* The first cell gives the two delay cells the slow input edge that they see in a line, and the
* fixed cell after them gives the drivers a sharp edge. Each selector's slow path carries the same
* first and end cells, so only the excess of the three delay cells is left.
xalign clk_r clkd_a clkd_ab vdd vss edge_aligner
xlead clkd_a clkd_ab clkd_0 clkd_0b vctrl0 vctrlp0 vdd vss ctrl_cell
xdelay1 clkd_0 clkd_0b clkd_1 clkd_1b vctrl0 vctrlp0 vdd vss ctrl_cell
xdelay2 clkd_1 clkd_1b clkd_2 clkd_2b vctrl0 vctrlp0 vdd vss ctrl_cell
xdelay3 clkd_2 clkd_2b clkd_5 clkd_5b vctrl0 vctrlp0 vdd vss ctrl_cell
xrestore clkd_5 clkd_5b clkd_3 clkd_3b vdd vss fixed_cell

* clkd buffer
* The slow paths carry no copy of this buffer. It adds the part of 2 D that the delay cells outside
* a line do not show: their nodes carry an estimated 1.5 fF of wire where a line node carries about
* 15 fF in the drawn tile, so the buffer opens with two small inverters, which put Omega - phi back
* near the middle of its 5 to 8 LSB.
xbuf0ap clkd_3n clkd_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf0an clkd_3n clkd_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf0bp clkd_3s clkd_3n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf0bn clkd_3s clkd_3n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf1p clkd_4n clkd_3s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbuf1n clkd_4n clkd_3s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf2p clkd_4 clkd_4n vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xbuf2n clkd_4 clkd_4n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xclkd_s clkd_4 clkd_s vdd vss clock_driver
xclkd_p clkd_4 clkd_p vdd vss clock_driver
xdummy clkd_3b clkd_dummy vdd vss clock_driver

* sampler data gates and wires, loading the controlled cells as in a line
xload_clkd_0_p vdd clkd_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_clkd_0_n vss clkd_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_clkd_0 clkd_0 vss 1.5f
xload_clkd_0b_p vdd clkd_0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_clkd_0b_n vss clkd_0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_clkd_0b clkd_0b vss 1.5f
xload_clkd_1_p vdd clkd_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_clkd_1_n vss clkd_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_clkd_1 clkd_1 vss 1.5f
xload_clkd_1b_p vdd clkd_1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_clkd_1b_n vss clkd_1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_clkd_1b clkd_1b vss 1.5f
xload_clkd_2_p vdd clkd_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_clkd_2_n vss clkd_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_clkd_2 clkd_2 vss 1.5f
xload_clkd_2b_p vdd clkd_2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_clkd_2b_n vss clkd_2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_clkd_2b clkd_2b vss 1.5f
xload_clkd_5_p vdd clkd_5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_clkd_5_n vss clkd_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_clkd_5 clkd_5 vss 1.5f
xload_clkd_5b_p vdd clkd_5b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_clkd_5b_n vss clkd_5b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_clkd_5b clkd_5b vss 1.5f

* estimated wire loads, equal runs to both interpolators
cwire_clk_s clk_s vss 20f
cwire_clk_p clk_p vss 20f
cwire_clkd_s clkd_s vss 20f
cwire_clkd_p clkd_p vss 20f
.ends

.subckt clock_driver a y vdd vss
xm1p mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm1n mid a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2p y mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2n y mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
