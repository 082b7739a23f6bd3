control voltage kickback of the trim DAC over repeated conversions

* extracted wire of a slow line node in the drawn tile: 11.1 fF at the output and
* 3.8 fF at the next tile's input
.param wire_cap=15f
.param period=200n
.csparam half={vdd/2}
.csparam supply={vdd}
.include $ROOT/spice/trim_dac.spice

.subckt bench_inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn out in vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* the data input of a sampler, as its two gates
.subckt sampler_input d vdd vss
xp out d vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn out d vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cout out vss 1f
.ends

.subckt stage a ab y yb vctrl vctrlp vdd vss
xcell a ab y yb vctrl vctrlp vdd vss ctrl_cell
xsampler y vdd vss sampler_input
xdummy yb vdd vss sampler_input
cy y vss {wire_cap}
cyb yb vss {wire_cap}
.ends

* 36 sampled stages and a dummy end stage
.subckt line in in_b y0 y36 vctrl vctrlp vdd vss
xalign in in_b y0 yb0 vdd vss fixed_cell
x1 y0 yb0 y1 yb1 vctrl vctrlp vdd vss stage
x2 y1 yb1 y2 yb2 vctrl vctrlp vdd vss stage
x3 y2 yb2 y3 yb3 vctrl vctrlp vdd vss stage
x4 y3 yb3 y4 yb4 vctrl vctrlp vdd vss stage
x5 y4 yb4 y5 yb5 vctrl vctrlp vdd vss stage
x6 y5 yb5 y6 yb6 vctrl vctrlp vdd vss stage
x7 y6 yb6 y7 yb7 vctrl vctrlp vdd vss stage
x8 y7 yb7 y8 yb8 vctrl vctrlp vdd vss stage
x9 y8 yb8 y9 yb9 vctrl vctrlp vdd vss stage
x10 y9 yb9 y10 yb10 vctrl vctrlp vdd vss stage
x11 y10 yb10 y11 yb11 vctrl vctrlp vdd vss stage
x12 y11 yb11 y12 yb12 vctrl vctrlp vdd vss stage
x13 y12 yb12 y13 yb13 vctrl vctrlp vdd vss stage
x14 y13 yb13 y14 yb14 vctrl vctrlp vdd vss stage
x15 y14 yb14 y15 yb15 vctrl vctrlp vdd vss stage
x16 y15 yb15 y16 yb16 vctrl vctrlp vdd vss stage
x17 y16 yb16 y17 yb17 vctrl vctrlp vdd vss stage
x18 y17 yb17 y18 yb18 vctrl vctrlp vdd vss stage
x19 y18 yb18 y19 yb19 vctrl vctrlp vdd vss stage
x20 y19 yb19 y20 yb20 vctrl vctrlp vdd vss stage
x21 y20 yb20 y21 yb21 vctrl vctrlp vdd vss stage
x22 y21 yb21 y22 yb22 vctrl vctrlp vdd vss stage
x23 y22 yb22 y23 yb23 vctrl vctrlp vdd vss stage
x24 y23 yb23 y24 yb24 vctrl vctrlp vdd vss stage
x25 y24 yb24 y25 yb25 vctrl vctrlp vdd vss stage
x26 y25 yb25 y26 yb26 vctrl vctrlp vdd vss stage
x27 y26 yb26 y27 yb27 vctrl vctrlp vdd vss stage
x28 y27 yb27 y28 yb28 vctrl vctrlp vdd vss stage
x29 y28 yb28 y29 yb29 vctrl vctrlp vdd vss stage
x30 y29 yb29 y30 yb30 vctrl vctrlp vdd vss stage
x31 y30 yb30 y31 yb31 vctrl vctrlp vdd vss stage
x32 y31 yb31 y32 yb32 vctrl vctrlp vdd vss stage
x33 y32 yb32 y33 yb33 vctrl vctrlp vdd vss stage
x34 y33 yb33 y34 yb34 vctrl vctrlp vdd vss stage
x35 y34 yb34 y35 yb35 vctrl vctrlp vdd vss stage
x36 y35 yb35 y36 yb36 vctrl vctrlp vdd vss stage
xend y36 yb36 y37 yb37 vctrl vctrlp vdd vss stage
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

.subckt launcher source in in_b vdd vss
rsource source in_a 1k
xi1 in_a in_b vdd vss bench_inverter
xi2 in_b in vdd vss bench_inverter
.ends

vsupply vdd 0 {vdd}
vground vss 0 0

* fixed word on every channel
vhigh high 0 {vdd}
rtrim0_0 vss trim0_0 1k
rtrim0_1 vss trim0_1 1k
rtrim0_2 high trim0_2 1k
rtrim0_3 high trim0_3 1k
rtrim0_4 high trim0_4 1k
rtrim0_5 vss trim0_5 1k
rtrim0_6 high trim0_6 1k
rtrim1_0 vss trim1_0 1k
rtrim1_1 vss trim1_1 1k
rtrim1_2 high trim1_2 1k
rtrim1_3 high trim1_3 1k
rtrim1_4 high trim1_4 1k
rtrim1_5 vss trim1_5 1k
rtrim1_6 high trim1_6 1k
rtrim2_0 vss trim2_0 1k
rtrim2_1 vss trim2_1 1k
rtrim2_2 high trim2_2 1k
rtrim2_3 high trim2_3 1k
rtrim2_4 high trim2_4 1k
rtrim2_5 vss trim2_5 1k
rtrim2_6 high trim2_6 1k

xdac trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim0_6
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim1_6
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim2_6
+ vctrl0 vctrl1 vctrl2 vctrlp0 vctrlp1 vctrlp2 vdd vss trim_dac
xload1 vctrl1 vctrlp1 vdd vss still_gates
xload2 vctrl2 vctrlp2 vdd vss still_gates

