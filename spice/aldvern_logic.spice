* supplies lead the port list: ngspice rewrites a node named like a parameter
* (vddd) once a call line passes about 98 nodes
.subckt aldvern_logic vddd vss clk rst_n mode_0 mode_1 fired_s fired_p therm_s_0 therm_s_1 therm_s_2
+ therm_s_3 therm_s_4 therm_s_5 therm_s_6 therm_s_7 therm_s_8 therm_s_9 therm_s_10 therm_s_11
+ therm_s_12 therm_s_13 therm_s_14 therm_s_15 therm_s_16 therm_s_17 therm_s_18 therm_s_19 therm_s_20
+ therm_s_21 therm_s_22 therm_s_23 therm_s_24 therm_s_25 therm_s_26 therm_s_27 therm_s_28 therm_s_29
+ therm_s_30 therm_s_31 therm_s_32 therm_s_33 therm_s_34 therm_s_35 therm_s_36 therm_s_37 therm_s_38
+ therm_s_39 therm_s_40 therm_s_41 therm_s_42 therm_s_43 therm_s_44 therm_s_45 therm_s_46 therm_s_47
+ therm_s_48 therm_s_49 therm_s_50 therm_s_51 therm_s_52 therm_s_53 therm_s_54 therm_s_55 therm_s_56
+ therm_s_57 therm_s_58 therm_s_59 therm_s_60 therm_s_61 therm_s_62 therm_s_63 therm_s_64 therm_s_65
+ therm_s_66 therm_s_67 therm_s_68 therm_s_69 therm_s_70 therm_s_71 therm_s_72 therm_s_73 therm_s_74
+ therm_s_75 therm_s_76 therm_s_77 therm_s_78 therm_s_79 therm_s_80 therm_s_81 therm_s_82 therm_s_83
+ therm_s_84 therm_s_85 therm_s_86 therm_s_87 therm_s_88 therm_s_89 therm_s_90 therm_s_91 therm_s_92
+ therm_s_93 therm_s_94 therm_s_95 therm_s_96 therm_s_97 therm_s_98 therm_s_99 therm_s_100
+ therm_s_101 therm_s_102 therm_s_103 therm_s_104 therm_s_105 therm_s_106 therm_s_107 therm_p_0
+ therm_p_1 therm_p_2 therm_p_3 therm_p_4 therm_p_5 therm_p_6 therm_p_7 therm_p_8 therm_p_9
+ therm_p_10 therm_p_11 therm_p_12 therm_p_13 therm_p_14 therm_p_15 therm_p_16 therm_p_17 therm_p_18
+ therm_p_19 therm_p_20 therm_p_21 therm_p_22 therm_p_23 therm_p_24 therm_p_25 therm_p_26 therm_p_27
+ therm_p_28 therm_p_29 therm_p_30 therm_p_31 therm_p_32 therm_p_33 therm_p_34 therm_p_35 therm_p_36
+ therm_p_37 therm_p_38 therm_p_39 therm_p_40 therm_p_41 therm_p_42 therm_p_43 therm_p_44 therm_p_45
+ therm_p_46 therm_p_47 therm_p_48 therm_p_49 therm_p_50 therm_p_51 therm_p_52 therm_p_53 therm_p_54
+ therm_p_55 therm_p_56 therm_p_57 therm_p_58 therm_p_59 therm_p_60 therm_p_61 therm_p_62 therm_p_63
+ therm_p_64 therm_p_65 therm_p_66 therm_p_67 therm_p_68 therm_p_69 therm_p_70 therm_p_71 therm_p_72
+ therm_p_73 therm_p_74 therm_p_75 therm_p_76 therm_p_77 therm_p_78 therm_p_79 therm_p_80 therm_p_81
+ therm_p_82 therm_p_83 therm_p_84 therm_p_85 therm_p_86 therm_p_87 therm_p_88 therm_p_89 therm_p_90
+ therm_p_91 therm_p_92 therm_p_93 therm_p_94 therm_p_95 therm_p_96 therm_p_97 therm_p_98 therm_p_99
+ therm_p_100 therm_p_101 therm_p_102 therm_p_103 therm_p_104 therm_p_105 therm_p_106 therm_p_107
+ clear_s_n clear_p_n code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 code_8 code_9 code_10
+ code_11 code_12 valid overflow

