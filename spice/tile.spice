.subckt tile sa0 sab0 sy0 syb0 fa0 fab0 fy0 fyb0 q0
+ sa1 sab1 sy1 syb1 fa1 fab1 fy1 fyb1 q1
+ sa2 sab2 sy2 syb2 fa2 fab2 fy2 fyb2 q2
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd vss

* channel 0
xslow0 sa0 sab0 sy0 syb0 vctrl0 vctrlp0 vdd vss ctrl_cell
xfast0 fa0 fab0 fy0 fyb0 vdd vss fixed_cell
xsample0 sy0 fy0 q0 vdd vss tspc_dff
xdata0 syb0 vdd vss data_dummy
xclock0 fyb0 vdd vss clock_dummy

* channel 1
xslow1 sa1 sab1 sy1 syb1 vctrl1 vctrlp1 vdd vss ctrl_cell
xfast1 fa1 fab1 fy1 fyb1 vdd vss fixed_cell
xsample1 sy1 fy1 q1 vdd vss tspc_dff
xdata1 syb1 vdd vss data_dummy
xclock1 fyb1 vdd vss clock_dummy

* channel 2
xslow2 sa2 sab2 sy2 syb2 vctrl2 vctrlp2 vdd vss ctrl_cell
xfast2 fa2 fab2 fy2 fyb2 vdd vss fixed_cell
xsample2 sy2 fy2 q2 vdd vss tspc_dff
xdata2 syb2 vdd vss data_dummy
xclock2 fyb2 vdd vss clock_dummy

* estimated wire loads, 10 um of metal 1 to the next tile
cwire_sy0 sy0 vss 1.5f
cwire_syb0 syb0 vss 1.5f
cwire_fy0 fy0 vss 1.5f
cwire_fyb0 fyb0 vss 1.5f
cwire_sy1 sy1 vss 1.5f
cwire_syb1 syb1 vss 1.5f
cwire_fy1 fy1 vss 1.5f
cwire_fyb1 fyb1 vss 1.5f
cwire_sy2 sy2 vss 1.5f
cwire_syb2 syb2 vss 1.5f
cwire_fy2 fy2 vss 1.5f
cwire_fyb2 fyb2 vss 1.5f
.ends

* gates of a sampler's data input, on the unused wire of the slow pair
.subckt data_dummy g vdd vss
xp vdd g vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn vss g vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* gates of a sampler's clock input, on the unused wire of the fast pair
.subckt clock_dummy g vdd vss
xp1 vdd g vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 vdd g vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 vss g vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 vss g vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
