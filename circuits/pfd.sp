* ------------------------------------------------------------------
* pfd.sp  static saturating five-state phase detector
* ------------------------------------------------------------------
* Each clock drives only its own mod-4 Johnson counter, so close CKP
* and CKM edges never race inside a state register. A two-bit counter
* per clock cannot tell +2 from -2, since both give d = nP - nM = 2
* (mod 4). The UP/DN NAND latch holds that bit. It is set at d = 1,
* reset at d = 3 and cleared at d = 0, where the outputs do not depend
* on its old value, and it holds at d = 2. The machine enters d = 2
* from 1 or 3 either a full clock period after the edge that set the
* latch, or straight back from 2 with the latch unchanged. All sixteen
* counter codes are used, so there is no unused state to leave.

* ------------------------------------------------------------------
* Static latch
* ------------------------------------------------------------------
* Transparent while G is high, Y = not D. X is held by a weak keeper,
* so only gate inputs may read it. Used as the master, whose Y writes
* the slave through its wider gate.
.subckt pfd_latch D G GB Y X VDD VSS
xnt X  G  D   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpt X  GB D   VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpf Y  X  VDD VDD sg13_lv_pmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xnf Y  X  VSS VSS sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
* Keeper. In the previous detector a 0.5u long keeper held a slave
* node at 0.47 V against its write gate at slow, so it is 1u long.
xpk X  Y  VDD VDD sg13_lv_pmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnk X  Y  VSS VSS sg13_lv_nmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends pfd_latch

* Slave. Y drives the next master, the decode and an inverter, so its
* output stage is twice the master's.
.subckt pfd_slave D G GB Y X VDD VSS
xnt X  G  D   VSS sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xpt X  GB D   VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xpf Y  X  VDD VDD sg13_lv_pmos w=1.80u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xnf Y  X  VSS VSS sg13_lv_nmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xpk X  Y  VDD VDD sg13_lv_pmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnk X  Y  VSS VSS sg13_lv_nmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends pfd_slave

* ------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------
* Drives decode data through two pass levels. At 1.2u/0.6u the slow
* corner delay was 0.841 ns, over the 0.839 ns of the previous detector
* on the same stimulus.
.subckt pfd_inv A Y VDD VSS
xp Y A VDD VDD sg13_lv_pmos w=1.80u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xn Y A VSS VSS sg13_lv_nmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
.ends pfd_inv

* Y = A while S is low, B while S is high (SB is the complement of S)
.subckt pfd_mux A B S SB Y VDD VSS
xna Y SB A VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpa Y S  A VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xnb Y S  B VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpb Y SB B VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
.ends pfd_mux

* YB = not (A and B)
.subckt pfd_nand A B YB VDD VSS
xpa YB A VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpb YB B VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* series pair, twice the single width
xna YB A n1  VSS sg13_lv_nmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xnb n1 B VSS VSS sg13_lv_nmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
.ends pfd_nand

* ------------------------------------------------------------------
* Johnson counter with hold
* ------------------------------------------------------------------
* Q counts 00 10 11 01 on rising CK edges unless H1 and H2 are both
* high. QB1 closes the twisted ring. XB0 and XB1 are the held nodes of
* the slaves (not Q0, not Q1).
.subckt pfd_counter CK H1 H2 Q0 Q1 QB1 XB0 XB1 VDD VSS

* G = not (CK or H1 and H2). Masters are open while G is high and
* slaves while it is low, so a hold keeps the masters shut and the
* slaves open on the count they already hold. The hold rises only in
* the CK-high half after this counter's own edge, while the masters are
* shut anyway. Rising while CK is low, it would open the slaves on a
* master that already holds the next count.

* hold side small, since a hold has half a CK period to act
xpa  s1 H1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpb  s1 H2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpc  g  CK s1  VDD sg13_lv_pmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
* CK side, fast fall so the masters shut early at each rising edge
xnc  g  CK VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xna  g  H1 s2  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb  s2 H2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xgb  g  gb VDD VSS pfd_inv

* master-slave pairs; D0 = not Q1 twists the ring
xm0  QB1 g  gb ym0 xm0 VDD VSS pfd_latch
xm1  Q0  g  gb ym1 xm1 VDD VSS pfd_latch
xs0  ym0 gb g  Q0  XB0 VDD VSS pfd_slave
xs1  ym1 gb g  Q1  XB1 VDD VSS pfd_slave
xi1  Q1  QB1 VDD VSS pfd_inv

.ends pfd_counter

* ------------------------------------------------------------------
* Phase detector
* ------------------------------------------------------------------
.subckt pfd CKP CKM UP DN VDD VSS

* P holds at d = +2 (UP and B), M at d = -2 (DN and A)
xcp CKP UP b  p0 p1 pb1 px0 px1 VDD VSS pfd_counter
xcm CKM DN a  m0 m1 mb1 mx0 mx1 VDD VSS pfd_counter
xip p0  pb0 VDD VSS pfd_inv

* Decode. A = (d is 1 or 2) and B = (d is 2 or 3) are the Johnson code
* of d, each a 4:1 mux of P bits selected by M (M1 first, since M0
* has no driven complement). Along any one counter step a tree output
* either switches cleanly or passes from one equal source to the
* other, so neither glitches.
xa0 p0  pb1 m1 mb1 a0 VDD VSS pfd_mux
xa1 p1  pb0 m1 mb1 a1 VDD VSS pfd_mux
xa  a0  a1  m0 mx0 a  VDD VSS pfd_mux
xb0 p1  p0  m1 mb1 b0 VDD VSS pfd_mux
xb1 pb0 pb1 m1 mb1 b1 VDD VSS pfd_mux
xb  b0  b1  m0 mx0 b  VDD VSS pfd_mux

* UP = A and not DN, DN = B and not UP. At d = 2 the pair keeps the
* side it came from, and as each NAND waits for the other, DN can only
* rise after UP has fallen, and the reverse.
xlu a   dnb upb VDD VSS pfd_nand
xld b   upb dnb VDD VSS pfd_nand

* Outputs. Each driver takes the SRO gate inverter (1.0u/0.5u) and the
* 5 fF wire.
xpu  UP  upb VDD VDD sg13_lv_pmos w=1.80u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xnu  UP  upb VSS VSS sg13_lv_nmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xpd  DN  dnb VDD VDD sg13_lv_pmos w=1.80u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xnd  DN  dnb VSS VSS sg13_lv_nmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u

* estimated wire loads, removed once the block is drawn
cw_up UP VSS 5f
cw_dn DN VSS 5f

.ends pfd
