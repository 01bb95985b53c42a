* restart.sp  SRO edge count after power-up and after a long hold, held current

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------
* Each pair has its own supply, so that its current is measured apart
* from the bias and the gate drivers.
vdd   vdd  0 pwl(0 0 20n {vdd})
vdda  vdda 0 pwl(0 0 20n {vdd})
vddh  vddh 0 pwl(0 0 20n {vdd})

* Bench bias, ten ring tails' diodes at the ring's current density, near
* the locked current (2.3 to 4 uA a tail by corner). A resistor, because
* an ideal current source into the diode stalls the solver at -40 C, as
* does a capacitor on VBS. With one diode on 200k the four tails stalled
* the run on VBS at typical.
rbias vdd  vbs 20k
xnd   vbs  vbs 0 0 sg13_lv_nmos w=1.0u l=4.0u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=10

* Time marks for the late current windows. Without them the solver
* steps across the whole window in a hold and the average fails.
vmark mark 0   pwl(0 0 400n 0 500n 0 600n 0 700n 0 99.9u 0 99.95u 0 100u 0 100.05u 0 100.1u 0)
rmark mark 0   1k

* ------------------------------------------------------------------
* Pair A, running from the ramp, held from 300 ns to 100.3 us
* ------------------------------------------------------------------
vgate ga   0   pwl(0 0 300n 0 300.05n {vdd} 100.3u {vdd} 100.30005u 0)
xgp   gate ga  vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgn   gate ga  0   0   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

xa    gate gate vbs pp0 pp1 pp2 pp3 pm0 pm1 pm2 pm3 vdda 0 sro_pair

* sampling flip-flop inputs, estimated
cl0 pp0 0 1.5f
cl1 pp1 0 1.5f
cl2 pp2 0 1.5f
cl3 pp3 0 1.5f

* ------------------------------------------------------------------
* Pair H, held from the ramp and released with pair A
* ------------------------------------------------------------------
vhold gh   0   pwl(0 {vdd} 100.3u {vdd} 100.30005u 0)
xhp   hgate gh vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhn   hgate gh 0   0   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

xh    hgate hgate vbs hp0 hp1 hp2 hp3 hm0 hm1 hm2 hm3 vddh 0 sro_pair

ch0 hp0 0 1.5f
ch1 hp1 0 1.5f
ch2 hp2 0 1.5f
ch3 hp3 0 1.5f

* MOS models stall at -40 C during the ramp without the tighter tolerance
.options method=gear reltol=1e-4

.control
set num_threads=1
set filetype=binary
save v(vdd) v(vbs) v(pp0) v(pp1) v(pp2) v(pp3) v(pm0) v(pm1) v(pm2) v(pm3) v(gate)
+ v(hp0) v(hp1) v(hp2) v(hp3) v(hm0) v(hm1) v(hm2) v(hm3) i(vdda) i(vddh)
+ v(xh.xsrop.t0) v(xh.xsrop.t1) v(xh.xsrop.t2) v(xh.xsrop.t3)
+ v(xh.xsrop.c0) v(xh.xsrop.c1) v(xh.xsrop.c2) v(xh.xsrop.c3)
+ v(xa.xsrop.t0) v(xa.xsrop.t1) v(xa.xsrop.t2) v(xa.xsrop.t3)
+ v(xa.xsrop.c0) v(xa.xsrop.c1) v(xa.xsrop.c2) v(xa.xsrop.c3)
+ v(xh.xsrop.vn) v(xa.xsrop.vn)
* A 10 ns step cap, because without it the fast run stalled on VBS
* after the release.
tran 1u 100.7u 0 10n
write run.raw v(vdd)
meas tran vdd_end find v(vdd) at=100u
let half = vdd_end/2

* ------------------------------------------------------------------
* Held current
* ------------------------------------------------------------------
* Both rings of a pair are held alike, so one SRO draws half of its
* pair's supply current. Each window is 20 cycles long.
meas tran ia_early avg i(vdda) from=500n to=700n
meas tran ia_late  avg i(vdda) from=99.9u to=100.1u
meas tran ih_early avg i(vddh) from=400n to=600n
meas tran ih_late  avg i(vddh) from=99.9u to=100.1u
let held_run_early_ua = -ia_early/2*1e6
let held_run_late_ua  = -ia_late/2*1e6
let held_ramp_early_ua = -ih_early/2*1e6
let held_ramp_late_ua  = -ih_late/2*1e6
let held_run_ua  = (held_run_early_ua + held_run_late_ua + abs(held_run_early_ua - held_run_late_ua))/2
let held_ramp_ua = (held_ramp_early_ua + held_ramp_late_ua + abs(held_ramp_early_ua - held_ramp_late_ua))/2
let held_ua = (held_run_ua + held_ramp_ua + abs(held_run_ua - held_ramp_ua))/2

