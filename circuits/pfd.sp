* ------------------------------------------------------------------
* pfd.sp  static saturating five-state phase detector
* ------------------------------------------------------------------
* Each clock drives only its own mod-6 Johnson counter, so close CKP
* and CKM edges never race inside a state register. The state is the
* counter difference d = nP - nM. With Johnson codes the Hamming
* distance of P from M shifted by k is the ring distance of d from k,
* so UP (d of 1 or 2) is the majority of the three bit mismatches of P
* against M - 1, and the P hold (d = 2) is all three of them. DN and the
* M hold use P against M + 1. A counter holds by keeping its masters
* shut while CK is low, and only its front bit differs between a hold
* and an advance, so a hold released next to a CK edge gives either
* count and never a mixed code.

* ------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------
.subckt pfd_inv A Y VDD VSS
xp Y A VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends pfd_inv

* Y = A while S is low, B while S is high (SB is the complement of S)
.subckt pfd_sel A B S SB Y VDD VSS
xna Y SB A VSS sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xpa Y S  A VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xnb Y S  B VSS sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xpb Y SB B VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
.ends pfd_sel

* YB = not majority (A, B, C), mirror form; small inputs, since each
* input node is a pass-gate output
.subckt pfd_majb A B C YB VDD VSS
xpa  p1 A VDD VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xpb  YB B p1  VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xpc  p2 A VDD VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xpd  p2 B VDD VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xpe  YB C p2  VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xna  n1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnb  YB B n1  VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnc  n2 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnd  n2 B VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xne  YB C n2  VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends pfd_majb

* YB = not (majority (A, B, C) and E); E low forces YB high
.subckt pfd_majbe A B C E YB VDD VSS
xpa  p1 A VDD VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xpb  YB B p1  VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xpc  p2 A VDD VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xpd  p2 B VDD VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xpe  YB C p2  VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xpf  YB E VDD VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
* three high, so wider than the plain majority
xna  n1 A n3  VSS sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xnb  YB B n1  VSS sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xnc  n2 A n3  VSS sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xnd  n2 B n3  VSS sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xne  YB C n2  VSS sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
* carries both branches
xnf  n3 E VSS VSS sg13_lv_nmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
.ends pfd_majbe

* Y = not (A and B and C or D). A, B and C only start a hold, which has
* half a CK period to settle, so they are small to load the decode less.
.subckt pfd_aoi31 A B C D Y VDD VSS
xpa s1 A VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpb s1 B VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpc s1 C VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpd Y  D s1  VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xna Y  A s2  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb s2 B s3  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnc s3 C VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* CK side, fast fall so the masters shut early at each rising edge
xnd Y  D VSS VSS sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
.ends pfd_aoi31

* ------------------------------------------------------------------
* Static latch
* ------------------------------------------------------------------
* Transparent while G is high, Y = not D. X is held by a weak keeper,
* so only gate inputs may read it. Used as the master, whose Y writes
* the slave through its wide gate.
.subckt pfd_latch D G GB Y X VDD VSS
xnt X  G  D   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpt X  GB D   VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpf Y  X  VDD VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnf Y  X  VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* Keeper. At 0.5u the keeper held X at 0.47 V against the write gate
* at slow, so it is 1u long.
xpk X  Y  VDD VDD sg13_lv_pmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnk X  Y  VSS VSS sg13_lv_nmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends pfd_latch

* Slave. Y drives the next master and six decode inputs; the write gate
* is twice the master's, which took the slow-corner delay from 1.06 to
* 0.84 ns.
.subckt pfd_slave D G GB Y X VDD VSS
xnt X  G  D   VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpt X  GB D   VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpf Y  X  VDD VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnf Y  X  VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpk X  Y  VDD VDD sg13_lv_pmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnk X  Y  VSS VSS sg13_lv_nmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends pfd_slave

* ------------------------------------------------------------------
* Johnson counter with hold
* ------------------------------------------------------------------
* Q counts 000 100 110 111 011 001 on rising CK edges unless A, B and
* C are all high. QB are driven complements for the decode, and X1 is
* the held node of the Q1 slave.
.subckt pfd_counter CK A B C Q0 Q1 Q2 QB0 QB1 QB2 X1 VDD VSS

