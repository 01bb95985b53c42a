* ------------------------------------------------------------------
* dac.sp  eight-unit steered current DAC
* ------------------------------------------------------------------
* Each unit sinks 6 uA from INP, from INM or, when parked, from the park
* node. A parked unit keeps running, so its cascode stays settled and the
* next steer takes no start-up error. The park node sits one NMOS
* threshold below VDD rather than at VDD, so the switch node moves less
* when a parked unit is steered onto INP or INM. The park switch opens
* one NOR delay after TP or TM rises, which makes before it breaks.

.subckt dac_unit INP INM PARK TP TM VBN VBNC VDD VSS

* source, three of the five reference fingers
xsrc  s    VBN  VSS  VSS sg13_lv_nmos w=3.6u  l=6.0u ng=3 as=0.816p ad=0.816p ps=6.16u pd=6.16u

* cascode, three fifths of the reference cascode
xcas  c    VBNC s    VSS sg13_lv_nmos w=1.5u  l=0.5u      as=0.510p ad=0.510p ps=3.68u pd=3.68u

* steering switches
xswp  INP  TP   c    VSS sg13_lv_nmos w=1.0u  l=0.13u     as=0.340p ad=0.340p ps=2.68u pd=2.68u
xswm  INM  TM   c    VSS sg13_lv_nmos w=1.0u  l=0.13u     as=0.340p ad=0.340p ps=2.68u pd=2.68u

* park switch, narrow to cut park current into INP or INM during overlap
xswv  PARK tv   c    VSS sg13_lv_nmos w=0.3u  l=0.13u     as=0.102p ad=0.102p ps=1.28u pd=1.28u

* park select, wide pull-up to shorten the gap when a unit parks
xnrp1 mid  TP   VDD  VDD sg13_lv_pmos w=1.0u  l=0.13u     as=0.340p ad=0.340p ps=2.68u pd=2.68u
xnrp2 tv   TM   mid  VDD sg13_lv_pmos w=1.0u  l=0.13u     as=0.340p ad=0.340p ps=2.68u pd=2.68u
xnrn1 tv   TP   VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u     as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnrn2 tv   TM   VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u     as=0.102p ad=0.102p ps=1.28u pd=1.28u

* estimated wire loads, removed once the block is drawn
cw_c  c    VSS 5f
cw_tv tv   VSS 2f

.ends dac_unit

.subckt dac INP INM TP0 TP1 TP2 TP3 TP4 TP5 TP6 TP7 TM0 TM1 TM2 TM3 TM4 TM5 TM6 TM7 VBN VBNC VDD VSS

* unit array
xu0 INP INM park TP0 TM0 VBN VBNC VDD VSS dac_unit
xu1 INP INM park TP1 TM1 VBN VBNC VDD VSS dac_unit
xu2 INP INM park TP2 TM2 VBN VBNC VDD VSS dac_unit
xu3 INP INM park TP3 TM3 VBN VBNC VDD VSS dac_unit
xu4 INP INM park TP4 TM4 VBN VBNC VDD VSS dac_unit
xu5 INP INM park TP5 TM5 VBN VBNC VDD VSS dac_unit
xu6 INP INM park TP6 TM6 VBN VBNC VDD VSS dac_unit
xu7 INP INM park TP7 TM7 VBN VBNC VDD VSS dac_unit

* park node follower, sources the current of the parked units
xpk   VDD  VDD  park VSS sg13_lv_nmos w=2.0u  l=0.5u      as=0.680p ad=0.680p ps=4.68u pd=4.68u

* estimated wire loads, removed once the block is drawn
cw_inp  INP  VSS 20f
cw_inm  INM  VSS 20f
cw_park park VSS 20f
cw_vbn  VBN  VSS 20f
cw_vbnc VBNC VSS 20f

.ends dac
