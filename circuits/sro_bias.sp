* ------------------------------------------------------------------
* sro_bias.sp  open-loop SRO tail bias
* ------------------------------------------------------------------
* Stands in for the delay-locked SRO bias until that block locks. The
* SRO count then follows the process, supply and temperature spread of
* the ring delay.

.subckt sro_bias VBP VBS VDD VSS

* 2.8 uA from the 10 uA per 4u/1u tail reference, for g near 3.7 at typical
xps  VBS  VBP  VDD VDD sg13_lv_pmos w=1.12u l=1.0u as=0.381p ad=0.381p ps=2.92u pd=2.92u

* diode, the geometry of the SRO tail devices
xns  VBS  VBS  VSS VSS sg13_lv_nmos w=1.0u  l=4.0u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* estimated wire load, removed once the block is drawn
cw_vbs VBS VSS 20f

.ends sro_bias
