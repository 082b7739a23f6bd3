selector armed idle with no event

.param t_start=10.0045u

.subckt bench_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

vdd vdd 0 {vdd}

* pins through a source impedance and two kit stages
* clk and clkd run two periods, stay low for the 10 us idle, then run again; a held clock leaves
* every flip-flop on its own keepers, the worst case for holding state.
vclear clear_src 0 pwl(0 0 0.4n 0 0.45n {vdd})
rclear clear_src clear_r 500
xclear1 clear_r clear_m vdd 0 bench_inv
xclear2 clear_m clear_n vdd 0 bench_inv
vclk clk_src 0 pwl(0 0 2n 0 2.04n {vdd} 4n {vdd} 4.04n 0 6n 0 6.04n {vdd} 8n {vdd} 8.04n 0
+ 10.002u 0 10.00204u {vdd} 10.004u {vdd} 10.00404u 0 10.006u 0 10.00604u {vdd} 10.008u {vdd} 10.00804u 0)
rclk clk_src clk_r 200
xclk1 clk_r clk_m vdd 0 bench_inv
xclk2 clk_m clk vdd 0 bench_inv
vclkd clkd_src 0 pwl(0 0 2.5n 0 2.54n {vdd} 4.5n {vdd} 4.54n 0 6.5n 0 6.54n {vdd} 8.5n {vdd} 8.54n 0
+ 10.0025u 0 10.00254u {vdd} 10.0045u {vdd} 10.00454u 0 10.0065u 0 10.00654u {vdd} 10.0085u {vdd} 10.00854u 0)
rclkd clkd_src clkd_r 200
xclkd1 clkd_r clkd_m vdd 0 bench_inv
xclkd2 clkd_m clkd vdd 0 bench_inv
vstart start_src 0 pwl(0 0 {t_start} 0 {t_start+40p} {vdd})
rstart start_src start_r 200
xstart1 start_r start_m vdd 0 bench_inv
xstart2 start_m start_pin vdd 0 bench_inv

* event latch, first and second flip-flops and the fired buffer, as in the selector
xlatch vdd start_pin clear_n q q_b vdd 0 sdff
xff1 q clk clear_n ff1_q ff1_qb vdd 0 sdff
xff2 ff1_q clkd clear_n ff2_q ff2_qb vdd 0 sdff
xfiredp fired ff2_qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfiredn fired ff2_qb 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* next stages as loads
xq_align q q_a q_ab vdd 0 edge_aligner
xfast_align ff2_q fast_a fast_ab vdd 0 edge_aligner
xlogic fired logic vdd 0 bench_inv
cwire_q q 0 5f
cwire_fired fired 0 10f

.control
set num_threads=1
option klu
save vdd q fired
* The idle circuit is static, so a 1 ns step limit keeps the 10 us idle to about 10,000 steps.
tran 10p 10.012u 0 1n
let half = v(vdd)[0]/2
meas tran idle_q_max max v(q) from=1n to=10.0044u
meas tran idle_fired_max max v(fired) from=1n to=10.0044u
meas tran fired_end find v(fired) at=10.012u
let false_fired = 0
if idle_q_max > half
  let false_fired = 1
end
if idle_fired_max > half
  let false_fired = 1
end
let fired_after = 0
if fired_end > half
  let fired_after = 1
end
echo "idle_q_max_v = $&idle_q_max"
echo "idle_fired_max_v = $&idle_fired_max"
echo "false_fired = $&false_fired"
echo "fired_after = $&fired_after"
.endc
.end
