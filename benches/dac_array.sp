* dac_array.sp  drawn DAC array alone, unit 0 on INP at 0.6 V

vdd   vdd 0 {vdd}

* reference devices of the bias mirror, fed from the bench
iref  vdd vbn 10u
rref  vdd vbn 10meg
xnref vbn vbn 0 0 sg13_lv_nmos w=6.0u l=6.0u ng=5 as=2.04p ad=2.04p ps=12.68u pd=12.68u
icas  vdd vbnc 10u
xncas vbnc vbnc 0 0 sg13_lv_nmos w=1.0u l=3.0u as=0.34p ad=0.34p ps=2.68u pd=2.68u

xdac  inp inm tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tm0 tm1 tm2 tm3 tm4 tm5 tm6 tm7
+     vbn vbnc vdd 0 dac

* CCO supply nodes held at mid-range
vinp  inp 0 0.6
vinm  inm 0 0.6

* unit 0 to INP, units 1 to 7 to INM, through 1k
rtp0  tp0 vdd 1k
rtm0  tm0 0 1k
rtp1  tp1 0 1k
rtp2  tp2 0 1k
rtp3  tp3 0 1k
rtp4  tp4 0 1k
rtp5  tp5 0 1k
rtp6  tp6 0 1k
rtp7  tp7 0 1k
rtm1  tm1 vdd 1k
rtm2  tm2 vdd 1k
rtm3  tm3 vdd 1k
rtm4  tm4 vdd 1k
rtm5  tm5 vdd 1k
rtm6  tm6 vdd 1k
rtm7  tm7 vdd 1k

.option reltol=1e-3
.control
set num_threads=1
op
let unit_ua = -i(vinp)*1e6
let array_ua = -i(vinm)*1e6
print unit_ua array_ua
.endc
.end
