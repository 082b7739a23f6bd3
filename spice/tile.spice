.subckt tile sa0 sab0 sy0 syb0 fa0 fab0 fy0 fyb0 q0
+ sa1 sab1 sy1 syb1 fa1 fab1 fy1 fyb1 q1
+ sa2 sab2 sy2 syb2 fa2 fab2 fy2 fyb2 q2
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd vss

* channel 0
xslow0 sa0 sab0 sy0 syb0 vctrl0 vctrlp0 vdd vss ctrl_cell
xfast0 fa0 fab0 fy0 fyb0 vdd vss fixed_cell
xdata_buffer0 syb0 d0 vdd vss data_buffer
xclock_buffer0 fyb0 c0 vdd vss clock_buffer
xsample0 d0 c0 q0 vdd vss tspc_dff
xdata_twin0 sy0 dt0 vdd vss data_buffer
xclock_twin0 fy0 ct0 vdd vss clock_buffer
xdata0 dt0 vdd vss data_dummy
xclock0 ct0 vdd vss clock_dummy

* channel 1
xslow1 sa1 sab1 sy1 syb1 vctrl1 vctrlp1 vdd vss ctrl_cell
xfast1 fa1 fab1 fy1 fyb1 vdd vss fixed_cell
xdata_buffer1 syb1 d1 vdd vss data_buffer
xclock_buffer1 fyb1 c1 vdd vss clock_buffer
xsample1 d1 c1 q1 vdd vss tspc_dff
xdata_twin1 sy1 dt1 vdd vss data_buffer
xclock_twin1 fy1 ct1 vdd vss clock_buffer
xdata1 dt1 vdd vss data_dummy
xclock1 ct1 vdd vss clock_dummy

* channel 2
xslow2 sa2 sab2 sy2 syb2 vctrl2 vctrlp2 vdd vss ctrl_cell
xfast2 fa2 fab2 fy2 fyb2 vdd vss fixed_cell
xdata_buffer2 syb2 d2 vdd vss data_buffer
xclock_buffer2 fyb2 c2 vdd vss clock_buffer
xsample2 d2 c2 q2 vdd vss tspc_dff
xdata_twin2 sy2 dt2 vdd vss data_buffer
xclock_twin2 fy2 ct2 vdd vss clock_buffer
xdata2 dt2 vdd vss data_dummy
xclock2 ct2 vdd vss clock_dummy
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

.subckt data_buffer a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt clock_buffer a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
