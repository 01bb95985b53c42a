* cco.sp  CCO pair frequency and gain, loaded by the PFD

vdd   vdd 0 pwl(0 0 20n {vdd})
iref  vdd iref 10u
rref  vdd iref 10meg

xbias iref vbp vbpc vbn vbnc vdd 0 bias
xcco  inp inm ckp ckm vbp vbpc vdd 0 cco_pair
xpfd  ckp ckm up dn vdd 0 pfd

* bench sinks set the ring current to 85 uA less the sink
isp inp 0 pwl(0 20u 250n 20u 251n 10u 450n 10u 451n 0)
ism inm 0 pwl(0 20u 250n 20u 251n 10u 450n 10u 451n 0)

.option reltol=1e-3
.control
set num_threads=1
save v(ckp) v(ckm) v(inp)
tran 20p 650n
meas tran tp65 trig v(ckp) val=0.6 rise=1 td=130n targ v(ckp) val=0.6 rise=11 td=130n
meas tran tm65 trig v(ckm) val=0.6 rise=1 td=130n targ v(ckm) val=0.6 rise=11 td=130n
meas tran tp75 trig v(ckp) val=0.6 rise=1 td=330n targ v(ckp) val=0.6 rise=11 td=330n
meas tran tm75 trig v(ckm) val=0.6 rise=1 td=330n targ v(ckm) val=0.6 rise=11 td=330n
meas tran tp85 trig v(ckp) val=0.6 rise=1 td=530n targ v(ckp) val=0.6 rise=11 td=530n
meas tran tm85 trig v(ckm) val=0.6 rise=1 td=530n targ v(ckm) val=0.6 rise=11 td=530n
meas tran vinp75 avg v(inp) from=330n to=450n
let fcco_mhz = 10/tp75/1e6
let fcco_m_mhz = 10/tm75/1e6
let gain_mhz_per_ua = (10/tp85-10/tp65)/20/1e6
let gain_m_mhz_per_ua = (10/tm85-10/tm65)/20/1e6
let gain_diff_pct = 100*(gain_mhz_per_ua-gain_m_mhz_per_ua)/gain_mhz_per_ua
print fcco_mhz fcco_m_mhz gain_mhz_per_ua gain_m_mhz_per_ua gain_diff_pct
.endc
.end
