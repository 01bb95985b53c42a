* cco.sp  CCO pair frequency and gain, loaded by the PFD

vdd   vdd 0 {vdd}
iref  vdd iref 10u
rref  vdd iref 10meg

xbias iref vbp vbpc vbn vbnc vbs vdd 0 bias
xcco  inp inm ckp ckm vbp vbpc vdd 0 cco_pair
xpfd  ckp ckm up dn vdd 0 pfd

* bench sinks set the ring current to 85 uA less the sink
isp inp 0 dc 10u
ism inm 0 dc 10u

.option reltol=1e-3
.control
set num_threads=1
save v(ckp) v(ckm) v(inp) v(inm)

alter isp dc = 20u
alter ism dc = 20u
tran 20p 260n 100n
meas tran tp1 when v(ckp)=0.6 rise=2
meas tran tp2 when v(ckp)=0.6 rise=16
meas tran tm1 when v(ckm)=0.6 rise=2
meas tran tm2 when v(ckm)=0.6 rise=16
let fp65 = 14/(tp2-tp1)
let fm65 = 14/(tm2-tm1)

alter isp dc = 10u
alter ism dc = 10u
tran 20p 260n 100n
meas tran tp1 when v(ckp)=0.6 rise=2
meas tran tp2 when v(ckp)=0.6 rise=16
meas tran tm1 when v(ckm)=0.6 rise=2
meas tran tm2 when v(ckm)=0.6 rise=16
meas tran vinp avg v(inp)
let fp75 = 14/(tp2-tp1)
let fm75 = 14/(tm2-tm1)

alter isp dc = 0
alter ism dc = 0
tran 20p 260n 100n
meas tran tp1 when v(ckp)=0.6 rise=2
meas tran tp2 when v(ckp)=0.6 rise=16
meas tran tm1 when v(ckm)=0.6 rise=2
meas tran tm2 when v(ckm)=0.6 rise=16
let fp85 = 14/(tp2-tp1)
let fm85 = 14/(tm2-tm1)

let fcco_mhz = fp75/1e6
let fcco_m_mhz = fm75/1e6
let gain_mhz_per_ua = (fp85-fp65)/20/1e6
let gain_m_mhz_per_ua = (fm85-fm65)/20/1e6
let gain_diff_pct = 100*(gain_mhz_per_ua-gain_m_mhz_per_ua)/gain_mhz_per_ua
print fcco_mhz fcco_m_mhz gain_mhz_per_ua gain_m_mhz_per_ua gain_diff_pct
.endc
.end
