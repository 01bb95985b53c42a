* cco_pair.sp  drawn CCO pair alone, ring current from the bench

vdd   vdd 0 pwl(0 0 20n {vdd})

* tails held off, so the bench current is the whole ring current
rbp   vdd vbp 1k
rbpc  vdd vbpc 1k
xcco  inp inm ckp ckm vbp vbpc vdd 0 cco_pair

* ring current 65, 75 and 85 uA, through 10 Meg
iip   0 inp pwl(0 65u 250n 65u 251n 75u 450n 75u 451n 85u)
iim   0 inm pwl(0 65u 250n 65u 251n 75u 450n 75u 451n 85u)
rip   inp 0 10meg
rim   inm 0 10meg

* clock inputs of one PFD counter (three flip-flops) on each output
xlpp  lp ckp vdd vdd sg13_lv_pmos w=3.6u l=0.13u as=1.224p ad=1.224p ps=7.88u pd=7.88u
xlpn  lp ckp 0   0   sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xlmp  lm ckm vdd vdd sg13_lv_pmos w=3.6u l=0.13u as=1.224p ad=1.224p ps=7.88u pd=7.88u
xlmn  lm ckm 0   0   sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u

.option reltol=1e-3
.control
set num_threads=1
save v(ckp) v(ckm) v(inp) v(inm)
tran 20p 650n
meas tran tp65 trig v(ckp) val=0.6 rise=1 td=130n targ v(ckp) val=0.6 rise=11 td=130n
meas tran tm65 trig v(ckm) val=0.6 rise=1 td=130n targ v(ckm) val=0.6 rise=11 td=130n
meas tran tp75 trig v(ckp) val=0.6 rise=1 td=330n targ v(ckp) val=0.6 rise=11 td=330n
meas tran tm75 trig v(ckm) val=0.6 rise=1 td=330n targ v(ckm) val=0.6 rise=11 td=330n
meas tran tp85 trig v(ckp) val=0.6 rise=1 td=530n targ v(ckp) val=0.6 rise=11 td=530n
meas tran tm85 trig v(ckm) val=0.6 rise=1 td=530n targ v(ckm) val=0.6 rise=11 td=530n
meas tran vinp75 avg v(inp) from=330n to=450n
meas tran vinm75 avg v(inm) from=330n to=450n
let fcco_mhz = 10/tp75/1e6
let fcco_m_mhz = 10/tm75/1e6
let gain_mhz_per_ua = (10/tp85-10/tp65)/20/1e6
let gain_m_mhz_per_ua = (10/tm85-10/tm65)/20/1e6
let gain_diff_pct = 100*(gain_mhz_per_ua-gain_m_mhz_per_ua)/gain_mhz_per_ua
print fcco_mhz fcco_m_mhz gain_mhz_per_ua gain_m_mhz_per_ua gain_diff_pct
.endc
.end
