mismatch: vernier difference of one sampled stage, three tiles in a row
.include $ROOT/spice/selector.spice
.include $ROOT/spice/clock.spice
.include $ROOT/spice/trim_dac.spice
.include $ROOT/spice/tile.spice
.include $ROOT/spice/interpolator.spice
.include $ROOT/benches/drivers.spice

* vctrl and vctrlp of trim_dac at the word of trim/tt.words (73), from an operating
* point of trim_dac alone at tt
.param control=1.0059 control_p=0.3239
.csparam half={vdd/2}

vdd vdd 0 {vdd}

* control voltages of each channel from sources through the tap-tree and mirror
* impedances, decoupled by the trim DAC's own network. The mirror and the string
* are held out because their draw moves every stage of a channel alike and the
* trim removes it.
vcontrol control_source 0 {control}
vcontrol_p control_p_source 0 {control_p}
rcontrol0 control_source vctrl0 20k
rcontrol_p0 control_p_source vctrlp0 2k
xdecoupling0 vctrl0 vctrlp0 vdd 0 trim_decoupling
rcontrol1 control_source vctrl1 20k
rcontrol_p1 control_p_source vctrlp1 2k
xdecoupling1 vctrl1 vctrlp1 vdd 0 trim_decoupling
rcontrol2 control_source vctrl2 20k
rcontrol_p2 control_p_source vctrlp2 2k
xdecoupling2 vctrl2 vctrlp2 vdd 0 trim_decoupling

* pins, the event 0.7 ns ahead of the first clock edge, into the interpolator's front end
vclock clock_source 0 pulse(0 {vdd} 1.5n 50p 50p 1.95n 4n)
xclock_pin clock_source clock_pin vdd 0 pin_driver
vevent event_source 0 pulse(0 {vdd} 0.8n 50p 50p 1n 100n)
xevent_pin event_source event_pin vdd 0 pin_driver
vclear clear_source 0 pwl(0 0 0.5n 0 0.55n {vdd})
xclear_pin clear_source clear_n vdd 0 pin_driver
xclock clock_pin clk_s clk_p clkd_s clkd_p vctrl0 vctrlp0 vdd 0 clock
xfront event_pin vdd clear_n clk_s clkd_s q fired s0_0 sb0_0 f0_0 fb0_0 s1_0 sb1_0 f1_0 fb1_0 s2_0 sb2_0 f2_0 fb2_0
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd 0 interpolator_front
xstop_clock clk_p clkd_p vdd 0 stop_clock_load
xfired fired vdd 0 logic_load

* three sampled tiles and a fourth as their load
xstage1 s0_0 sb0_0 s0_1 sb0_1 f0_0 fb0_0 f0_1 fb0_1 q0_1
+ s1_0 sb1_0 s1_1 sb1_1 f1_0 fb1_0 f1_1 fb1_1 q1_1
+ s2_0 sb2_0 s2_1 sb2_1 f2_0 fb2_0 f2_1 fb2_1 q2_1
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd 0 tile
xstage2 s0_1 sb0_1 s0_2 sb0_2 f0_1 fb0_1 f0_2 fb0_2 q0_2
+ s1_1 sb1_1 s1_2 sb1_2 f1_1 fb1_1 f1_2 fb1_2 q1_2
+ s2_1 sb2_1 s2_2 sb2_2 f2_1 fb2_1 f2_2 fb2_2 q2_2
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd 0 tile
xstage3 s0_2 sb0_2 s0_3 sb0_3 f0_2 fb0_2 f0_3 fb0_3 q0_3
+ s1_2 sb1_2 s1_3 sb1_3 f1_2 fb1_2 f1_3 fb1_3 q1_3
+ s2_2 sb2_2 s2_3 sb2_3 f2_2 fb2_2 f2_3 fb2_3 q2_3
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd 0 tile
xstage4 s0_3 sb0_3 s0_4 sb0_4 f0_3 fb0_3 f0_4 fb0_4 q0_4
+ s1_3 sb1_3 s1_4 sb1_4 f1_3 fb1_3 f1_4 fb1_4 q1_4
+ s2_3 sb2_3 s2_4 sb2_4 f2_3 fb2_3 f2_4 fb2_4 q2_4
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd 0 tile

