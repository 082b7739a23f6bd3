untrimmed spread of the controlled stage excess against vctrl, in a line of tiles

.csparam half={vdd/2}
.include $ROOT/spice/tile.spice
.include $ROOT/spice/trim_dac.spice

.subckt bench_inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn out in vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

vsupply vdd 0 {vdd}
vground vss 0 0

* launch through a source resistance, kit inverters and the unsampled fixed stage
vlaunch launch 0 pulse(0 {vdd} 0.3n 50p 50p 20n 40n)
rlaunch launch in 1k
xi1 in in_b vdd vss bench_inverter
xi2 in_b in_buf vdd vss bench_inverter
xslow_align in_buf in_b slow0 slow_b0 vdd vss fixed_cell
xfast_align in_buf in_b fast0 fast_b0 vdd vss fixed_cell

* control voltage through a source resistance, vctrlp from the trim_dac mirror
vcontrol control 0 dc 1.0
rcontrol control vctrl 1k
ccontrol vctrl vss 5p
xmirror vctrl vctrlp vdd vss trim_mirror
cmirror vctrlp vdd 5p

* nine tiles on one control voltage, channel 0 launched and channels 1 and 2 at rest
* The ninth tile is the load of the eighth, and only tiles 2 to 8 are timed.
xtile1 slow0 slow_b0 slow1 slow_b1 fast0 fast_b0 fast1 fast_b1 q0_1 vss vdd rest_s1_1 rest_sb1_1 vss vdd rest_f1_1
+ rest_fb1_1 q1_1 vss vdd rest_s2_1 rest_sb2_1 vss vdd rest_f2_1 rest_fb2_1 q2_1 vctrl vctrlp vctrl vctrlp vctrl vctrlp
+ vdd vss tile
xtile2 slow1 slow_b1 slow2 slow_b2 fast1 fast_b1 fast2 fast_b2 q0_2 rest_s1_1 rest_sb1_1 rest_s1_2 rest_sb1_2 rest_f1_1
+ rest_fb1_1 rest_f1_2 rest_fb1_2 q1_2 rest_s2_1 rest_sb2_1 rest_s2_2 rest_sb2_2 rest_f2_1 rest_fb2_1 rest_f2_2
+ rest_fb2_2 q2_2 vctrl vctrlp vctrl vctrlp vctrl vctrlp vdd vss tile
xtile3 slow2 slow_b2 slow3 slow_b3 fast2 fast_b2 fast3 fast_b3 q0_3 rest_s1_2 rest_sb1_2 rest_s1_3 rest_sb1_3 rest_f1_2
+ rest_fb1_2 rest_f1_3 rest_fb1_3 q1_3 rest_s2_2 rest_sb2_2 rest_s2_3 rest_sb2_3 rest_f2_2 rest_fb2_2 rest_f2_3
+ rest_fb2_3 q2_3 vctrl vctrlp vctrl vctrlp vctrl vctrlp vdd vss tile
xtile4 slow3 slow_b3 slow4 slow_b4 fast3 fast_b3 fast4 fast_b4 q0_4 rest_s1_3 rest_sb1_3 rest_s1_4 rest_sb1_4 rest_f1_3
+ rest_fb1_3 rest_f1_4 rest_fb1_4 q1_4 rest_s2_3 rest_sb2_3 rest_s2_4 rest_sb2_4 rest_f2_3 rest_fb2_3 rest_f2_4
+ rest_fb2_4 q2_4 vctrl vctrlp vctrl vctrlp vctrl vctrlp vdd vss tile
xtile5 slow4 slow_b4 slow5 slow_b5 fast4 fast_b4 fast5 fast_b5 q0_5 rest_s1_4 rest_sb1_4 rest_s1_5 rest_sb1_5 rest_f1_4
+ rest_fb1_4 rest_f1_5 rest_fb1_5 q1_5 rest_s2_4 rest_sb2_4 rest_s2_5 rest_sb2_5 rest_f2_4 rest_fb2_4 rest_f2_5
+ rest_fb2_5 q2_5 vctrl vctrlp vctrl vctrlp vctrl vctrlp vdd vss tile
xtile6 slow5 slow_b5 slow6 slow_b6 fast5 fast_b5 fast6 fast_b6 q0_6 rest_s1_5 rest_sb1_5 rest_s1_6 rest_sb1_6 rest_f1_5
+ rest_fb1_5 rest_f1_6 rest_fb1_6 q1_6 rest_s2_5 rest_sb2_5 rest_s2_6 rest_sb2_6 rest_f2_5 rest_fb2_5 rest_f2_6
+ rest_fb2_6 q2_6 vctrl vctrlp vctrl vctrlp vctrl vctrlp vdd vss tile
xtile7 slow6 slow_b6 slow7 slow_b7 fast6 fast_b6 fast7 fast_b7 q0_7 rest_s1_6 rest_sb1_6 rest_s1_7 rest_sb1_7 rest_f1_6
+ rest_fb1_6 rest_f1_7 rest_fb1_7 q1_7 rest_s2_6 rest_sb2_6 rest_s2_7 rest_sb2_7 rest_f2_6 rest_fb2_6 rest_f2_7
+ rest_fb2_7 q2_7 vctrl vctrlp vctrl vctrlp vctrl vctrlp vdd vss tile
xtile8 slow7 slow_b7 slow8 slow_b8 fast7 fast_b7 fast8 fast_b8 q0_8 rest_s1_7 rest_sb1_7 rest_s1_8 rest_sb1_8 rest_f1_7
+ rest_fb1_7 rest_f1_8 rest_fb1_8 q1_8 rest_s2_7 rest_sb2_7 rest_s2_8 rest_sb2_8 rest_f2_7 rest_fb2_7 rest_f2_8
+ rest_fb2_8 q2_8 vctrl vctrlp vctrl vctrlp vctrl vctrlp vdd vss tile
xtile9 slow8 slow_b8 slow9 slow_b9 fast8 fast_b8 fast9 fast_b9 q0_9 rest_s1_8 rest_sb1_8 rest_s1_9 rest_sb1_9 rest_f1_8
+ rest_fb1_8 rest_f1_9 rest_fb1_9 q1_9 rest_s2_8 rest_sb2_8 rest_s2_9 rest_sb2_9 rest_f2_8 rest_fb2_8 rest_f2_9
+ rest_fb2_9 q2_9 vctrl vctrlp vctrl vctrlp vctrl vctrlp vdd vss tile

