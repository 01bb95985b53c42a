* dac.sp  DAC unit current at 0.6 V, unit 0 alone on INP

vdd   vdd 0 {vdd}
iref  vdd iref 10u
rref  vdd iref 10meg

xbias iref vbp vbpc vbn vbnc vdd 0 bias
xdac  inp inm tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tm0 tm1 tm2 tm3 tm4 tm5 tm6 tm7
+     vbn vbnc vdd 0 dac

* CCO supply nodes held at mid-range
vinp  inp 0 0.6
vinm  inm 0 0.6

* unit 0 to INP, units 1 to 7 to INM
vtp0  tp0 0 {vdd}
vtp1  tp1 0 0
vtp2  tp2 0 0
vtp3  tp3 0 0
vtp4  tp4 0 0
vtp5  tp5 0 0
vtp6  tp6 0 0
vtp7  tp7 0 0
vtm0  tm0 0 0
vtm1  tm1 0 {vdd}
vtm2  tm2 0 {vdd}
vtm3  tm3 0 {vdd}
vtm4  tm4 0 {vdd}
vtm5  tm5 0 {vdd}
vtm6  tm6 0 {vdd}
vtm7  tm7 0 {vdd}

.option reltol=1e-3
.control
set num_threads=1
op
let unit_ua = -i(vinp)*1e6
let array_ua = -i(vinm)*1e6
print unit_ua array_ua
alter vinp dc = 0.35
op
let unit_035_ua = -i(vinp)*1e6
print unit_035_ua
alter vinp dc = 0.78
op
let unit_078_ua = -i(vinp)*1e6
print unit_078_ua
.endc
.end