.control
set num_threads=1
option klu
save s0_1 sb0_1 s0_2 sb0_2 s0_3 f0_1 fb0_1 f0_2 fb0_2 f0_3
save s1_1 s1_3 f1_1 f1_3 s2_1 s2_3 f2_1 f2_3
tran 1p 5n 0 5p

* The 50 % points of the wires within a stage split the delay unevenly
* between the halves of a controlled cell, although its keepers tie them,
* so each channel's figure is the vernier difference of the two-stage path
* from y of tile 1 to y of tile 3, scaled by 1/sqrt(2) to give the sigma
* of one stage.
let channel = 0
while channel < 3
  let slow_in = -1
  let slow_out = -1
  let fast_in = -1
  let fast_out = -1
  set slow_in_node = "s{$&channel}_1"
  set slow_out_node = "s{$&channel}_3"
  set fast_in_node = "f{$&channel}_1"
  set fast_out_node = "f{$&channel}_3"
  meas tran slow_in when v($slow_in_node)=half rise=1
  meas tran slow_out when v($slow_out_node)=half rise=1
  meas tran fast_in when v($fast_in_node)=half rise=1
  meas tran fast_out when v($fast_out_node)=half rise=1
  if slow_in < 0 or slow_out < 0 or fast_in < 0 or fast_out < 0
    echo "error: channel $&channel has a line that did not switch"
    quit 1
  end
  let slow_ps = (slow_out - slow_in)*1e12
  let fast_ps = (fast_out - fast_in)*1e12
  let diff_ps = (slow_ps - fast_ps)/sqrt(2)
  if channel = 0
    echo "stage_diff_ps = $&diff_ps"
    echo "slow_pair_ps = $&slow_ps"
    echo "fast_pair_ps = $&fast_ps"
    let slow_wire_1 = slow_in
    let fast_wire_1 = fast_in
  else
    echo "stage_diff{$&channel}_ps = $&diff_ps"
  end
  let channel = channel + 1
end

* halves of the tile 2 stage of channel 0, and the step between the
* sampled wires of tiles 1 and 2, which also carries what is left of the
* skew of y and yb
let slow_rise_in = -1
let slow_rise_out = -1
let slow_fall_out = -1
let fast_rise_in = -1
let fast_rise_out = -1
let fast_fall_out = -1
meas tran slow_rise_in when v(sb0_1)=half fall=1
meas tran slow_rise_out when v(s0_2)=half rise=1
meas tran slow_fall_out when v(sb0_2)=half fall=1
meas tran fast_rise_in when v(fb0_1)=half fall=1
meas tran fast_rise_out when v(f0_2)=half rise=1
meas tran fast_fall_out when v(fb0_2)=half fall=1
if slow_rise_in < 0 or slow_rise_out < 0 or slow_fall_out < 0 or fast_rise_in < 0 or fast_rise_out < 0 or fast_fall_out < 0
  echo "error: a wire of tile 2 did not switch"
  quit 1
end
let rise_half_ps = ((slow_rise_out - slow_rise_in) - (fast_rise_out - fast_rise_in))*1e12
let fall_half_ps = ((slow_fall_out - slow_wire_1) - (fast_fall_out - fast_wire_1))*1e12
let wire_step_ps = ((slow_rise_out - slow_wire_1) - (fast_rise_out - fast_wire_1))*1e12
echo "rise_half_diff_ps = $&rise_half_ps"
echo "fall_half_diff_ps = $&fall_half_ps"
echo "wire_step_diff_ps = $&wire_step_ps"
.endc
.end
