mismatch: vernier difference of one sampled stage of each channel, five tiles in a row

* vctrl for D = 120 ps at tt, and vctrlp as the trim_dac mirror gives it there
* (see benches/mismatch.sp)
.param control=1.0059 control_p=0.3239
.csparam half={vdd/2}

vdd vdd 0 {vdd}

* control voltages from sources through the tap-tree impedance and the
* decoupling capacitors, shared by the three channels
vcontrol control_source 0 {control}
rcontrol control_source vctrl 20k
xdecouple0 vctrl 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xdecouple1 vctrl 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
vcontrol_p control_p_source 0 {control_p}
rcontrol_p control_p_source vctrlp 2k
xdecouple_p0 vctrlp vdd sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xdecouple_p1 vctrlp vdd sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1

* both lines of every channel launched together by 60 ps ramps; tile 0 is the
* unsampled stage, which shapes the edges that tile 1 receives
vlaunch launch 0 pwl(0 0 0.2n 0 0.26n {vdd})
vlaunch_b launch_b 0 pwl(0 {vdd} 0.2n {vdd} 0.26n 0)

xstage0 launch launch_b s0_0 sb0_0 launch launch_b f0_0 fb0_0 q0_0
+ launch launch_b s1_0 sb1_0 launch launch_b f1_0 fb1_0 q1_0
+ launch launch_b s2_0 sb2_0 launch launch_b f2_0 fb2_0 q2_0
+ vctrl vctrlp vctrl vctrlp vctrl vctrlp vdd 0 tile
xstage1 s0_0 sb0_0 s0_1 sb0_1 f0_0 fb0_0 f0_1 fb0_1 q0_1
+ s1_0 sb1_0 s1_1 sb1_1 f1_0 fb1_0 f1_1 fb1_1 q1_1
+ s2_0 sb2_0 s2_1 sb2_1 f2_0 fb2_0 f2_1 fb2_1 q2_1
+ vctrl vctrlp vctrl vctrlp vctrl vctrlp vdd 0 tile
xstage2 s0_1 sb0_1 s0_2 sb0_2 f0_1 fb0_1 f0_2 fb0_2 q0_2
+ s1_1 sb1_1 s1_2 sb1_2 f1_1 fb1_1 f1_2 fb1_2 q1_2
+ s2_1 sb2_1 s2_2 sb2_2 f2_1 fb2_1 f2_2 fb2_2 q2_2
+ vctrl vctrlp vctrl vctrlp vctrl vctrlp vdd 0 tile
xstage3 s0_2 sb0_2 s0_3 sb0_3 f0_2 fb0_2 f0_3 fb0_3 q0_3
+ s1_2 sb1_2 s1_3 sb1_3 f1_2 fb1_2 f1_3 fb1_3 q1_3
+ s2_2 sb2_2 s2_3 sb2_3 f2_2 fb2_2 f2_3 fb2_3 q2_3
+ vctrl vctrlp vctrl vctrlp vctrl vctrlp vdd 0 tile
xstage4 s0_3 sb0_3 s0_4 sb0_4 f0_3 fb0_3 f0_4 fb0_4 q0_4
+ s1_3 sb1_3 s1_4 sb1_4 f1_3 fb1_3 f1_4 fb1_4 q1_4
+ s2_3 sb2_3 s2_4 sb2_4 f2_3 fb2_3 f2_4 fb2_4 q2_4
+ vctrl vctrlp vctrl vctrlp vctrl vctrlp vdd 0 tile

.control
set num_threads=1
option klu
save s0_1 s0_3 f0_1 f0_3 s1_1 s1_3 f1_1 f1_3 s2_1 s2_3 f2_1 f2_3
tran 1p 4n 0 2p

* Each channel's figure is the vernier difference of the two-stage path
* from y of tile 1 to y of tile 3, scaled by 1/sqrt(2) to give the sigma
* of one stage (doc/notes/stage-sigma-measurement.md).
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
  let slow_ps = (slow_out - slow_in)*1e12/2
  let fast_ps = (fast_out - fast_in)*1e12/2
  let diff_ps = (slow_ps - fast_ps)*sqrt(2)
  if channel = 0
    let diff0 = diff_ps
    echo "stage_diff_ps = $&diff_ps"
    echo "slow_stage_ps = $&slow_ps"
    echo "fast_stage_ps = $&fast_ps"
  else
    echo "stage_diff{$&channel}_ps = $&diff_ps"
    if channel = 1
      let diff1 = diff_ps
    else
      let diff2 = diff_ps
    end
  end
  let channel = channel + 1
end

* The largest difference of a channel's stage from channel 0's, in ps of
* one stage; a line of 33 stages multiplies it.
let skew = abs(diff1 - diff0)/sqrt(2)
if abs(diff2 - diff0)/sqrt(2) > skew
  let skew = abs(diff2 - diff0)/sqrt(2)
end
echo "channel_skew_ps = $&skew"
.endc
.end