* ------------------------------------------------------------------
* Held levels
* ------------------------------------------------------------------
* stage nodes and outputs of SRO_P in pair H early and late in its hold,
* and in pair A late in its hold after running
meas tran ramp_p0_early find v(xh.xsrop.t0) at=400n
meas tran ramp_m0_early find v(xh.xsrop.c0) at=400n
meas tran ramp_p0_late  find v(xh.xsrop.t0) at=100u
meas tran ramp_m0_late  find v(xh.xsrop.c0) at=100u
meas tran run_p0_late   find v(xa.xsrop.t0) at=100u
meas tran run_m0_late   find v(xa.xsrop.c0) at=100u
meas tran ramp_p1_early find v(xh.xsrop.t1) at=400n
meas tran ramp_m1_early find v(xh.xsrop.c1) at=400n
meas tran ramp_p1_late  find v(xh.xsrop.t1) at=100u
meas tran ramp_m1_late  find v(xh.xsrop.c1) at=100u
meas tran run_p1_late   find v(xa.xsrop.t1) at=100u
meas tran run_m1_late   find v(xa.xsrop.c1) at=100u
meas tran ramp_p2_early find v(xh.xsrop.t2) at=400n
meas tran ramp_m2_early find v(xh.xsrop.c2) at=400n
meas tran ramp_p2_late  find v(xh.xsrop.t2) at=100u
meas tran ramp_m2_late  find v(xh.xsrop.c2) at=100u
meas tran run_p2_late   find v(xa.xsrop.t2) at=100u
meas tran run_m2_late   find v(xa.xsrop.c2) at=100u
meas tran ramp_p3_early find v(xh.xsrop.t3) at=400n
meas tran ramp_m3_early find v(xh.xsrop.c3) at=400n
meas tran ramp_p3_late  find v(xh.xsrop.t3) at=100u
meas tran ramp_m3_late  find v(xh.xsrop.c3) at=100u
meas tran run_p3_late   find v(xa.xsrop.t3) at=100u
meas tran run_m3_late   find v(xa.xsrop.c3) at=100u
meas tran ramp_pp0_early find v(hp0) at=400n
meas tran ramp_pm0_early find v(hm0) at=400n
meas tran ramp_pp0_late  find v(hp0) at=100u
meas tran ramp_pm0_late  find v(hm0) at=100u
meas tran run_pp0_late   find v(pp0) at=100u
meas tran run_pm0_late   find v(pm0) at=100u
meas tran ramp_pp1_early find v(hp1) at=400n
meas tran ramp_pm1_early find v(hm1) at=400n
meas tran ramp_pp1_late  find v(hp1) at=100u
meas tran ramp_pm1_late  find v(hm1) at=100u
meas tran run_pp1_late   find v(pp1) at=100u
meas tran run_pm1_late   find v(pm1) at=100u
meas tran ramp_pp2_early find v(hp2) at=400n
meas tran ramp_pm2_early find v(hm2) at=400n
meas tran ramp_pp2_late  find v(hp2) at=100u
meas tran ramp_pm2_late  find v(hm2) at=100u
meas tran run_pp2_late   find v(pp2) at=100u
meas tran run_pm2_late   find v(pm2) at=100u
meas tran ramp_pp3_early find v(hp3) at=400n
meas tran ramp_pm3_early find v(hm3) at=400n
meas tran ramp_pp3_late  find v(hp3) at=100u
meas tran ramp_pm3_late  find v(hm3) at=100u
meas tran run_pp3_late   find v(pp3) at=100u
meas tran run_pm3_late   find v(pm3) at=100u
meas tran vn_held_ramp find v(xh.xsrop.vn) at=400n
meas tran vn_held_run  find v(xa.xsrop.vn) at=100u
meas tran vn_running   avg  v(xa.xsrop.vn) from=200n to=280n
meas tran vbs_bias     find v(vbs) at=100u

