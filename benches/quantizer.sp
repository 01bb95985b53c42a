* quantizer.sp  CLK to code with a sample taken on a crossing input

vdd   vdd 0 pwl(0 0 3n {vdd})
iref  vdd iref 10u
rref  vdd iref 10meg

* clock through 50 ohm, 50 ps edges, rising at 10, 20, 30 and 40 ns
vclk  clks 0 pulse(0 {vdd} 9.975n 50p 50p 4.95n 10n)
rclk  clks clk 50

* SRO_P stage 0 rises and stage 1 falls near the 30 ns edge, each moved
* by its own offset, with the edge of an SRO output buffer
.param trise=0 tfall=0
vrise rises 0 pwl(0 0 {29.9n+trise} 0 {30.1n+trise} {vdd})
vfall falls 0 pwl(0 {vdd} {29.9n+tfall} {vdd} {30.1n+tfall} 0)
rrise rises pp0 200
rfall falls pp1 200
rp2   pp2 0 10k
rp3   pp3 0 10k
rm0   pm0 0 10k
rm1   pm1 0 10k
rm2   pm2 0 10k
rm3   pm3 0 10k

xq    clk pp0 pp1 pp2 pp3 pm0 pm1 pm2 pm3 dp0 dp1 dp2 dp3 dm0 dm1 dm2 dm3
+     tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tm0 tm1 tm2 tm3 tm4 tm5 tm6 tm7 vdd 0 quantizer

* DAC as the load of the steering outputs, its nodes held at mid-range
xbias iref vbp vbpc vbn vbnc vdd 0 bias
xdac  inp inm tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tm0 tm1 tm2 tm3 tm4 tm5 tm6 tm7
+     vbn vbnc vdd 0 dac
vinp  inp 0 0.6
vinm  inm 0 0.6

* code outputs load the decimator inputs
cd0 dp0 0 5f
cd1 dp1 0 5f
cd2 dp2 0 5f
cd3 dp3 0 5f
cm0 dm0 0 5f
cm1 dm1 0 5f
cm2 dm2 0 5f
cm3 dm3 0 5f

.control
set num_threads=1
save v(clk) v(dp0) v(dp1) v(tp0) v(tp5)

* Bisect each offset towards the point where the sample moves from the
* 30 ns edge to the 40 ns edge, and keep the longest delay seen from the
* edge that took the sample.
let clk_to_code_max_ns = 0
let clk_to_dac_max_ns = 0
let clk_to_code_min_ns = 10
let late = 0
let early = 0
let fall_late = 0
let fall_early = 0
let lo = -500e-12
let hi = 500e-12
let flo = -500e-12
let fhi = 500e-12
repeat 12
  let mid = (lo + hi)/2
  let fmid = (flo + fhi)/2
  alterparam trise = $&mid
  alterparam tfall = $&fmid
  reset
  tran 20p 42n
  meas tran tck_first when v(clk)=0.6 rise=3
  meas tran tck_next when v(clk)=0.6 rise=4
  meas tran trcode when v(dp0)=0.6 rise=1 from=25n
  meas tran trdac when v(tp0)=0.6 rise=1 from=25n
  meas tran tfcode when v(dp1)=0.6 rise=1 from=25n
  meas tran tfdac when v(tp5)=0.6 rise=1 from=25n
  if trcode lt tck_next
    let lo = mid
    let edge = tck_first
    let early = early + 1
  else
    let hi = mid
    let edge = tck_next
    let late = late + 1
  end
  let clk_to_code_max_ns = max(clk_to_code_max_ns, (trcode - edge)*1e9)
  let clk_to_code_min_ns = min(clk_to_code_min_ns, (trcode - edge)*1e9)
  let clk_to_dac_max_ns = max(clk_to_dac_max_ns, (trdac - edge)*1e9)
  if tfcode lt tck_next
    let flo = fmid
    let edge = tck_first
    let fall_early = fall_early + 1
  else
    let fhi = fmid
    let edge = tck_next
    let fall_late = fall_late + 1
  end
  let clk_to_code_max_ns = max(clk_to_code_max_ns, (tfcode - edge)*1e9)
  let clk_to_code_min_ns = min(clk_to_code_min_ns, (tfcode - edge)*1e9)
  let clk_to_dac_max_ns = max(clk_to_dac_max_ns, (tfdac - edge)*1e9)
end
let window_ps = max(hi - lo, fhi - flo)*1e12
print clk_to_code_max_ns clk_to_code_min_ns clk_to_dac_max_ns early late fall_early fall_late window_ps
.endc
.end
