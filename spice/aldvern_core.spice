* supplies lead the port list: ngspice rewrites a node named like a parameter
* (vdd) once a call line passes about 98 nodes
.subckt aldvern_core vdd vss start stop clk clear_s_n clear_p_n fired_s fired_p
+ therm_s_0 therm_s_1 therm_s_2 therm_s_3 therm_s_4 therm_s_5 therm_s_6 therm_s_7 therm_s_8 therm_s_9 therm_s_10 therm_s_11
+ therm_s_12 therm_s_13 therm_s_14 therm_s_15 therm_s_16 therm_s_17 therm_s_18 therm_s_19 therm_s_20 therm_s_21 therm_s_22 therm_s_23
+ therm_s_24 therm_s_25 therm_s_26 therm_s_27 therm_s_28 therm_s_29 therm_s_30 therm_s_31 therm_s_32 therm_s_33 therm_s_34 therm_s_35
+ therm_s_36 therm_s_37 therm_s_38 therm_s_39 therm_s_40 therm_s_41 therm_s_42 therm_s_43 therm_s_44 therm_s_45 therm_s_46 therm_s_47
+ therm_s_48 therm_s_49 therm_s_50 therm_s_51 therm_s_52 therm_s_53 therm_s_54 therm_s_55 therm_s_56 therm_s_57 therm_s_58 therm_s_59
+ therm_s_60 therm_s_61 therm_s_62 therm_s_63 therm_s_64 therm_s_65 therm_s_66 therm_s_67 therm_s_68 therm_s_69 therm_s_70 therm_s_71
+ therm_s_72 therm_s_73 therm_s_74 therm_s_75 therm_s_76 therm_s_77 therm_s_78 therm_s_79 therm_s_80 therm_s_81 therm_s_82 therm_s_83
+ therm_s_84 therm_s_85 therm_s_86 therm_s_87 therm_s_88 therm_s_89 therm_s_90 therm_s_91 therm_s_92 therm_s_93 therm_s_94 therm_s_95
+ therm_s_96 therm_s_97 therm_s_98 therm_s_99 therm_s_100 therm_s_101 therm_s_102 therm_s_103 therm_s_104 therm_s_105 therm_s_106 therm_s_107
+ therm_p_0 therm_p_1 therm_p_2 therm_p_3 therm_p_4 therm_p_5 therm_p_6 therm_p_7 therm_p_8 therm_p_9 therm_p_10 therm_p_11
+ therm_p_12 therm_p_13 therm_p_14 therm_p_15 therm_p_16 therm_p_17 therm_p_18 therm_p_19 therm_p_20 therm_p_21 therm_p_22 therm_p_23
+ therm_p_24 therm_p_25 therm_p_26 therm_p_27 therm_p_28 therm_p_29 therm_p_30 therm_p_31 therm_p_32 therm_p_33 therm_p_34 therm_p_35
+ therm_p_36 therm_p_37 therm_p_38 therm_p_39 therm_p_40 therm_p_41 therm_p_42 therm_p_43 therm_p_44 therm_p_45 therm_p_46 therm_p_47
+ therm_p_48 therm_p_49 therm_p_50 therm_p_51 therm_p_52 therm_p_53 therm_p_54 therm_p_55 therm_p_56 therm_p_57 therm_p_58 therm_p_59
+ therm_p_60 therm_p_61 therm_p_62 therm_p_63 therm_p_64 therm_p_65 therm_p_66 therm_p_67 therm_p_68 therm_p_69 therm_p_70 therm_p_71
+ therm_p_72 therm_p_73 therm_p_74 therm_p_75 therm_p_76 therm_p_77 therm_p_78 therm_p_79 therm_p_80 therm_p_81 therm_p_82 therm_p_83
+ therm_p_84 therm_p_85 therm_p_86 therm_p_87 therm_p_88 therm_p_89 therm_p_90 therm_p_91 therm_p_92 therm_p_93 therm_p_94 therm_p_95
+ therm_p_96 therm_p_97 therm_p_98 therm_p_99 therm_p_100 therm_p_101 therm_p_102 therm_p_103 therm_p_104 therm_p_105 therm_p_106 therm_p_107
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim0_6
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim1_6
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim2_6

* control voltages
xdac trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim0_6
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim1_6
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim2_6
+ vctrl0 vctrl1 vctrl2 vctrlp0 vctrlp1 vctrlp2 vdd vss trim_dac

* clock to both interpolators
xclock clk clk_s clk_p clkd_s clkd_p vctrl0 vctrlp0 vdd vss clock