* input loads, the A-pin capacitance of the kit's sky130_fd_sc_hd__buf_1 at tt
cinput_clk clk vss 2.1f
cinput_rst_n rst_n vss 2.1f
cinput_mode_1 mode_1 vss 2.1f
cinput_mode_0 mode_0 vss 2.1f
cinput_fired_s fired_s vss 2.1f
cinput_fired_p fired_p vss 2.1f
cinput_therm_s_107 therm_s_107 vss 2.1f
cinput_therm_s_106 therm_s_106 vss 2.1f
cinput_therm_s_105 therm_s_105 vss 2.1f
cinput_therm_s_104 therm_s_104 vss 2.1f
cinput_therm_s_103 therm_s_103 vss 2.1f
cinput_therm_s_102 therm_s_102 vss 2.1f
cinput_therm_s_101 therm_s_101 vss 2.1f
cinput_therm_s_100 therm_s_100 vss 2.1f
cinput_therm_s_99 therm_s_99 vss 2.1f
cinput_therm_s_98 therm_s_98 vss 2.1f
cinput_therm_s_97 therm_s_97 vss 2.1f
cinput_therm_s_96 therm_s_96 vss 2.1f
cinput_therm_s_95 therm_s_95 vss 2.1f
cinput_therm_s_94 therm_s_94 vss 2.1f
cinput_therm_s_93 therm_s_93 vss 2.1f
cinput_therm_s_92 therm_s_92 vss 2.1f
cinput_therm_s_91 therm_s_91 vss 2.1f
cinput_therm_s_90 therm_s_90 vss 2.1f
cinput_therm_s_89 therm_s_89 vss 2.1f
cinput_therm_s_88 therm_s_88 vss 2.1f
cinput_therm_s_87 therm_s_87 vss 2.1f
cinput_therm_s_86 therm_s_86 vss 2.1f
cinput_therm_s_85 therm_s_85 vss 2.1f
cinput_therm_s_84 therm_s_84 vss 2.1f
cinput_therm_s_83 therm_s_83 vss 2.1f
cinput_therm_s_82 therm_s_82 vss 2.1f
cinput_therm_s_81 therm_s_81 vss 2.1f
cinput_therm_s_80 therm_s_80 vss 2.1f
cinput_therm_s_79 therm_s_79 vss 2.1f
cinput_therm_s_78 therm_s_78 vss 2.1f
cinput_therm_s_77 therm_s_77 vss 2.1f
cinput_therm_s_76 therm_s_76 vss 2.1f
cinput_therm_s_75 therm_s_75 vss 2.1f
cinput_therm_s_74 therm_s_74 vss 2.1f
cinput_therm_s_73 therm_s_73 vss 2.1f
cinput_therm_s_72 therm_s_72 vss 2.1f
cinput_therm_s_71 therm_s_71 vss 2.1f
cinput_therm_s_70 therm_s_70 vss 2.1f
cinput_therm_s_69 therm_s_69 vss 2.1f
cinput_therm_s_68 therm_s_68 vss 2.1f
cinput_therm_s_67 therm_s_67 vss 2.1f
cinput_therm_s_66 therm_s_66 vss 2.1f
cinput_therm_s_65 therm_s_65 vss 2.1f
cinput_therm_s_64 therm_s_64 vss 2.1f
cinput_therm_s_63 therm_s_63 vss 2.1f
cinput_therm_s_62 therm_s_62 vss 2.1f
cinput_therm_s_61 therm_s_61 vss 2.1f
cinput_therm_s_60 therm_s_60 vss 2.1f
cinput_therm_s_59 therm_s_59 vss 2.1f
cinput_therm_s_58 therm_s_58 vss 2.1f
cinput_therm_s_57 therm_s_57 vss 2.1f
cinput_therm_s_56 therm_s_56 vss 2.1f
cinput_therm_s_55 therm_s_55 vss 2.1f
cinput_therm_s_54 therm_s_54 vss 2.1f
cinput_therm_s_53 therm_s_53 vss 2.1f
cinput_therm_s_52 therm_s_52 vss 2.1f
cinput_therm_s_51 therm_s_51 vss 2.1f
cinput_therm_s_50 therm_s_50 vss 2.1f
cinput_therm_s_49 therm_s_49 vss 2.1f
cinput_therm_s_48 therm_s_48 vss 2.1f
cinput_therm_s_47 therm_s_47 vss 2.1f
cinput_therm_s_46 therm_s_46 vss 2.1f
cinput_therm_s_45 therm_s_45 vss 2.1f
cinput_therm_s_44 therm_s_44 vss 2.1f
cinput_therm_s_43 therm_s_43 vss 2.1f
cinput_therm_s_42 therm_s_42 vss 2.1f
cinput_therm_s_41 therm_s_41 vss 2.1f
cinput_therm_s_40 therm_s_40 vss 2.1f
cinput_therm_s_39 therm_s_39 vss 2.1f
cinput_therm_s_38 therm_s_38 vss 2.1f
cinput_therm_s_37 therm_s_37 vss 2.1f
cinput_therm_s_36 therm_s_36 vss 2.1f
cinput_therm_s_35 therm_s_35 vss 2.1f
cinput_therm_s_34 therm_s_34 vss 2.1f
cinput_therm_s_33 therm_s_33 vss 2.1f
cinput_therm_s_32 therm_s_32 vss 2.1f
cinput_therm_s_31 therm_s_31 vss 2.1f
cinput_therm_s_30 therm_s_30 vss 2.1f
cinput_therm_s_29 therm_s_29 vss 2.1f
cinput_therm_s_28 therm_s_28 vss 2.1f
cinput_therm_s_27 therm_s_27 vss 2.1f
cinput_therm_s_26 therm_s_26 vss 2.1f
cinput_therm_s_25 therm_s_25 vss 2.1f
cinput_therm_s_24 therm_s_24 vss 2.1f
cinput_therm_s_23 therm_s_23 vss 2.1f
cinput_therm_s_22 therm_s_22 vss 2.1f
cinput_therm_s_21 therm_s_21 vss 2.1f
cinput_therm_s_20 therm_s_20 vss 2.1f
cinput_therm_s_19 therm_s_19 vss 2.1f
cinput_therm_s_18 therm_s_18 vss 2.1f
cinput_therm_s_17 therm_s_17 vss 2.1f
cinput_therm_s_16 therm_s_16 vss 2.1f
cinput_therm_s_15 therm_s_15 vss 2.1f
cinput_therm_s_14 therm_s_14 vss 2.1f
cinput_therm_s_13 therm_s_13 vss 2.1f
cinput_therm_s_12 therm_s_12 vss 2.1f
cinput_therm_s_11 therm_s_11 vss 2.1f
cinput_therm_s_10 therm_s_10 vss 2.1f
cinput_therm_s_9 therm_s_9 vss 2.1f
cinput_therm_s_8 therm_s_8 vss 2.1f
cinput_therm_s_7 therm_s_7 vss 2.1f
cinput_therm_s_6 therm_s_6 vss 2.1f
cinput_therm_s_5 therm_s_5 vss 2.1f
cinput_therm_s_4 therm_s_4 vss 2.1f
cinput_therm_s_3 therm_s_3 vss 2.1f
cinput_therm_s_2 therm_s_2 vss 2.1f
cinput_therm_s_1 therm_s_1 vss 2.1f
cinput_therm_s_0 therm_s_0 vss 2.1f
cinput_therm_p_107 therm_p_107 vss 2.1f
cinput_therm_p_106 therm_p_106 vss 2.1f
cinput_therm_p_105 therm_p_105 vss 2.1f
cinput_therm_p_104 therm_p_104 vss 2.1f
cinput_therm_p_103 therm_p_103 vss 2.1f
cinput_therm_p_102 therm_p_102 vss 2.1f
cinput_therm_p_101 therm_p_101 vss 2.1f
cinput_therm_p_100 therm_p_100 vss 2.1f
cinput_therm_p_99 therm_p_99 vss 2.1f
cinput_therm_p_98 therm_p_98 vss 2.1f
cinput_therm_p_97 therm_p_97 vss 2.1f
cinput_therm_p_96 therm_p_96 vss 2.1f
cinput_therm_p_95 therm_p_95 vss 2.1f
cinput_therm_p_94 therm_p_94 vss 2.1f
cinput_therm_p_93 therm_p_93 vss 2.1f
cinput_therm_p_92 therm_p_92 vss 2.1f
cinput_therm_p_91 therm_p_91 vss 2.1f
cinput_therm_p_90 therm_p_90 vss 2.1f
cinput_therm_p_89 therm_p_89 vss 2.1f
cinput_therm_p_88 therm_p_88 vss 2.1f
cinput_therm_p_87 therm_p_87 vss 2.1f
cinput_therm_p_86 therm_p_86 vss 2.1f
cinput_therm_p_85 therm_p_85 vss 2.1f
cinput_therm_p_84 therm_p_84 vss 2.1f
cinput_therm_p_83 therm_p_83 vss 2.1f
cinput_therm_p_82 therm_p_82 vss 2.1f
cinput_therm_p_81 therm_p_81 vss 2.1f
cinput_therm_p_80 therm_p_80 vss 2.1f
cinput_therm_p_79 therm_p_79 vss 2.1f
cinput_therm_p_78 therm_p_78 vss 2.1f
cinput_therm_p_77 therm_p_77 vss 2.1f
cinput_therm_p_76 therm_p_76 vss 2.1f
cinput_therm_p_75 therm_p_75 vss 2.1f
cinput_therm_p_74 therm_p_74 vss 2.1f
cinput_therm_p_73 therm_p_73 vss 2.1f
cinput_therm_p_72 therm_p_72 vss 2.1f
cinput_therm_p_71 therm_p_71 vss 2.1f
cinput_therm_p_70 therm_p_70 vss 2.1f
cinput_therm_p_69 therm_p_69 vss 2.1f
cinput_therm_p_68 therm_p_68 vss 2.1f
cinput_therm_p_67 therm_p_67 vss 2.1f
cinput_therm_p_66 therm_p_66 vss 2.1f
cinput_therm_p_65 therm_p_65 vss 2.1f
cinput_therm_p_64 therm_p_64 vss 2.1f
cinput_therm_p_63 therm_p_63 vss 2.1f
cinput_therm_p_62 therm_p_62 vss 2.1f
cinput_therm_p_61 therm_p_61 vss 2.1f
cinput_therm_p_60 therm_p_60 vss 2.1f
cinput_therm_p_59 therm_p_59 vss 2.1f
cinput_therm_p_58 therm_p_58 vss 2.1f
cinput_therm_p_57 therm_p_57 vss 2.1f
cinput_therm_p_56 therm_p_56 vss 2.1f
cinput_therm_p_55 therm_p_55 vss 2.1f
cinput_therm_p_54 therm_p_54 vss 2.1f
cinput_therm_p_53 therm_p_53 vss 2.1f
cinput_therm_p_52 therm_p_52 vss 2.1f
cinput_therm_p_51 therm_p_51 vss 2.1f
cinput_therm_p_50 therm_p_50 vss 2.1f
cinput_therm_p_49 therm_p_49 vss 2.1f
cinput_therm_p_48 therm_p_48 vss 2.1f
cinput_therm_p_47 therm_p_47 vss 2.1f
cinput_therm_p_46 therm_p_46 vss 2.1f
cinput_therm_p_45 therm_p_45 vss 2.1f
cinput_therm_p_44 therm_p_44 vss 2.1f
cinput_therm_p_43 therm_p_43 vss 2.1f
cinput_therm_p_42 therm_p_42 vss 2.1f
cinput_therm_p_41 therm_p_41 vss 2.1f
cinput_therm_p_40 therm_p_40 vss 2.1f
cinput_therm_p_39 therm_p_39 vss 2.1f
cinput_therm_p_38 therm_p_38 vss 2.1f
cinput_therm_p_37 therm_p_37 vss 2.1f
cinput_therm_p_36 therm_p_36 vss 2.1f
cinput_therm_p_35 therm_p_35 vss 2.1f
cinput_therm_p_34 therm_p_34 vss 2.1f
cinput_therm_p_33 therm_p_33 vss 2.1f
cinput_therm_p_32 therm_p_32 vss 2.1f
cinput_therm_p_31 therm_p_31 vss 2.1f
cinput_therm_p_30 therm_p_30 vss 2.1f
cinput_therm_p_29 therm_p_29 vss 2.1f
cinput_therm_p_28 therm_p_28 vss 2.1f
cinput_therm_p_27 therm_p_27 vss 2.1f
cinput_therm_p_26 therm_p_26 vss 2.1f
cinput_therm_p_25 therm_p_25 vss 2.1f
cinput_therm_p_24 therm_p_24 vss 2.1f
cinput_therm_p_23 therm_p_23 vss 2.1f
cinput_therm_p_22 therm_p_22 vss 2.1f
cinput_therm_p_21 therm_p_21 vss 2.1f
cinput_therm_p_20 therm_p_20 vss 2.1f
cinput_therm_p_19 therm_p_19 vss 2.1f
cinput_therm_p_18 therm_p_18 vss 2.1f
cinput_therm_p_17 therm_p_17 vss 2.1f
cinput_therm_p_16 therm_p_16 vss 2.1f
cinput_therm_p_15 therm_p_15 vss 2.1f
cinput_therm_p_14 therm_p_14 vss 2.1f
cinput_therm_p_13 therm_p_13 vss 2.1f
cinput_therm_p_12 therm_p_12 vss 2.1f
cinput_therm_p_11 therm_p_11 vss 2.1f
cinput_therm_p_10 therm_p_10 vss 2.1f
cinput_therm_p_9 therm_p_9 vss 2.1f
cinput_therm_p_8 therm_p_8 vss 2.1f
cinput_therm_p_7 therm_p_7 vss 2.1f
cinput_therm_p_6 therm_p_6 vss 2.1f
cinput_therm_p_5 therm_p_5 vss 2.1f
cinput_therm_p_4 therm_p_4 vss 2.1f
cinput_therm_p_3 therm_p_3 vss 2.1f
cinput_therm_p_2 therm_p_2 vss 2.1f
cinput_therm_p_1 therm_p_1 vss 2.1f
cinput_therm_p_0 therm_p_0 vss 2.1f