* ------------------------------------------------------------------
* Edge counts
* ------------------------------------------------------------------
* An edge sits between neighbouring stages that differ, and across the
* inverting closure where they are equal. Each count is the largest of
* five instants 1.1 ns apart, so a stage in transit cannot hide an edge.
* Pair H, which has never run before its release, counts with the
* power-up figure.
let edges_powerup = 0
let edges_restart = 0
let edges_powerup_m = 0
let edges_restart_m = 0
let edges_held_p = 0
let edges_held_m = 0
let k = 0
while k < 5
  let ta = 250n + k*1.1n
  let tb = 100.6u + k*1.1n
  meas tran a0 find v(pp0) at=$&ta
  meas tran a1 find v(pp1) at=$&ta
  meas tran a2 find v(pp2) at=$&ta
  meas tran a3 find v(pp3) at=$&ta
  meas tran b0 find v(pp0) at=$&tb
  meas tran b1 find v(pp1) at=$&tb
  meas tran b2 find v(pp2) at=$&tb
  meas tran b3 find v(pp3) at=$&tb
  meas tran d0 find v(pm0) at=$&ta
  meas tran d1 find v(pm1) at=$&ta
  meas tran d2 find v(pm2) at=$&ta
  meas tran d3 find v(pm3) at=$&ta
  meas tran e0 find v(pm0) at=$&tb
  meas tran e1 find v(pm1) at=$&tb
  meas tran e2 find v(pm2) at=$&tb
  meas tran e3 find v(pm3) at=$&tb
  meas tran f0 find v(hp0) at=$&tb
  meas tran f1 find v(hp1) at=$&tb
  meas tran f2 find v(hp2) at=$&tb
  meas tran f3 find v(hp3) at=$&tb
  meas tran g0 find v(hm0) at=$&tb
  meas tran g1 find v(hm1) at=$&tb
  meas tran g2 find v(hm2) at=$&tb
  meas tran g3 find v(hm3) at=$&tb
  let count_a = abs((a0 gt half)-(a1 gt half)) + abs((a1 gt half)-(a2 gt half)) + abs((a2 gt half)-(a3 gt half)) + 1 - abs((a3 gt half)-(a0 gt half))
  let count_b = abs((b0 gt half)-(b1 gt half)) + abs((b1 gt half)-(b2 gt half)) + abs((b2 gt half)-(b3 gt half)) + 1 - abs((b3 gt half)-(b0 gt half))
  let count_d = abs((d0 gt half)-(d1 gt half)) + abs((d1 gt half)-(d2 gt half)) + abs((d2 gt half)-(d3 gt half)) + 1 - abs((d3 gt half)-(d0 gt half))
  let count_e = abs((e0 gt half)-(e1 gt half)) + abs((e1 gt half)-(e2 gt half)) + abs((e2 gt half)-(e3 gt half)) + 1 - abs((e3 gt half)-(e0 gt half))
  let count_f = abs((f0 gt half)-(f1 gt half)) + abs((f1 gt half)-(f2 gt half)) + abs((f2 gt half)-(f3 gt half)) + 1 - abs((f3 gt half)-(f0 gt half))
  let count_g = abs((g0 gt half)-(g1 gt half)) + abs((g1 gt half)-(g2 gt half)) + abs((g2 gt half)-(g3 gt half)) + 1 - abs((g3 gt half)-(g0 gt half))
  let edges_powerup = (edges_powerup + count_a + abs(edges_powerup - count_a))/2
  let edges_restart = (edges_restart + count_b + abs(edges_restart - count_b))/2
  let edges_powerup_m = (edges_powerup_m + count_d + abs(edges_powerup_m - count_d))/2
  let edges_restart_m = (edges_restart_m + count_e + abs(edges_restart_m - count_e))/2
  let edges_held_p = (edges_held_p + count_f + abs(edges_held_p - count_f))/2
  let edges_held_m = (edges_held_m + count_g + abs(edges_held_m - count_g))/2
  let k = k + 1
end

* every ring must also run after the hold
meas tran restart_period trig v(pp0) val=$&half rise=2 td=100.31u targ v(pp0) val=$&half rise=6 td=100.31u
meas tran held_period trig v(hp0) val=$&half rise=2 td=100.31u targ v(hp0) val=$&half rise=6 td=100.31u
meas tran held_period_m trig v(hm0) val=$&half rise=2 td=100.31u targ v(hm0) val=$&half rise=6 td=100.31u

let edges_held = (edges_held_p + edges_held_m + abs(edges_held_p - edges_held_m))/2
let edges_restart = (edges_restart + edges_restart_m + abs(edges_restart - edges_restart_m))/2
let edges_powerup = (edges_powerup + edges_powerup_m + abs(edges_powerup - edges_powerup_m))/2
let edges_powerup = (edges_powerup + edges_held + abs(edges_powerup - edges_held))/2
let restart_period_ns = restart_period/4*1e9
let held_period_ns = held_period/4*1e9
let held_period_m_ns = held_period_m/4*1e9
echo "edges_powerup = $&edges_powerup"
echo "edges_restart = $&edges_restart"
echo "edges_held = $&edges_held"
echo "restart_period_ns = $&restart_period_ns"
echo "held_period_ns = $&held_period_ns"
echo "held_period_m_ns = $&held_period_m_ns"
echo "held_run_early_ua = $&held_run_early_ua"
echo "held_run_late_ua = $&held_run_late_ua"
echo "held_ramp_early_ua = $&held_ramp_early_ua"
echo "held_ramp_late_ua = $&held_ramp_late_ua"
echo "held_run_ua = $&held_run_ua"
echo "held_ramp_ua = $&held_ramp_ua"
echo "held_ua = $&held_ua"
.endc
.end
