.subckt interpolator_front event data clear_n clk clkd q fired s0_0 sb0_0 f0_0 fb0_0 s1_0 sb1_0 f1_0 fb1_0
+ s2_0 sb2_0 f2_0 fb2_0 vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd vss

* edge selection
xselect event data clear_n clk clkd q fired slow_y slow_yb fast_y fast_yb vctrl0 vctrlp0 vdd vss selector

* launch cells, channel k slow exceeds fast by k LSB
xlaunch_slow0 slow_y slow_yb ls0 lsb0 vctrl0 vctrlp0 vdd vss ctrl_cell
xlaunch_slow1 slow_y slow_yb ls1 lsb1 vctrl1 vctrlp1 vdd vss ctrl_cell
xlaunch_slow2 slow_y slow_yb ls2 lsb2 vctrl2 vctrlp2 vdd vss ctrl_cell
xlaunch_fast0 fast_y fast_yb lf0 lfb0 vctrl0 vctrlp0 vdd vss launch2
xlaunch_fast1 fast_y fast_yb lf1 lfb1 vctrl1 vctrlp1 vdd vss launch1
xlaunch_fast2 fast_y fast_yb lf2 lfb2 vdd vss fixed_cell

* unsampled stage, a whole tile, so that stage 1's controlled cell is driven by a controlled cell
xstage0 ls0 lsb0 s0_0 sb0_0 lf0 lfb0 f0_0 fb0_0 q0_first
+ ls1 lsb1 s1_0 sb1_0 lf1 lfb1 f1_0 fb1_0 q1_first
+ ls2 lsb2 s2_0 sb2_0 lf2 lfb2 f2_0 fb2_0 q2_first
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd vss tile
.ends

* supplies lead the port list: ngspice rewrites a node named like a parameter
* (vdd) once a call line passes about 98 nodes
.subckt interpolator vdd vss event data clear_n clk clkd q fired
+ therm_0 therm_1 therm_2 therm_3 therm_4 therm_5 therm_6 therm_7 therm_8 therm_9 therm_10 therm_11
+ therm_12 therm_13 therm_14 therm_15 therm_16 therm_17 therm_18 therm_19 therm_20 therm_21 therm_22 therm_23
+ therm_24 therm_25 therm_26 therm_27 therm_28 therm_29 therm_30 therm_31 therm_32 therm_33 therm_34 therm_35
+ therm_36 therm_37 therm_38 therm_39 therm_40 therm_41 therm_42 therm_43 therm_44 therm_45 therm_46 therm_47
+ therm_48 therm_49 therm_50 therm_51 therm_52 therm_53 therm_54 therm_55 therm_56 therm_57 therm_58 therm_59
+ therm_60 therm_61 therm_62 therm_63 therm_64 therm_65 therm_66 therm_67 therm_68 therm_69 therm_70 therm_71
+ therm_72 therm_73 therm_74 therm_75 therm_76 therm_77 therm_78 therm_79 therm_80 therm_81 therm_82 therm_83
+ therm_84 therm_85 therm_86 therm_87 therm_88 therm_89 therm_90 therm_91 therm_92 therm_93 therm_94 therm_95
+ therm_96 therm_97 therm_98 therm_99 therm_100 therm_101 therm_102 therm_103 therm_104 therm_105 therm_106 therm_107
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2

* edge selection, launch cells and the unsampled stage
xfront event data clear_n clk clkd q fired s0_0 sb0_0 f0_0 fb0_0 s1_0 sb1_0 f1_0 fb1_0 s2_0 sb2_0 f2_0 fb2_0
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd vss interpolator_front

