* restart.sp  SRO edge count after power-up and after a long hold

vdd   vdd  0 pwl(0 0 20n {vdd})

* Bench bias, a ring tail's diode near the locked current (2.3 to
* 4 uA by corner). A resistor, because an ideal current source into the
* diode stalls the solver at -40 C, as does a capacitor on VBS.
rbias vdd  vbs 200k
xnd   vbs  vbs 0 0 sg13_lv_nmos w=1.0u l=4.0u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gate through an inverter, running until 300 ns, held to 100.3 us
vgate ga   0   pwl(0 0 300n 0 300.05n {vdd} 100.3u {vdd} 100.30005u 0)
xgp   gate ga  vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgn   gate ga  0   0   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

xa    gate gate vbs pp0 pp1 pp2 pp3 pm0 pm1 pm2 pm3 vdd 0 sro_pair

* sampling flip-flop inputs, estimated
cl0 pp0 0 1.5f
cl1 pp1 0 1.5f
cl2 pp2 0 1.5f
cl3 pp3 0 1.5f

* MOS models stall at -40 C during the ramp without the tighter tolerance
.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(pp0) v(pp1) v(pp2) v(pp3) v(pm0) v(pm1) v(pm2) v(pm3) v(gate)
tran 1u 100.7u
meas tran vdd_end find v(vdd) at=100u
let half = vdd_end/2

* ------------------------------------------------------------------
* Edge counts
* ------------------------------------------------------------------
* An edge sits between neighbouring stages that differ, and across the
* inverting closure where they are equal. Each count is the largest of
* five instants 1.1 ns apart, so a stage in transit cannot hide an edge.
let edges_powerup = 0
let edges_restart = 0
let edges_powerup_m = 0
let edges_restart_m = 0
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
  let count_a = abs((a0 gt half)-(a1 gt half)) + abs((a1 gt half)-(a2 gt half)) + abs((a2 gt half)-(a3 gt half)) + 1 - abs((a3 gt half)-(a0 gt half))
  let count_b = abs((b0 gt half)-(b1 gt half)) + abs((b1 gt half)-(b2 gt half)) + abs((b2 gt half)-(b3 gt half)) + 1 - abs((b3 gt half)-(b0 gt half))
  let count_d = abs((d0 gt half)-(d1 gt half)) + abs((d1 gt half)-(d2 gt half)) + abs((d2 gt half)-(d3 gt half)) + 1 - abs((d3 gt half)-(d0 gt half))
  let count_e = abs((e0 gt half)-(e1 gt half)) + abs((e1 gt half)-(e2 gt half)) + abs((e2 gt half)-(e3 gt half)) + 1 - abs((e3 gt half)-(e0 gt half))
  let edges_powerup = (edges_powerup + count_a + abs(edges_powerup - count_a))/2
  let edges_restart = (edges_restart + count_b + abs(edges_restart - count_b))/2
  let edges_powerup_m = (edges_powerup_m + count_d + abs(edges_powerup_m - count_d))/2
  let edges_restart_m = (edges_restart_m + count_e + abs(edges_restart_m - count_e))/2
  let k = k + 1
end

* both rings must also run after the hold
meas tran restart_period trig v(pp0) val=$&half rise=2 td=100.31u targ v(pp0) val=$&half rise=6 td=100.31u

let edges_restart = (edges_restart + edges_restart_m + abs(edges_restart - edges_restart_m))/2
let edges_powerup = (edges_powerup + edges_powerup_m + abs(edges_powerup - edges_powerup_m))/2
let restart_period_ns = restart_period/4*1e9
echo "edges_powerup = $&edges_powerup"
echo "edges_restart = $&edges_restart"
echo "restart_period_ns = $&restart_period_ns"
.endc
.end
