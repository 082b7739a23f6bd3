.subckt trim_inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt tap_tree2 vdd vss t0 t1 s0 s0_b y
xlow t0 y s0_b s0 vdd vss tap_switch
xhigh t1 y s0 s0_b vdd vss tap_switch
.ends

.subckt tap_tree4 vdd vss t0 t1 t2 t3 s0 s1 s0_b s1_b y
xlower vdd vss t0 t1 s0 s0_b y_lower tap_tree2
xupper vdd vss t2 t3 s0 s0_b y_upper tap_tree2
xlow y_lower y s1_b s1 vdd vss tap_switch
xhigh y_upper y s1 s1_b vdd vss tap_switch
.ends

.subckt tap_tree8 vdd vss t0 t1 t2 t3 t4 t5 t6 t7 s0 s1 s2 s0_b s1_b s2_b y
xlower vdd vss t0 t1 t2 t3 s0 s1 s0_b s1_b y_lower tap_tree4
xupper vdd vss t4 t5 t6 t7 s0 s1 s0_b s1_b y_upper tap_tree4
xlow y_lower y s2_b s2 vdd vss tap_switch
xhigh y_upper y s2 s2_b vdd vss tap_switch
.ends

.subckt tap_tree16 vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 s0 s1 s2 s3 s0_b s1_b s2_b s3_b y
xlower vdd vss t0 t1 t2 t3 t4 t5 t6 t7 s0 s1 s2 s0_b s1_b s2_b y_lower tap_tree8
xupper vdd vss t8 t9 t10 t11 t12 t13 t14 t15 s0 s1 s2 s0_b s1_b s2_b y_upper tap_tree8
xlow y_lower y s3_b s3 vdd vss tap_switch
xhigh y_upper y s3 s3_b vdd vss tap_switch
.ends

.subckt tap_tree32 vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25
+ t26 t27 t28 t29 t30 t31 s0 s1 s2 s3 s4 s0_b s1_b s2_b s3_b s4_b y
xlower vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 s0 s1 s2 s3 s0_b s1_b s2_b s3_b y_lower tap_tree16
xupper vdd vss t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 s0 s1 s2 s3 s0_b s1_b s2_b s3_b y_upper
+ tap_tree16
xlow y_lower y s4_b s4 vdd vss tap_switch
xhigh y_upper y s4 s4_b vdd vss tap_switch
.ends

.subckt tap_tree64 vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25
+ t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54
+ t55 t56 t57 t58 t59 t60 t61 t62 t63 s0 s1 s2 s3 s4 s5 s0_b s1_b s2_b s3_b s4_b s5_b y
xlower vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28
+ t29 t30 t31 s0 s1 s2 s3 s4 s0_b s1_b s2_b s3_b s4_b y_lower tap_tree32
xupper vdd vss t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57
+ t58 t59 t60 t61 t62 t63 s0 s1 s2 s3 s4 s0_b s1_b s2_b s3_b s4_b y_upper tap_tree32
xlow y_lower y s5_b s5 vdd vss tap_switch
xhigh y_upper y s5 s5_b vdd vss tap_switch
.ends

.subckt tap_tree128 vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24
+ t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53
+ t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82
+ t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95 t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109
+ t110 t111 t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 t127 s0 s1 s2 s3 s4 s5 s6 s0_b
+ s1_b s2_b s3_b s4_b s5_b s6_b y
xlower vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28
+ t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57
+ t58 t59 t60 t61 t62 t63 s0 s1 s2 s3 s4 s5 s0_b s1_b s2_b s3_b s4_b s5_b y_lower tap_tree64
xupper vdd vss t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89
+ t90 t91 t92 t93 t94 t95 t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111 t112 t113 t114
+ t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 t127 s0 s1 s2 s3 s4 s5 s0_b s1_b s2_b s3_b s4_b s5_b
+ y_upper tap_tree64
xlow y_lower y s6_b s6 vdd vss tap_switch
xhigh y_upper y s6 s6_b vdd vss tap_switch
.ends

