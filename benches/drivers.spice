* pin driver: a bench source through 100 ohm into two inverters of pad-driver size
.subckt pin_driver source out vdd vss
rsource source in 100
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* input of a logic gate, the size of the kit's smallest inverter
.subckt logic_load in vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn out in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends

* clock pins of the other interpolator's FF1 and FF2, held cleared
.subckt stop_clock_load clk clkd vdd vss
xff1 vss clk vss q1 qb1 vdd vss sdff
xff2 vss clkd vss q2 qb2 vdd vss sdff
.ends
