systematic: the START and STOP interpolators of the core at the same event phase, whole periods apart
.include $ROOT/spice/selector.spice
.include $ROOT/spice/clock.spice
.include $ROOT/spice/trim_dac.spice
.include $ROOT/spice/tile.spice
.include $ROOT/spice/interpolator.spice
.include $ROOT/spice/aldvern_core.spice
.include $ROOT/benches/drivers.spice

* START 1.5 ns ahead of the clock edge at 5 ns, as in the arrival bench, and STOP at the same phase
* whole periods later, once the START lines have ended, so that the two flights do not overlap.
* flight_ns runs from an event to the last crossing of its lines with some margin; the extracted
* tile's lines end about 11 ns after the event at ss_1v71_m20. Both clears fall once the STOP
* lines have ended, for the aligners' falling edges.
.param start_ns=3.5
.param flight_ns=12.8
.param interval_periods={ceil(flight_ns/4)}
.param stop_ns={start_ns + 4*interval_periods}
.param clear_ns={stop_ns + flight_ns}
.csparam start_time={start_ns*1n}
.csparam stop_time={stop_ns*1n}
.csparam clear_time={clear_ns*1n}
.csparam run_time={(clear_ns + 1.2)*1n}
.csparam supply={vdd}

vdd vdd 0 {vdd}

* pins
vclock clock_source 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
xclock_pin clock_source clock_pin vdd 0 pin_driver
vstart start_source 0 pulse(0 {vdd} {start_ns*1n} 50p 50p 1n 1u)
xstart_pin start_source start_pin vdd 0 pin_driver
vstop stop_source 0 pulse(0 {vdd} {stop_ns*1n} 50p 50p 1n 1u)
xstop_pin stop_source stop_pin vdd 0 pin_driver
vclear clear_source 0 pwl(0 0 0.5n 0 0.55n {vdd} {clear_ns*1n} {vdd} {clear_ns*1n + 50p} 0)
xclear_s_pin clear_source clear_s_n vdd 0 pin_driver
xclear_p_pin clear_source clear_p_n vdd 0 pin_driver

* the core, trim pins from the corner's words
xcore vdd 0 start_pin stop_pin clock_pin clear_s_n clear_p_n fired_s fired_p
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