* replica of the starving pair of ctrl_cell, at 1/5 of its 10 um and 20 um
* The pfet is 4.6 um rather than the 4 um of the cell's ratio: that balanced the odd and even stage
* delays of the first cell, which had no keepers, at D = 120 ps over the three corners, and it was
* kept when the keepers came, with the trim words found again.
.subckt trim_mirror vctrl vctrlp vdd vss
xn vctrlp vctrl vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp vctrlp vctrlp vdd vdd sky130_fd_pr__pfet_01v8 W=4.6 L=1 nf=1 ad=1.334 as=1.334 pd=9.78 ps=9.78
.ends

.subckt trim_decoupling vctrl vctrlp vdd vss

* vctrl to vss
* The nfet starving gates are held to vss and the pfet ones to vdd, so a step of vdd leaves every
* starving current as it was. Capacitance across the two, as used before, let vctrlp follow vss and
* put a 10 mV step in full on the pfets (1.85 LSB at the top of the window at tt).
xlow_plate0 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xlow_plate1 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xlow_plate2 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xlow_plate3 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xlow_plate4 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xlow_plate5 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xlow_plate6 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xlow_plate7 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xlow_plate8 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xlow_plate9 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xlow_plate10 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xlow_plate11 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xlow_plate12 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xlow_plate13 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xlow_plate14 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xlow_plate15 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xlow_plate16 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xlow_plate17 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xlow_plate18 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xlow_plate19 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xlow_plate20 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xlow_plate21 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xlow_plate22 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xlow_plate23 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xlow_plate24 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xlow_plate25 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xlow_plate26 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xlow_plate27 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xlow_plate28 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xlow_plate29 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xlow_plate30 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xlow_plate31 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xlow_gate0 vss vctrl vss vss sky130_fd_pr__nfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xlow_gate1 vss vctrl vss vss sky130_fd_pr__nfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xlow_gate2 vss vctrl vss vss sky130_fd_pr__nfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xlow_gate3 vss vctrl vss vss sky130_fd_pr__nfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xlow_gate4 vss vctrl vss vss sky130_fd_pr__nfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xlow_gate5 vss vctrl vss vss sky130_fd_pr__nfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xlow_gate6 vss vctrl vss vss sky130_fd_pr__nfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xlow_gate7 vss vctrl vss vss sky130_fd_pr__nfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xlow_gate8 vss vctrl vss vss sky130_fd_pr__nfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xlow_gate9 vss vctrl vss vss sky130_fd_pr__nfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xlow_gate10 vss vctrl vss vss sky130_fd_pr__nfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xlow_gate11 vss vctrl vss vss sky130_fd_pr__nfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xlow_gate12 vss vctrl vss vss sky130_fd_pr__nfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xlow_gate13 vss vctrl vss vss sky130_fd_pr__nfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xlow_gate14 vss vctrl vss vss sky130_fd_pr__nfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xlow_gate15 vss vctrl vss vss sky130_fd_pr__nfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xlow_gate16 vss vctrl vss vss sky130_fd_pr__nfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xlow_gate17 vss vctrl vss vss sky130_fd_pr__nfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xlow_gate18 vss vctrl vss vss sky130_fd_pr__nfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xlow_gate19 vss vctrl vss vss sky130_fd_pr__nfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xlow_gate20 vss vctrl vss vss sky130_fd_pr__nfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xlow_gate21 vss vctrl vss vss sky130_fd_pr__nfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xlow_gate22 vss vctrl vss vss sky130_fd_pr__nfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xlow_gate23 vss vctrl vss vss sky130_fd_pr__nfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xlow_gate24 vss vctrl vss vss sky130_fd_pr__nfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xlow_gate25 vss vctrl vss vss sky130_fd_pr__nfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xlow_gate26 vss vctrl vss vss sky130_fd_pr__nfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xlow_gate27 vss vctrl vss vss sky130_fd_pr__nfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xlow_gate28 vss vctrl vss vss sky130_fd_pr__nfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xlow_gate29 vss vctrl vss vss sky130_fd_pr__nfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xlow_gate30 vss vctrl vss vss sky130_fd_pr__nfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xlow_gate31 vss vctrl vss vss sky130_fd_pr__nfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6

