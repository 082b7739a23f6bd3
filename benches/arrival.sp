arrival: stage arrival times of one interpolator, one launch per channel
.include $ROOT/spice/selector.spice
.include $ROOT/spice/clock.spice
.include $ROOT/spice/trim_dac.spice
.include $ROOT/spice/tile.spice
.include $ROOT/spice/interpolator.spice
.include $ROOT/benches/drivers.spice

.param t_event=3.5n
.csparam event_time={t_event}

vdd vdd 0 {vdd}
xdac trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim0_6
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim1_6
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim2_6
+ vctrl0 vctrl1 vctrl2 vctrlp0 vctrlp1 vctrlp2 vdd 0 trim_dac

* pins, the event 1.5 ns ahead of the second clock edge
vclock clock_source 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
xclock_pin clock_source clock_pin vdd 0 pin_driver
vevent event_source 0 pulse(0 {vdd} {t_event} 50p 50p 1n 100n)
xevent_pin event_source event_pin vdd 0 pin_driver
vclear clear_source 0 pwl(0 0 0.5n 0 0.55n {vdd})
xclear_pin clear_source clear_n vdd 0 pin_driver

xclock clock_pin clk_s clk_p clkd_s clkd_p vctrl0 vctrlp0 vdd 0 clock
xdut vdd 0 event_pin vdd clear_n clk_s clkd_s q fired
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23
+ t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70 t71
+ t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95
+ t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 interpolator
* the STOP interpolator's clock load and a logic input on each output
xstop_clock clk_p clkd_p vdd 0 stop_clock_load
xfired fired vdd 0 logic_load

