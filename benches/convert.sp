convert: the whole macro on transistors with its logic in the loop, one interval
.include $ROOT/spice/selector.spice
.include $ROOT/spice/clock.spice
.include $ROOT/spice/trim_dac.spice
.include $ROOT/spice/tile.spice
.include $ROOT/spice/interpolator.spice
.include $ROOT/spice/aldvern_core.spice
.include $ROOT/spice/aldvern_logic.spice
.include $ROOT/benches/drivers.spice

* The logic arms on the clock edge at 1 ns, the first after reset, and START follows the edge at
* 5 ns. Each interval of the macro_error row has its own START phase: just after an edge at 2.5 ns,
* mid-period at 40 ns and just before an edge at 110 ns; the function rows set theirs.
.param start_phase_ns={interval_ns < 10 ? 0.05 : (interval_ns < 60 ? 2 : 3.8)}
.param idle_periods=0
.param start_ns={5 + 4*idle_periods + start_phase_ns}
.param stop_ns={start_ns + interval_ns}
.param run_ns={stop_ns + 60}

* power at 5 Mconversions/s from the idle power of the periods before START and the energy of one
* conversion, from just before START until the lines are low again five periods after VALID
.param power_ns=0
.param idle_from_ns=4.5
.csparam power_ns={power_ns}
.csparam idle_from={idle_from_ns*1n}
.csparam idle_to={(idle_from_ns + 4*idle_periods)*1n}
.csparam conversion_from={(start_ns - 0.5)*1n}
.csparam supply={vdd}
.csparam logic_level={vddd}

* supplies, named apart from the vdd and vddd parameters
* The pin drivers stand for the circuits outside the macro and get supplies of their
* own, so that the core's power holds only what flows into its own supply pins.
vanalog analog_supply 0 {vdd}
vlogic logic_supply 0 {vddd}
vpins pin_supply 0 {vdd}
vlogic_pins logic_pin_supply 0 {vddd}

* pins
vclock clock_source 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
xclock_pin clock_source clk pin_supply 0 pin_driver
vstart start_source 0 pulse(0 {vdd} {start_ns*1n} 50p 50p 1n 1u)
xstart_pin start_source start pin_supply 0 pin_driver
vstop stop_source 0 pulse(0 {vdd} {stop_ns*1n} 50p 50p 1n 1u)
xstop_pin stop_source stop pin_supply 0 pin_driver
* Reset falls at 0.1 ns rather than starting low: the cosimulated logic acts on the falling edge
* only, and no clock edge comes before the release to reset it either.
vreset reset_source 0 pwl(0 {vddd} 0.1n {vddd} 0.15n 0 0.5n 0 0.55n {vddd})
xreset_pin reset_source rst_n logic_pin_supply 0 pin_driver
xmode 0 0 logic_supply logic_supply mode_high mode_low sky130_fd_sc_hd__conb_1

* trim pins come from the corner's words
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

xlogic logic_supply 0 clk rst_n mode_low mode_low fired_s fired_p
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

* Steps are held to about 20 ps only while the lines are in flight, from just before an event until
* both lines of its interpolator have ended, at most 9.5 ns later, by the truncation error of two
* capacitors that follow a 7 GHz sine and cosine within the windows, as in the trim deck. Breakpoints
* every 20 ps cost four points each (doc/notes/convert-flight-step.md). Elsewhere only the clock
* moves, and a 1 ns step limit keeps the run short.
.param max_step_ps=1000
vflight_start flight_start 0 pulse(0 1 {(start_ns - 0.5)*1n} 50p 50p {9.5*1n} 1u)
rflight_start flight_start 0 1k
vflight_stop flight_stop 0 pulse(0 1 {(stop_ns - 0.5)*1n} 50p 50p {9.5*1n} 1u)
rflight_stop flight_stop 0 1k
bflight_sin flight_sin 0 v = sin(6.283185307*7e9*time) * (v(flight_start) + v(flight_stop))
cflight_sin flight_sin 0 1p
bflight_cos flight_cos 0 v = cos(6.283185307*7e9*time) * (v(flight_start) + v(flight_stop))
cflight_cos flight_cos 0 1p
.tran 10p {run_ns*1n} 0 {max_step_ps*1p}

.control
set num_threads=1
* ngspice lowers trtol to 1 for the whole circuit once it holds an XSPICE device, here the logic's
* cosimulation and its bridges. Keep the default of 7 that every other bench uses; the codes of
* both settings are compared in doc/notes/xspice-trtol.md.
set xtrtol=7
option klu
save i(vanalog) i(vlogic) valid overflow clear_s_n clear_p_n fired_s fired_p code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 code_8 code_9 code_10 code_11 code_12 logic_supply
esave none
* the run ends once the code is read, or once the lines are low again when power is taken
stop when v(valid) > 0.9
run
meas tran valid_time when v(valid)=0.9 rise=1
let end_time = valid_time + 1n
if power_ns > 0
  let end_time = valid_time + 21n
end
delete all
stop when time > $&end_time
resume
let code_volts = (1*v(code_0) + 2*v(code_1) + 4*v(code_2) + 8*v(code_3) + 16*v(code_4) + 32*v(code_5) + 64*v(code_6) + 128*v(code_7) + 256*v(code_8) + 512*v(code_9) + 1024*v(code_10) + 2048*v(code_11) + 4096*v(code_12)) / v(logic_supply)
meas tran fired_s_time when v(fired_s)=0.9 rise=1
meas tran fired_p_time when v(fired_p)=0.9 rise=1
let read_time = valid_time + 0.5n
meas tran code_read find code_volts at=$&read_time
let code = floor(code_read + 0.5)
echo "record code $&code"
if power_ns > 0
  let conversion_to = end_time
  meas tran idle_analog avg i(vanalog) from=$&idle_from to=$&idle_to
  meas tran idle_logic avg i(vlogic) from=$&idle_from to=$&idle_to
  meas tran conversion_analog integ i(vanalog) from=$&conversion_from to=$&conversion_to
  meas tran conversion_logic integ i(vlogic) from=$&conversion_from to=$&conversion_to
  let window = conversion_to - conversion_from
  let analog_power = -(conversion_analog + idle_analog*(power_ns*1n - window))*supply/(power_ns*1n)
  let logic_power = -(conversion_logic + idle_logic*(power_ns*1n - window))*logic_level/(power_ns*1n)
  echo "record power $&analog_power $&logic_power"
end
rusage time
.endc
.end
