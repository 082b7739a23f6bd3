selector omega and clkd skew

.param t_event=1n t_line=0.3n vc=0.95
.include $ROOT/spice/selector.spice
.include $ROOT/spice/clock.spice
.include $ROOT/spice/tile.spice

.subckt bench_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* channel 0 of one tile
.subckt line_stage sa sab sy syb fa fab fy fyb vctrl vctrlp vdd vss
xslow sa sab sy syb vctrl vctrlp vdd vss ctrl_cell
xfast fa fab fy fyb vdd vss fixed_cell
xdata_buffer syb d vdd vss data_buffer
xclock_buffer fyb c vdd vss clock_buffer
xsample d c q vdd vss tspc_dff
xdata_twin sy dt vdd vss data_buffer
xclock_twin fy ct vdd vss clock_buffer
xdata dt vdd vss data_dummy
xclock ct vdd vss clock_dummy
cwire_sy sy vss 1.5f
cwire_syb syb vss 1.5f
cwire_fy fy vss 1.5f
cwire_fyb fyb vss 1.5f
.ends

vdd vdd 0 {vdd}

* channel 0 bias through the mirror of the trim dac
vctrl vctrl_src 0 {vc}
rctrl vctrl_src vctrl0 1k
xbias_n vctrlp0 vctrl0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_p vctrlp0 vctrlp0 vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
cdecouple vctrl0 0 1p

* pins through a source impedance and two kit stages
vclear clear_src 0 pwl(0 0 0.4n 0 0.45n {vdd})
rclear clear_src clear_r 500
xclear1 clear_r clear_m vdd 0 bench_inv
xclear2 clear_m clear_n vdd 0 bench_inv
vclk clk_src 0 pulse(0 {vdd} 2n 40p 40p 1.96n 4n)
rclk clk_src clk_r 200
xclk1 clk_r clk_m vdd 0 bench_inv
xclk2 clk_m clk_pin vdd 0 bench_inv
vstart start_src 0 pwl(0 0 {t_event} 0 {t_event+40p} {vdd})
rstart start_src start_r 200
xstart1 start_r start_m vdd 0 bench_inv
xstart2 start_m start_pin vdd 0 bench_inv
vstop stop_pin 0 0

* clock block and both selectors
xclock clk_pin clk_s clk_p clkd_s clkd_p vctrl0 vctrlp0 vdd 0 clock
xsel_s start_pin vdd clear_n clk_s clkd_s q_s fired_s slow_s slow_sb fast_s fast_sb vctrl0 vctrlp0 vdd 0 selector
xsel_p stop_pin q_s clear_n clk_p clkd_p q_p fired_p slow_p slow_pb fast_p fast_pb vctrl0 vctrlp0 vdd 0 selector

* launch cells of the lines and logic inputs as loads
xload_ss0 slow_s slow_sb ls0 lsb0 vdd 0 fixed_cell
xload_ss1 slow_s slow_sb ls1 lsb1 vctrl0 vctrlp0 vdd 0 launch1
xload_ss2 slow_s slow_sb ls2 lsb2 vctrl0 vctrlp0 vdd 0 launch2
xload_fs0 fast_s fast_sb lf0 lfb0 vdd 0 fixed_cell
xload_fs1 fast_s fast_sb lf1 lfb1 vdd 0 fixed_cell
xload_fs2 fast_s fast_sb lf2 lfb2 vdd 0 fixed_cell
xload_sp0 slow_p slow_pb lp0 lpb0 vdd 0 fixed_cell
xload_sp1 slow_p slow_pb lp1 lpb1 vctrl0 vctrlp0 vdd 0 launch1
xload_sp2 slow_p slow_pb lp2 lpb2 vctrl0 vctrlp0 vdd 0 launch2
xload_fp0 fast_p fast_pb lg0 lgb0 vdd 0 fixed_cell
xload_fp1 fast_p fast_pb lg1 lgb1 vdd 0 fixed_cell
xload_fp2 fast_p fast_pb lg2 lgb2 vdd 0 fixed_cell
xlogic_s fired_s logic_s vdd 0 bench_inv
xlogic_p fired_p logic_p vdd 0 bench_inv

* short channel 0 line that sets D in its own context, launched before the clock starts
vline line_src 0 pwl(0 0 {t_line} 0 {t_line+40p} {vdd})
rline line_src line_r 200
xline1 line_r line_m vdd 0 bench_inv
xline2 line_m line_pin vdd 0 bench_inv
xline_align line_pin la lab vdd 0 edge_aligner
xline_ls la lab ls lsb vdd 0 fixed_cell
xline_lf la lab lf lfb vdd 0 fixed_cell
xline_us ls lsb s0 sb0 vdd 0 fixed_cell
xline_uf lf lfb f0 fb0 vdd 0 fixed_cell
xline_1 s0 sb0 s1 sb1 f0 fb0 f1 fb1 vctrl0 vctrlp0 vdd 0 line_stage
xline_2 s1 sb1 s2 sb2 f1 fb1 f2 fb2 vctrl0 vctrlp0 vdd 0 line_stage
xline_3 s2 sb2 s3 sb3 f2 fb2 f3 fb3 vctrl0 vctrlp0 vdd 0 line_stage
xline_4 s3 sb3 s4 sb4 f3 fb3 f4 fb4 vctrl0 vctrlp0 vdd 0 line_stage

