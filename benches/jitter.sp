jitter: single-shot jitter of one interpolator, an estimate from .noise
.include $ROOT/spice/trim_dac.spice
.include $ROOT/spice/tile.spice
.include $ROOT/benches/drivers.spice
.csparam half={vdd/2} low={0.4*vdd} high={0.6*vdd}

* ngspice has no periodic noise analysis and its devices are silent in
* transient, so the jitter is an estimate from .noise. Each cell is held
* at its trip point, its output noise is integrated over the band that an
* edge of its own duration sees, and the voltage noise is turned into time
* by the slope of the same edge in a transient of the line.

vdd vdd 0 {vdd}
xdac trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim0_6
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim1_6
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim2_6
+ vctrl0 vctrl1 vctrl2 vctrlp0 vctrlp1 vctrlp2 vdd 0 trim_dac

* channel 0 cells see the trim outputs through sources that are 0 V but
* in the runs that take the line's sensitivity to the control voltages
vshift vctrl0 vctrl 0
vshift_p vctrlp0 vctrlp 0

* event pin to the two aligners
vevent event_source 0 pulse(0 {vdd} 0.2n 50p 50p 5n 10n)
xevent_pin event_source event vdd 0 pin_driver
xslow_align event slow_y slow_yb vdd 0 edge_aligner
xfast_align event fast_y fast_yb vdd 0 edge_aligner

* launch cells and the unsampled fixed stage
xlaunch_slow0 slow_y slow_yb ls0 lsb0 vdd 0 fixed_cell
xlaunch_slow1 slow_y slow_yb ls1 lsb1 vctrl1 vctrlp1 vdd 0 launch1
xlaunch_slow2 slow_y slow_yb ls2 lsb2 vctrl2 vctrlp2 vdd 0 launch2
xlaunch_fast0 fast_y fast_yb lf0 lfb0 vdd 0 fixed_cell
xlaunch_fast1 fast_y fast_yb lf1 lfb1 vdd 0 fixed_cell
xlaunch_fast2 fast_y fast_yb lf2 lfb2 vdd 0 fixed_cell
xfirst_slow0 ls0 lsb0 s0_0 sb0_0 vdd 0 fixed_cell
xfirst_fast0 lf0 lfb0 f0_0 fb0_0 vdd 0 fixed_cell
xfirst_slow1 ls1 lsb1 s1_0 sb1_0 vdd 0 fixed_cell
xfirst_fast1 lf1 lfb1 f1_0 fb1_0 vdd 0 fixed_cell
xfirst_slow2 ls2 lsb2 s2_0 sb2_0 vdd 0 fixed_cell
xfirst_fast2 lf2 lfb2 f2_0 fb2_0 vdd 0 fixed_cell

* three sampled tiles and a fourth as their load
xstage1 s0_0 sb0_0 s0_1 sb0_1 f0_0 fb0_0 f0_1 fb0_1 q0_1
+ s1_0 sb1_0 s1_1 sb1_1 f1_0 fb1_0 f1_1 fb1_1 q1_1
+ s2_0 sb2_0 s2_1 sb2_1 f2_0 fb2_0 f2_1 fb2_1 q2_1
+ vctrl vctrlp vctrl1 vctrlp1 vctrl2 vctrlp2 vdd 0 tile
xstage2 s0_1 sb0_1 s0_2 sb0_2 f0_1 fb0_1 f0_2 fb0_2 q0_2
+ s1_1 sb1_1 s1_2 sb1_2 f1_1 fb1_1 f1_2 fb1_2 q1_2
+ s2_1 sb2_1 s2_2 sb2_2 f2_1 fb2_1 f2_2 fb2_2 q2_2
+ vctrl vctrlp vctrl1 vctrlp1 vctrl2 vctrlp2 vdd 0 tile
xstage3 s0_2 sb0_2 s0_3 sb0_3 f0_2 fb0_2 f0_3 fb0_3 q0_3
+ s1_2 sb1_2 s1_3 sb1_3 f1_2 fb1_2 f1_3 fb1_3 q1_3
+ s2_2 sb2_2 s2_3 sb2_3 f2_2 fb2_2 f2_3 fb2_3 q2_3
+ vctrl vctrlp vctrl1 vctrlp1 vctrl2 vctrlp2 vdd 0 tile
xstage4 s0_3 sb0_3 s0_4 sb0_4 f0_3 fb0_3 f0_4 fb0_4 q0_4
+ s1_3 sb1_3 s1_4 sb1_4 f1_3 fb1_3 f1_4 fb1_4 q1_4
+ s2_3 sb2_3 s2_4 sb2_4 f2_3 fb2_3 f2_4 fb2_4 q2_4
+ vctrl vctrlp vctrl1 vctrlp1 vctrl2 vctrlp2 vdd 0 tile

