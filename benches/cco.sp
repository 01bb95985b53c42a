* cco.sp  CCO pair frequency, gain and tail current, loaded by the PFD
*
* Run by benches/cco.py, which adds the includes and the supply.

vdd   vdd 0 pwl(0 0 20n {vdd})
iref  vdd iref 10u
rref  vdd iref 10meg

xbias iref vbp vbpc vbn vbnc vdd 0 bias
xcco  inp inm ckp ckm vbp vbpc vdd 0 cco_pair
xpfd  ckp ckm up dn vdd 0 pfd

* Bench sinks set the ring current to 85 uA less the sink. CCO_P steps
* through 65 and 85 uA while CCO_M runs at 45 uA, then CCO_M steps
* through 65 and 85 uA while CCO_P runs at 45 uA, and then each ring in
* turn runs at 75 uA. The idle ring stays 20 uA below the measured one,
* because two rings near one frequency pull each other (design notes
* 2.27), and because the PFD's input load depends on its state, which
* then stays at +2 or -2 through each ring's points. The gain points come
* first, so that a mismatch sample can stop after them at 695 ns.
isp inp 0 pwl(0 20u 365n 20u 366n 0   475n 0   476n 40u 695n 40u 696n 10u 805n 10u 806n 40u)
ism inm 0 pwl(0 40u 475n 40u 476n 20u 585n 20u 586n 0   695n 0   696n 40u 805n 40u 806n 10u)

* Tail copies on the same bias, each drain forced to its CCO node, so
* the probe current is the tail current at the node voltage of the run.
xtpt  tpt vbp  vdd vdd sg13_lv_pmos w=34u l=1.0u ng=17 as=6.120p ad=6.120p ps=42.12u pd=42.12u
xtpc  tpd vbpc tpt vdd sg13_lv_pmos w=56u l=0.5u ng=17 as=9.520p ad=9.520p ps=45.72u pd=45.72u
etp   tpd 0 inp 0 1
xtmt  tmt vbp  vdd vdd sg13_lv_pmos w=34u l=1.0u ng=17 as=6.120p ad=6.120p ps=42.12u pd=42.12u
xtmc  tmd vbpc tmt vdd sg13_lv_pmos w=56u l=0.5u ng=17 as=9.520p ad=9.520p ps=45.72u pd=45.72u
etm   tmd 0 inm 0 1

* KLU: the same figures as the default solver in a third of the time
.option reltol=1e-3 klu
.control
set num_threads=1
set filetype=binary
save v(ckp) v(ckm) v(inp) v(inm) i(etp) i(etm)
tran 20p 915n
write run.raw v(ckp) v(ckm)

* gain points, eight periods each, every window inside its current step
meas tran tp65 trig v(ckp) val=0.6 rise=1 td=265n targ v(ckp) val=0.6 rise=9 td=265n
meas tran tp85 trig v(ckp) val=0.6 rise=1 td=390n targ v(ckp) val=0.6 rise=9 td=390n
meas tran tm65 trig v(ckm) val=0.6 rise=1 td=500n targ v(ckm) val=0.6 rise=9 td=500n
meas tran tm85 trig v(ckm) val=0.6 rise=1 td=610n targ v(ckm) val=0.6 rise=9 td=610n
meas tran vinp85_v avg v(inp) from=390n to=475n
let f85_mhz = 8/tp85/1e6
let gain_mhz_per_ua = (8/tp85-8/tp65)/20/1e6
let gain_m_mhz_per_ua = (8/tm85-8/tm65)/20/1e6
let gain_diff_pct = 100*(gain_mhz_per_ua-gain_m_mhz_per_ua)/gain_mhz_per_ua
print vinp85_v f85_mhz gain_mhz_per_ua gain_m_mhz_per_ua gain_diff_pct

* 75 uA points, left out of a mismatch sample
meas tran tp75 trig v(ckp) val=0.6 rise=1 td=720n targ v(ckp) val=0.6 rise=9 td=720n
meas tran tm75 trig v(ckm) val=0.6 rise=1 td=830n targ v(ckm) val=0.6 rise=9 td=830n
meas tran vinp_v avg v(inp) from=720n to=805n
meas tran vinm_v avg v(inm) from=830n to=915n
meas tran itp avg i(etp) from=720n to=805n
meas tran itm avg i(etm) from=830n to=915n
let tail_p_ua = itp*1e6
let tail_m_ua = itm*1e6
let fcco_mhz = 8/tp75/1e6
let fcco_m_mhz = 8/tm75/1e6
print tail_p_ua tail_m_ua vinp_v vinm_v fcco_mhz fcco_m_mhz
.endc
.end
