* ------------------------------------------------------------------
* pfd.sp  five-state phase detector from two Johnson counters
* ------------------------------------------------------------------
* Each clock drives only its own mod-6 Johnson counter, so close CKP
* and CKM edges never race inside a state register. UP and DN are
* decoded from the counter difference d = nP - nM (mod 6): UP for
* d = 1 or 2, DN for d = -1 or -2. The difference wraps at +-3 rather
* than saturating. The counters correct themselves out of the two
* unused Johnson states, so no reset is needed at power-up, and the
* outputs are made exclusive for every counter state.

* ------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------
.subckt pfd_inv A Y VDD VSS
xp Y A VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends pfd_inv

.subckt pfd_nand2 A B Y VDD VSS
xpa Y A VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpb Y B VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xna Y A s1  VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnb s1 B VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends pfd_nand2

.subckt pfd_nand3 A B C Y VDD VSS
xpa Y A VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpb Y B VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpc Y C VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xna Y A s1  VSS sg13_lv_nmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xnb s1 B s2  VSS sg13_lv_nmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xnc s2 C VSS VSS sg13_lv_nmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
.ends pfd_nand3

.subckt pfd_nand4 A B C D Y VDD VSS
xpa Y A VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpb Y B VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpc Y C VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpd Y D VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xna Y A s1  VSS sg13_lv_nmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnb s1 B s2  VSS sg13_lv_nmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnc s2 C s3  VSS sg13_lv_nmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnd s3 D VSS VSS sg13_lv_nmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends pfd_nand4

.subckt pfd_nor2 A B Y VDD VSS
xpa s1 A VDD VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpb Y  B s1  VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xna Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnb Y B VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends pfd_nor2

* ------------------------------------------------------------------
* Self-correcting mod-6 Johnson counter, bits b0 b1n b2
* ------------------------------------------------------------------
.subckt pfd_counter CK B0 B1N B2 VDD VSS
xf0 B2 CK B0  VDD VSS linco_dff
xf1 d1 CK B1N VDD VSS linco_dff
xf2 B1N CK B2 VDD VSS linco_dff

* next b1 = b0 & (b1 | !b2) leaves the 101/010 cycle
xg1 B1N B2 x    VDD VSS pfd_nand2
xg2 B0  x  d1n  VDD VSS pfd_nand2
xg3 d1n d1      VDD VSS pfd_inv
.ends pfd_counter

* ------------------------------------------------------------------
* Phase detector
* ------------------------------------------------------------------
.subckt pfd CKP CKM UP DN VDD VSS
xcp CKP p0 p1n p2 VDD VSS pfd_counter
xcm CKM m0 m1n m2 VDD VSS pfd_counter

* literal complements
xip0  p0  p0b  VDD VSS pfd_inv
xip1  p1n p1nb VDD VSS pfd_inv
xip2  p2  p2b  VDD VSS pfd_inv
xim0  m0  m0b  VDD VSS pfd_inv
xim1  m1n m1nb VDD VSS pfd_inv
xim2  m2  m2b  VDD VSS pfd_inv

* UP for d = 1 or 2
xu1 m0  p0   p2   m2b  u1 VDD VSS pfd_nand4
xu2 m1n p0   p1n  m0b  u2 VDD VSS pfd_nand4
xu3 m2  p1n  p2   m1nb u3 VDD VSS pfd_nand4
xu4 m0  m1nb p0b  p1nb u4 VDD VSS pfd_nand4
xu5 m1n m2b  p1nb p2b  u5 VDD VSS pfd_nand4
xu6 m2  m0b  p0b  p2b  u6 VDD VSS pfd_nand4
xua u1 u2 u3 ua VDD VSS pfd_nand3
xub u4 u5 u6 ub VDD VSS pfd_nand3
xuo ua ub upb   VDD VSS pfd_nor2
xui upb ur      VDD VSS pfd_inv

* DN for d = -1 or -2
xd1 m0  p0   p1n  m1nb d1 VDD VSS pfd_nand4
xd2 m1n p1n  p2   m2b  d2 VDD VSS pfd_nand4
xd3 m2  p0   p2   m0b  d3 VDD VSS pfd_nand4
xd4 m0  m2b  p0b  p2b  d4 VDD VSS pfd_nand4
xd5 m1n m0b  p0b  p1nb d5 VDD VSS pfd_nand4
xd6 m2  m1nb p1nb p2b  d6 VDD VSS pfd_nand4
xda d1 d2 d3 da VDD VSS pfd_nand3
xdb d4 d5 d6 db VDD VSS pfd_nand3
xdo da db dnb   VDD VSS pfd_nor2
xdi dnb dr      VDD VSS pfd_inv

* Exclusive outputs: each is blocked while the other decode is active.
* A counter powered up in an unused Johnson state can match both
* decodes until its first edges correct it; both outputs then stay low.
xuq upb dr UP   VDD VSS pfd_nor2
xdq dnb ur DN   VDD VSS pfd_nor2

* estimated wire loads, removed once the block is drawn
cw_up UP VSS 5f
cw_dn DN VSS 5f

.ends pfd