* a tile with channel 0 held at its trip points by feedback from each
* output to the input of its own half, through noiseless bench resistors
* and capacitors whose corner lies far below any band of interest
xtrip trip_slow_b trip_slow ts ts_b trip_fast_b trip_fast tf tf_b tq0
+ 0 vdd t1 t1_b 0 vdd u1 u1_b tq1
+ 0 vdd t2 t2_b 0 vdd u2 u2_b tq2
+ vctrl vctrlp vctrl1 vctrlp1 vctrl2 vctrlp2 vdd 0 tile
xtrip_load ts ts_b ls ls_b tf tf_b lf lf_b lq0
+ t1 t1_b l1 l1_b u1 u1_b m1 m1_b lq1
+ t2 t2_b l2 l2_b u2 u2_b m2 m2_b lq2
+ vctrl vctrlp vctrl1 vctrlp1 vctrl2 vctrlp2 vdd 0 tile
rtrip_slow ts trip_slow 1g noisy=0
rtrip_slow_b ts_b trip_slow_b 1g noisy=0
rtrip_fast tf trip_fast 1g noisy=0
rtrip_fast_b tf_b trip_fast_b 1g noisy=0
ctrip_slow trip_slow 0 1n
ctrip_slow_b trip_slow_b 0 1n
ctrip_fast trip_fast 0 1n
ctrip_fast_b trip_fast_b 0 1n

* an aligner held the same way through its inverting output, loaded by
* three launch cells
xtrip_align trip_align ta ta_b vdd 0 edge_aligner
xtrip_launch0 ta ta_b la0 la0_b vdd 0 fixed_cell
xtrip_launch1 ta ta_b la1 la1_b vdd 0 fixed_cell
xtrip_launch2 ta ta_b la2 la2_b vdd 0 fixed_cell
rtrip_align ta_b trip_align 1g noisy=0
ctrip_align trip_align 0 1n

* input of every .noise run, which needs one with an ac value
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k noisy=0

* the line's delay error from the control voltages, in seconds per volt
eweight_n control_part 0 vctrl0 0 0
eweight_p control_time control_part vctrlp0 0 0

* two string resistors as a divider, to show that poly resistors make noise
vresistor resistor_top 0 dc 0.1
xresistor_top resistor_top resistor_mid 0 sky130_fd_pr__res_high_po W=0.69 L=20.0
xresistor_bottom resistor_mid 0 0 sky130_fd_pr__res_high_po W=0.69 L=20.0

.control
set num_threads=1
option klu
save s0_1 sb0_2 s0_3 f0_1 fb0_2 f0_3 slow_yb ts ts_b tf tf_b ta ta_b vresistor#branch

* slopes from the 40 % and 60 % points of each edge
tran 1p 2n 0 5p
meas tran slow_in when v(s0_1)=half rise=1
meas tran slow_out when v(s0_3)=half rise=1
meas tran fast_in when v(f0_1)=half rise=1
meas tran fast_out when v(f0_3)=half rise=1
meas tran slow_rise_low when v(s0_3)=low rise=1
meas tran slow_rise_high when v(s0_3)=high rise=1
meas tran slow_fall_high when v(sb0_2)=high fall=1
meas tran slow_fall_low when v(sb0_2)=low fall=1
meas tran fast_rise_low when v(f0_3)=low rise=1
meas tran fast_rise_high when v(f0_3)=high rise=1
meas tran fast_fall_high when v(fb0_2)=high fall=1
meas tran fast_fall_low when v(fb0_2)=low fall=1
meas tran align_high when v(slow_yb)=high fall=1
meas tran align_low when v(slow_yb)=low fall=1
let slope = (high - low)/(slow_rise_high - slow_rise_low)
set slope_slow_rise = "$&slope"
let slope = (high - low)/(slow_fall_low - slow_fall_high)
set slope_slow_fall = "$&slope"
let slope = (high - low)/(fast_rise_high - fast_rise_low)
set slope_fast_rise = "$&slope"
let slope = (high - low)/(fast_fall_low - fast_fall_high)
set slope_fast_fall = "$&slope"
let slope = (high - low)/(align_low - align_high)
set slope_align = "$&slope"
let pair = (slow_out - slow_in) - (fast_out - fast_in)
set pair_nominal = "$&pair"
let line = 18*(slow_out - slow_in)
set line_time = "$&line"

