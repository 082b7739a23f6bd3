selector with the first flip-flop at its balance point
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

* pins as in the arrival bench, with the clock held low until its edge at 2 ns
vclock clock_source 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
xclock_pin clock_source clock_pin vdd 0 pin_driver
vevent event_source 0 pulse(0 {vdd} 1.5n 50p 50p 1n 100n)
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
save v(vdd) clk_s clkd_s fired xfront.fast_y xfront.xselect.ff1_q
let half = supply/2
let catch = 1.6e-9
let miss = 2.2e-9
let event = vector(7)
let event[0] = 0
let event[1] = supply
let event[3] = 50e-12
let event[4] = 50e-12
let event[5] = 1e-9
let event[6] = 100e-9
let fired_clean = 0
let fast_clean = 0
let ff1_resolve = 0
let ff1_margin = 0
let edge_delay = 0
let late_fired = 0
let fired_move = 0
let fast_move = 0
let step = 0

* search on the event time, fired within the first period or not
* The event source is altered rather than a parameter, which ngspice would write back as text with
* six digits, and which would make every run parse the trim DAC again.
while step < 50
  let event[2] = (catch + miss)/2
  alter @vevent[pulse] = event
  tran 2p 4.2n 0 20p
  let fired_end = v(fired)[length(v(fired))-1]
  if fired_end > half
    let catch = event[2]
  else
    let miss = event[2]
  end
  destroy
  let step = step + 1
end
if catch < 1.61e-9
  echo "error: no event after 1.6 ns is taken on the edge at 2 ns"
  quit 1
end
let window = miss - catch
echo "balance window $&window s"

* clean reference, the event 50 ps ahead of the balance point
let event[2] = catch - 50e-12
alter @vevent[pulse] = event
tran 2p 8.4n 0 20p
meas tran fired_0 when v(fired)=$&half rise=1
meas tran fast_0 when v(xfront.fast_y)=$&half rise=1
let fired_clean = fired_0
let fast_clean = fast_0
destroy

* last event caught in the first period
let event[2] = catch
alter @vevent[pulse] = event
tran 2p 8.4n 0 20p
meas tran clk_1 when v(clk_s)=$&half rise=1 from=1.5n
meas tran clkd_1 when v(clkd_s)=$&half rise=1 from=1.5n
meas tran ff1_1 when v(xfront.xselect.ff1_q)=$&half rise=1
meas tran fast_1 when v(xfront.fast_y)=$&half rise=1
let ff1_resolve = (ff1_1 - clk_1)*1e12
let ff1_margin = (clkd_1 - ff1_1)*1e12
let edge_delay = (fast_1 - fast_clean)*1e12
destroy

* first event left to the next period, where the first flip-flop settles after the second sampled it
let event[2] = miss
alter @vevent[pulse] = event
tran 2p 8.4n 0 20p
meas tran clk_2 when v(clk_s)=$&half rise=2 from=1.5n
meas tran fired_2 when v(fired)=$&half rise=1
meas tran fast_2 when v(xfront.fast_y)=$&half rise=1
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