* a logic input on each output
xfired_s fired_s vdd 0 logic_load
xfired_p fired_p vdd 0 logic_load
xload_s_0 therm_s_0 vdd 0 logic_load
xload_s_1 therm_s_1 vdd 0 logic_load
xload_s_2 therm_s_2 vdd 0 logic_load
xload_s_3 therm_s_3 vdd 0 logic_load
xload_s_4 therm_s_4 vdd 0 logic_load
xload_s_5 therm_s_5 vdd 0 logic_load
xload_s_6 therm_s_6 vdd 0 logic_load
xload_s_7 therm_s_7 vdd 0 logic_load
xload_s_8 therm_s_8 vdd 0 logic_load
xload_s_9 therm_s_9 vdd 0 logic_load
xload_s_10 therm_s_10 vdd 0 logic_load
xload_s_11 therm_s_11 vdd 0 logic_load
xload_s_12 therm_s_12 vdd 0 logic_load
xload_s_13 therm_s_13 vdd 0 logic_load
xload_s_14 therm_s_14 vdd 0 logic_load
xload_s_15 therm_s_15 vdd 0 logic_load
xload_s_16 therm_s_16 vdd 0 logic_load
xload_s_17 therm_s_17 vdd 0 logic_load
xload_s_18 therm_s_18 vdd 0 logic_load
xload_s_19 therm_s_19 vdd 0 logic_load
xload_s_20 therm_s_20 vdd 0 logic_load
xload_s_21 therm_s_21 vdd 0 logic_load
xload_s_22 therm_s_22 vdd 0 logic_load
xload_s_23 therm_s_23 vdd 0 logic_load
xload_s_24 therm_s_24 vdd 0 logic_load
xload_s_25 therm_s_25 vdd 0 logic_load
xload_s_26 therm_s_26 vdd 0 logic_load
xload_s_27 therm_s_27 vdd 0 logic_load
xload_s_28 therm_s_28 vdd 0 logic_load
xload_s_29 therm_s_29 vdd 0 logic_load
xload_s_30 therm_s_30 vdd 0 logic_load
xload_s_31 therm_s_31 vdd 0 logic_load
xload_s_32 therm_s_32 vdd 0 logic_load
xload_s_33 therm_s_33 vdd 0 logic_load
xload_s_34 therm_s_34 vdd 0 logic_load
xload_s_35 therm_s_35 vdd 0 logic_load
xload_s_36 therm_s_36 vdd 0 logic_load
xload_s_37 therm_s_37 vdd 0 logic_load
xload_s_38 therm_s_38 vdd 0 logic_load
xload_s_39 therm_s_39 vdd 0 logic_load
xload_s_40 therm_s_40 vdd 0 logic_load
xload_s_41 therm_s_41 vdd 0 logic_load
xload_s_42 therm_s_42 vdd 0 logic_load
xload_s_43 therm_s_43 vdd 0 logic_load
xload_s_44 therm_s_44 vdd 0 logic_load
xload_s_45 therm_s_45 vdd 0 logic_load
xload_s_46 therm_s_46 vdd 0 logic_load
xload_s_47 therm_s_47 vdd 0 logic_load
xload_s_48 therm_s_48 vdd 0 logic_load
xload_s_49 therm_s_49 vdd 0 logic_load
xload_s_50 therm_s_50 vdd 0 logic_load
xload_s_51 therm_s_51 vdd 0 logic_load
xload_s_52 therm_s_52 vdd 0 logic_load
xload_s_53 therm_s_53 vdd 0 logic_load
xload_s_54 therm_s_54 vdd 0 logic_load
xload_s_55 therm_s_55 vdd 0 logic_load
xload_s_56 therm_s_56 vdd 0 logic_load
xload_s_57 therm_s_57 vdd 0 logic_load
xload_s_58 therm_s_58 vdd 0 logic_load
xload_s_59 therm_s_59 vdd 0 logic_load
xload_s_60 therm_s_60 vdd 0 logic_load
xload_s_61 therm_s_61 vdd 0 logic_load
xload_s_62 therm_s_62 vdd 0 logic_load
xload_s_63 therm_s_63 vdd 0 logic_load
xload_s_64 therm_s_64 vdd 0 logic_load
xload_s_65 therm_s_65 vdd 0 logic_load
xload_s_66 therm_s_66 vdd 0 logic_load
xload_s_67 therm_s_67 vdd 0 logic_load
xload_s_68 therm_s_68 vdd 0 logic_load
xload_s_69 therm_s_69 vdd 0 logic_load
xload_s_70 therm_s_70 vdd 0 logic_load
xload_s_71 therm_s_71 vdd 0 logic_load
xload_s_72 therm_s_72 vdd 0 logic_load
xload_s_73 therm_s_73 vdd 0 logic_load
xload_s_74 therm_s_74 vdd 0 logic_load
xload_s_75 therm_s_75 vdd 0 logic_load
xload_s_76 therm_s_76 vdd 0 logic_load
xload_s_77 therm_s_77 vdd 0 logic_load
xload_s_78 therm_s_78 vdd 0 logic_load
xload_s_79 therm_s_79 vdd 0 logic_load
xload_s_80 therm_s_80 vdd 0 logic_load
xload_s_81 therm_s_81 vdd 0 logic_load
xload_s_82 therm_s_82 vdd 0 logic_load
xload_s_83 therm_s_83 vdd 0 logic_load
xload_s_84 therm_s_84 vdd 0 logic_load
xload_s_85 therm_s_85 vdd 0 logic_load
xload_s_86 therm_s_86 vdd 0 logic_load
xload_s_87 therm_s_87 vdd 0 logic_load
xload_s_88 therm_s_88 vdd 0 logic_load
xload_s_89 therm_s_89 vdd 0 logic_load
xload_s_90 therm_s_90 vdd 0 logic_load
xload_s_91 therm_s_91 vdd 0 logic_load
xload_s_92 therm_s_92 vdd 0 logic_load
xload_s_93 therm_s_93 vdd 0 logic_load
xload_s_94 therm_s_94 vdd 0 logic_load
xload_s_95 therm_s_95 vdd 0 logic_load
xload_s_96 therm_s_96 vdd 0 logic_load
xload_s_97 therm_s_97 vdd 0 logic_load
xload_s_98 therm_s_98 vdd 0 logic_load
xload_s_99 therm_s_99 vdd 0 logic_load
xload_s_100 therm_s_100 vdd 0 logic_load
xload_s_101 therm_s_101 vdd 0 logic_load
xload_s_102 therm_s_102 vdd 0 logic_load
xload_s_103 therm_s_103 vdd 0 logic_load
xload_s_104 therm_s_104 vdd 0 logic_load
xload_s_105 therm_s_105 vdd 0 logic_load
xload_s_106 therm_s_106 vdd 0 logic_load
xload_s_107 therm_s_107 vdd 0 logic_load
xload_p_0 therm_p_0 vdd 0 logic_load
xload_p_1 therm_p_1 vdd 0 logic_load
xload_p_2 therm_p_2 vdd 0 logic_load
xload_p_3 therm_p_3 vdd 0 logic_load
xload_p_4 therm_p_4 vdd 0 logic_load
xload_p_5 therm_p_5 vdd 0 logic_load
xload_p_6 therm_p_6 vdd 0 logic_load
xload_p_7 therm_p_7 vdd 0 logic_load
xload_p_8 therm_p_8 vdd 0 logic_load
xload_p_9 therm_p_9 vdd 0 logic_load
xload_p_10 therm_p_10 vdd 0 logic_load
xload_p_11 therm_p_11 vdd 0 logic_load
xload_p_12 therm_p_12 vdd 0 logic_load
xload_p_13 therm_p_13 vdd 0 logic_load
xload_p_14 therm_p_14 vdd 0 logic_load
xload_p_15 therm_p_15 vdd 0 logic_load
xload_p_16 therm_p_16 vdd 0 logic_load
xload_p_17 therm_p_17 vdd 0 logic_load
xload_p_18 therm_p_18 vdd 0 logic_load
xload_p_19 therm_p_19 vdd 0 logic_load
xload_p_20 therm_p_20 vdd 0 logic_load
xload_p_21 therm_p_21 vdd 0 logic_load
xload_p_22 therm_p_22 vdd 0 logic_load
xload_p_23 therm_p_23 vdd 0 logic_load
xload_p_24 therm_p_24 vdd 0 logic_load
xload_p_25 therm_p_25 vdd 0 logic_load
xload_p_26 therm_p_26 vdd 0 logic_load
xload_p_27 therm_p_27 vdd 0 logic_load
xload_p_28 therm_p_28 vdd 0 logic_load
xload_p_29 therm_p_29 vdd 0 logic_load
xload_p_30 therm_p_30 vdd 0 logic_load
xload_p_31 therm_p_31 vdd 0 logic_load
xload_p_32 therm_p_32 vdd 0 logic_load
xload_p_33 therm_p_33 vdd 0 logic_load
xload_p_34 therm_p_34 vdd 0 logic_load
xload_p_35 therm_p_35 vdd 0 logic_load
xload_p_36 therm_p_36 vdd 0 logic_load
xload_p_37 therm_p_37 vdd 0 logic_load
xload_p_38 therm_p_38 vdd 0 logic_load
xload_p_39 therm_p_39 vdd 0 logic_load
xload_p_40 therm_p_40 vdd 0 logic_load
xload_p_41 therm_p_41 vdd 0 logic_load
xload_p_42 therm_p_42 vdd 0 logic_load
xload_p_43 therm_p_43 vdd 0 logic_load
xload_p_44 therm_p_44 vdd 0 logic_load
xload_p_45 therm_p_45 vdd 0 logic_load
xload_p_46 therm_p_46 vdd 0 logic_load
xload_p_47 therm_p_47 vdd 0 logic_load
xload_p_48 therm_p_48 vdd 0 logic_load
xload_p_49 therm_p_49 vdd 0 logic_load
xload_p_50 therm_p_50 vdd 0 logic_load
xload_p_51 therm_p_51 vdd 0 logic_load
xload_p_52 therm_p_52 vdd 0 logic_load
xload_p_53 therm_p_53 vdd 0 logic_load
xload_p_54 therm_p_54 vdd 0 logic_load
xload_p_55 therm_p_55 vdd 0 logic_load
xload_p_56 therm_p_56 vdd 0 logic_load
xload_p_57 therm_p_57 vdd 0 logic_load
xload_p_58 therm_p_58 vdd 0 logic_load
xload_p_59 therm_p_59 vdd 0 logic_load
xload_p_60 therm_p_60 vdd 0 logic_load
xload_p_61 therm_p_61 vdd 0 logic_load
xload_p_62 therm_p_62 vdd 0 logic_load
xload_p_63 therm_p_63 vdd 0 logic_load
xload_p_64 therm_p_64 vdd 0 logic_load
xload_p_65 therm_p_65 vdd 0 logic_load
xload_p_66 therm_p_66 vdd 0 logic_load
xload_p_67 therm_p_67 vdd 0 logic_load
xload_p_68 therm_p_68 vdd 0 logic_load
xload_p_69 therm_p_69 vdd 0 logic_load
xload_p_70 therm_p_70 vdd 0 logic_load
xload_p_71 therm_p_71 vdd 0 logic_load
xload_p_72 therm_p_72 vdd 0 logic_load
xload_p_73 therm_p_73 vdd 0 logic_load
xload_p_74 therm_p_74 vdd 0 logic_load
xload_p_75 therm_p_75 vdd 0 logic_load
xload_p_76 therm_p_76 vdd 0 logic_load
xload_p_77 therm_p_77 vdd 0 logic_load
xload_p_78 therm_p_78 vdd 0 logic_load
xload_p_79 therm_p_79 vdd 0 logic_load
xload_p_80 therm_p_80 vdd 0 logic_load
xload_p_81 therm_p_81 vdd 0 logic_load
xload_p_82 therm_p_82 vdd 0 logic_load
xload_p_83 therm_p_83 vdd 0 logic_load
xload_p_84 therm_p_84 vdd 0 logic_load
xload_p_85 therm_p_85 vdd 0 logic_load
xload_p_86 therm_p_86 vdd 0 logic_load
xload_p_87 therm_p_87 vdd 0 logic_load
xload_p_88 therm_p_88 vdd 0 logic_load
xload_p_89 therm_p_89 vdd 0 logic_load
xload_p_90 therm_p_90 vdd 0 logic_load
xload_p_91 therm_p_91 vdd 0 logic_load
xload_p_92 therm_p_92 vdd 0 logic_load
xload_p_93 therm_p_93 vdd 0 logic_load
xload_p_94 therm_p_94 vdd 0 logic_load
xload_p_95 therm_p_95 vdd 0 logic_load
xload_p_96 therm_p_96 vdd 0 logic_load
xload_p_97 therm_p_97 vdd 0 logic_load
xload_p_98 therm_p_98 vdd 0 logic_load
xload_p_99 therm_p_99 vdd 0 logic_load
xload_p_100 therm_p_100 vdd 0 logic_load
xload_p_101 therm_p_101 vdd 0 logic_load
xload_p_102 therm_p_102 vdd 0 logic_load
xload_p_103 therm_p_103 vdd 0 logic_load
xload_p_104 therm_p_104 vdd 0 logic_load
xload_p_105 therm_p_105 vdd 0 logic_load
xload_p_106 therm_p_106 vdd 0 logic_load
xload_p_107 therm_p_107 vdd 0 logic_load

