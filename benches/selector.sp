selector: clkd skew, launch pair skews and first flip-flop margin at the latest event taken
.include $ROOT/spice/selector.spice
.include $ROOT/spice/clock.spice
.include $ROOT/spice/trim_dac.spice
.include $ROOT/spice/tile.spice
.include $ROOT/spice/interpolator.spice
.include $ROOT/benches/drivers.spice

vdd vdd 0 {vdd}
.csparam supply={vdd}
xdac trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim0_6
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim1_6
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim2_6
+ vctrl0 vctrl1 vctrl2 vctrlp0 vctrlp1 vctrlp2 vdd 0 trim_dac

* pins as in the arrival bench
vclock clock_source 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
xclock_pin clock_source clock_pin vdd 0 pin_driver
vevent event_source 0 pulse(0 {vdd} 3.5n 50p 50p 1n 100n)
xevent_pin event_source event_pin vdd 0 pin_driver
vclear clear_source 0 pwl(0 0 0.5n 0 0.55n {vdd})
xclear_pin clear_source clear_n vdd 0 pin_driver

* clock block, the START front end with its first sampled tile, the STOP flip-flops as clock loads
xclock clock_pin clk_s clk_p clkd_s clkd_p vctrl0 vctrlp0 vdd 0 clock
xfront event_pin vdd clear_n clk_s clkd_s q fired s0_0 sb0_0 f0_0 fb0_0 s1_0 sb1_0 f1_0 fb1_0 s2_0 sb2_0 f2_0 fb2_0
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd 0 interpolator_front
xstage1 s0_0 sb0_0 s0_1 sb0_1 f0_0 fb0_0 f0_1 fb0_1 q0_1
+ s1_0 sb1_0 s1_1 sb1_1 f1_0 fb1_0 f1_1 fb1_1 q1_1
+ s2_0 sb2_0 s2_1 sb2_1 f2_0 fb2_0 f2_1 fb2_1 q2_1
+ vctrl0 vctrlp0 vctrl1 vctrlp1 vctrl2 vctrlp2 vdd 0 tile
xstop_clock clk_p clkd_p vdd 0 stop_clock_load
xfired fired vdd 0 logic_load

.control
set num_threads=1
option klu
save v(vdd) clk_s clkd_s clkd_p fired xfront.xselect.ff1_q
save xfront.slow_y xfront.slow_yb xfront.fast_y xfront.fast_yb
let half = supply/2
let catch = 4.6e-9
let miss = 5.2e-9
let event = vector(7)
let event[0] = 0
let event[1] = supply
let event[3] = 50e-12
let event[4] = 50e-12
let event[5] = 1e-9
let event[6] = 100e-9
let step = 0

* event time that the first flip-flop just takes on the edge at 5 ns
* The event source is altered rather than its parameter, since a reset parses the trim DAC again.
while step < 12
  let event[2] = (catch + miss)/2
  alter @vevent[pulse] = event
  tran 2p 6n 0 20p
  let ff1_end = v(xfront.xselect.ff1_q)[length(v(vdd))-1]
  if ff1_end > half
    let catch = event[2]
  else
    let miss = event[2]
  end
  destroy
  let step = step + 1
end
if catch < 4.61e-9
  echo "error: the first flip-flop takes no event after 4.6 ns"
  quit 1
end
if miss > 5.19e-9
  echo "error: the first flip-flop takes every event up to 5.2 ns"
  quit 1
end
let window = (miss - catch)*1e12
echo "record catch $&catch $&window"

* skews for an event 1 ps ahead of that
let event[2] = catch - 1e-12
alter @vevent[pulse] = event
tran 2p 8n 0 20p
let half = v(vdd)[0]/2
meas tran t_slow when v(xfront.slow_y)=$&half rise=1
meas tran t_slow_b when v(xfront.slow_yb)=$&half fall=1
meas tran t_fast when v(xfront.fast_y)=$&half rise=1
meas tran t_fast_b when v(xfront.fast_yb)=$&half fall=1
meas tran t_clk when v(clk_s)=$&half rise=2
meas tran t_clkd_s when v(clkd_s)=$&half rise=2
meas tran t_clkd_p when v(clkd_p)=$&half rise=2
meas tran t_ff1 when v(xfront.xselect.ff1_q)=$&half rise=1
let omega_raw_ps = (t_fast - t_slow)*1e12
let clkd_skew = abs(t_clkd_s - t_clkd_p)*1e12
let ff1_resolve = (t_ff1 - t_clk)*1e12
let ff1_margin = (t_clkd_s - t_ff1)*1e12
let fast_pair = abs(t_fast - t_fast_b)*1e12
let slow_pair = abs(t_slow - t_slow_b)*1e12
echo "omega_raw_ps = $&omega_raw_ps"
echo "ff1_resolve_ps = $&ff1_resolve"
echo "ff1_margin_ps = $&ff1_margin"
echo "clkd_skew_ps = $&clkd_skew"
echo "fast_pair_skew_ps = $&fast_pair"
echo "slow_pair_skew_ps = $&slow_pair"
.endc
.end