.control
set num_threads=1
save slow2 slow3 slow4 slow5 slow6 slow7 slow8 fast2 fast3 fast4 fast5 fast6 fast7 fast8 vctrlp
let failures = 0
let points = 29
let volts = vector(points)
let excess = vector(points)
let index = 0

* sweep
while index < points
  let v = 0.90 + 0.025*index
  alter vcontrol dc = v
  tran 5p 7n 0 20p
  let vp = -1
  meas tran vp find v(vctrlp) at=0.25n
  let odd = 0
  let even = 0
  let missing = 0
  let stage = 3
  while stage <= 8
    let before = stage - 1
    let t_slow = -1
    let t_slow_before = -1
    let t_fast = -1
    let t_fast_before = -1
    meas tran t_slow when v(slow$&stage)=half rise=1
    meas tran t_slow_before when v(slow$&before)=half rise=1
    meas tran t_fast when v(fast$&stage)=half rise=1
    meas tran t_fast_before when v(fast$&before)=half rise=1
    if (t_slow < 0) | (t_slow_before < 0) | (t_fast < 0) | (t_fast_before < 0)
      let missing = 1
    else
      let step = (t_slow - t_slow_before) - (t_fast - t_fast_before)
      if stage - 2*floor(stage/2) = 1
        let odd = odd + step/3
      else
        let even = even + step/3
      end
    end
    let stage = stage + 1
  end
  let mv = floor(v*1000 + 0.5)
  if (missing = 1) | (vp < 0)
    echo "no edge at vctrl $&mv mV"
    let excess[index] = -1
    let failures = failures + 1
  else
    let d = (odd + even)/2*1e12
    let alternation = (odd - even)*1e12
    meas tran t_fast2 when v(fast2)=half rise=1
    meas tran t_fast8 when v(fast8)=half rise=1
    let fixed = (t_fast8 - t_fast2)/6*1e12
    let excess[index] = d
    echo "excess_ps_$&mv = $&d"
    echo "alternation_ps_$&mv = $&alternation"
    echo "fixed_ps_$&mv = $&fixed"
    echo "vctrlp_$&mv = $&vp"
  end
  let volts[index] = v
  let index = index + 1
  destroy $curplot
end

* bracket the 120 ps point
let low = -1
let high = -1
let index = 0
while index < points - 1
  if (excess[index] >= 120) & (excess[index + 1] > 0) & (excess[index + 1] < 120)
    let low = volts[index]
    let high = volts[index + 1]
  end
  let index = index + 1
end

* bisect between the bracketing points
if low < 0
  echo "no 120 ps crossing in the sweep"
  let failures = failures + 1
else
  let steps = 0
  while steps < 10
    let v = (low + high)/2
    alter vcontrol dc = v
    tran 5p 4n 0 20p
    let t2 = -1
    let t8 = -1
    let f2 = -1
    let f8 = -1
    meas tran t2 when v(slow2)=half rise=1
    meas tran t8 when v(slow8)=half rise=1
    meas tran f2 when v(fast2)=half rise=1
    meas tran f8 when v(fast8)=half rise=1
    if (t2 < 0) | (t8 < 0) | (f2 < 0) | (f8 < 0)
      let steps = 100
      let low = -1
    else
      let d = ((t8 - t2) - (f8 - f2))/6*1e12
      if d > 120
        let low = v
      else
        let high = v
      end
    end
    let steps = steps + 1
    destroy $curplot
  end
  if low > 0
    let vctrl_120 = (low + high)/2
    echo "vctrl_120 = $&vctrl_120"
  else
    echo "bisection lost an edge"
    let failures = failures + 1
  end
end
echo "failures = $&failures"
.endc

.end