.control
set num_threads=1
option klu
save v(vdd) v(xdut.xfront.slow_y) v(xdut.xfront.fast_y) v(fired)
save v(xdut.s0_1) v(xdut.s0_2) v(xdut.s0_3) v(xdut.s0_4) v(xdut.s0_5) v(xdut.s0_6) v(xdut.s0_7) v(xdut.s0_8) v(xdut.s0_9) v(xdut.s0_10) v(xdut.s0_11) v(xdut.s0_12) v(xdut.s0_13) v(xdut.s0_14) v(xdut.s0_15) v(xdut.s0_16) v(xdut.s0_17) v(xdut.s0_18)
save v(xdut.s0_19) v(xdut.s0_20) v(xdut.s0_21) v(xdut.s0_22) v(xdut.s0_23) v(xdut.s0_24) v(xdut.s0_25) v(xdut.s0_26) v(xdut.s0_27) v(xdut.s0_28) v(xdut.s0_29) v(xdut.s0_30) v(xdut.s0_31) v(xdut.s0_32) v(xdut.s0_33) v(xdut.s0_34) v(xdut.s0_35) v(xdut.s0_36)
save v(xdut.f0_1) v(xdut.f0_2) v(xdut.f0_3) v(xdut.f0_4) v(xdut.f0_5) v(xdut.f0_6) v(xdut.f0_7) v(xdut.f0_8) v(xdut.f0_9) v(xdut.f0_10) v(xdut.f0_11) v(xdut.f0_12) v(xdut.f0_13) v(xdut.f0_14) v(xdut.f0_15) v(xdut.f0_16) v(xdut.f0_17) v(xdut.f0_18)
save v(xdut.f0_19) v(xdut.f0_20) v(xdut.f0_21) v(xdut.f0_22) v(xdut.f0_23) v(xdut.f0_24) v(xdut.f0_25) v(xdut.f0_26) v(xdut.f0_27) v(xdut.f0_28) v(xdut.f0_29) v(xdut.f0_30) v(xdut.f0_31) v(xdut.f0_32) v(xdut.f0_33) v(xdut.f0_34) v(xdut.f0_35) v(xdut.f0_36)
save v(xdut.s1_1) v(xdut.s1_2) v(xdut.s1_3) v(xdut.s1_4) v(xdut.s1_5) v(xdut.s1_6) v(xdut.s1_7) v(xdut.s1_8) v(xdut.s1_9) v(xdut.s1_10) v(xdut.s1_11) v(xdut.s1_12) v(xdut.s1_13) v(xdut.s1_14) v(xdut.s1_15) v(xdut.s1_16) v(xdut.s1_17) v(xdut.s1_18)
save v(xdut.s1_19) v(xdut.s1_20) v(xdut.s1_21) v(xdut.s1_22) v(xdut.s1_23) v(xdut.s1_24) v(xdut.s1_25) v(xdut.s1_26) v(xdut.s1_27) v(xdut.s1_28) v(xdut.s1_29) v(xdut.s1_30) v(xdut.s1_31) v(xdut.s1_32) v(xdut.s1_33) v(xdut.s1_34) v(xdut.s1_35) v(xdut.s1_36)
save v(xdut.f1_1) v(xdut.f1_2) v(xdut.f1_3) v(xdut.f1_4) v(xdut.f1_5) v(xdut.f1_6) v(xdut.f1_7) v(xdut.f1_8) v(xdut.f1_9) v(xdut.f1_10) v(xdut.f1_11) v(xdut.f1_12) v(xdut.f1_13) v(xdut.f1_14) v(xdut.f1_15) v(xdut.f1_16) v(xdut.f1_17) v(xdut.f1_18)
save v(xdut.f1_19) v(xdut.f1_20) v(xdut.f1_21) v(xdut.f1_22) v(xdut.f1_23) v(xdut.f1_24) v(xdut.f1_25) v(xdut.f1_26) v(xdut.f1_27) v(xdut.f1_28) v(xdut.f1_29) v(xdut.f1_30) v(xdut.f1_31) v(xdut.f1_32) v(xdut.f1_33) v(xdut.f1_34) v(xdut.f1_35) v(xdut.f1_36)
save v(xdut.s2_1) v(xdut.s2_2) v(xdut.s2_3) v(xdut.s2_4) v(xdut.s2_5) v(xdut.s2_6) v(xdut.s2_7) v(xdut.s2_8) v(xdut.s2_9) v(xdut.s2_10) v(xdut.s2_11) v(xdut.s2_12) v(xdut.s2_13) v(xdut.s2_14) v(xdut.s2_15) v(xdut.s2_16) v(xdut.s2_17) v(xdut.s2_18)
save v(xdut.s2_19) v(xdut.s2_20) v(xdut.s2_21) v(xdut.s2_22) v(xdut.s2_23) v(xdut.s2_24) v(xdut.s2_25) v(xdut.s2_26) v(xdut.s2_27) v(xdut.s2_28) v(xdut.s2_29) v(xdut.s2_30) v(xdut.s2_31) v(xdut.s2_32) v(xdut.s2_33) v(xdut.s2_34) v(xdut.s2_35) v(xdut.s2_36)
save v(xdut.f2_1) v(xdut.f2_2) v(xdut.f2_3) v(xdut.f2_4) v(xdut.f2_5) v(xdut.f2_6) v(xdut.f2_7) v(xdut.f2_8) v(xdut.f2_9) v(xdut.f2_10) v(xdut.f2_11) v(xdut.f2_12) v(xdut.f2_13) v(xdut.f2_14) v(xdut.f2_15) v(xdut.f2_16) v(xdut.f2_17) v(xdut.f2_18)
save v(xdut.f2_19) v(xdut.f2_20) v(xdut.f2_21) v(xdut.f2_22) v(xdut.f2_23) v(xdut.f2_24) v(xdut.f2_25) v(xdut.f2_26) v(xdut.f2_27) v(xdut.f2_28) v(xdut.f2_29) v(xdut.f2_30) v(xdut.f2_31) v(xdut.f2_32) v(xdut.f2_33) v(xdut.f2_34) v(xdut.f2_35) v(xdut.f2_36)
tran 5p 16n 0 20p
let half = 0.5*v(vdd)[0]
meas tran slow_launch when v(xdut.xfront.slow_y)=$&half rise=1
meas tran fast_launch when v(xdut.xfront.fast_y)=$&half rise=1
echo "record launch $&slow_launch $&fast_launch"
echo "record event $&event_time"
let channel = 0
while channel < 3
  let stage = 1
  while stage <= 36
    set slow_node = "xdut.s{$&channel}_{$&stage}"
    set fast_node = "xdut.f{$&channel}_{$&stage}"
    meas tran slow when v($slow_node)=$&half rise=1
    meas tran fast when v($fast_node)=$&half rise=1
    echo "record arrival $&channel $&stage $&slow $&fast"
    let stage = stage + 1
  end
  let channel = channel + 1
end
.endc
.end