.control
set num_threads=1
option klu
save v(vdd) v(xcore.clk_s) v(xcore.clk_p) v(xcore.clkd_s) v(xcore.clkd_p)
save v(xcore.xstart.xfront.slow_y) v(xcore.xstart.xfront.slow_yb) v(xcore.xstart.xfront.fast_y) v(xcore.xstart.xfront.fast_yb)
save v(xcore.xstop.xfront.slow_y) v(xcore.xstop.xfront.slow_yb) v(xcore.xstop.xfront.fast_y) v(xcore.xstop.xfront.fast_yb)
foreach side xstart xstop
  let channel = 0
  while channel < 3
    let stage = 1
    while stage <= 36
      set slow_node = "xcore.{$side}.s{$&channel}_{$&stage}"
      set fast_node = "xcore.{$side}.f{$&channel}_{$&stage}"
      save v($slow_node) v($fast_node)
      let stage = stage + 1
    end
    let channel = channel + 1
  end
end
tran 5p $&run_time 0 20p
let half = 0.5*v(vdd)[0]

* Times are printed relative to each side's own event, and falling edges relative to the clear,
* since echo gives six digits and absolute times near 20 ns would keep only 0.1 ps.
let events = vector(2)
let events[0] = start_time
let events[1] = stop_time
let side_index = 0