* undisturbed copies of the channel 0 voltages for the reference line
rhold vctrl0 vctrl_held 1meg
chold vctrl_held vss 1u
rhold_p vctrlp0 vctrlp_held 1meg
chold_p vctrlp_held vdd 1u

* conversions: both lines launch, the clear sends the opposite edge 150 ns later
vstart start 0 pulse(0 {vdd} 5n 50p 50p 150n {period})
vstop stop 0 pulse(0 {vdd} 7n 50p 50p 150n {period})
xlaunch_start start start_in start_in_b vdd vss launcher
xlaunch_stop stop stop_in stop_in_b vdd vss launcher
xlaunch_reference start reference_in reference_in_b vdd vss launcher
xstart_line start_in start_in_b start_y0 start_y36 vctrl0 vctrlp0 vdd vss line
xstop_line stop_in stop_in_b stop_y0 stop_y36 vctrl0 vctrlp0 vdd vss line
xreference_line reference_in reference_in_b reference_y0 reference_y36 vctrl_held vctrlp_held vdd vss line

.control
set num_threads=1
option klu
save start_y0 start_y36 stop_y0 stop_y36 reference_y0 reference_y36 vctrl0 vctrlp0 vctrl_held vctrlp_held
let failures = 0
let first_start = 0
let first_stop = 0
let buildup = 0
let worst = 0
let vctrl_kick = -1
let vctrlp_kick = -1
let drift = -1
let drift_p = -1
let held = -1
let held_p = -1
let drift_mv = 0
let drift_p_mv = 0

* four conversions at the full rate on a coarse step, for build-up only
tran 1n 625n
let conversion = 1
while conversion <= 4
  let t_start0 = -1
  let t_start36 = -1
  let t_stop0 = -1
  let t_stop36 = -1
  let t_reference0 = -1
  let t_reference36 = -1
  meas tran t_start0 when v(start_y0)=half rise=$&conversion
  meas tran t_start36 when v(start_y36)=half rise=$&conversion
  meas tran t_stop0 when v(stop_y0)=half rise=$&conversion
  meas tran t_stop36 when v(stop_y36)=half rise=$&conversion
  meas tran t_reference0 when v(reference_y0)=half rise=$&conversion
  meas tran t_reference36 when v(reference_y36)=half rise=$&conversion
  if (t_start0 < 0) | (t_start36 < 0) | (t_stop0 < 0) | (t_stop36 < 0) | (t_reference0 < 0) | (t_reference36 < 0)
    echo "missing edge in conversion $&conversion"
    let failures = failures + 1
  else
    let reference = t_reference36 - t_reference0
    let start_error = (t_start36 - t_start0 - reference)*1e12
    let stop_error = (t_stop36 - t_stop0 - reference)*1e12
    if conversion = 1
      let first_start = start_error
      let first_stop = stop_error
    end
    if abs(start_error - first_start) > buildup
      let buildup = abs(start_error - first_start)
    end
    if abs(stop_error - first_stop) > buildup
      let buildup = abs(stop_error - first_stop)
    end
  end
  let conversion = conversion + 1
end
meas tran drift find v(vctrl0) at=604n
meas tran drift_p find v(vctrlp0) at=604n
meas tran held find v(vctrl_held) at=604n
meas tran held_p find v(vctrlp_held) at=604n
if (drift < 0) | (drift_p < 0) | (held < 0) | (held_p < 0)
  echo "no drift reading"
  let failures = failures + 1
end
let drift_mv = (drift - held)*1e3
let drift_p_mv = (drift_p - held_p)*1e3
destroy $curplot

* one conversion with the step held to 20 ps, since a coarse step shortens a line by 2%
tran 1n 20n 0 20p
let t_start0 = -1
let t_start36 = -1
let t_stop0 = -1
let t_stop36 = -1
let t_reference0 = -1
let t_reference36 = -1
meas tran t_start0 when v(start_y0)=half rise=1
meas tran t_start36 when v(start_y36)=half rise=1
meas tran t_stop0 when v(stop_y0)=half rise=1
meas tran t_stop36 when v(stop_y36)=half rise=1
meas tran t_reference0 when v(reference_y0)=half rise=1
meas tran t_reference36 when v(reference_y36)=half rise=1
if (t_start0 < 0) | (t_start36 < 0) | (t_stop0 < 0) | (t_stop36 < 0) | (t_reference0 < 0) | (t_reference36 < 0)
  echo "missing edge in the fine conversion"
  let failures = failures + 1
else
  let reference = t_reference36 - t_reference0
  let start_error = (t_start36 - t_start0 - reference)*1e12
  let stop_error = (t_stop36 - t_stop0 - reference)*1e12
  let worst = abs(start_error)
  if abs(stop_error) > worst
    let worst = abs(stop_error)
  end
  let line_ps = reference*1e12
  echo "line $&line_ps ps, start line $&start_error ps, stop line $&stop_error ps, build-up $&buildup ps"
  let vctrl_kick = vecmax(abs(v(vctrl0) - v(vctrl_held)))
  let vctrlp_kick = vecmax(abs(v(vctrlp0) - v(vctrlp_held)))
end

if failures = 0
  let kickback = (worst + buildup)/40
  let vctrl_mv = vctrl_kick*1e3
  let vctrlp_mv = vctrlp_kick*1e3
  echo "kickback_lsb = $&kickback"
  echo "vctrl_kick_mv = $&vctrl_mv"
  echo "vctrlp_kick_mv = $&vctrlp_mv"
  echo "vctrl_drift_mv = $&drift_mv"
  echo "vctrlp_drift_mv = $&drift_p_mv"
end
echo "failures = $&failures"
.endc

.end
