* ------------------------------------------------------------------
* bias.sp  cascode bias mirror from the 10 uA reference
* ------------------------------------------------------------------
* Fed by an external reference current, so it has no self-biased state
* and needs no start-up circuit. Every branch carries 10 uA.

.subckt bias IREF VBP VBPC VBN VBNC VBS VDD VSS

* NMOS reference, long channel for DAC unit matching
xnref  IREF IREF VSS VSS sg13_lv_nmos w=6.0u l=6.0u ng=5 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* PMOS tail reference, 1/8.5 of a CCO tail
xnp    VBP  IREF VSS VSS sg13_lv_nmos w=6.0u l=6.0u ng=5 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpref  VBP  VBP  VDD VDD sg13_lv_pmos w=1.0u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PMOS cascode gate, quarter-size diode sets one extra overdrive
xnpc   VBPC IREF VSS VSS sg13_lv_nmos w=6.0u l=6.0u ng=5 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xppc   VBPC VBPC VDD VDD sg13_lv_pmos w=0.25u l=0.5u as=0.085p ad=0.085p ps=1.18u pd=1.18u

* NMOS cascode gate for the DAC units
xpnc   VBNC VBP  VDD VDD sg13_lv_pmos w=1.0u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnnc   VBNC VBNC VSS VSS sg13_lv_nmos w=1.0u l=3.0u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SRO tail reference, same geometry as one SRO tail device
xps    VBS  VBP  VDD VDD sg13_lv_pmos w=1.0u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xns    VBS  VBS  VSS VSS sg13_lv_nmos w=1.0u l=1.0u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire loads, removed once the block is drawn
cw_vbp  VBP  VSS 20f
cw_vbpc VBPC VSS 20f
cw_vbn  IREF VSS 30f
rw_vbn  IREF VBN  10
cw_vbnc VBNC VSS 30f
cw_vbs  VBS  VSS 20f

.ends bias