* launches, the rising edge of each pair and the falling edge after the clear
foreach side xstart xstop
  let event = events[side_index]
  set slow_y = "xcore.{$side}.xfront.slow_y"
  set slow_yb = "xcore.{$side}.xfront.slow_yb"
  set fast_y = "xcore.{$side}.xfront.fast_y"
  set fast_yb = "xcore.{$side}.xfront.fast_yb"
  meas tran slow_launch when v($slow_y)=$&half rise=1
  meas tran fast_launch when v($fast_y)=$&half rise=1
  meas tran slow_launch_b when v($slow_yb)=$&half fall=1
  meas tran fast_launch_b when v($fast_yb)=$&half fall=1
  meas tran slow_end when v($slow_y)=$&half fall=1 from=$&clear_time
  meas tran fast_end when v($fast_y)=$&half fall=1 from=$&clear_time
  meas tran slow_end_b when v($slow_yb)=$&half rise=1 from=$&clear_time
  meas tran fast_end_b when v($fast_yb)=$&half rise=1 from=$&clear_time
  let slow_rise = slow_launch - event
  let slow_rise_b = slow_launch_b - event
  let fast_rise = fast_launch - event
  let fast_rise_b = fast_launch_b - event
  let slow_fall = slow_end - clear_time
  let slow_fall_b = slow_end_b - clear_time
  let fast_fall = fast_end - clear_time
  let fast_fall_b = fast_end_b - clear_time
  echo "record launch_$side $&slow_rise $&fast_rise"
  echo "record rise_pairs_$side $&slow_rise $&slow_rise_b $&fast_rise $&fast_rise_b"
  echo "record fall_pairs_$side $&slow_fall $&slow_fall_b $&fast_fall $&fast_fall_b"
  let side_index = side_index + 1
