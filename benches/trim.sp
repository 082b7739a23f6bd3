trim: the whole macro on transistors with its logic in the loop, one raw count a run
.include $ROOT/spice/selector.spice
.include $ROOT/spice/clock.spice
.include $ROOT/spice/trim_dac.spice
.include $ROOT/spice/tile.spice
.include $ROOT/spice/interpolator.spice
.include $ROOT/spice/aldvern_core.spice
.include $ROOT/spice/aldvern_logic.spice
.include $ROOT/benches/drivers.spice

* trim/trim.tcl runs this deck in one ngspice session and sets vstart, vflight, the mode
* and the trim sources with alter before each run; these parameters give only their first
* values. No parameter is named like a node, since ngspice rewrites such a node on the long
* call lines.
* The logic arms on the CLK edge at 1 ns, the first after reset, START follows the edge at
* 5 ns, and the edge at 9.025 ns selects it, so START at 8.905 ns is 120 ps early.
.param start_ns=8.905
.param mode_bit0=1
.param mode_bit1=0
.param flight_from_ns=8.805
.param flight_ns=2.8
.param word0_bit0=0 word0_bit1=0 word0_bit2=0 word0_bit3=0 word0_bit4=0 word0_bit5=0 word0_bit6=0
.param word1_bit0=0 word1_bit1=0 word1_bit2=0 word1_bit3=0 word1_bit4=0 word1_bit5=0 word1_bit6=0
.param word2_bit0=0 word2_bit1=0 word2_bit2=0 word2_bit3=0 word2_bit4=0 word2_bit5=0 word2_bit6=0

* supplies
vanalog analog_supply 0 {vdd}
vlogic logic_supply 0 {vddd}
vpins pin_supply 0 {vdd}
vlogic_pins logic_pin_supply 0 {vddd}

* pins; STOP stays low
vclock clock_source 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
xclock_pin clock_source clk pin_supply 0 pin_driver
vstart start_source 0 pulse(0 {vdd} {start_ns*1n} 50p 50p 1n 1u)
xstart_pin start_source start pin_supply 0 pin_driver
vstop stop_source 0 0
xstop_pin stop_source stop pin_supply 0 pin_driver
* Reset falls at 0.1 ns rather than starting low: the cosimulated logic acts on the falling edge
* only, and no clock edge comes before the release to reset it either.
vreset reset_source 0 pwl(0 {vddd} 0.1n {vddd} 0.15n 0 0.5n 0 0.55n {vddd})
xreset_pin reset_source rst_n logic_pin_supply 0 pin_driver
vmode0 mode0_source 0 {mode_bit0*vddd}
xmode0_pin mode0_source mode_0 logic_pin_supply 0 pin_driver
vmode1 mode1_source 0 {mode_bit1*vddd}
xmode1_pin mode1_source mode_1 logic_pin_supply 0 pin_driver

* trim pins
vtrim0_0 trim_source0_0 0 {word0_bit0*vdd}
rtrim0_0 trim_source0_0 trim0_0 1k
vtrim0_1 trim_source0_1 0 {word0_bit1*vdd}
rtrim0_1 trim_source0_1 trim0_1 1k
vtrim0_2 trim_source0_2 0 {word0_bit2*vdd}
rtrim0_2 trim_source0_2 trim0_2 1k
vtrim0_3 trim_source0_3 0 {word0_bit3*vdd}
rtrim0_3 trim_source0_3 trim0_3 1k
vtrim0_4 trim_source0_4 0 {word0_bit4*vdd}
rtrim0_4 trim_source0_4 trim0_4 1k
vtrim0_5 trim_source0_5 0 {word0_bit5*vdd}
rtrim0_5 trim_source0_5 trim0_5 1k
vtrim0_6 trim_source0_6 0 {word0_bit6*vdd}
rtrim0_6 trim_source0_6 trim0_6 1k
vtrim1_0 trim_source1_0 0 {word1_bit0*vdd}
rtrim1_0 trim_source1_0 trim1_0 1k
vtrim1_1 trim_source1_1 0 {word1_bit1*vdd}
rtrim1_1 trim_source1_1 trim1_1 1k
vtrim1_2 trim_source1_2 0 {word1_bit2*vdd}
rtrim1_2 trim_source1_2 trim1_2 1k
vtrim1_3 trim_source1_3 0 {word1_bit3*vdd}
rtrim1_3 trim_source1_3 trim1_3 1k
vtrim1_4 trim_source1_4 0 {word1_bit4*vdd}
rtrim1_4 trim_source1_4 trim1_4 1k
vtrim1_5 trim_source1_5 0 {word1_bit5*vdd}
rtrim1_5 trim_source1_5 trim1_5 1k
vtrim1_6 trim_source1_6 0 {word1_bit6*vdd}
rtrim1_6 trim_source1_6 trim1_6 1k
vtrim2_0 trim_source2_0 0 {word2_bit0*vdd}
rtrim2_0 trim_source2_0 trim2_0 1k
vtrim2_1 trim_source2_1 0 {word2_bit1*vdd}
rtrim2_1 trim_source2_1 trim2_1 1k
vtrim2_2 trim_source2_2 0 {word2_bit2*vdd}
rtrim2_2 trim_source2_2 trim2_2 1k
vtrim2_3 trim_source2_3 0 {word2_bit3*vdd}
rtrim2_3 trim_source2_3 trim2_3 1k
vtrim2_4 trim_source2_4 0 {word2_bit4*vdd}
rtrim2_4 trim_source2_4 trim2_4 1k
vtrim2_5 trim_source2_5 0 {word2_bit5*vdd}
rtrim2_5 trim_source2_5 trim2_5 1k
vtrim2_6 trim_source2_6 0 {word2_bit6*vdd}
rtrim2_6 trim_source2_6 trim2_6 1k

xcore analog_supply 0 start stop clk clear_s_n clear_p_n fired_s fired_p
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
+ aldvern_core

xlogic logic_supply 0 clk rst_n mode_0 mode_1 fired_s fired_p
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
+ clear_s_n clear_p_n code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 code_8 code_9 code_10
+ code_11 code_12 valid overflow aldvern_logic

* Steps are held to 5 ps while the lines that set the count are in flight. Breakpoints
* would do it at a cost: ngspice takes the step after each one at a tenth of the spacing and
* in first order, so corners every 5 ps cost four points each. Instead two capacitors follow
* a 28 GHz sine and cosine within the flight window, and their truncation error limits every
* step there to 5 ps; trim/trim.tcl prints the longest. Outside the window the step is 1 ns.
vflight flight 0 pulse(0 1 {flight_from_ns*1n} 50p 50p {flight_ns*1n} 1u)
rflight flight 0 1k
bflight_sin flight_sin 0 v = sin(6.283185307*28e9*time) * v(flight)
cflight_sin flight_sin 0 1p
bflight_cos flight_cos 0 v = cos(6.283185307*28e9*time) * v(flight)
cflight_cos flight_cos 0 1p

.save valid fired_s code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 code_8 code_9 code_10 code_11 code_12 logic_supply
.end
