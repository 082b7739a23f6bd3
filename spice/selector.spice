.subckt selector event data clear_n clk clkd q fired slow_y slow_yb fast_y fast_yb vctrl0 vctrlp0 vdd vss

* event latch, captured on clk and again on clkd
xlatch data event clear_n q q_b vdd vss sdff
xff1 q clk clear_n ff1_q ff1_qb vdd vss sdff
xff2 ff1_q clkd clear_n ff2_q ff2_qb vdd vss sdff

* fired to the logic from the complement, so the launch output is not loaded
xfiredp fired ff2_qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfiredn fired ff2_qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfast ff2_q fast_y fast_yb vdd vss edge_aligner
* fast_y rises through two inverters and fast_yb falls through the pass gate and one inverter,
* and under three launch cells fast_yb fell about 3 ps early at tt and 5 ps at ss_1v71_m20, so
* fast_yb carries this gate load, which slows it in step with the corner
xload_fast_yb_p vdd fast_yb vdd vdd sky130_fd_pr__pfet_01v8 w=2.24 l=0.15 ad=0.6496 as=0.6496 pd=5.06 ps=5.06
xload_fast_yb_n vss fast_yb vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82

* slow path mirrors the clkd path with fixed cells in place of the controlled ones
xslow_align q slow_a slow_ab vdd vss edge_aligner
xslow_lead slow_a slow_ab slow_l slow_lb vctrl0 vctrlp0 vdd vss ctrl_cell
xslow_fixed1 slow_l slow_lb slow_f1 slow_f1b vdd vss fixed_cell
xslow_fixed2 slow_f1 slow_f1b slow_f2 slow_f2b vdd vss fixed_cell
xslow_fixed3 slow_f2 slow_f2b slow_f4 slow_f4b vdd vss fixed_cell
xslow_fixed4 slow_f4 slow_f4b slow_f3 slow_f3b vdd vss fixed_cell
xreplica vdd slow_f3 clear_n rep_q rep_qb vdd vss sdff
xslow rep_q slow_y slow_yb vdd vss edge_aligner

* sampler gates and wires, loading the slow path cells as in a line
xload_slow_l_p vdd slow_l vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_slow_l_n vss slow_l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_slow_l slow_l vss 1.5f
xload_slow_lb_p vdd slow_lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_slow_lb_n vss slow_lb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_slow_lb slow_lb vss 1.5f
xload_slow_f1_p1 vdd slow_f1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_slow_f1_p2 vdd slow_f1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_slow_f1_n1 vss slow_f1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_slow_f1_n2 vss slow_f1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwire_slow_f1 slow_f1 vss 1.5f
xload_slow_f1b_p1 vdd slow_f1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_slow_f1b_p2 vdd slow_f1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_slow_f1b_n1 vss slow_f1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_slow_f1b_n2 vss slow_f1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwire_slow_f1b slow_f1b vss 1.5f
xload_slow_f2_p1 vdd slow_f2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_slow_f2_p2 vdd slow_f2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_slow_f2_n1 vss slow_f2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_slow_f2_n2 vss slow_f2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwire_slow_f2 slow_f2 vss 1.5f
xload_slow_f2b_p1 vdd slow_f2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_slow_f2b_p2 vdd slow_f2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_slow_f2b_n1 vss slow_f2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_slow_f2b_n2 vss slow_f2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwire_slow_f2b slow_f2b vss 1.5f
xload_slow_f4_p1 vdd slow_f4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_slow_f4_p2 vdd slow_f4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_slow_f4_n1 vss slow_f4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_slow_f4_n2 vss slow_f4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwire_slow_f4 slow_f4 vss 1.5f
xload_slow_f4b_p1 vdd slow_f4b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_slow_f4b_p2 vdd slow_f4b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_slow_f4b_n1 vss slow_f4b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xload_slow_f4b_n2 vss slow_f4b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwire_slow_f4b slow_f4b vss 1.5f

* replica of the fired buffer keeps both flip-flop outputs loaded alike
xrep_load_p rep_load rep_qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrep_load_n rep_load rep_qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwire_rep_load rep_load vss 10f

* estimated wire loads
cwire_q q vss 5f
cwire_fired fired vss 10f
cwire_slow_f3 slow_f3 vss 5f
.ends