* Masters are open while CK is low and the hold is off. At a rising CK
* edge the slave PMOS opens as the master NMOS shuts (one gate) and the
* slave NMOS as the master PMOS shuts (two gates), so a rising new count
* meets a shut master PMOS and a falling one a shut master NMOS, and
* cannot run through.
xck  CK  ckb VDD VSS pfd_inv
xckd ckb ckd VDD VSS pfd_inv
xg   A B C CK g VDD VSS pfd_aoi31
xgb  g   gb  VDD VSS pfd_inv

* master-slave pairs; D0 = not Q2 closes the twisted ring
xm0  QB2 g   gb  ym0 xm0 VDD VSS pfd_latch
xm1  Q0  g   gb  ym1 xm1 VDD VSS pfd_latch
xm2  Q1  g   gb  ym2 xm2 VDD VSS pfd_latch
xs0  ym0 ckd ckb Q0  x0  VDD VSS pfd_slave
xs1  ym1 ckd ckb Q1  X1  VDD VSS pfd_slave
xs2  ym2 ckd ckb Q2  x2  VDD VSS pfd_slave

xi0  Q0  QB0 VDD VSS pfd_inv
xi1  Q1  QB1 VDD VSS pfd_inv
xi2  Q2  QB2 VDD VSS pfd_inv

.ends pfd_counter

* ------------------------------------------------------------------
* Phase detector
* ------------------------------------------------------------------
.subckt pfd CKP CKM UP DN VDD VSS
xcp CKP w0 u1 u2 p0 p1 p2 pb0 pb1 pb2 px1 VDD VSS pfd_counter
xcm CKM x0 v1 v2 m0 m1 m2 mb0 mb1 mb2 mx1 VDD VSS pfd_counter

* Unused codes. A held counter never leaves its code, and with both
* counters in 010, or both in 101, both holds are on for good. P is
* moved from 010 to 000 and M from 101 to 111 without a clock, which
* leaves no such pair; the other unused code of each counter runs into
* the used six at its next edge. Each pair acts only where Q0 = Q2, and
* Q1 already equals them in every used code there, so it never fights
* the counter. The PMOS pair is wide enough to beat the 1u keeper.
xpc1 pc  p0  VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpc2 px1 p2  pc  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnc1 mc  m0  VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnc2 mx1 m2  mc  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Mismatches of P against M - 1 (P passes, M selects) and of M + 1
* against P (M passes, P selects). The roles are crossed so that UP and
* DN each rise through a pass path and fall through a select path, and
* both see the same skew between the two. The select path acts from the
* foot of its CK edge and the pass path follows the slow counter edge,
* so a pulse loses about 100 ps; the pfd bench finds no UP or DN pulse
* for leads of 120 ps and less at any corner.
xu1 p0  pb0 m1 mb1 u1 VDD VSS pfd_sel
xu2 p1  pb1 m2 mb2 u2 VDD VSS pfd_sel
xw0 pb2 p2  m0 mb0 w0 VDD VSS pfd_sel
xv1 m0  mb0 p1 pb1 v1 VDD VSS pfd_sel
xv2 m1  mb1 p2 pb2 v2 VDD VSS pfd_sel
xx0 mb2 m2  p0 pb0 x0 VDD VSS pfd_sel

xup w0 u1 u2 upb VDD VSS pfd_majb
xdn x0 v1 v2 upb dnb VDD VSS pfd_majbe

* Outputs. At d = 3, which only power-up gives, both majorities are
* high. DN is blocked while UP is high, there and at every other
* instant, so the two are never high together. Each driver takes the
* SRO gate inverter (1.0u/0.5u) and the 5 fF wire.
xpu  UP  upb VDD VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnu  UP  upb VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpd  DN  dnb VDD VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnd  DN  dnb VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* estimated wire loads, removed once the block is drawn
cw_up UP VSS 5f
cw_dn DN VSS 5f

.ends pfd
