* ------------------------------------------------------------------
* bias.sp  low-voltage cascode bias from the 10 uA reference
* ------------------------------------------------------------------
* Fed by an external reference current. Each reference branch is
* cascoded like the devices it feeds and runs at their current density,
* so the reference devices see the drain voltage of the devices they
* mirror. A start-up kick charges the reference pin and VBN from the
* supply ramp until the mirror conducts.

.subckt bias IREF VBP VBPC VBN VBNC VDD VSS

* ------------------------------------------------------------------
* Reference input
* ------------------------------------------------------------------
* Common-gate PMOS input. Its gate comes from a diode on a long NMOS
* sink and not from the mirror, because a gate taken from the mirror
* closes a positive loop through the input device, which a capacitance
* from IREF to ground turns into an oscillation. The diode runs at about
* three times the input device's current density, so IREF rests 30 to
* 115 mV below VDD over the corners and crossings and the 10 Mohm of the
* reference source adds about 0.1%.
xin    VBN  vgi  IREF VDD sg13_lv_pmos w=4.0u  l=0.5u        as=1.360p ad=1.360p ps=8.68u  pd=8.68u
xgd    vgi  vgi  VDD  VDD sg13_lv_pmos w=0.15u l=0.5u        as=0.051p ad=0.051p ps=0.98u  pd=0.98u
xgn    vgi  VDD  VSS  VSS sg13_lv_nmos w=0.15u l=20u         as=0.051p ad=0.051p ps=0.98u  pd=0.98u

* Start-up. Until the sensor (5 uA at the working point) outruns its
* load (0.7 to 2.6 uA over the corners), ka stays high and the inverter
* turns the kick device on, which charges IREF and,
* through the input device, VBN. A reference that rises with the supply
* would otherwise charge the pin capacitance and the VBN gates alone, and
* the converter would start with the phase detector saturated. Once the
* bias runs, kc sits at VDD and the kick device leaks under 5 nA (fast).
xks    ka   VBN  VSS  VSS sg13_lv_nmos w=3.0u  l=6.0u        as=1.020p ad=1.020p ps=6.68u  pd=6.68u
xkl    ka   VSS  VDD  VDD sg13_lv_pmos w=0.15u l=4.0u        as=0.051p ad=0.051p ps=0.98u  pd=0.98u
xkip   kc   ka   VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u       as=0.102p ad=0.102p ps=1.28u  pd=1.28u
xkin   kc   ka   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u       as=0.051p ad=0.051p ps=0.98u  pd=0.98u
xkp    IREF kc   VDD  VDD sg13_lv_pmos w=8.0u  l=1.0u  ng=2  as=1.360p ad=2.720p ps=8.68u  pd=17.36u

* Diode copy of the reference for the NMOS cascode gate below
xvgp   vg   vg   VDD  VDD sg13_lv_pmos w=2.0u  l=0.5u        as=0.680p ad=0.680p ps=4.68u  pd=4.68u
xvgn   vg   VBN  VSS  VSS sg13_lv_nmos w=6.0u  l=6.0u ng=5   as=1.224p ad=1.224p ps=9.24u  pd=9.24u

* ------------------------------------------------------------------
* NMOS reference, five DAC unit fingers and five cascode fingers
* ------------------------------------------------------------------
* The 6u/6u bottom sets the 1% unit matching, and the 1u-long cascode
* keeps the unit current within a few tenths of a percent over the
* output range.
xnrc   VBN  VBNC snr  VSS sg13_lv_nmos w=5.0u  l=1.0u ng=5   as=1.020p ad=1.020p ps=8.04u  pd=8.04u
xnrb   snr  VBN  VSS  VSS sg13_lv_nmos w=6.0u  l=6.0u ng=5   as=1.224p ad=1.224p ps=9.24u  pd=9.24u

* NMOS cascode gate. Its current comes from the diode copy above,
* not from VBP, because VBP needs VBNC and the pair would otherwise rest
* at zero current after power-up. The diode and the 10 kohm drop set
* the unit source node at 0.2 V (slow) to 0.29 V (fast).
xncp   VBNC vg   VDD  VDD sg13_lv_pmos w=2.0u  l=0.5u        as=0.680p ad=0.680p ps=4.68u  pd=4.68u
xncr   VBNC vcd  VSS      rppd w=0.5u l=20u
xncn   vcd  vcd  VSS  VSS sg13_lv_nmos w=1.0u  l=1.0u        as=0.340p ad=0.340p ps=2.68u  pd=2.68u

* ------------------------------------------------------------------
* PMOS reference, 2 of the 17 tail fingers
* ------------------------------------------------------------------
* VBP gives 10 uA per 4u/1u PMOS with its drain near VDD - 0.3 V. The
* wide cascode leaves the tail about 0.3 V at 85 uA.
xnpb   snp  VBN  VSS  VSS sg13_lv_nmos w=6.0u  l=6.0u ng=5   as=1.224p ad=1.224p ps=9.24u  pd=9.24u
xnpc   VBP  VBNC snp  VSS sg13_lv_nmos w=5.0u  l=1.0u ng=5   as=1.020p ad=1.020p ps=8.04u  pd=8.04u
xprc   VBP  VBPC spr  VDD sg13_lv_pmos w=6.59u l=0.5u ng=2   as=1.680p ad=1.680p ps=10.90u pd=10.90u
xprt   spr  VBP  VDD  VDD sg13_lv_pmos w=4.0u  l=1.0u ng=2   as=1.020p ad=1.020p ps=7.02u  pd=7.02u

* PMOS cascode gate, narrow diode one overdrive above the cascode
xcpn   VBPC VBN  VSS  VSS sg13_lv_nmos w=1.2u  l=1.2u        as=0.408p ad=0.408p ps=3.08u  pd=3.08u
xcpp   VBPC VBPC VDD  VDD sg13_lv_pmos w=0.5u  l=0.5u        as=0.170p ad=0.170p ps=1.68u  pd=1.68u

* ------------------------------------------------------------------
* Estimated wire loads, removed once the block is drawn
* ------------------------------------------------------------------
cw_vbp  VBP  VSS 20f
cw_vbpc VBPC VSS 20f
cw_vbn  VBN  VSS 30f
cw_vbnc VBNC VSS 30f

.ends bias