* bridges into the logic
abridge_clk [clk] [clk_digital] logic_input
abridge_rst_n [rst_n] [rst_n_digital] logic_input
abridge_mode_1 [mode_1] [mode_1_digital] logic_input
abridge_mode_0 [mode_0] [mode_0_digital] logic_input
abridge_fired_s [fired_s] [fired_s_digital] logic_input
abridge_fired_p [fired_p] [fired_p_digital] logic_input
abridge_therm_s_107 [therm_s_107] [therm_s_107_digital] logic_input
abridge_therm_s_106 [therm_s_106] [therm_s_106_digital] logic_input
abridge_therm_s_105 [therm_s_105] [therm_s_105_digital] logic_input
abridge_therm_s_104 [therm_s_104] [therm_s_104_digital] logic_input
abridge_therm_s_103 [therm_s_103] [therm_s_103_digital] logic_input
abridge_therm_s_102 [therm_s_102] [therm_s_102_digital] logic_input
abridge_therm_s_101 [therm_s_101] [therm_s_101_digital] logic_input
abridge_therm_s_100 [therm_s_100] [therm_s_100_digital] logic_input
abridge_therm_s_99 [therm_s_99] [therm_s_99_digital] logic_input
abridge_therm_s_98 [therm_s_98] [therm_s_98_digital] logic_input
abridge_therm_s_97 [therm_s_97] [therm_s_97_digital] logic_input
abridge_therm_s_96 [therm_s_96] [therm_s_96_digital] logic_input
abridge_therm_s_95 [therm_s_95] [therm_s_95_digital] logic_input
abridge_therm_s_94 [therm_s_94] [therm_s_94_digital] logic_input
abridge_therm_s_93 [therm_s_93] [therm_s_93_digital] logic_input
abridge_therm_s_92 [therm_s_92] [therm_s_92_digital] logic_input
abridge_therm_s_91 [therm_s_91] [therm_s_91_digital] logic_input
abridge_therm_s_90 [therm_s_90] [therm_s_90_digital] logic_input
abridge_therm_s_89 [therm_s_89] [therm_s_89_digital] logic_input
abridge_therm_s_88 [therm_s_88] [therm_s_88_digital] logic_input
abridge_therm_s_87 [therm_s_87] [therm_s_87_digital] logic_input
abridge_therm_s_86 [therm_s_86] [therm_s_86_digital] logic_input
abridge_therm_s_85 [therm_s_85] [therm_s_85_digital] logic_input
abridge_therm_s_84 [therm_s_84] [therm_s_84_digital] logic_input
abridge_therm_s_83 [therm_s_83] [therm_s_83_digital] logic_input
abridge_therm_s_82 [therm_s_82] [therm_s_82_digital] logic_input
abridge_therm_s_81 [therm_s_81] [therm_s_81_digital] logic_input
abridge_therm_s_80 [therm_s_80] [therm_s_80_digital] logic_input
abridge_therm_s_79 [therm_s_79] [therm_s_79_digital] logic_input
abridge_therm_s_78 [therm_s_78] [therm_s_78_digital] logic_input
abridge_therm_s_77 [therm_s_77] [therm_s_77_digital] logic_input
abridge_therm_s_76 [therm_s_76] [therm_s_76_digital] logic_input
abridge_therm_s_75 [therm_s_75] [therm_s_75_digital] logic_input
abridge_therm_s_74 [therm_s_74] [therm_s_74_digital] logic_input
abridge_therm_s_73 [therm_s_73] [therm_s_73_digital] logic_input
abridge_therm_s_72 [therm_s_72] [therm_s_72_digital] logic_input
abridge_therm_s_71 [therm_s_71] [therm_s_71_digital] logic_input
abridge_therm_s_70 [therm_s_70] [therm_s_70_digital] logic_input
abridge_therm_s_69 [therm_s_69] [therm_s_69_digital] logic_input
abridge_therm_s_68 [therm_s_68] [therm_s_68_digital] logic_input
abridge_therm_s_67 [therm_s_67] [therm_s_67_digital] logic_input
abridge_therm_s_66 [therm_s_66] [therm_s_66_digital] logic_input
abridge_therm_s_65 [therm_s_65] [therm_s_65_digital] logic_input
abridge_therm_s_64 [therm_s_64] [therm_s_64_digital] logic_input
abridge_therm_s_63 [therm_s_63] [therm_s_63_digital] logic_input
abridge_therm_s_62 [therm_s_62] [therm_s_62_digital] logic_input
abridge_therm_s_61 [therm_s_61] [therm_s_61_digital] logic_input
abridge_therm_s_60 [therm_s_60] [therm_s_60_digital] logic_input
abridge_therm_s_59 [therm_s_59] [therm_s_59_digital] logic_input
abridge_therm_s_58 [therm_s_58] [therm_s_58_digital] logic_input
abridge_therm_s_57 [therm_s_57] [therm_s_57_digital] logic_input
abridge_therm_s_56 [therm_s_56] [therm_s_56_digital] logic_input
abridge_therm_s_55 [therm_s_55] [therm_s_55_digital] logic_input
abridge_therm_s_54 [therm_s_54] [therm_s_54_digital] logic_input
abridge_therm_s_53 [therm_s_53] [therm_s_53_digital] logic_input
abridge_therm_s_52 [therm_s_52] [therm_s_52_digital] logic_input
abridge_therm_s_51 [therm_s_51] [therm_s_51_digital] logic_input
abridge_therm_s_50 [therm_s_50] [therm_s_50_digital] logic_input
abridge_therm_s_49 [therm_s_49] [therm_s_49_digital] logic_input
abridge_therm_s_48 [therm_s_48] [therm_s_48_digital] logic_input
abridge_therm_s_47 [therm_s_47] [therm_s_47_digital] logic_input
abridge_therm_s_46 [therm_s_46] [therm_s_46_digital] logic_input
abridge_therm_s_45 [therm_s_45] [therm_s_45_digital] logic_input
abridge_therm_s_44 [therm_s_44] [therm_s_44_digital] logic_input
abridge_therm_s_43 [therm_s_43] [therm_s_43_digital] logic_input
abridge_therm_s_42 [therm_s_42] [therm_s_42_digital] logic_input
abridge_therm_s_41 [therm_s_41] [therm_s_41_digital] logic_input
abridge_therm_s_40 [therm_s_40] [therm_s_40_digital] logic_input
abridge_therm_s_39 [therm_s_39] [therm_s_39_digital] logic_input
abridge_therm_s_38 [therm_s_38] [therm_s_38_digital] logic_input
abridge_therm_s_37 [therm_s_37] [therm_s_37_digital] logic_input
abridge_therm_s_36 [therm_s_36] [therm_s_36_digital] logic_input
abridge_therm_s_35 [therm_s_35] [therm_s_35_digital] logic_input
abridge_therm_s_34 [therm_s_34] [therm_s_34_digital] logic_input
abridge_therm_s_33 [therm_s_33] [therm_s_33_digital] logic_input
abridge_therm_s_32 [therm_s_32] [therm_s_32_digital] logic_input
abridge_therm_s_31 [therm_s_31] [therm_s_31_digital] logic_input
abridge_therm_s_30 [therm_s_30] [therm_s_30_digital] logic_input
abridge_therm_s_29 [therm_s_29] [therm_s_29_digital] logic_input
abridge_therm_s_28 [therm_s_28] [therm_s_28_digital] logic_input
abridge_therm_s_27 [therm_s_27] [therm_s_27_digital] logic_input
abridge_therm_s_26 [therm_s_26] [therm_s_26_digital] logic_input
abridge_therm_s_25 [therm_s_25] [therm_s_25_digital] logic_input
abridge_therm_s_24 [therm_s_24] [therm_s_24_digital] logic_input
abridge_therm_s_23 [therm_s_23] [therm_s_23_digital] logic_input
abridge_therm_s_22 [therm_s_22] [therm_s_22_digital] logic_input
abridge_therm_s_21 [therm_s_21] [therm_s_21_digital] logic_input
abridge_therm_s_20 [therm_s_20] [therm_s_20_digital] logic_input
abridge_therm_s_19 [therm_s_19] [therm_s_19_digital] logic_input
abridge_therm_s_18 [therm_s_18] [therm_s_18_digital] logic_input
abridge_therm_s_17 [therm_s_17] [therm_s_17_digital] logic_input
abridge_therm_s_16 [therm_s_16] [therm_s_16_digital] logic_input
abridge_therm_s_15 [therm_s_15] [therm_s_15_digital] logic_input
abridge_therm_s_14 [therm_s_14] [therm_s_14_digital] logic_input
abridge_therm_s_13 [therm_s_13] [therm_s_13_digital] logic_input
abridge_therm_s_12 [therm_s_12] [therm_s_12_digital] logic_input
abridge_therm_s_11 [therm_s_11] [therm_s_11_digital] logic_input
abridge_therm_s_10 [therm_s_10] [therm_s_10_digital] logic_input
abridge_therm_s_9 [therm_s_9] [therm_s_9_digital] logic_input
abridge_therm_s_8 [therm_s_8] [therm_s_8_digital] logic_input
abridge_therm_s_7 [therm_s_7] [therm_s_7_digital] logic_input
abridge_therm_s_6 [therm_s_6] [therm_s_6_digital] logic_input
abridge_therm_s_5 [therm_s_5] [therm_s_5_digital] logic_input
abridge_therm_s_4 [therm_s_4] [therm_s_4_digital] logic_input
abridge_therm_s_3 [therm_s_3] [therm_s_3_digital] logic_input
abridge_therm_s_2 [therm_s_2] [therm_s_2_digital] logic_input
abridge_therm_s_1 [therm_s_1] [therm_s_1_digital] logic_input
abridge_therm_s_0 [therm_s_0] [therm_s_0_digital] logic_input
abridge_therm_p_107 [therm_p_107] [therm_p_107_digital] logic_input
abridge_therm_p_106 [therm_p_106] [therm_p_106_digital] logic_input
abridge_therm_p_105 [therm_p_105] [therm_p_105_digital] logic_input
abridge_therm_p_104 [therm_p_104] [therm_p_104_digital] logic_input
abridge_therm_p_103 [therm_p_103] [therm_p_103_digital] logic_input
abridge_therm_p_102 [therm_p_102] [therm_p_102_digital] logic_input
abridge_therm_p_101 [therm_p_101] [therm_p_101_digital] logic_input
abridge_therm_p_100 [therm_p_100] [therm_p_100_digital] logic_input
abridge_therm_p_99 [therm_p_99] [therm_p_99_digital] logic_input
abridge_therm_p_98 [therm_p_98] [therm_p_98_digital] logic_input
abridge_therm_p_97 [therm_p_97] [therm_p_97_digital] logic_input
abridge_therm_p_96 [therm_p_96] [therm_p_96_digital] logic_input
abridge_therm_p_95 [therm_p_95] [therm_p_95_digital] logic_input
abridge_therm_p_94 [therm_p_94] [therm_p_94_digital] logic_input
abridge_therm_p_93 [therm_p_93] [therm_p_93_digital] logic_input
abridge_therm_p_92 [therm_p_92] [therm_p_92_digital] logic_input
abridge_therm_p_91 [therm_p_91] [therm_p_91_digital] logic_input
abridge_therm_p_90 [therm_p_90] [therm_p_90_digital] logic_input
abridge_therm_p_89 [therm_p_89] [therm_p_89_digital] logic_input
abridge_therm_p_88 [therm_p_88] [therm_p_88_digital] logic_input
abridge_therm_p_87 [therm_p_87] [therm_p_87_digital] logic_input
abridge_therm_p_86 [therm_p_86] [therm_p_86_digital] logic_input
abridge_therm_p_85 [therm_p_85] [therm_p_85_digital] logic_input
abridge_therm_p_84 [therm_p_84] [therm_p_84_digital] logic_input
abridge_therm_p_83 [therm_p_83] [therm_p_83_digital] logic_input
abridge_therm_p_82 [therm_p_82] [therm_p_82_digital] logic_input
abridge_therm_p_81 [therm_p_81] [therm_p_81_digital] logic_input
abridge_therm_p_80 [therm_p_80] [therm_p_80_digital] logic_input
abridge_therm_p_79 [therm_p_79] [therm_p_79_digital] logic_input
abridge_therm_p_78 [therm_p_78] [therm_p_78_digital] logic_input
abridge_therm_p_77 [therm_p_77] [therm_p_77_digital] logic_input
abridge_therm_p_76 [therm_p_76] [therm_p_76_digital] logic_input
abridge_therm_p_75 [therm_p_75] [therm_p_75_digital] logic_input
abridge_therm_p_74 [therm_p_74] [therm_p_74_digital] logic_input
abridge_therm_p_73 [therm_p_73] [therm_p_73_digital] logic_input
abridge_therm_p_72 [therm_p_72] [therm_p_72_digital] logic_input
abridge_therm_p_71 [therm_p_71] [therm_p_71_digital] logic_input
abridge_therm_p_70 [therm_p_70] [therm_p_70_digital] logic_input
abridge_therm_p_69 [therm_p_69] [therm_p_69_digital] logic_input
abridge_therm_p_68 [therm_p_68] [therm_p_68_digital] logic_input
abridge_therm_p_67 [therm_p_67] [therm_p_67_digital] logic_input
abridge_therm_p_66 [therm_p_66] [therm_p_66_digital] logic_input
abridge_therm_p_65 [therm_p_65] [therm_p_65_digital] logic_input
abridge_therm_p_64 [therm_p_64] [therm_p_64_digital] logic_input
abridge_therm_p_63 [therm_p_63] [therm_p_63_digital] logic_input
abridge_therm_p_62 [therm_p_62] [therm_p_62_digital] logic_input
abridge_therm_p_61 [therm_p_61] [therm_p_61_digital] logic_input
abridge_therm_p_60 [therm_p_60] [therm_p_60_digital] logic_input
abridge_therm_p_59 [therm_p_59] [therm_p_59_digital] logic_input
abridge_therm_p_58 [therm_p_58] [therm_p_58_digital] logic_input
abridge_therm_p_57 [therm_p_57] [therm_p_57_digital] logic_input
abridge_therm_p_56 [therm_p_56] [therm_p_56_digital] logic_input
abridge_therm_p_55 [therm_p_55] [therm_p_55_digital] logic_input
abridge_therm_p_54 [therm_p_54] [therm_p_54_digital] logic_input
abridge_therm_p_53 [therm_p_53] [therm_p_53_digital] logic_input
abridge_therm_p_52 [therm_p_52] [therm_p_52_digital] logic_input
abridge_therm_p_51 [therm_p_51] [therm_p_51_digital] logic_input
abridge_therm_p_50 [therm_p_50] [therm_p_50_digital] logic_input
abridge_therm_p_49 [therm_p_49] [therm_p_49_digital] logic_input
abridge_therm_p_48 [therm_p_48] [therm_p_48_digital] logic_input
abridge_therm_p_47 [therm_p_47] [therm_p_47_digital] logic_input
abridge_therm_p_46 [therm_p_46] [therm_p_46_digital] logic_input
abridge_therm_p_45 [therm_p_45] [therm_p_45_digital] logic_input
abridge_therm_p_44 [therm_p_44] [therm_p_44_digital] logic_input
abridge_therm_p_43 [therm_p_43] [therm_p_43_digital] logic_input
abridge_therm_p_42 [therm_p_42] [therm_p_42_digital] logic_input
abridge_therm_p_41 [therm_p_41] [therm_p_41_digital] logic_input
abridge_therm_p_40 [therm_p_40] [therm_p_40_digital] logic_input
abridge_therm_p_39 [therm_p_39] [therm_p_39_digital] logic_input
abridge_therm_p_38 [therm_p_38] [therm_p_38_digital] logic_input
abridge_therm_p_37 [therm_p_37] [therm_p_37_digital] logic_input
abridge_therm_p_36 [therm_p_36] [therm_p_36_digital] logic_input
abridge_therm_p_35 [therm_p_35] [therm_p_35_digital] logic_input
abridge_therm_p_34 [therm_p_34] [therm_p_34_digital] logic_input
abridge_therm_p_33 [therm_p_33] [therm_p_33_digital] logic_input
abridge_therm_p_32 [therm_p_32] [therm_p_32_digital] logic_input
abridge_therm_p_31 [therm_p_31] [therm_p_31_digital] logic_input
abridge_therm_p_30 [therm_p_30] [therm_p_30_digital] logic_input
abridge_therm_p_29 [therm_p_29] [therm_p_29_digital] logic_input
abridge_therm_p_28 [therm_p_28] [therm_p_28_digital] logic_input
abridge_therm_p_27 [therm_p_27] [therm_p_27_digital] logic_input
abridge_therm_p_26 [therm_p_26] [therm_p_26_digital] logic_input
abridge_therm_p_25 [therm_p_25] [therm_p_25_digital] logic_input
abridge_therm_p_24 [therm_p_24] [therm_p_24_digital] logic_input
abridge_therm_p_23 [therm_p_23] [therm_p_23_digital] logic_input
abridge_therm_p_22 [therm_p_22] [therm_p_22_digital] logic_input
abridge_therm_p_21 [therm_p_21] [therm_p_21_digital] logic_input
abridge_therm_p_20 [therm_p_20] [therm_p_20_digital] logic_input
abridge_therm_p_19 [therm_p_19] [therm_p_19_digital] logic_input
abridge_therm_p_18 [therm_p_18] [therm_p_18_digital] logic_input
abridge_therm_p_17 [therm_p_17] [therm_p_17_digital] logic_input
abridge_therm_p_16 [therm_p_16] [therm_p_16_digital] logic_input
abridge_therm_p_15 [therm_p_15] [therm_p_15_digital] logic_input
abridge_therm_p_14 [therm_p_14] [therm_p_14_digital] logic_input
abridge_therm_p_13 [therm_p_13] [therm_p_13_digital] logic_input
abridge_therm_p_12 [therm_p_12] [therm_p_12_digital] logic_input
abridge_therm_p_11 [therm_p_11] [therm_p_11_digital] logic_input
abridge_therm_p_10 [therm_p_10] [therm_p_10_digital] logic_input
abridge_therm_p_9 [therm_p_9] [therm_p_9_digital] logic_input
abridge_therm_p_8 [therm_p_8] [therm_p_8_digital] logic_input
abridge_therm_p_7 [therm_p_7] [therm_p_7_digital] logic_input
abridge_therm_p_6 [therm_p_6] [therm_p_6_digital] logic_input
abridge_therm_p_5 [therm_p_5] [therm_p_5_digital] logic_input
abridge_therm_p_4 [therm_p_4] [therm_p_4_digital] logic_input
abridge_therm_p_3 [therm_p_3] [therm_p_3_digital] logic_input
abridge_therm_p_2 [therm_p_2] [therm_p_2_digital] logic_input
abridge_therm_p_1 [therm_p_1] [therm_p_1_digital] logic_input
abridge_therm_p_0 [therm_p_0] [therm_p_0_digital] logic_input
.model logic_input adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=20p fall_delay=20p

