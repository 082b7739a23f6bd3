trim DAC span, step at the trimmed code and static current

.csparam half={vdd/2}
.csparam supply={vdd}
.include $ROOT/spice/trim_dac.spice
.include $ROOT/spice/tile.spice

.subckt bench_inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn out in vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* starving gates of 72 controlled cells held still: the pair's and the keepers' as one wide device each
.subckt still_gates vctrl vctrlp vdd vss
xn vss vctrl vss vss sky130_fd_pr__nfet_01v8 W=720 L=1 nf=144 ad=208.8 as=208.8 pd=1440.58 ps=1440.58
xp vdd vctrlp vdd vdd sky130_fd_pr__pfet_01v8 W=1440 L=1 nf=144 ad=417.6 as=417.6 pd=2880.58 ps=2880.58
xkn vss vctrl vss vss sky130_fd_pr__nfet_01v8 W=120.96 L=1 nf=144 ad=35.08 as=35.08 pd=242.5 ps=242.5
xkp vdd vctrlp vdd vdd sky130_fd_pr__pfet_01v8 W=241.92 L=1 nf=144 ad=70.16 as=70.16 pd=484.42 ps=484.42
cwire_n vctrl vss 200f
cwire_p vctrlp vss 200f
.ends

* the 45 cells of channel 1 that the nine probe tiles leave out
.subckt rest_gates vctrl vctrlp vdd vss
xn vss vctrl vss vss sky130_fd_pr__nfet_01v8 W=180 L=1 nf=90 ad=52.2 as=52.2 pd=360.58 ps=360.58
xp vdd vctrlp vdd vdd sky130_fd_pr__pfet_01v8 W=360 L=1 nf=90 ad=104.4 as=104.4 pd=720.58 ps=720.58
cwire_n vctrl vss 200f
cwire_p vctrlp vss 200f
.ends

vsupply vdd 0 {vdd}
vdac_supply vdd_dac 0 {vdd}
vground vss 0 0

* trim words through a source resistance
vtrim0_0 source0_0 0 0
vtrim0_1 source0_1 0 0
vtrim0_2 source0_2 0 0
vtrim0_3 source0_3 0 0
vtrim0_4 source0_4 0 0
vtrim0_5 source0_5 0 0
vtrim0_6 source0_6 0 0
vtrim1_0 source1_0 0 0
vtrim1_1 source1_1 0 0
vtrim1_2 source1_2 0 0
vtrim1_3 source1_3 0 0
vtrim1_4 source1_4 0 0
vtrim1_5 source1_5 0 0
vtrim1_6 source1_6 0 0
vtrim2_0 source2_0 0 0
vtrim2_1 source2_1 0 0
vtrim2_2 source2_2 0 0
vtrim2_3 source2_3 0 0
vtrim2_4 source2_4 0 0
vtrim2_5 source2_5 0 0
vtrim2_6 source2_6 0 0
rtrim0_0 source0_0 trim0_0 1k
rtrim0_1 source0_1 trim0_1 1k
rtrim0_2 source0_2 trim0_2 1k
rtrim0_3 source0_3 trim0_3 1k
rtrim0_4 source0_4 trim0_4 1k
rtrim0_5 source0_5 trim0_5 1k
rtrim0_6 source0_6 trim0_6 1k
rtrim1_0 source1_0 trim1_0 1k
rtrim1_1 source1_1 trim1_1 1k
rtrim1_2 source1_2 trim1_2 1k
rtrim1_3 source1_3 trim1_3 1k
rtrim1_4 source1_4 trim1_4 1k
rtrim1_5 source1_5 trim1_5 1k
rtrim1_6 source1_6 trim1_6 1k
rtrim2_0 source2_0 trim2_0 1k
rtrim2_1 source2_1 trim2_1 1k
rtrim2_2 source2_2 trim2_2 1k
rtrim2_3 source2_3 trim2_3 1k
rtrim2_4 source2_4 trim2_4 1k
rtrim2_5 source2_5 trim2_5 1k
rtrim2_6 source2_6 trim2_6 1k

xdac trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim0_6
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim1_6
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim2_6
+ vctrl0 vctrl1 vctrl2 vctrlp0 vctrlp1 vctrlp2 vdd_dac vss trim_dac