* vctrlp to vdd
* 22 of the 32 plates over the pfet gates go to vss, so that vctrlp follows about four fifths of a step of
* vdd. The fixed cells of the fast line speed up with vdd, and the starving pfets must gain a little
* drive to follow them.
xhigh_plate0 vctrlp vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xhigh_plate1 vctrlp vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xhigh_plate2 vctrlp vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xhigh_plate3 vctrlp vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xhigh_plate4 vctrlp vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xhigh_plate5 vctrlp vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xhigh_plate6 vctrlp vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xhigh_plate7 vctrlp vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xhigh_plate8 vctrlp vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xhigh_plate9 vctrlp vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xhigh_plate10 vctrlp vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xhigh_plate11 vctrlp vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xhigh_plate12 vctrlp vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xhigh_plate13 vctrlp vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xhigh_plate14 vctrlp vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xhigh_plate15 vctrlp vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xhigh_plate16 vctrlp vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xhigh_plate17 vctrlp vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xhigh_plate18 vctrlp vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xhigh_plate19 vctrlp vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xhigh_plate20 vctrlp vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xhigh_plate21 vctrlp vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xhigh_plate22 vctrlp vdd sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xhigh_plate23 vctrlp vdd sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xhigh_plate24 vctrlp vdd sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xhigh_plate25 vctrlp vdd sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xhigh_plate26 vctrlp vdd sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xhigh_plate27 vctrlp vdd sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xhigh_plate28 vctrlp vdd sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xhigh_plate29 vctrlp vdd sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xhigh_plate30 vctrlp vdd sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xhigh_plate31 vctrlp vdd sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xhigh_gate0 vdd vctrlp vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xhigh_gate1 vdd vctrlp vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xhigh_gate2 vdd vctrlp vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xhigh_gate3 vdd vctrlp vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xhigh_gate4 vdd vctrlp vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xhigh_gate5 vdd vctrlp vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xhigh_gate6 vdd vctrlp vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xhigh_gate7 vdd vctrlp vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xhigh_gate8 vdd vctrlp vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xhigh_gate9 vdd vctrlp vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xhigh_gate10 vdd vctrlp vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xhigh_gate11 vdd vctrlp vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xhigh_gate12 vdd vctrlp vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xhigh_gate13 vdd vctrlp vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xhigh_gate14 vdd vctrlp vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xhigh_gate15 vdd vctrlp vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xhigh_gate16 vdd vctrlp vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xhigh_gate17 vdd vctrlp vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xhigh_gate18 vdd vctrlp vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xhigh_gate19 vdd vctrlp vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xhigh_gate20 vdd vctrlp vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xhigh_gate21 vdd vctrlp vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xhigh_gate22 vdd vctrlp vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xhigh_gate23 vdd vctrlp vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xhigh_gate24 vdd vctrlp vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xhigh_gate25 vdd vctrlp vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xhigh_gate26 vdd vctrlp vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xhigh_gate27 vdd vctrlp vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xhigh_gate28 vdd vctrlp vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xhigh_gate29 vdd vctrlp vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xhigh_gate30 vdd vctrlp vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xhigh_gate31 vdd vctrlp vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
.ends

.subckt trim_channel vdd vss tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35
+ tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54
+ tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 tap64 tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73
+ tap74 tap75 tap76 tap77 tap78 tap79 tap80 tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 tap89 tap90 tap91 tap92
+ tap93 tap94 tap95 tap96 tap97 tap98 tap99 tap100 tap101 tap102 tap103 tap104 tap105 tap106 tap107 tap108 tap109 tap110
+ tap111 tap112 tap113 tap114 tap115 tap116 tap117 tap118 tap119 tap120 tap121 tap122 tap123 tap124 tap125 tap126 tap127
+ trim_0 trim_1 trim_2 trim_3 trim_4 trim_5 trim_6 vctrl vctrlp

* select buffers
xbuffer0 trim_0 sel0_b vdd vss trim_inverter
xdriver0 sel0_b sel0 vdd vss trim_inverter
xbuffer1 trim_1 sel1_b vdd vss trim_inverter
xdriver1 sel1_b sel1 vdd vss trim_inverter
xbuffer2 trim_2 sel2_b vdd vss trim_inverter
xdriver2 sel2_b sel2 vdd vss trim_inverter
xbuffer3 trim_3 sel3_b vdd vss trim_inverter
xdriver3 sel3_b sel3 vdd vss trim_inverter
xbuffer4 trim_4 sel4_b vdd vss trim_inverter
xdriver4 sel4_b sel4 vdd vss trim_inverter
xbuffer5 trim_5 sel5_b vdd vss trim_inverter
xdriver5 sel5_b sel5 vdd vss trim_inverter
xbuffer6 trim_6 sel6_b vdd vss trim_inverter
xdriver6 sel6_b sel6 vdd vss trim_inverter

