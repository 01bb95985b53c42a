* dac_clocked.sp  DAC charge per steering event at 100 MHz
*
* Units are steered in the rotation order of the quantizer. From 150 ns
* each 10 ns sample sends three units in turn to INP (units 3n to 3n+2)
* and unit 3n+4 to INM, and parks the rest, so every INP and INM
* unit-sample starts with a steering event. The charge into each node
* over sixteen samples from 305 ns is compared with the mean unit
* current, taken with all eight units on INP after 470 ns. The bias
* settles for 150 to 250 ns after the supply ramp, which sets the late
* windows. The first steer at 150 ns parks four units at once, a 24 uA
* load step on the park driver, whose dip and settling are printed.

.param vcco=0.6

vdd   vdd 0 pwl(0 0 20n {vdd})
iref  vdd iref 10u
rref  vdd iref 10meg

xbias iref vbp vbpc vbn vbnc vdd 0 bias
xdac  inp inm tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tm0 tm1 tm2 tm3 tm4 tm5 tm6 tm7
+     vbn vbnc vdd 0 dac

* CCO supply nodes held at a CCO node voltage through 20 ohm
vinp  inps 0 {vcco}
vinm  inms 0 {vcco}
rinp  inps inp 20
rinm  inms inm 20

* select lines, 50 ps edges through 50 ohm
vtp0  tps0  0 pwl(0 0 44.975n 0 45.025n {vdd} 159.975n {vdd} 160.025n 0 169.975n 0 170.025n {vdd} 179.975n {vdd} 180.025n 0 199.975n 0 200.025n {vdd} 209.975n {vdd} 210.025n 0 229.975n 0 230.025n {vdd} 239.975n {vdd} 240.025n 0 249.975n 0 250.025n {vdd} 259.975n {vdd} 260.025n 0 279.975n 0 280.025n {vdd} 289.975n {vdd} 290.025n 0 309.975n 0 310.025n {vdd} 319.975n {vdd} 320.025n 0 329.975n 0 330.025n {vdd} 339.975n {vdd} 340.025n 0 359.975n 0 360.025n {vdd} 369.975n {vdd} 370.025n 0 389.975n 0 390.025n {vdd} 399.975n {vdd} 400.025n 0 409.975n 0 410.025n {vdd} 419.975n {vdd} 420.025n 0 439.975n 0 440.025n {vdd} 449.975n {vdd} 450.025n 0 469.975n 0 470.025n {vdd})
vtm0  tms0  0 pwl(0 0 189.975n 0 190.025n {vdd} 199.975n {vdd} 200.025n 0 269.975n 0 270.025n {vdd} 279.975n {vdd} 280.025n 0 349.975n 0 350.025n {vdd} 359.975n {vdd} 360.025n 0 429.975n 0 430.025n {vdd} 439.975n {vdd} 440.025n 0)
vtp1  tps1  0 pwl(0 0 44.975n 0 45.025n {vdd} 159.975n {vdd} 160.025n 0 179.975n 0 180.025n {vdd} 189.975n {vdd} 190.025n 0 199.975n 0 200.025n {vdd} 209.975n {vdd} 210.025n 0 229.975n 0 230.025n {vdd} 239.975n {vdd} 240.025n 0 259.975n 0 260.025n {vdd} 269.975n {vdd} 270.025n 0 279.975n 0 280.025n {vdd} 289.975n {vdd} 290.025n 0 309.975n 0 310.025n {vdd} 319.975n {vdd} 320.025n 0 339.975n 0 340.025n {vdd} 349.975n {vdd} 350.025n 0 359.975n 0 360.025n {vdd} 369.975n {vdd} 370.025n 0 389.975n 0 390.025n {vdd} 399.975n {vdd} 400.025n 0 419.975n 0 420.025n {vdd} 429.975n {vdd} 430.025n 0 439.975n 0 440.025n {vdd} 449.975n {vdd} 450.025n 0 469.975n 0 470.025n {vdd})
vtm1  tms1  0 pwl(0 0 219.975n 0 220.025n {vdd} 229.975n {vdd} 230.025n 0 299.975n 0 300.025n {vdd} 309.975n {vdd} 310.025n 0 379.975n 0 380.025n {vdd} 389.975n {vdd} 390.025n 0 459.975n 0 460.025n {vdd} 469.975n {vdd} 470.025n 0)
vtp2  tps2  0 pwl(0 0 44.975n 0 45.025n {vdd} 159.975n {vdd} 160.025n 0 179.975n 0 180.025n {vdd} 189.975n {vdd} 190.025n 0 209.975n 0 210.025n {vdd} 219.975n {vdd} 220.025n 0 229.975n 0 230.025n {vdd} 239.975n {vdd} 240.025n 0 259.975n 0 260.025n {vdd} 269.975n {vdd} 270.025n 0 289.975n 0 290.025n {vdd} 299.975n {vdd} 300.025n 0 309.975n 0 310.025n {vdd} 319.975n {vdd} 320.025n 0 339.975n 0 340.025n {vdd} 349.975n {vdd} 350.025n 0 369.975n 0 370.025n {vdd} 379.975n {vdd} 380.025n 0 389.975n 0 390.025n {vdd} 399.975n {vdd} 400.025n 0 419.975n 0 420.025n {vdd} 429.975n {vdd} 430.025n 0 449.975n 0 450.025n {vdd} 459.975n {vdd} 460.025n 0 469.975n 0 470.025n {vdd})
vtm2  tms2  0 pwl(0 0 169.975n 0 170.025n {vdd} 179.975n {vdd} 180.025n 0 249.975n 0 250.025n {vdd} 259.975n {vdd} 260.025n 0 329.975n 0 330.025n {vdd} 339.975n {vdd} 340.025n 0 409.975n 0 410.025n {vdd} 419.975n {vdd} 420.025n 0)
vtp3  tps3  0 pwl(0 0 44.975n 0 45.025n {vdd} 149.975n {vdd} 150.025n 0 159.975n 0 160.025n {vdd} 169.975n {vdd} 170.025n 0 179.975n 0 180.025n {vdd} 189.975n {vdd} 190.025n 0 209.975n 0 210.025n {vdd} 219.975n {vdd} 220.025n 0 239.975n 0 240.025n {vdd} 249.975n {vdd} 250.025n 0 259.975n 0 260.025n {vdd} 269.975n {vdd} 270.025n 0 289.975n 0 290.025n {vdd} 299.975n {vdd} 300.025n 0 319.975n 0 320.025n {vdd} 329.975n {vdd} 330.025n 0 339.975n 0 340.025n {vdd} 349.975n {vdd} 350.025n 0 369.975n 0 370.025n {vdd} 379.975n {vdd} 380.025n 0 399.975n 0 400.025n {vdd} 409.975n {vdd} 410.025n 0 419.975n 0 420.025n {vdd} 429.975n {vdd} 430.025n 0 449.975n 0 450.025n {vdd} 459.975n {vdd} 460.025n 0 469.975n 0 470.025n {vdd})
vtm3  tms3  0 pwl(0 0 199.975n 0 200.025n {vdd} 209.975n {vdd} 210.025n 0 279.975n 0 280.025n {vdd} 289.975n {vdd} 290.025n 0 359.975n 0 360.025n {vdd} 369.975n {vdd} 370.025n 0 439.975n 0 440.025n {vdd} 449.975n {vdd} 450.025n 0)
vtp4  tps4  0 pwl(0 0 44.975n 0 45.025n {vdd} 149.975n {vdd} 150.025n 0 159.975n 0 160.025n {vdd} 169.975n {vdd} 170.025n 0 189.975n 0 190.025n {vdd} 199.975n {vdd} 200.025n 0 209.975n 0 210.025n {vdd} 219.975n {vdd} 220.025n 0 239.975n 0 240.025n {vdd} 249.975n {vdd} 250.025n 0 269.975n 0 270.025n {vdd} 279.975n {vdd} 280.025n 0 289.975n 0 290.025n {vdd} 299.975n {vdd} 300.025n 0 319.975n 0 320.025n {vdd} 329.975n {vdd} 330.025n 0 349.975n 0 350.025n {vdd} 359.975n {vdd} 360.025n 0 369.975n 0 370.025n {vdd} 379.975n {vdd} 380.025n 0 399.975n 0 400.025n {vdd} 409.975n {vdd} 410.025n 0 429.975n 0 430.025n {vdd} 439.975n {vdd} 440.025n 0 449.975n 0 450.025n {vdd} 459.975n {vdd} 460.025n 0 469.975n 0 470.025n {vdd})
vtm4  tms4  0 pwl(0 0 149.975n 0 150.025n {vdd} 159.975n {vdd} 160.025n 0 229.975n 0 230.025n {vdd} 239.975n {vdd} 240.025n 0 309.975n 0 310.025n {vdd} 319.975n {vdd} 320.025n 0 389.975n 0 390.025n {vdd} 399.975n {vdd} 400.025n 0)
vtp5  tps5  0 pwl(0 0 44.975n 0 45.025n {vdd} 149.975n {vdd} 150.025n 0 159.975n 0 160.025n {vdd} 169.975n {vdd} 170.025n 0 189.975n 0 190.025n {vdd} 199.975n {vdd} 200.025n 0 219.975n 0 220.025n {vdd} 229.975n {vdd} 230.025n 0 239.975n 0 240.025n {vdd} 249.975n {vdd} 250.025n 0 269.975n 0 270.025n {vdd} 279.975n {vdd} 280.025n 0 299.975n 0 300.025n {vdd} 309.975n {vdd} 310.025n 0 319.975n 0 320.025n {vdd} 329.975n {vdd} 330.025n 0 349.975n 0 350.025n {vdd} 359.975n {vdd} 360.025n 0 379.975n 0 380.025n {vdd} 389.975n {vdd} 390.025n 0 399.975n 0 400.025n {vdd} 409.975n {vdd} 410.025n 0 429.975n 0 430.025n {vdd} 439.975n {vdd} 440.025n 0 459.975n 0 460.025n {vdd})
vtm5  tms5  0 pwl(0 0 179.975n 0 180.025n {vdd} 189.975n {vdd} 190.025n 0 259.975n 0 260.025n {vdd} 269.975n {vdd} 270.025n 0 339.975n 0 340.025n {vdd} 349.975n {vdd} 350.025n 0 419.975n 0 420.025n {vdd} 429.975n {vdd} 430.025n 0)
vtp6  tps6  0 pwl(0 0 44.975n 0 45.025n {vdd} 149.975n {vdd} 150.025n 0 169.975n 0 170.025n {vdd} 179.975n {vdd} 180.025n 0 189.975n 0 190.025n {vdd} 199.975n {vdd} 200.025n 0 219.975n 0 220.025n {vdd} 229.975n {vdd} 230.025n 0 249.975n 0 250.025n {vdd} 259.975n {vdd} 260.025n 0 269.975n 0 270.025n {vdd} 279.975n {vdd} 280.025n 0 299.975n 0 300.025n {vdd} 309.975n {vdd} 310.025n 0 329.975n 0 330.025n {vdd} 339.975n {vdd} 340.025n 0 349.975n 0 350.025n {vdd} 359.975n {vdd} 360.025n 0 379.975n 0 380.025n {vdd} 389.975n {vdd} 390.025n 0 409.975n 0 410.025n {vdd} 419.975n {vdd} 420.025n 0 429.975n 0 430.025n {vdd} 439.975n {vdd} 440.025n 0 459.975n 0 460.025n {vdd})
vtm6  tms6  0 pwl(0 0 209.975n 0 210.025n {vdd} 219.975n {vdd} 220.025n 0 289.975n 0 290.025n {vdd} 299.975n {vdd} 300.025n 0 369.975n 0 370.025n {vdd} 379.975n {vdd} 380.025n 0 449.975n 0 450.025n {vdd} 459.975n {vdd} 460.025n 0)
vtp7  tps7  0 pwl(0 0 44.975n 0 45.025n {vdd} 149.975n {vdd} 150.025n 0 169.975n 0 170.025n {vdd} 179.975n {vdd} 180.025n 0 199.975n 0 200.025n {vdd} 209.975n {vdd} 210.025n 0 219.975n 0 220.025n {vdd} 229.975n {vdd} 230.025n 0 249.975n 0 250.025n {vdd} 259.975n {vdd} 260.025n 0 279.975n 0 280.025n {vdd} 289.975n {vdd} 290.025n 0 299.975n 0 300.025n {vdd} 309.975n {vdd} 310.025n 0 329.975n 0 330.025n {vdd} 339.975n {vdd} 340.025n 0 359.975n 0 360.025n {vdd} 369.975n {vdd} 370.025n 0 379.975n 0 380.025n {vdd} 389.975n {vdd} 390.025n 0 409.975n 0 410.025n {vdd} 419.975n {vdd} 420.025n 0 439.975n 0 440.025n {vdd} 449.975n {vdd} 450.025n 0 459.975n 0 460.025n {vdd})
vtm7  tms7  0 pwl(0 0 159.975n 0 160.025n {vdd} 169.975n {vdd} 170.025n 0 239.975n 0 240.025n {vdd} 249.975n {vdd} 250.025n 0 319.975n 0 320.025n {vdd} 329.975n {vdd} 330.025n 0 399.975n 0 400.025n {vdd} 409.975n {vdd} 410.025n 0)
rtp0 tps0 tp0 50
rtm0 tms0 tm0 50
rtp1 tps1 tp1 50
rtm1 tms1 tm1 50
rtp2 tps2 tp2 50
rtm2 tms2 tm2 50
rtp3 tps3 tp3 50
rtm3 tms3 tm3 50
rtp4 tps4 tp4 50
rtm4 tms4 tm4 50
rtp5 tps5 tp5 50
rtm5 tms5 tm5 50
rtp6 tps6 tp6 50
rtm6 tms6 tm6 50
rtp7 tps7 tp7 50
rtm7 tms7 tm7 50

