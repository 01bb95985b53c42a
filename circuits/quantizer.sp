* ------------------------------------------------------------------
* quantizer.sp  SRO sampler, toggle XORs and unit decode
* ------------------------------------------------------------------
* Stage k selects unit k when it toggles high and unit k+4 when it
* toggles low, so each SRO walks through all eight units once per
* ring period. A unit claimed by both SROs in the same sample stays on
* the DAC's park node. The code is unchanged by that, because it counts
* the unit once for each SRO and the two cancel.

* ------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------
.subckt q_inv A Y VDD VSS
xp Y A VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends q_inv

* select-line driver: two inverters, the second sized for a DAC switch
* gate, its park NOR and the wire. In a hand copy of the dac_clocked
* bench at slow, this driver after the NOR brought the INM event error
* from -1.82% back to -0.57% (design notes 2.28); edge times were not
* measured
.subckt q_buf A Y VDD VSS
xp1 m A VDD VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xn1 m A VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp2 Y m VDD VDD sg13_lv_pmos w=2.40u l=0.13u as=0.816p ad=0.816p ps=5.08u pd=5.08u
xn2 Y m VSS VSS sg13_lv_nmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends q_buf

.subckt q_nand2 A B Y VDD VSS
xpa Y  A VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpb Y  B VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xna Y  A s1  VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnb s1 B VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends q_nand2

* series PMOS doubled for an inverter's rise time
.subckt q_nor2 A B Y VDD VSS
xpa s1 A VDD VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpb Y  B s1  VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xna Y  A VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnb Y  B VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends q_nor2

* three series PMOS kept at 1.2u, a slower rise fits in the DAC budget
.subckt q_nor3 A B C Y VDD VSS
xpa s1 A VDD VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpb s2 B s1  VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpc Y  C s2  VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xna Y  A VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnb Y  B VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnc Y  C VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends q_nor3

* ------------------------------------------------------------------
* Sampler
* ------------------------------------------------------------------
* Static master-slave flip-flop with transmission gates. The master
* closes on the rising CK edge and its inverter loop regenerates a
* sample taken while S crosses the threshold, so SB never floats. SB
* is the complement of the sample.
.subckt q_sampler S CK SB VDD VSS

* local clock phases
xpc1 ckn  CK   VDD  VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnc1 ckn  CK   VSS  VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpc2 ckp  ckn  VDD  VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnc2 ckp  ckn  VSS  VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* master, open while CK is low, its loop lightly loaded for regeneration
xnm1 m1   ckn  S    VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpm1 m1   ckp  S    VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpm2 m2   m1   VDD  VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnm2 m2   m1   VSS  VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpm3 mf   m2   VDD  VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnm3 mf   m2   VSS  VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnm4 m1   ckp  mf   VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpm4 m1   ckn  mf   VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* slave, open while CK is high, small so that it hardly loads m2
xns1 s1   ckp  m2   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xps1 s1   ckn  m2   VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xps2 s2   s1   VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xns2 s2   s1   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xps3 sf   s2   VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xns3 sf   s2   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xns4 s1   ckn  sf   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xps4 s1   ckp  sf   VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output buffer for the toggle and steering gates
xpo  SB   s2   VDD  VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xno  SB   s2   VSS  VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends q_sampler

* ------------------------------------------------------------------
* One stage of one SRO
* ------------------------------------------------------------------
* SB is the complement of this sample and LAST is the previous sample,
* because the second sampler inverts SB. RISE and FALL are the two toggle
* directions, NFALL is FALL inverted and D is the toggle bit.
* A select pulse starts when SB moves and ends when LAST moves one cycle
* later, so both come from the same sampler cell: with a TSPC flip-flop
* for LAST, a rising-toggle pulse was 0.21 ns short of 10 ns at slow
* (design notes 2.30).
.subckt q_stage S CK SB LAST RISE FALL NFALL D VDD VSS
xsample S     CK SB   VDD VSS q_sampler
xdelay  SB    CK LAST VDD VSS q_sampler