* sensitivity of two stages to each control voltage, 2 mV down
alter vshift dc = 2m
tran 1p 2n 0 5p
meas tran slow_in when v(s0_1)=half rise=1
meas tran slow_out when v(s0_3)=half rise=1
meas tran fast_in when v(f0_1)=half rise=1
meas tran fast_out when v(f0_3)=half rise=1
let weight = 18*((slow_out - slow_in) - (fast_out - fast_in) - $pair_nominal)/(-2m)
set weight_n = "$&weight"
alter vshift dc = 0
alter vshift_p dc = 2m
tran 1p 2n 0 5p
meas tran slow_in when v(s0_1)=half rise=1
meas tran slow_out when v(s0_3)=half rise=1
meas tran fast_in when v(f0_1)=half rise=1
meas tran fast_out when v(f0_3)=half rise=1
let weight = 18*((slow_out - slow_in) - (fast_out - fast_in) - $pair_nominal)/(-2m)
set weight_p = "$&weight"
alter vshift_p dc = 0
echo "weights $weight_n $weight_p"
destroy all

* trip points, with the sparse solver from here because KLU breaks .noise,
* and no save list, without which .noise keeps nothing
option sparse
delete all
op
* Each node is held to 0.2 V of half the supply: a cell that latched through its keepers sits
* near a rail, while the widened cells trip 50 to 70 mV below half, which a sum over the five
* nodes took for a failure.
let off = max(max(max(abs(v(ts) - half), abs(v(ts_b) - half)), max(abs(v(tf) - half), abs(v(tf_b) - half))), abs(v(ta_b) - half))
print v(ts) v(ts_b) v(tf) v(tf_b) v(ta) v(ta_b)
if off > 0.2
  echo "error: a cell did not settle near its trip point"
  quit 1
end
destroy all

* each edge at its trip point, integrated from the frequency whose 1/f^2
* tail on an integrating node gives the variance of an edge of duration
* T = (vdd/2)/slope, which is 1/(2 pi^2 T)
let start = $slope_slow_rise/(2*pi*pi*half)
set start_frequency = "$&start"
noise v(ts) vnoise_input dec 20 $start_frequency 1e12
echo "record slow_rise $&onoise_total $slope_slow_rise"
destroy all
let start = $slope_slow_fall/(2*pi*pi*half)
set start_frequency = "$&start"
noise v(ts_b) vnoise_input dec 20 $start_frequency 1e12
echo "record slow_fall $&onoise_total $slope_slow_fall"
destroy all
let start = $slope_fast_rise/(2*pi*pi*half)
set start_frequency = "$&start"
noise v(tf) vnoise_input dec 20 $start_frequency 1e12
echo "record fast_rise $&onoise_total $slope_fast_rise"
destroy all
let start = $slope_fast_fall/(2*pi*pi*half)
set start_frequency = "$&start"
noise v(tf_b) vnoise_input dec 20 $start_frequency 1e12
echo "record fast_fall $&onoise_total $slope_fast_fall"
destroy all
let start = $slope_align/(2*pi*pi*half)
set start_frequency = "$&start"
noise v(ta_b) vnoise_input dec 20 $start_frequency 1e12
echo "record align $&onoise_total $slope_align"
destroy all

* the control voltages, up to the bandwidth of a mean over the line's transit
alter eweight_n gain = $weight_n
alter eweight_p gain = $weight_p
let stop = 1/(2*$line_time)
set stop_frequency = "$&stop"
noise v(control_time) vnoise_input dec 10 1 $stop_frequency
echo "record control $&onoise_total"
destroy all

* string resistor noise from 1 to 10 Hz, against its current for 4kTR
op
let current = -i(vresistor)
set resistor_current = "$&current"
noise v(resistor_mid) vnoise_input dec 10 1 10
echo "record resistor $&onoise_total $resistor_current"
.endc
.end