* tap tree
xtree vdd vss tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18
+ tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37
+ tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56
+ tap57 tap58 tap59 tap60 tap61 tap62 tap63 tap64 tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74 tap75
+ tap76 tap77 tap78 tap79 tap80 tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 tap89 tap90 tap91 tap92 tap93 tap94
+ tap95 tap96 tap97 tap98 tap99 tap100 tap101 tap102 tap103 tap104 tap105 tap106 tap107 tap108 tap109 tap110 tap111
+ tap112 tap113 tap114 tap115 tap116 tap117 tap118 tap119 tap120 tap121 tap122 tap123 tap124 tap125 tap126 tap127 sel0
+ sel1 sel2 sel3 sel4 sel5 sel6 sel0_b sel1_b sel2_b sel3_b sel4_b sel5_b sel6_b vctrl tap_tree128

xmirror vctrl vctrlp vdd vss trim_mirror

xdecoupling vctrl vctrlp vdd vss trim_decoupling
.ends

.subckt trim_dac trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim0_6 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5
+ trim1_6 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim2_6 vctrl0 vctrl1 vctrl2 vctrlp0 vctrlp1 vctrlp2 vdd vss
xstring vdd vss tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18
+ tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37
+ tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56
+ tap57 tap58 tap59 tap60 tap61 tap62 tap63 tap64 tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74 tap75
+ tap76 tap77 tap78 tap79 tap80 tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 tap89 tap90 tap91 tap92 tap93 tap94
+ tap95 tap96 tap97 tap98 tap99 tap100 tap101 tap102 tap103 tap104 tap105 tap106 tap107 tap108 tap109 tap110 tap111
+ tap112 tap113 tap114 tap115 tap116 tap117 tap118 tap119 tap120 tap121 tap122 tap123 tap124 tap125 tap126 tap127
+ res_string
xchannel0 vdd vss tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17
+ tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36
+ tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55
+ tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 tap64 tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74
+ tap75 tap76 tap77 tap78 tap79 tap80 tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 tap89 tap90 tap91 tap92 tap93
+ tap94 tap95 tap96 tap97 tap98 tap99 tap100 tap101 tap102 tap103 tap104 tap105 tap106 tap107 tap108 tap109 tap110
+ tap111 tap112 tap113 tap114 tap115 tap116 tap117 tap118 tap119 tap120 tap121 tap122 tap123 tap124 tap125 tap126 tap127
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim0_6 vctrl0 vctrlp0 trim_channel
xchannel1 vdd vss tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17
+ tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36
+ tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55
+ tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 tap64 tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74
+ tap75 tap76 tap77 tap78 tap79 tap80 tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 tap89 tap90 tap91 tap92 tap93
+ tap94 tap95 tap96 tap97 tap98 tap99 tap100 tap101 tap102 tap103 tap104 tap105 tap106 tap107 tap108 tap109 tap110
+ tap111 tap112 tap113 tap114 tap115 tap116 tap117 tap118 tap119 tap120 tap121 tap122 tap123 tap124 tap125 tap126 tap127
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim1_6 vctrl1 vctrlp1 trim_channel
xchannel2 vdd vss tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17
+ tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36
+ tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55
+ tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 tap64 tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74
+ tap75 tap76 tap77 tap78 tap79 tap80 tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 tap89 tap90 tap91 tap92 tap93
+ tap94 tap95 tap96 tap97 tap98 tap99 tap100 tap101 tap102 tap103 tap104 tap105 tap106 tap107 tap108 tap109 tap110
+ tap111 tap112 tap113 tap114 tap115 tap116 tap117 tap118 tap119 tap120 tap121 tap122 tap123 tap124 tap125 tap126 tap127
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim2_6 vctrl2 vctrlp2 trim_channel
.ends