* sampled stages
xstage1 s0_0 sb0_0 s0_1 sb0_1 f0_0 fb0_0 f0_1 fb0_1 therm_0
+ s1_0 sb1_0 s1_1 sb1_1 f1_0 fb1_0 f1_1 fb1_1 therm_36
+ s2_0 sb2_0 s2_1 sb2_1 f2_0 fb2_0 f2_1 fb2_1 therm_72
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd vss tile
xstage2 s0_1 sb0_1 s0_2 sb0_2 f0_1 fb0_1 f0_2 fb0_2 therm_1
+ s1_1 sb1_1 s1_2 sb1_2 f1_1 fb1_1 f1_2 fb1_2 therm_37
+ s2_1 sb2_1 s2_2 sb2_2 f2_1 fb2_1 f2_2 fb2_2 therm_73
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd vss tile
xstage3 s0_2 sb0_2 s0_3 sb0_3 f0_2 fb0_2 f0_3 fb0_3 therm_2
+ s1_2 sb1_2 s1_3 sb1_3 f1_2 fb1_2 f1_3 fb1_3 therm_38
+ s2_2 sb2_2 s2_3 sb2_3 f2_2 fb2_2 f2_3 fb2_3 therm_74
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd vss tile
xstage4 s0_3 sb0_3 s0_4 sb0_4 f0_3 fb0_3 f0_4 fb0_4 therm_3
+ s1_3 sb1_3 s1_4 sb1_4 f1_3 fb1_3 f1_4 fb1_4 therm_39
+ s2_3 sb2_3 s2_4 sb2_4 f2_3 fb2_3 f2_4 fb2_4 therm_75
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd vss tile
xstage5 s0_4 sb0_4 s0_5 sb0_5 f0_4 fb0_4 f0_5 fb0_5 therm_4
+ s1_4 sb1_4 s1_5 sb1_5 f1_4 fb1_4 f1_5 fb1_5 therm_40
+ s2_4 sb2_4 s2_5 sb2_5 f2_4 fb2_4 f2_5 fb2_5 therm_76
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd vss tile
xstage6 s0_5 sb0_5 s0_6 sb0_6 f0_5 fb0_5 f0_6 fb0_6 therm_5
+ s1_5 sb1_5 s1_6 sb1_6 f1_5 fb1_5 f1_6 fb1_6 therm_41
+ s2_5 sb2_5 s2_6 sb2_6 f2_5 fb2_5 f2_6 fb2_6 therm_77
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd vss tile
xstage7 s0_6 sb0_6 s0_7 sb0_7 f0_6 fb0_6 f0_7 fb0_7 therm_6
+ s1_6 sb1_6 s1_7 sb1_7 f1_6 fb1_6 f1_7 fb1_7 therm_42
+ s2_6 sb2_6 s2_7 sb2_7 f2_6 fb2_6 f2_7 fb2_7 therm_78
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd vss tile
xstage8 s0_7 sb0_7 s0_8 sb0_8 f0_7 fb0_7 f0_8 fb0_8 therm_7
+ s1_7 sb1_7 s1_8 sb1_8 f1_7 fb1_7 f1_8 fb1_8 therm_43
+ s2_7 sb2_7 s2_8 sb2_8 f2_7 fb2_7 f2_8 fb2_8 therm_79
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd vss tile
xstage9 s0_8 sb0_8 s0_9 sb0_9 f0_8 fb0_8 f0_9 fb0_9 therm_8
+ s1_8 sb1_8 s1_9 sb1_9 f1_8 fb1_8 f1_9 fb1_9 therm_44
+ s2_8 sb2_8 s2_9 sb2_9 f2_8 fb2_8 f2_9 fb2_9 therm_80
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd vss tile
xstage10 s0_9 sb0_9 s0_10 sb0_10 f0_9 fb0_9 f0_10 fb0_10 therm_9
+ s1_9 sb1_9 s1_10 sb1_10 f1_9 fb1_9 f1_10 fb1_10 therm_45
+ s2_9 sb2_9 s2_10 sb2_10 f2_9 fb2_9 f2_10 fb2_10 therm_81
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd vss tile
xstage11 s0_10 sb0_10 s0_11 sb0_11 f0_10 fb0_10 f0_11 fb0_11 therm_10
+ s1_10 sb1_10 s1_11 sb1_11 f1_10 fb1_10 f1_11 fb1_11 therm_46
+ s2_10 sb2_10 s2_11 sb2_11 f2_10 fb2_10 f2_11 fb2_11 therm_82
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd vss tile
xstage12 s0_11 sb0_11 s0_12 sb0_12 f0_11 fb0_11 f0_12 fb0_12 therm_11
+ s1_11 sb1_11 s1_12 sb1_12 f1_11 fb1_11 f1_12 fb1_12 therm_47
+ s2_11 sb2_11 s2_12 sb2_12 f2_11 fb2_11 f2_12 fb2_12 therm_83
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd vss tile
xstage13 s0_12 sb0_12 s0_13 sb0_13 f0_12 fb0_12 f0_13 fb0_13 therm_12
+ s1_12 sb1_12 s1_13 sb1_13 f1_12 fb1_12 f1_13 fb1_13 therm_48
+ s2_12 sb2_12 s2_13 sb2_13 f2_12 fb2_12 f2_13 fb2_13 therm_84
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd vss tile
xstage14 s0_13 sb0_13 s0_14 sb0_14 f0_13 fb0_13 f0_14 fb0_14 therm_13
+ s1_13 sb1_13 s1_14 sb1_14 f1_13 fb1_13 f1_14 fb1_14 therm_49
+ s2_13 sb2_13 s2_14 sb2_14 f2_13 fb2_13 f2_14 fb2_14 therm_85
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd vss tile
xstage15 s0_14 sb0_14 s0_15 sb0_15 f0_14 fb0_14 f0_15 fb0_15 therm_14
+ s1_14 sb1_14 s1_15 sb1_15 f1_14 fb1_14 f1_15 fb1_15 therm_50
+ s2_14 sb2_14 s2_15 sb2_15 f2_14 fb2_14 f2_15 fb2_15 therm_86
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd vss tile
xstage16 s0_15 sb0_15 s0_16 sb0_16 f0_15 fb0_15 f0_16 fb0_16 therm_15
+ s1_15 sb1_15 s1_16 sb1_16 f1_15 fb1_15 f1_16 fb1_16 therm_51
+ s2_15 sb2_15 s2_16 sb2_16 f2_15 fb2_15 f2_16 fb2_16 therm_87
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd vss tile
xstage17 s0_16 sb0_16 s0_17 sb0_17 f0_16 fb0_16 f0_17 fb0_17 therm_16
+ s1_16 sb1_16 s1_17 sb1_17 f1_16 fb1_16 f1_17 fb1_17 therm_52
+ s2_16 sb2_16 s2_17 sb2_17 f2_16 fb2_16 f2_17 fb2_17 therm_88
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd vss tile
xstage18 s0_17 sb0_17 s0_18 sb0_18 f0_17 fb0_17 f0_18 fb0_18 therm_17
+ s1_17 sb1_17 s1_18 sb1_18 f1_17 fb1_17 f1_18 fb1_18 therm_53
+ s2_17 sb2_17 s2_18 sb2_18 f2_17 fb2_17 f2_18 fb2_18 therm_89
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd vss tile
xstage19 s0_18 sb0_18 s0_19 sb0_19 f0_18 fb0_18 f0_19 fb0_19 therm_18
+ s1_18 sb1_18 s1_19 sb1_19 f1_18 fb1_18 f1_19 fb1_19 therm_54
+ s2_18 sb2_18 s2_19 sb2_19 f2_18 fb2_18 f2_19 fb2_19 therm_90
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd vss tile
xstage20 s0_19 sb0_19 s0_20 sb0_20 f0_19 fb0_19 f0_20 fb0_20 therm_19
+ s1_19 sb1_19 s1_20 sb1_20 f1_19 fb1_19 f1_20 fb1_20 therm_55
+ s2_19 sb2_19 s2_20 sb2_20 f2_19 fb2_19 f2_20 fb2_20 therm_91
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd vss tile
xstage21 s0_20 sb0_20 s0_21 sb0_21 f0_20 fb0_20 f0_21 fb0_21 therm_20
+ s1_20 sb1_20 s1_21 sb1_21 f1_20 fb1_20 f1_21 fb1_21 therm_56
+ s2_20 sb2_20 s2_21 sb2_21 f2_20 fb2_20 f2_21 fb2_21 therm_92
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd vss tile
xstage22 s0_21 sb0_21 s0_22 sb0_22 f0_21 fb0_21 f0_22 fb0_22 therm_21
+ s1_21 sb1_21 s1_22 sb1_22 f1_21 fb1_21 f1_22 fb1_22 therm_57
+ s2_21 sb2_21 s2_22 sb2_22 f2_21 fb2_21 f2_22 fb2_22 therm_93
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd vss tile
xstage23 s0_22 sb0_22 s0_23 sb0_23 f0_22 fb0_22 f0_23 fb0_23 therm_22
+ s1_22 sb1_22 s1_23 sb1_23 f1_22 fb1_22 f1_23 fb1_23 therm_58
+ s2_22 sb2_22 s2_23 sb2_23 f2_22 fb2_22 f2_23 fb2_23 therm_94
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd vss tile
xstage24 s0_23 sb0_23 s0_24 sb0_24 f0_23 fb0_23 f0_24 fb0_24 therm_23
+ s1_23 sb1_23 s1_24 sb1_24 f1_23 fb1_23 f1_24 fb1_24 therm_59
+ s2_23 sb2_23 s2_24 sb2_24 f2_23 fb2_23 f2_24 fb2_24 therm_95
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd vss tile
xstage25 s0_24 sb0_24 s0_25 sb0_25 f0_24 fb0_24 f0_25 fb0_25 therm_24
+ s1_24 sb1_24 s1_25 sb1_25 f1_24 fb1_24 f1_25 fb1_25 therm_60
+ s2_24 sb2_24 s2_25 sb2_25 f2_24 fb2_24 f2_25 fb2_25 therm_96
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd vss tile
xstage26 s0_25 sb0_25 s0_26 sb0_26 f0_25 fb0_25 f0_26 fb0_26 therm_25
+ s1_25 sb1_25 s1_26 sb1_26 f1_25 fb1_25 f1_26 fb1_26 therm_61
+ s2_25 sb2_25 s2_26 sb2_26 f2_25 fb2_25 f2_26 fb2_26 therm_97
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd vss tile
xstage27 s0_26 sb0_26 s0_27 sb0_27 f0_26 fb0_26 f0_27 fb0_27 therm_26
+ s1_26 sb1_26 s1_27 sb1_27 f1_26 fb1_26 f1_27 fb1_27 therm_62
+ s2_26 sb2_26 s2_27 sb2_27 f2_26 fb2_26 f2_27 fb2_27 therm_98
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd vss tile
xstage28 s0_27 sb0_27 s0_28 sb0_28 f0_27 fb0_27 f0_28 fb0_28 therm_27
+ s1_27 sb1_27 s1_28 sb1_28 f1_27 fb1_27 f1_28 fb1_28 therm_63
+ s2_27 sb2_27 s2_28 sb2_28 f2_27 fb2_27 f2_28 fb2_28 therm_99
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd vss tile
xstage29 s0_28 sb0_28 s0_29 sb0_29 f0_28 fb0_28 f0_29 fb0_29 therm_28
+ s1_28 sb1_28 s1_29 sb1_29 f1_28 fb1_28 f1_29 fb1_29 therm_64
+ s2_28 sb2_28 s2_29 sb2_29 f2_28 fb2_28 f2_29 fb2_29 therm_100
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd vss tile
xstage30 s0_29 sb0_29 s0_30 sb0_30 f0_29 fb0_29 f0_30 fb0_30 therm_29
+ s1_29 sb1_29 s1_30 sb1_30 f1_29 fb1_29 f1_30 fb1_30 therm_65
+ s2_29 sb2_29 s2_30 sb2_30 f2_29 fb2_29 f2_30 fb2_30 therm_101
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd vss tile
xstage31 s0_30 sb0_30 s0_31 sb0_31 f0_30 fb0_30 f0_31 fb0_31 therm_30
+ s1_30 sb1_30 s1_31 sb1_31 f1_30 fb1_30 f1_31 fb1_31 therm_66
+ s2_30 sb2_30 s2_31 sb2_31 f2_30 fb2_30 f2_31 fb2_31 therm_102
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd vss tile
xstage32 s0_31 sb0_31 s0_32 sb0_32 f0_31 fb0_31 f0_32 fb0_32 therm_31
+ s1_31 sb1_31 s1_32 sb1_32 f1_31 fb1_31 f1_32 fb1_32 therm_67
+ s2_31 sb2_31 s2_32 sb2_32 f2_31 fb2_31 f2_32 fb2_32 therm_103
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd vss tile
xstage33 s0_32 sb0_32 s0_33 sb0_33 f0_32 fb0_32 f0_33 fb0_33 therm_32
+ s1_32 sb1_32 s1_33 sb1_33 f1_32 fb1_32 f1_33 fb1_33 therm_68
+ s2_32 sb2_32 s2_33 sb2_33 f2_32 fb2_32 f2_33 fb2_33 therm_104
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd vss tile
xstage34 s0_33 sb0_33 s0_34 sb0_34 f0_33 fb0_33 f0_34 fb0_34 therm_33
+ s1_33 sb1_33 s1_34 sb1_34 f1_33 fb1_33 f1_34 fb1_34 therm_69
+ s2_33 sb2_33 s2_34 sb2_34 f2_33 fb2_33 f2_34 fb2_34 therm_105
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd vss tile
xstage35 s0_34 sb0_34 s0_35 sb0_35 f0_34 fb0_34 f0_35 fb0_35 therm_34
+ s1_34 sb1_34 s1_35 sb1_35 f1_34 fb1_34 f1_35 fb1_35 therm_70
+ s2_34 sb2_34 s2_35 sb2_35 f2_34 fb2_34 f2_35 fb2_35 therm_106
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd vss tile
xstage36 s0_35 sb0_35 s0_36 sb0_36 f0_35 fb0_35 f0_36 fb0_36 therm_35
+ s1_35 sb1_35 s1_36 sb1_36 f1_35 fb1_35 f1_36 fb1_36 therm_71
+ s2_35 sb2_35 s2_36 sb2_36 f2_35 fb2_35 f2_36 fb2_36 therm_107
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd vss tile

* dummy end stage, loaded like a sampled stage
xend s0_36 sb0_36 s0_end sb0_end f0_36 fb0_36 f0_end fb0_end q0_end
+ s1_36 sb1_36 s1_end sb1_end f1_36 fb1_36 f1_end fb1_end q1_end
+ s2_36 sb2_36 s2_end sb2_end f2_36 fb2_36 f2_end fb2_end q2_end
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd vss tile
.ends
