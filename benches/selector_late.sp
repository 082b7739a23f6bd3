selector with the first flip-flop at its balance point

.param t_base=2n t_fine=0 vc=1.04
.include $ROOT/spice/selector.spice
.include $ROOT/spice/clock.spice

.subckt bench_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

vdd vdd 0 {vdd}

* channel 0 bias through the mirror of the trim dac
* A fixed control near the trimmed value is enough here, since only the order of the clock edges
* matters.
vctrl vctrl_src 0 {vc}
rctrl vctrl_src vctrl0 1k
xbias_n vctrlp0 vctrl0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_p vctrlp0 vctrlp0 vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
cdecouple vctrl0 0 1p

* pins through a source impedance and two kit stages
* The event time is split in two parameters, so that the fine search keeps its digits when ngspice
* writes the value back as text.
vclear clear_src 0 pwl(0 0 0.4n 0 0.45n {vdd})
rclear clear_src clear_r 500
xclear1 clear_r clear_m vdd 0 bench_inv
xclear2 clear_m clear_n vdd 0 bench_inv
vclk clk_src 0 pulse(0 {vdd} 2n 40p 40p 1.96n 4n)
rclk clk_src clk_r 200
xclk1 clk_r clk_m vdd 0 bench_inv
xclk2 clk_m clk_pin vdd 0 bench_inv
vstart start_src 0 pwl(0 0 {t_base+t_fine} 0 {t_base+t_fine+40p} {vdd})
rstart start_src start_r 200
xstart1 start_r start_m vdd 0 bench_inv
xstart2 start_m start_pin vdd 0 bench_inv

* clock block and the start selector, the stop flip-flop clocks as loads
xclock clk_pin clk_s clk_p clkd_s clkd_p vctrl0 vctrlp0 vdd 0 clock
xsel_s start_pin vdd clear_n clk_s clkd_s q_s fired_s slow_s slow_sb fast_s fast_sb vctrl0 vctrlp0 vdd 0 selector
xload_clk_p 0 clk_p clear_n lq1 lqb1 vdd 0 sdff
xload_clkd_p 0 clkd_p clear_n lq2 lqb2 vdd 0 sdff

* launch cells and a logic input as loads
xload_ss0 slow_s slow_sb ls0 lsb0 vdd 0 fixed_cell
xload_ss1 slow_s slow_sb ls1 lsb1 vctrl0 vctrlp0 vdd 0 launch1
xload_ss2 slow_s slow_sb ls2 lsb2 vctrl0 vctrlp0 vdd 0 launch2
xload_fs0 fast_s fast_sb lf0 lfb0 vdd 0 fixed_cell
xload_fs1 fast_s fast_sb lf1 lfb1 vdd 0 fixed_cell
xload_fs2 fast_s fast_sb lf2 lfb2 vdd 0 fixed_cell
xlogic_s fired_s logic_s vdd 0 bench_inv

.control
set num_threads=1
save vdd clk_s clkd_s fired_s fast_s xsel_s.ff1_q
let catch = 1.8e-9
let miss = 2.4e-9
let fine_catch = 0
let fine_miss = 0
let mid = 0
let fired_end = 0
let window = 0
let ff1_resolve = 0
let ff1_margin = 0
let edge_delay = 0
let fired_clean = 0
let fast_clean = 0
let step = 0

* coarse search on the event time, fired within the first period or not
while step < 16
  let mid = (catch + miss)/2
  alterparam t_base = $&mid
  reset
  tran 1p 5.6n 0 20p
  let fired_end = v(fired_s)[length(v(fired_s))-1]
  if fired_end > v(vdd)[0]/2
    let catch = mid
  else
    let miss = mid
  end
  destroy
  let step = step + 1
end

* fine search on a small offset from the last caught time
alterparam t_base = $&catch
let fine_miss = miss - catch
let step = 0
while step < 34
  let mid = (fine_catch + fine_miss)/2
  alterparam t_fine = $&mid
  reset
  tran 1p 5.6n 0 20p
  let fired_end = v(fired_s)[length(v(fired_s))-1]
  if fired_end > v(vdd)[0]/2
    let fine_catch = mid
  else
    let fine_miss = mid
  end
  destroy
  let step = step + 1
end
let window = fine_miss - fine_catch
echo "balance window $&window s"

* clean reference, the event 50 ps ahead of the balance point
alterparam t_fine = -50e-12
reset
tran 1p 8.4n 0 20p
let half = v(vdd)[0]/2
meas tran fired_0 when v(fired_s)=$&half rise=1
meas tran fast_0 when v(fast_s)=$&half rise=1
let fired_clean = fired_0
let fast_clean = fast_0
destroy

* last event caught in the first period
alterparam t_fine = $&fine_catch
reset
tran 1p 8.4n 0 20p
let half = v(vdd)[0]/2
meas tran clk_1 when v(clk_s)=$&half rise=1 from=1.5n
meas tran clkd_1 when v(clkd_s)=$&half rise=1 from=1.5n
meas tran ff1_1 when v(xsel_s.ff1_q)=$&half rise=1
meas tran fast_1 when v(fast_s)=$&half rise=1
let ff1_resolve = (ff1_1 - clk_1)*1e12
let ff1_margin = (clkd_1 - ff1_1)*1e12
let edge_delay = (fast_1 - fast_clean)*1e12
destroy

* first event left to the next period, where the first flip-flop settles after the second sampled it
alterparam t_fine = $&fine_miss
reset
tran 1p 8.4n 0 20p
let half = v(vdd)[0]/2
meas tran clk_2 when v(clk_s)=$&half rise=2 from=1.5n
meas tran fired_2 when v(fired_s)=$&half rise=1
meas tran fast_2 when v(fast_s)=$&half rise=1
let late_fired = (fired_2 - clk_2)*1e12
let fired_move = (fired_2 - fired_clean)*1e12
let fast_move = (fast_2 - fast_clean)*1e12

* both must move by one 4 ns period, the launch within half an LSB
let late_ok = 0
if abs(fast_move - 4000) < 20
  if abs(fired_move - 4000) < 100
    let late_ok = 1
  end
end
echo "ff1_resolve_ps = $&ff1_resolve"
echo "ff1_margin_ps = $&ff1_margin"
echo "balance_launch_delay_ps = $&edge_delay"
echo "late_clk_to_fired_ps = $&late_fired"
echo "fired_move_ps = $&fired_move"
echo "fast_move_ps = $&fast_move"
echo "late_ok = $&late_ok"
.endc
.end