.control
set num_threads=1
save vdd s1 s3 f1 f3 clk_s clkd_s clkd_p fired_s slow_s slow_sb fast_s fast_sb xsel_s.ff1_q
let vc_try = vector(6)
let gain_try = vector(6)
let vc_try[0] = 1.0
let vc_try[1] = 1.1
let vc_next = 0
let d_ps = 0
let catch = 1.8e-9
let miss = 2.4e-9
let mid = 0
let fired_end = 0
let step = 0

* channel 0 control for D = 120 ps in the line, secant on the inverse of the controlled delay
* D is taken over two stages, which averages what is left of the skew between the two wires of a pair.
while step < 6
  if step > 1
    let vc_next = vc_try[step-1] + (gain_try[step-1])*(vc_try[step-1] - vc_try[step-2])/(gain_try[step-2] - gain_try[step-1])
    if vc_next < 0.6
      let vc_next = 0.6
    end
    if vc_next > 1.6
      let vc_next = 1.6
    end
    let vc_try[step] = vc_next
  end
  let vc_next = vc_try[step]
  alterparam vc = $&vc_next
  reset
  tran 1p 2n 0 20p
  let half = v(vdd)[0]/2
  meas tran t_s1 when v(s1)=$&half rise=1
  meas tran t_s3 when v(s3)=$&half rise=1
  meas tran t_f1 when v(f1)=$&half rise=1
  meas tran t_f3 when v(f3)=$&half rise=1
  let d_ps = ((t_s3 - t_s1) - (t_f3 - t_f1))*0.5e12
  let gain_try[step] = 1/(t_s3 - t_s1) - 1/(t_f3 - t_f1 + 240e-12)
  echo "vctrl $&vc_next line D $&d_ps ps"
  destroy
  let step = step + 1
end

* event time that the first flip-flop just catches
let step = 0
while step < 9
  let mid = (catch + miss)/2
  alterparam t_event = $&mid
  reset
  tran 1p 4.8n 0 20p
  let half = v(vdd)[0]/2
  let fired_end = v(fired_s)[length(v(fired_s))-1]
  if fired_end > half
    let catch = mid
  else
    let miss = mid
  end
  destroy
  let step = step + 1
end

* omega and skew for an event 1 ps ahead of that
let t_ahead = catch - 1e-12
alterparam t_event = $&t_ahead
reset
tran 1p 4.8n 0 20p
let half = v(vdd)[0]/2
meas tran t_s1 when v(s1)=$&half rise=1
meas tran t_s3 when v(s3)=$&half rise=1
meas tran t_f1 when v(f1)=$&half rise=1
meas tran t_f3 when v(f3)=$&half rise=1
meas tran t_slow when v(slow_s)=$&half rise=1
meas tran t_fast when v(fast_s)=$&half rise=1
meas tran t_fast_b when v(fast_sb)=$&half fall=1
meas tran t_slow_b when v(slow_sb)=$&half fall=1
meas tran t_clkd_s when v(clkd_s)=$&half rise=1
meas tran t_clkd_p when v(clkd_p)=$&half rise=1
meas tran t_ff1 when v(xsel_s.ff1_q)=$&half rise=1
let d_ps = ((t_s3 - t_s1) - (t_f3 - t_f1))*0.5e12
let omega_ps = (t_fast - t_slow)*1e12
let omega_lsb = omega_ps/40
let rest_ps = omega_ps - 2*d_ps
let skew = abs(t_clkd_s - t_clkd_p)*1e12
let ff1_margin = (t_clkd_s - t_ff1)*1e12
let fast_pair = abs(t_fast - t_fast_b)*1e12
let slow_pair = abs(t_slow - t_slow_b)*1e12
echo "event_catch_ns = $&catch"
echo "line_d_ps = $&d_ps"
echo "omega_ps = $&omega_ps"
echo "omega_lsb = $&omega_lsb"
echo "omega_rest_ps = $&rest_ps"
echo "ff1_margin_ps = $&ff1_margin"
echo "clkd_skew_ps = $&skew"
echo "fast_pair_skew_ps = $&fast_pair"
echo "slow_pair_skew_ps = $&slow_pair"
.endc
.end
