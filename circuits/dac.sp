* ------------------------------------------------------------------
* dac.sp  eight-unit steered current DAC
* ------------------------------------------------------------------
* Each unit sinks 6 uA from INP, from INM or, when parked, from VDD.
* A parked unit keeps running, so its cascode stays settled and the
* next steer takes no start-up error. The park switch opens one NOR
* delay after TP or TM rises, which makes before it breaks. On the way
* back to park the cascode drain is held only by its capacitance for
* 60 to 90 ps. It sags about 0.1 V, and the source node stays put.

.subckt dac_unit INP INM TP TM VBN VBNC VDD VSS

* source, fingers near the 1.2 um fingers of xnref for tracking
xsrc  s    VBN  VSS VSS sg13_lv_nmos w=3.7u  l=6.0u ng=3 as=1.258p ad=1.258p ps=8.08u pd=8.08u

* cascode, wide for low saturation voltage at 0.35 V out
xcas  c    VBNC s   VSS sg13_lv_nmos w=4.0u  l=1.0u as=1.36p  ad=1.36p  ps=8.68u pd=8.68u

* steering switches, 26 mV drop at 0.35 V, slow
xswp  INP  TP   c   VSS sg13_lv_nmos w=1.0u  l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswm  INM  TM   c   VSS sg13_lv_nmos w=1.0u  l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* park switch, narrow to cut VDD current into INP or INM during overlap
xswv  VDD  tv   c   VSS sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* park select, wide pull-up to shorten the gap when a unit parks
xnrp1 mid  TP   VDD VDD sg13_lv_pmos w=1.0u  l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnrp2 tv   TM   mid VDD sg13_lv_pmos w=1.0u  l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnrn1 tv   TP   VSS VSS sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnrn2 tv   TM   VSS VSS sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* estimated wire loads, removed once the block is drawn
cw_c  c    VSS 5f
cw_tv tv   VSS 2f

.ends dac_unit

.subckt dac INP INM TP0 TP1 TP2 TP3 TP4 TP5 TP6 TP7 TM0 TM1 TM2 TM3 TM4 TM5 TM6 TM7 VBN VBNC VDD VSS

* unit array
xu0 INP INM TP0 TM0 VBN VBNC VDD VSS dac_unit
xu1 INP INM TP1 TM1 VBN VBNC VDD VSS dac_unit
xu2 INP INM TP2 TM2 VBN VBNC VDD VSS dac_unit
xu3 INP INM TP3 TM3 VBN VBNC VDD VSS dac_unit
xu4 INP INM TP4 TM4 VBN VBNC VDD VSS dac_unit
xu5 INP INM TP5 TM5 VBN VBNC VDD VSS dac_unit
xu6 INP INM TP6 TM6 VBN VBNC VDD VSS dac_unit
xu7 INP INM TP7 TM7 VBN VBNC VDD VSS dac_unit

* estimated wire loads, removed once the block is drawn
cw_inp  INP  VSS 20f
cw_inm  INM  VSS 20f
cw_vbn  VBN  VSS 20f
cw_vbnc VBNC VSS 20f

.ends dac
