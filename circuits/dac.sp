* ------------------------------------------------------------------
* dac.sp  eight-unit steered current DAC
* ------------------------------------------------------------------
* Each unit sinks 6 uA from INP, from INM or, when parked, from the park
* node. A parked unit keeps running, so its cascode stays settled and the
* next steer takes no start-up error. The park node is held at the mean
* CCO node voltage, so the switch node does not move when a parked unit
* is steered onto INP or INM. The park switch opens one NOR delay after
* TP or TM rises, which makes before it breaks.

.subckt dac_unit INP INM PARK TP TM VBN VBNC VDD VSS

* source, three of the five reference fingers
xsrc  s    VBN  VSS  VSS sg13_lv_nmos w=3.6u  l=6.0u ng=3 as=0.816p ad=0.816p ps=6.16u pd=6.16u

* cascode, three fifths of the reference cascode
xcas  c    VBNC s    VSS sg13_lv_nmos w=3.0u  l=1.0u ng=3 as=0.680p ad=0.680p ps=5.36u pd=5.36u

* Steering switches at half the first width. Their channel charge
* arrives at INP or INM at every steering event, and at fast the 1.0u
* switches gave +0.80% and +1.38% of unit charge per event.
xswp  INP  TP   c    VSS sg13_lv_nmos w=0.5u  l=0.13u     as=0.170p ad=0.170p ps=1.68u pd=1.68u
xswm  INM  TM   c    VSS sg13_lv_nmos w=0.5u  l=0.13u     as=0.170p ad=0.170p ps=1.68u pd=1.68u

* park switch, same as the steering switches so the switch node rests
* at the same voltage in all three positions
xswv  PARK tv   c    VSS sg13_lv_nmos w=0.5u  l=0.13u     as=0.170p ad=0.170p ps=1.68u pd=1.68u

* park select, wide pull-up to shorten the gap when a unit parks
xnrp1 mid  TP   VDD  VDD sg13_lv_pmos w=1.0u  l=0.13u     as=0.340p ad=0.340p ps=2.68u pd=2.68u
xnrp2 tv   TM   mid  VDD sg13_lv_pmos w=1.0u  l=0.13u     as=0.340p ad=0.340p ps=2.68u pd=2.68u
xnrn1 tv   TP   VSS  VSS sg13_lv_nmos w=0.6u  l=0.13u     as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnrn2 tv   TM   VSS  VSS sg13_lv_nmos w=0.6u  l=0.13u     as=0.204p ad=0.204p ps=1.88u pd=1.88u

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

* ------------------------------------------------------------------
* Park driver
* ------------------------------------------------------------------
* Holds the park node at the mean of INP and INM. The INP and INM gates
* only sense, so no current is taken from the CCO nodes. A PMOS output
* sources the current of the parked units, and a fixed sink keeps it
* conducting when no unit is parked.

* input pair, INP and INM halves against two park halves
xpia  pa   INP  pt   VSS sg13_lv_nmos w=2.0u  l=0.5u      as=0.680p ad=0.680p ps=4.68u pd=4.68u
xpib  pa   INM  pt   VSS sg13_lv_nmos w=2.0u  l=0.5u      as=0.680p ad=0.680p ps=4.68u pd=4.68u
xpic  pb   park pt   VSS sg13_lv_nmos w=2.0u  l=0.5u      as=0.680p ad=0.680p ps=4.68u pd=4.68u
xpid  pb   park pt   VSS sg13_lv_nmos w=2.0u  l=0.5u      as=0.680p ad=0.680p ps=4.68u pd=4.68u
xpit  pt   VBN  VSS  VSS sg13_lv_nmos w=3.6u  l=6.0u ng=3 as=0.816p ad=0.816p ps=6.16u pd=6.16u

* mirror load, diode on the park side
xpla  pa   pb   VDD  VDD sg13_lv_pmos w=1.0u  l=0.5u      as=0.340p ad=0.340p ps=2.68u pd=2.68u
xplb  pb   pb   VDD  VDD sg13_lv_pmos w=1.0u  l=0.5u      as=0.340p ad=0.340p ps=2.68u pd=2.68u

* output device and fixed sink, 12 uA
xpo   park pa   VDD  VDD sg13_lv_pmos w=8.0u  l=0.3u ng=2 as=2.040p ad=2.040p ps=13.02u pd=13.02u
xps   park VBN  VSS  VSS sg13_lv_nmos w=7.2u  l=6.0u ng=6 as=1.428p ad=1.428p ps=14.28u pd=14.28u

* Miller compensation with a 10 kohm nulling resistor, which moves the
* right-half-plane zero of the Miller capacitor into the left half plane
* (42 degrees of phase margin without it)
xpcz  pa   pz   VSS  rppd w=0.5u l=20u
xpcc  pz   park cap_cmim w=18u l=18u
xpcp  park VSS  cap_cmim w=26u l=26u

.ends dac
