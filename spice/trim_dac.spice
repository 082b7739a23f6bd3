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

* replica of the starving pair of ctrl_cell, at 2/5 of its 5 um and 10 um
* The pfet is 4.6 um rather than the 4 um of the cell's ratio: that balanced the odd and even stage
* delays of the first cell, which had no keepers, at D = 120 ps over the three corners, and it was
* kept when the keepers came, with the trim words found again.
.subckt trim_mirror vctrl vctrlp vdd vss
xn vctrlp vctrl vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp vctrlp vctrlp vdd vdd sky130_fd_pr__pfet_01v8 W=4.6 L=1 nf=1 ad=1.334 as=1.334 pd=9.78 ps=9.78
.ends

.subckt trim_coupling vctrl vctrlp vdd vss
* Every plate and every gate below it sits between vctrl and vctrlp, and none goes to a rail. A running
* line raises vctrl and lowers vctrlp, which both speed it up; across these capacitors the two charges
* mostly cancel, and the common move that is left barely changes the delay. The rails see only the line
* gates and the channel-to-body capacitance of these gates, about 12 pF on vctrlp at ff_1v89_85.
* 32 pairs read 0.028 to 0.036 LSB at the three corners; 34 gain only 0.001 LSB at ff_1v89_85.
xcouple0 vctrl vctrlp sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xcouple1 vctrl vctrlp sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xcouple2 vctrl vctrlp sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xcouple3 vctrl vctrlp sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xcouple4 vctrl vctrlp sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xcouple5 vctrl vctrlp sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xcouple6 vctrl vctrlp sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xcouple7 vctrl vctrlp sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xcouple8 vctrl vctrlp sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xcouple9 vctrl vctrlp sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xcouple10 vctrl vctrlp sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xcouple11 vctrl vctrlp sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xcouple12 vctrl vctrlp sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xcouple13 vctrl vctrlp sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xcouple14 vctrl vctrlp sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xcouple15 vctrl vctrlp sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xcouple16 vctrl vctrlp sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xcouple17 vctrl vctrlp sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xcouple18 vctrl vctrlp sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xcouple19 vctrl vctrlp sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xcouple20 vctrl vctrlp sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xcouple21 vctrl vctrlp sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xcouple22 vctrl vctrlp sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xcouple23 vctrl vctrlp sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xcouple24 vctrl vctrlp sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xcouple25 vctrl vctrlp sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xcouple26 vctrl vctrlp sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xcouple27 vctrl vctrlp sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xcouple28 vctrl vctrlp sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xcouple29 vctrl vctrlp sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xcouple30 vctrl vctrlp sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xcouple31 vctrl vctrlp sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
* Use low-threshold gates here: vctrl exceeds vctrlp by only 0.51 V at ff_1v89_85 and the body sits
* 0.47 V below the channel, so a standard nfet is only partly inverted there (1.5 pF against 1.9 pF under a plate).
xgate0 vctrlp vctrl vctrlp vss sky130_fd_pr__nfet_01v8_lvt W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xgate1 vctrlp vctrl vctrlp vss sky130_fd_pr__nfet_01v8_lvt W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xgate2 vctrlp vctrl vctrlp vss sky130_fd_pr__nfet_01v8_lvt W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xgate3 vctrlp vctrl vctrlp vss sky130_fd_pr__nfet_01v8_lvt W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xgate4 vctrlp vctrl vctrlp vss sky130_fd_pr__nfet_01v8_lvt W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xgate5 vctrlp vctrl vctrlp vss sky130_fd_pr__nfet_01v8_lvt W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xgate6 vctrlp vctrl vctrlp vss sky130_fd_pr__nfet_01v8_lvt W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xgate7 vctrlp vctrl vctrlp vss sky130_fd_pr__nfet_01v8_lvt W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xgate8 vctrlp vctrl vctrlp vss sky130_fd_pr__nfet_01v8_lvt W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xgate9 vctrlp vctrl vctrlp vss sky130_fd_pr__nfet_01v8_lvt W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xgate10 vctrlp vctrl vctrlp vss sky130_fd_pr__nfet_01v8_lvt W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xgate11 vctrlp vctrl vctrlp vss sky130_fd_pr__nfet_01v8_lvt W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xgate12 vctrlp vctrl vctrlp vss sky130_fd_pr__nfet_01v8_lvt W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xgate13 vctrlp vctrl vctrlp vss sky130_fd_pr__nfet_01v8_lvt W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xgate14 vctrlp vctrl vctrlp vss sky130_fd_pr__nfet_01v8_lvt W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xgate15 vctrlp vctrl vctrlp vss sky130_fd_pr__nfet_01v8_lvt W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xgate16 vctrlp vctrl vctrlp vss sky130_fd_pr__nfet_01v8_lvt W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xgate17 vctrlp vctrl vctrlp vss sky130_fd_pr__nfet_01v8_lvt W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xgate18 vctrlp vctrl vctrlp vss sky130_fd_pr__nfet_01v8_lvt W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xgate19 vctrlp vctrl vctrlp vss sky130_fd_pr__nfet_01v8_lvt W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xgate20 vctrlp vctrl vctrlp vss sky130_fd_pr__nfet_01v8_lvt W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xgate21 vctrlp vctrl vctrlp vss sky130_fd_pr__nfet_01v8_lvt W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xgate22 vctrlp vctrl vctrlp vss sky130_fd_pr__nfet_01v8_lvt W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xgate23 vctrlp vctrl vctrlp vss sky130_fd_pr__nfet_01v8_lvt W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xgate24 vctrlp vctrl vctrlp vss sky130_fd_pr__nfet_01v8_lvt W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xgate25 vctrlp vctrl vctrlp vss sky130_fd_pr__nfet_01v8_lvt W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xgate26 vctrlp vctrl vctrlp vss sky130_fd_pr__nfet_01v8_lvt W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xgate27 vctrlp vctrl vctrlp vss sky130_fd_pr__nfet_01v8_lvt W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xgate28 vctrlp vctrl vctrlp vss sky130_fd_pr__nfet_01v8_lvt W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xgate29 vctrlp vctrl vctrlp vss sky130_fd_pr__nfet_01v8_lvt W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xgate30 vctrlp vctrl vctrlp vss sky130_fd_pr__nfet_01v8_lvt W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
xgate31 vctrlp vctrl vctrlp vss sky130_fd_pr__nfet_01v8_lvt W=18 L=18 nf=4 ad=5.22 as=5.22 pd=38.6 ps=38.6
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

xcoupling vctrl vctrlp vdd vss trim_coupling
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