end
echo "record events $&start_time $&stop_time"

* the clock edge that takes each event, at both flip-flops of each side
let start_edge = start_time + 1.3e-9
let stop_edge = stop_time + 1.3e-9
meas tran clk_s_edge when v(xcore.clk_s)=$&half rise=1 from=$&start_edge
meas tran clk_p_edge when v(xcore.clk_p)=$&half rise=1 from=$&stop_edge
meas tran clkd_s_edge when v(xcore.clkd_s)=$&half rise=1 from=$&start_edge
meas tran clkd_p_edge when v(xcore.clkd_p)=$&half rise=1 from=$&stop_edge
let clk_s_rel = clk_s_edge - start_time
let clk_p_rel = clk_p_edge - stop_time
let clkd_s_rel = clkd_s_edge - start_time
let clkd_p_rel = clkd_p_edge - stop_time
echo "record clocks $&clk_s_rel $&clk_p_rel $&clkd_s_rel $&clkd_p_rel"

let side_index = 0
foreach side xstart xstop
  let event = events[side_index]
  let channel = 0
  while channel < 3
    let stage = 1
    while stage <= 36
      set slow_node = "xcore.{$side}.s{$&channel}_{$&stage}"
      set fast_node = "xcore.{$side}.f{$&channel}_{$&stage}"
      meas tran slow when v($slow_node)=$&half rise=1
      meas tran fast when v($fast_node)=$&half rise=1
      let slow_arrival = slow - event
      let fast_arrival = fast - event
      echo "record arrival_$side $&channel $&stage $&slow_arrival $&fast_arrival"
      let stage = stage + 1
    end
    let channel = channel + 1
  end
  let side_index = side_index + 1
end
rusage time
.endc
.end