* loads of channels 0 and 2
xload0 vctrl0 vctrlp0 vdd vss still_gates
xload2 vctrl2 vctrlp2 vdd vss still_gates
xload1 vctrl1 vctrlp1 vdd vss rest_gates

* launch through a source resistance, kit inverters and the unsampled fixed stage
vlaunch launch 0 pulse(0 {vdd} 0.3n 50p 50p 20n 40n)
rlaunch launch in 1k
xi1 in in_b vdd vss bench_inverter
xi2 in_b in_buf vdd vss bench_inverter
xslow_align in_buf in_b slow0 slow_b0 vdd vss fixed_cell
xfast_align in_buf in_b fast0 fast_b0 vdd vss fixed_cell

* nine probe tiles on channel 1, channel 0 of each launched
xtile1 slow0 slow_b0 slow1 slow_b1 fast0 fast_b0 fast1 fast_b1 q0_1 vss vdd rest_s1_1 rest_sb1_1 vss vdd rest_f1_1
+ rest_fb1_1 q1_1 vss vdd rest_s2_1 rest_sb2_1 vss vdd rest_f2_1 rest_fb2_1 q2_1 vctrl1 vctrlp1 vctrl1 vctrlp1 vctrl1 vctrlp1
+ vdd vss tile
xtile2 slow1 slow_b1 slow2 slow_b2 fast1 fast_b1 fast2 fast_b2 q0_2 rest_s1_1 rest_sb1_1 rest_s1_2 rest_sb1_2 rest_f1_1
+ rest_fb1_1 rest_f1_2 rest_fb1_2 q1_2 rest_s2_1 rest_sb2_1 rest_s2_2 rest_sb2_2 rest_f2_1 rest_fb2_1 rest_f2_2
+ rest_fb2_2 q2_2 vctrl1 vctrlp1 vctrl1 vctrlp1 vctrl1 vctrlp1 vdd vss tile
xtile3 slow2 slow_b2 slow3 slow_b3 fast2 fast_b2 fast3 fast_b3 q0_3 rest_s1_2 rest_sb1_2 rest_s1_3 rest_sb1_3 rest_f1_2
+ rest_fb1_2 rest_f1_3 rest_fb1_3 q1_3 rest_s2_2 rest_sb2_2 rest_s2_3 rest_sb2_3 rest_f2_2 rest_fb2_2 rest_f2_3
+ rest_fb2_3 q2_3 vctrl1 vctrlp1 vctrl1 vctrlp1 vctrl1 vctrlp1 vdd vss tile
xtile4 slow3 slow_b3 slow4 slow_b4 fast3 fast_b3 fast4 fast_b4 q0_4 rest_s1_3 rest_sb1_3 rest_s1_4 rest_sb1_4 rest_f1_3
+ rest_fb1_3 rest_f1_4 rest_fb1_4 q1_4 rest_s2_3 rest_sb2_3 rest_s2_4 rest_sb2_4 rest_f2_3 rest_fb2_3 rest_f2_4
+ rest_fb2_4 q2_4 vctrl1 vctrlp1 vctrl1 vctrlp1 vctrl1 vctrlp1 vdd vss tile
xtile5 slow4 slow_b4 slow5 slow_b5 fast4 fast_b4 fast5 fast_b5 q0_5 rest_s1_4 rest_sb1_4 rest_s1_5 rest_sb1_5 rest_f1_4
+ rest_fb1_4 rest_f1_5 rest_fb1_5 q1_5 rest_s2_4 rest_sb2_4 rest_s2_5 rest_sb2_5 rest_f2_4 rest_fb2_4 rest_f2_5
+ rest_fb2_5 q2_5 vctrl1 vctrlp1 vctrl1 vctrlp1 vctrl1 vctrlp1 vdd vss tile
xtile6 slow5 slow_b5 slow6 slow_b6 fast5 fast_b5 fast6 fast_b6 q0_6 rest_s1_5 rest_sb1_5 rest_s1_6 rest_sb1_6 rest_f1_5
+ rest_fb1_5 rest_f1_6 rest_fb1_6 q1_6 rest_s2_5 rest_sb2_5 rest_s2_6 rest_sb2_6 rest_f2_5 rest_fb2_5 rest_f2_6
+ rest_fb2_6 q2_6 vctrl1 vctrlp1 vctrl1 vctrlp1 vctrl1 vctrlp1 vdd vss tile
xtile7 slow6 slow_b6 slow7 slow_b7 fast6 fast_b6 fast7 fast_b7 q0_7 rest_s1_6 rest_sb1_6 rest_s1_7 rest_sb1_7 rest_f1_6
+ rest_fb1_6 rest_f1_7 rest_fb1_7 q1_7 rest_s2_6 rest_sb2_6 rest_s2_7 rest_sb2_7 rest_f2_6 rest_fb2_6 rest_f2_7
+ rest_fb2_7 q2_7 vctrl1 vctrlp1 vctrl1 vctrlp1 vctrl1 vctrlp1 vdd vss tile
xtile8 slow7 slow_b7 slow8 slow_b8 fast7 fast_b7 fast8 fast_b8 q0_8 rest_s1_7 rest_sb1_7 rest_s1_8 rest_sb1_8 rest_f1_7
+ rest_fb1_7 rest_f1_8 rest_fb1_8 q1_8 rest_s2_7 rest_sb2_7 rest_s2_8 rest_sb2_8 rest_f2_7 rest_fb2_7 rest_f2_8
+ rest_fb2_8 q2_8 vctrl1 vctrlp1 vctrl1 vctrlp1 vctrl1 vctrlp1 vdd vss tile
xtile9 slow8 slow_b8 slow9 slow_b9 fast8 fast_b8 fast9 fast_b9 q0_9 rest_s1_8 rest_sb1_8 rest_s1_9 rest_sb1_9 rest_f1_8
+ rest_fb1_8 rest_f1_9 rest_fb1_9 q1_9 rest_s2_8 rest_sb2_8 rest_s2_9 rest_sb2_9 rest_f2_8 rest_fb2_8 rest_f2_9
+ rest_fb2_9 q2_9 vctrl1 vctrlp1 vctrl1 vctrlp1 vctrl1 vctrlp1 vdd vss tile