.option reltol=1e-3 method=gear
.control
set num_threads=1
save i(vinp) i(vinm) v(xdac.park) v(inp) v(vbn) v(vdd)
tran 10p 560n 0 20p
meas tran iall avg i(vinp) from=515n to=560n
meas tran qp integ i(vinp) from=305n to=465n
meas tran qm integ i(vinm) from=305n to=465n
meas tran vpark avg v(xdac.park) from=305n to=465n
meas tran vnode avg v(inp) from=305n to=465n
meas tran vparkmin min v(xdac.park) from=305n to=465n
meas tran vparkmax max v(xdac.park) from=305n to=465n
meas tran vbnend avg v(vbn) from=500n to=510n
meas tran vstepmin min v(xdac.park) from=150n to=250n
meas tran vstepmax max v(xdac.park) from=150n to=250n
let unit_ua = -iall/8*1e6
let unit_fc = unit_ua*10
let charge_error_p_fc = (-qp*1e15 - 48*unit_fc)/48
let charge_error_m_fc = (-qm*1e15 - 16*unit_fc)/16
let charge_error_p_pct = 100*charge_error_p_fc/unit_fc
let charge_error_m_pct = 100*charge_error_m_fc/unit_fc
let park_offset_mv = (vpark-vnode)*1e3
let park_ripple_mv = (vparkmax-vparkmin)*1e3
let vbnerr = abs(v(vbn)-vbnend)
meas tran tbias when vbnerr=1m cross=last to=460n
let bias_settle_ns = tbias*1e9-18
let parkerr = abs(v(xdac.park)-vnode)
meas tran tpark when parkerr=5m cross=last from=150n to=300n
let park_step_dip_mv = (vnode-vstepmin)*1e3
let park_step_overshoot_mv = (vstepmax-vnode)*1e3
let park_settle_ns = tpark*1e9-150
print unit_ua charge_error_p_fc charge_error_m_fc charge_error_p_pct charge_error_m_pct park_offset_mv park_ripple_mv park_step_dip_mv park_step_overshoot_mv park_settle_ns bias_settle_ns
.endc
.end
