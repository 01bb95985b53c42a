* select.sp  DAC select pulses and event charge through the quantizer
*
* The dac_clocked bench steers the units from ideal sources. Here the
* quantizer's own samplers, steering gates and select drivers steer them.
* Before the 50 ns CLK edge SRO_P stage 0 rises and stage 1 falls, and
* SRO_M stage 2 rises and stage 3 falls, so that units 0 and 5 go to INP
* and units 2 and 7 to INM for one cycle. Each select pulse should last
* 10 ns. The charge into INP and INM over the cycle is compared with two
* units for 10 ns, at the unit current measured mid-pulse in the same
* run. The supply is DC, so the bias starts from its operating point and
* the first four CLK edges flush the samplers.

vdd   vdd 0 {vdd}
iref  vdd iref 10u
rref  vdd iref 10meg

* clock through 50 ohm, 50 ps edges, rising every 10 ns from 10 ns
vclk  clks 0 pulse(0 {vdd} 9.975n 50p 50p 4.95n 10n)
rclk  clks clk 50

* SRO edges at 47 ns with an SRO output buffer's 200 ohm
vr    rises 0 pwl(0 0 46.9n 0 47.1n {vdd})
vf    falls 0 pwl(0 {vdd} 46.9n {vdd} 47.1n 0)
rp0   rises pp0 200
rp1   falls pp1 200
rm2   rises pm2 200
rm3   falls pm3 200
rp2   pp2 0 10k
rp3   pp3 0 10k
rm0   pm0 0 10k
rm1   pm1 0 10k

xq    clk pp0 pp1 pp2 pp3 pm0 pm1 pm2 pm3 dp0 dp1 dp2 dp3 dm0 dm1 dm2 dm3
+     tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tm0 tm1 tm2 tm3 tm4 tm5 tm6 tm7 vdd 0 quantizer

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
save v(vdd) v(clk) v(tp0) v(tp5) v(tm2) v(tm7) i(vinp) i(vinm)
tran 10p 82n
let vmid = v(vdd)[0]/2
meas tran tck when v(clk)=vmid rise=5
meas tran tp0r when v(tp0)=vmid rise=1 from=45n
meas tran tp0f when v(tp0)=vmid fall=1 from=51n
meas tran tp5r when v(tp5)=vmid rise=1 from=45n
meas tran tp5f when v(tp5)=vmid fall=1 from=51n
meas tran tm2r when v(tm2)=vmid rise=1 from=45n
meas tran tm2f when v(tm2)=vmid fall=1 from=51n
meas tran tm7r when v(tm7)=vmid rise=1 from=45n
meas tran tm7f when v(tm7)=vmid fall=1 from=51n
meas tran qp integ i(vinp) from=45n to=75n
meas tran qm integ i(vinm) from=45n to=75n
meas tran qp0 integ i(vinp) from=30n to=45n
meas tran qm0 integ i(vinm) from=30n to=45n
meas tran ipmid avg i(vinp) from=55n to=59n
meas tran immid avg i(vinm) from=55n to=59n
let width_rise_p_ns = (tp0f-tp0r)*1e9
let width_fall_p_ns = (tp5f-tp5r)*1e9
let width_rise_m_ns = (tm2f-tm2r)*1e9
let width_fall_m_ns = (tm7f-tm7r)*1e9
let clk_to_select_ns = (tp0r-tck)*1e9
let unit_ua = -(ipmid+immid)/4*1e6
* two events each, less the leakage of the quiet 15 ns before them
let event_error_p_pct = 100*((-(qp-2*qp0))/(2*unit_ua*1e-6*10e-9) - 1)
let event_error_m_pct = 100*((-(qm-2*qm0))/(2*unit_ua*1e-6*10e-9) - 1)
print unit_ua width_rise_p_ns width_fall_p_ns width_rise_m_ns width_fall_m_ns clk_to_select_ns event_error_p_pct event_error_m_pct
.endc
.end