.control
set num_threads=1
option klu

* results live in the constant plot, since every analysis plot is destroyed
let failures = 0
let string_current = -1
let dac_current = -1
let mid_error = -1
let taps = vector(128)
let codes = vector(24)
let delays = vector(24)
let count = 0
let phase = 0
let code = 0
let tap_error = 0
let low_code = -1
let high_code = -1
let low_d = -1
let high_d = -1
let final_code = -1
let final_d = -1
let other_code = -1
let other_d = -1
let bracket_d = -1
let found = 0
let d = -1
let d_shortest = -1
let d_longest = -1
let target = 0
let width = 127
let bit = 0
let rest = 0
let level = 0
let k = 0

* mid word on every channel
alter vtrim0_6 dc = $&supply
alter vtrim1_6 dc = $&supply
alter vtrim2_6 dc = $&supply
op
let string_current = abs(@r.xdac.xstring.xr1.rbody[i])
let dac_current = -i(vdac_supply)
let k = 0
while k < 128
  let taps[k] = v(xdac.tap$&k)
  let k = k + 1
end
let mid_error = abs(v(vctrl0) - taps[64])
destroy $curplot

* codes of channel 1 measured on the probe lines
let tap_error = mid_error
while phase < 5
  let bit = 0
  let rest = code
  while bit < 7
    let level = supply*(rest - 2*floor(rest/2))
    alter vtrim1_$&bit dc = $&level
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  tran 5p 4n 0 20p
  let ts2 = -1
  let ts8 = -1
  let tf2 = -1
  let tf8 = -1
  let vc = -1
  meas tran ts2 when v(slow2)=half rise=1
  meas tran ts8 when v(slow8)=half rise=1
  meas tran tf2 when v(fast2)=half rise=1
  meas tran tf8 when v(fast8)=half rise=1
  meas tran vc find v(vctrl1) at=0.2n
  if (ts2 < 0) | (ts8 < 0) | (tf2 < 0) | (tf8 < 0) | (vc < 0)
    echo "no edge or no vctrl at code $&code"
    let failures = failures + 1
    let phase = 9
  else
    let d = ((ts8 - ts2) - (tf8 - tf2))/6*1e12
    let codes[count] = code
    let delays[count] = d
    let count = count + 1
    if abs(vc - taps[code]) > tap_error
      let tap_error = abs(vc - taps[code])
    end
    echo "code $&code vctrl $&vc excess $&d"
  end

  if phase = 4
    let other_d = d
    let phase = 5
  end

  * bracket the 120 ps code, then step inside it
  if phase = 2
    if d > 120
      let low_code = code
      let low_d = d
    else
      let high_code = code
      let high_d = d
    end
    if low_code - high_code <= 1
      let final_code = low_code
      let final_d = low_d
      if abs(high_d - 120) < abs(low_d - 120)
        let final_code = high_code
        let final_d = high_d
      end
      * the neighbour of the trimmed code away from the bracket, unless the span ends there
      let bracket_d = low_d + high_d - final_d
      let other_code = low_code + 1
      if final_code = high_code
        let other_code = high_code - 1
      end
      let other_d = bracket_d
      let phase = 5
      if (other_code >= 0) & (other_code <= 127)
        let found = 0
        let k = 0
        while k < count
          if codes[k] = other_code
            let other_d = delays[k]
            let found = 1
          end
          let k = k + 1
        end
        if found = 0
          let code = other_code
          let phase = 4
        end
      end
    else
      let target = taps[high_code] + (taps[low_code] - taps[high_code])*(ln(high_d) - ln(120))/(ln(high_d) - ln(low_d))
      let code = high_code + 1
      while (code < low_code - 1) & (taps[code + 1] >= target)
        let code = code + 1
      end
      * Bisect when the last step left more than half of the bracket, since D flattens at
      * high vctrl and the interpolation then creeps towards the target one code at a time.
      if low_code - high_code > width/2
        let code = floor((low_code + high_code)/2)
      end
      let width = low_code - high_code
      if count > 14
        echo "no convergence of the 120 ps search"
        let failures = failures + 1
        let phase = 9
      end
    end
  end
  if phase = 1
    let d_longest = d
    if (d_shortest < 120) & (d_longest > 120)
      let high_code = 0
      let high_d = d_shortest
      let low_code = 127
      let low_d = d_longest
      let target = taps[0] + (taps[127] - taps[0])*(ln(d_shortest) - ln(120))/(ln(d_shortest) - ln(d_longest))
      let code = 1
      while (code < 126) & (taps[code + 1] >= target)
        let code = code + 1
      end
      let width = 127
      let phase = 2
    else
      echo "120 ps lies outside the span"
      let failures = failures + 1
      let phase = 9
    end
  end
  if phase = 0
    let d_shortest = d
    let code = 127
    let phase = 1
  end
  destroy $curplot