* conversion control in Verilator; the node order follows rtl/aldvern_ctrl_cosim.sv
acontrol [clk_digital rst_n_digital mode_1_digital mode_0_digital fired_s_digital
+ fired_p_digital therm_s_107_digital therm_s_106_digital therm_s_105_digital therm_s_104_digital
+ therm_s_103_digital therm_s_102_digital therm_s_101_digital therm_s_100_digital therm_s_99_digital
+ therm_s_98_digital therm_s_97_digital therm_s_96_digital therm_s_95_digital therm_s_94_digital
+ therm_s_93_digital therm_s_92_digital therm_s_91_digital therm_s_90_digital therm_s_89_digital
+ therm_s_88_digital therm_s_87_digital therm_s_86_digital therm_s_85_digital therm_s_84_digital
+ therm_s_83_digital therm_s_82_digital therm_s_81_digital therm_s_80_digital therm_s_79_digital
+ therm_s_78_digital therm_s_77_digital therm_s_76_digital therm_s_75_digital therm_s_74_digital
+ therm_s_73_digital therm_s_72_digital therm_s_71_digital therm_s_70_digital therm_s_69_digital
+ therm_s_68_digital therm_s_67_digital therm_s_66_digital therm_s_65_digital therm_s_64_digital
+ therm_s_63_digital therm_s_62_digital therm_s_61_digital therm_s_60_digital therm_s_59_digital
+ therm_s_58_digital therm_s_57_digital therm_s_56_digital therm_s_55_digital therm_s_54_digital
+ therm_s_53_digital therm_s_52_digital therm_s_51_digital therm_s_50_digital therm_s_49_digital
+ therm_s_48_digital therm_s_47_digital therm_s_46_digital therm_s_45_digital therm_s_44_digital
+ therm_s_43_digital therm_s_42_digital therm_s_41_digital therm_s_40_digital therm_s_39_digital
+ therm_s_38_digital therm_s_37_digital therm_s_36_digital therm_s_35_digital therm_s_34_digital
+ therm_s_33_digital therm_s_32_digital therm_s_31_digital therm_s_30_digital therm_s_29_digital
+ therm_s_28_digital therm_s_27_digital therm_s_26_digital therm_s_25_digital therm_s_24_digital
+ therm_s_23_digital therm_s_22_digital therm_s_21_digital therm_s_20_digital therm_s_19_digital
+ therm_s_18_digital therm_s_17_digital therm_s_16_digital therm_s_15_digital therm_s_14_digital
+ therm_s_13_digital therm_s_12_digital therm_s_11_digital therm_s_10_digital therm_s_9_digital
+ therm_s_8_digital therm_s_7_digital therm_s_6_digital therm_s_5_digital therm_s_4_digital
+ therm_s_3_digital therm_s_2_digital therm_s_1_digital therm_s_0_digital therm_p_107_digital
+ therm_p_106_digital therm_p_105_digital therm_p_104_digital therm_p_103_digital
+ therm_p_102_digital therm_p_101_digital therm_p_100_digital therm_p_99_digital therm_p_98_digital
+ therm_p_97_digital therm_p_96_digital therm_p_95_digital therm_p_94_digital therm_p_93_digital
+ therm_p_92_digital therm_p_91_digital therm_p_90_digital therm_p_89_digital therm_p_88_digital
+ therm_p_87_digital therm_p_86_digital therm_p_85_digital therm_p_84_digital therm_p_83_digital
+ therm_p_82_digital therm_p_81_digital therm_p_80_digital therm_p_79_digital therm_p_78_digital
+ therm_p_77_digital therm_p_76_digital therm_p_75_digital therm_p_74_digital therm_p_73_digital
+ therm_p_72_digital therm_p_71_digital therm_p_70_digital therm_p_69_digital therm_p_68_digital
+ therm_p_67_digital therm_p_66_digital therm_p_65_digital therm_p_64_digital therm_p_63_digital
+ therm_p_62_digital therm_p_61_digital therm_p_60_digital therm_p_59_digital therm_p_58_digital
+ therm_p_57_digital therm_p_56_digital therm_p_55_digital therm_p_54_digital therm_p_53_digital
+ therm_p_52_digital therm_p_51_digital therm_p_50_digital therm_p_49_digital therm_p_48_digital
+ therm_p_47_digital therm_p_46_digital therm_p_45_digital therm_p_44_digital therm_p_43_digital
+ therm_p_42_digital therm_p_41_digital therm_p_40_digital therm_p_39_digital therm_p_38_digital
+ therm_p_37_digital therm_p_36_digital therm_p_35_digital therm_p_34_digital therm_p_33_digital
+ therm_p_32_digital therm_p_31_digital therm_p_30_digital therm_p_29_digital therm_p_28_digital
+ therm_p_27_digital therm_p_26_digital therm_p_25_digital therm_p_24_digital therm_p_23_digital
+ therm_p_22_digital therm_p_21_digital therm_p_20_digital therm_p_19_digital therm_p_18_digital
+ therm_p_17_digital therm_p_16_digital therm_p_15_digital therm_p_14_digital therm_p_13_digital
+ therm_p_12_digital therm_p_11_digital therm_p_10_digital therm_p_9_digital therm_p_8_digital
+ therm_p_7_digital therm_p_6_digital therm_p_5_digital therm_p_4_digital therm_p_3_digital
+ therm_p_2_digital therm_p_1_digital therm_p_0_digital]
+ [clear_s_n_digital clear_p_n_digital code_12_digital code_11_digital code_10_digital
+ code_9_digital code_8_digital code_7_digital code_6_digital code_5_digital code_4_digital
+ code_3_digital code_2_digital code_1_digital code_0_digital valid_digital overflow_digital]
+ logic_control
.model logic_control d_cosim simulation="$ROOT/build/cosim/aldvern_ctrl_cosim.so" delay=20p