* START interpolator, its event latch armed with data high
xstart vdd vss start vdd clear_s_n clk_s clkd_s start_q fired_s
+ therm_s_0 therm_s_1 therm_s_2 therm_s_3 therm_s_4 therm_s_5 therm_s_6 therm_s_7 therm_s_8 therm_s_9 therm_s_10 therm_s_11
+ therm_s_12 therm_s_13 therm_s_14 therm_s_15 therm_s_16 therm_s_17 therm_s_18 therm_s_19 therm_s_20 therm_s_21 therm_s_22 therm_s_23
+ therm_s_24 therm_s_25 therm_s_26 therm_s_27 therm_s_28 therm_s_29 therm_s_30 therm_s_31 therm_s_32 therm_s_33 therm_s_34 therm_s_35
+ therm_s_36 therm_s_37 therm_s_38 therm_s_39 therm_s_40 therm_s_41 therm_s_42 therm_s_43 therm_s_44 therm_s_45 therm_s_46 therm_s_47
+ therm_s_48 therm_s_49 therm_s_50 therm_s_51 therm_s_52 therm_s_53 therm_s_54 therm_s_55 therm_s_56 therm_s_57 therm_s_58 therm_s_59
+ therm_s_60 therm_s_61 therm_s_62 therm_s_63 therm_s_64 therm_s_65 therm_s_66 therm_s_67 therm_s_68 therm_s_69 therm_s_70 therm_s_71
+ therm_s_72 therm_s_73 therm_s_74 therm_s_75 therm_s_76 therm_s_77 therm_s_78 therm_s_79 therm_s_80 therm_s_81 therm_s_82 therm_s_83
+ therm_s_84 therm_s_85 therm_s_86 therm_s_87 therm_s_88 therm_s_89 therm_s_90 therm_s_91 therm_s_92 therm_s_93 therm_s_94 therm_s_95
+ therm_s_96 therm_s_97 therm_s_98 therm_s_99 therm_s_100 therm_s_101 therm_s_102 therm_s_103 therm_s_104 therm_s_105 therm_s_106 therm_s_107
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 interpolator

* STOP interpolator, armed by the START event latch so a lone STOP moves nothing
xstop vdd vss stop start_q clear_p_n clk_p clkd_p stop_q fired_p
+ therm_p_0 therm_p_1 therm_p_2 therm_p_3 therm_p_4 therm_p_5 therm_p_6 therm_p_7 therm_p_8 therm_p_9 therm_p_10 therm_p_11
+ therm_p_12 therm_p_13 therm_p_14 therm_p_15 therm_p_16 therm_p_17 therm_p_18 therm_p_19 therm_p_20 therm_p_21 therm_p_22 therm_p_23
+ therm_p_24 therm_p_25 therm_p_26 therm_p_27 therm_p_28 therm_p_29 therm_p_30 therm_p_31 therm_p_32 therm_p_33 therm_p_34 therm_p_35
+ therm_p_36 therm_p_37 therm_p_38 therm_p_39 therm_p_40 therm_p_41 therm_p_42 therm_p_43 therm_p_44 therm_p_45 therm_p_46 therm_p_47
+ therm_p_48 therm_p_49 therm_p_50 therm_p_51 therm_p_52 therm_p_53 therm_p_54 therm_p_55 therm_p_56 therm_p_57 therm_p_58 therm_p_59
+ therm_p_60 therm_p_61 therm_p_62 therm_p_63 therm_p_64 therm_p_65 therm_p_66 therm_p_67 therm_p_68 therm_p_69 therm_p_70 therm_p_71
+ therm_p_72 therm_p_73 therm_p_74 therm_p_75 therm_p_76 therm_p_77 therm_p_78 therm_p_79 therm_p_80 therm_p_81 therm_p_82 therm_p_83
+ therm_p_84 therm_p_85 therm_p_86 therm_p_87 therm_p_88 therm_p_89 therm_p_90 therm_p_91 therm_p_92 therm_p_93 therm_p_94 therm_p_95
+ therm_p_96 therm_p_97 therm_p_98 therm_p_99 therm_p_100 therm_p_101 therm_p_102 therm_p_103 therm_p_104 therm_p_105 therm_p_106 therm_p_107
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 interpolator

* start_q also drives the STOP event latch's data input, which delays the START slow launch. An idle
* event latch on stop_q, held as the STOP latch is while it waits, gives the STOP slow path the same load.
xstop_q_load stop_q vss clear_p_n stop_q_load_q stop_q_load_qb vdd vss sdff
.ends