end

if phase = 5
  let span = (d_longest - d_shortest)/120*100
  let span_low = (120 - d_shortest)/120*100
  let span_high = (d_longest - 120)/120*100
  * steps to both neighbours of the trimmed code, measured
  let step = abs(bracket_d - final_d)
  if abs(other_d - final_d) > step
    let step = abs(other_d - final_d)
  end
  let step = step/120*100
  let vctrl_trimmed = taps[final_code]
  echo "span_pct = $&span"
  echo "span_low_pct = $&span_low"
  echo "span_high_pct = $&span_high"
  echo "step_pct = $&step"
  echo "code_120 = $&final_code"
  echo "excess_at_code_ps = $&final_d"
  echo "vctrl_at_code = $&vctrl_trimmed"
end

* With 120 ps outside the span no code and no step exist, but the span still has its ends, and a
* span below or above 120 ps that comes out negative says by how much the target is missed.
if (phase = 9) & (d_shortest > 0) & (d_longest > 0)
  let span = (d_longest - d_shortest)/120*100
  let span_low = (120 - d_shortest)/120*100
  let span_high = (d_longest - 120)/120*100
  echo "span_pct = $&span"
  echo "span_low_pct = $&span_low"
  echo "span_high_pct = $&span_high"
end

* string current and tap error
let string_ua = string_current*1e6
let supply_ua = dac_current*1e6
let tap_error_mv = tap_error*1e3
echo "string_ua = $&string_ua"
echo "dac_supply_ua = $&supply_ua"
echo "tap_error_mv = $&tap_error_mv"
echo "failures = $&failures"
.endc

.end