xrise   SB    LAST RISE  VDD VSS q_nor2
xnfall  SB    LAST NFALL VDD VSS q_nand2
xfall   NFALL FALL       VDD VSS q_inv

xnone   RISE  FALL DB    VDD VSS q_nor2
xd      DB    D          VDD VSS q_inv
.ends q_stage

* ------------------------------------------------------------------
* Steering of units k and k+4
* ------------------------------------------------------------------
* TPR = RISEP and not RISEM, TPF = FALLP and not FALLM, and the same
* for M with the roles swapped.
.subckt q_steer SBP LASTP RISEP FALLP NFALLP SBM LASTM RISEM FALLM NFALLM
+ TPR TMR TPF TMF VDD VSS
xtpr SBP    LASTP RISEM apr VDD VSS q_nor3
xtmr SBM    LASTM RISEP amr VDD VSS q_nor3
xtpf NFALLP FALLM apf       VDD VSS q_nor2
xtmf NFALLM FALLP amf       VDD VSS q_nor2
* node names apart from the ports in any case: SPICE ignores case
xbpr apr TPR VDD VSS q_buf
xbmr amr TMR VDD VSS q_buf
xbpf apf TPF VDD VSS q_buf
xbmf amf TMF VDD VSS q_buf
.ends q_steer

* ------------------------------------------------------------------
* Quantizer
* ------------------------------------------------------------------
.subckt quantizer CLK PP0 PP1 PP2 PP3 PM0 PM1 PM2 PM3 DP0 DP1 DP2 DP3
+ DM0 DM1 DM2 DM3 TP0 TP1 TP2 TP3 TP4 TP5 TP6 TP7
+ TM0 TM1 TM2 TM3 TM4 TM5 TM6 TM7 VDD VSS

* clock buffer, tapered for sixteen flip-flops (about 40 fF)
xcp1 ckb CLK VDD VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xcn1 ckb CLK VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcp2 ck  ckb VDD VDD sg13_lv_pmos w=4.80u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
xcn2 ck  ckb VSS VSS sg13_lv_nmos w=2.40u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u

* sampling, toggle detection and code bits
xsp0 PP0 ck sbp0 lp0 rp0 fp0 nfp0 DP0 VDD VSS q_stage
xsp1 PP1 ck sbp1 lp1 rp1 fp1 nfp1 DP1 VDD VSS q_stage
xsp2 PP2 ck sbp2 lp2 rp2 fp2 nfp2 DP2 VDD VSS q_stage
xsp3 PP3 ck sbp3 lp3 rp3 fp3 nfp3 DP3 VDD VSS q_stage
xsm0 PM0 ck sbm0 lm0 rm0 fm0 nfm0 DM0 VDD VSS q_stage
xsm1 PM1 ck sbm1 lm1 rm1 fm1 nfm1 DM1 VDD VSS q_stage
xsm2 PM2 ck sbm2 lm2 rm2 fm2 nfm2 DM2 VDD VSS q_stage
xsm3 PM3 ck sbm3 lm3 rm3 fm3 nfm3 DM3 VDD VSS q_stage

* unit steering, rises to units 0 to 3 and falls to units 4 to 7
xst0 sbp0 lp0 rp0 fp0 nfp0 sbm0 lm0 rm0 fm0 nfm0 TP0 TM0 TP4 TM4 VDD VSS q_steer
xst1 sbp1 lp1 rp1 fp1 nfp1 sbm1 lm1 rm1 fm1 nfm1 TP1 TM1 TP5 TM5 VDD VSS q_steer
xst2 sbp2 lp2 rp2 fp2 nfp2 sbm2 lm2 rm2 fm2 nfm2 TP2 TM2 TP6 TM6 VDD VSS q_steer
xst3 sbp3 lp3 rp3 fp3 nfp3 sbm3 lm3 rm3 fm3 nfm3 TP3 TM3 TP7 TM7 VDD VSS q_steer

* estimated wire loads, removed once the block is drawn
cw_ck  ck  VSS 20f
cw_ckb ckb VSS 5f

.ends quantizer
