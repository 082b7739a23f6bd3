selector flip-flop resolution time constant

.param t0=1n
.options reltol=1e-5 vntol=1e-7 abstol=1e-14

.subckt bench_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

vdd vdd 0 {vdd}
vclear clear_src 0 pwl(0 0 0.3n 0 0.35n {vdd})
rclear clear_src clear_n 1k

* clock and data through a source impedance and two kit stages
vclk clk_src 0 pulse(0 {vdd} 1n 40p 40p 1.9n 4n)
rclk clk_src clk_r 200
xclk1 clk_r clk_m vdd 0 bench_inv
xclk2 clk_m clk vdd 0 bench_inv
vdata data_src 0 pwl(0 0 {t0} 0 {t0+40p} {vdd})
rdata data_src data_r 200
xdata1 data_r data_m vdd 0 bench_inv
xdata2 data_m d vdd 0 bench_inv

* flip-flop under test, loaded by the next flip-flop
xff1 d clk clear_n q qb vdd 0 sdff
xff2 q 0 clear_n q2 qb2 vdd 0 sdff

.control
set num_threads=1
option klu
save vdd clk d q
let catch = 0.8e-9
let miss = 1.2e-9
let offsets = vector(8)
let offsets[0] = 1
let offsets[1] = 2
let offsets[2] = 3
let offsets[3] = 4
let offsets[4] = 6
let offsets[5] = 8
let offsets[6] = 12
let offsets[7] = 16
let lnoff = offsets*0
let tres = offsets*0
let dt = 0
let tdata = 0
let r = 0
let k = 0
let n = length(offsets)

* balance point by bisection
let step = 0
while step < 26
  let mid = (catch + miss)/2
  alterparam t0 = $&mid
  reset
  tran 1p 2.6n
  let qend = v(q)[length(v(q))-1]
  if qend > v(vdd)[0]/2
    let catch = mid
  else
    let miss = mid
  end
  let step = step + 1
end
echo "balance point between $&catch and $&miss"

* data earlier than the balance point in 0.05 ps steps
while k < n
  let dt = offsets[k]*0.05e-12
  let tdata = catch - dt
  alterparam t0 = $&tdata
  reset
  tran 1p 2.6n
  let half = v(vdd)[0]/2
  meas tran tclk when v(clk)=$&half rise=1
  meas tran tq when v(q)=$&half rise=1
  let r = (tq - tclk)*1e12
  let tres[k] = r
  let lnoff[k] = ln(dt*1e12)
  echo "offset_s $&dt resolution_ps $&r"
  destroy
  let k = k + 1
end

* slope against ln of the offset
let sx = mean(lnoff)*n
let sy = mean(tres)*n
let sxx = mean(lnoff*lnoff)*n
let sxy = mean(lnoff*tres)*n
let tau = -(n*sxy - sx*sy)/(n*sxx - sx*sx)
echo "ff1_tau_ps = $&tau"
.endc
.end