* clears into the core through kit drivers
abridge_clear_s_n [clear_s_n_digital] [clear_s_n_bridge] logic_output
xdrive_clear_s_n clear_s_n_bridge vss vss vddd vddd clear_s_n sky130_fd_sc_hd__buf_2
abridge_clear_p_n [clear_p_n_digital] [clear_p_n_bridge] logic_output
xdrive_clear_p_n clear_p_n_bridge vss vss vddd vddd clear_p_n sky130_fd_sc_hd__buf_2

* results to the pins
abridge_code_12 [code_12_digital] [code_12] logic_output
abridge_code_11 [code_11_digital] [code_11] logic_output
abridge_code_10 [code_10_digital] [code_10] logic_output
abridge_code_9 [code_9_digital] [code_9] logic_output
abridge_code_8 [code_8_digital] [code_8] logic_output
abridge_code_7 [code_7_digital] [code_7] logic_output
abridge_code_6 [code_6_digital] [code_6] logic_output
abridge_code_5 [code_5_digital] [code_5] logic_output
abridge_code_4 [code_4_digital] [code_4] logic_output
abridge_code_3 [code_3_digital] [code_3] logic_output
abridge_code_2 [code_2_digital] [code_2] logic_output
abridge_code_1 [code_1_digital] [code_1] logic_output
abridge_code_0 [code_0_digital] [code_0] logic_output
abridge_valid [valid_digital] [valid] logic_output
abridge_overflow [overflow_digital] [overflow] logic_output
.model logic_output dac_bridge out_low=0 out_high={vddd} t_rise=20p t_fall=20p

.ends aldvern_logic
