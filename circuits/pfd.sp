* ------------------------------------------------------------------
* pfd.sp  saturating five-state phase detector
* ------------------------------------------------------------------
* Each clock drives only its own mod-6 Johnson counter, so close CKP
* and CKM edges never race inside a state register. The state is the
* counter difference d = nP - nM, decoded by comparing each counter
* with the other one advanced by one or two steps. A counter holds its
* count while d sits at its own end (+2 for P, -2 for M), so the
* detector saturates there. Holding reloads each flip-flop with its own
* value, so the dynamic nodes stay refreshed by the free-running CCO.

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

.subckt pfd_nor2 A B Y VDD VSS
xpa s1 A VDD VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpb Y  B s1  VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xna Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnb Y B VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends pfd_nor2

* Y = not (A and B or C); drives the SRO gate inverter
.subckt pfd_aoi21 A B C Y VDD VSS
xpa s1 A VDD VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpb s1 B VDD VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpc Y  C s1  VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xna Y  A s2  VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnb s2 B VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnc Y  C VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends pfd_aoi21

* Y = not (A and B or C and D), an XNOR with both input polarities
.subckt pfd_aoi22 A B C D Y VDD VSS
xpa s1 A VDD VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpb s1 B VDD VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpc Y  C s1  VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpd Y  D s1  VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xna Y  A s2  VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnb s2 B VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnc Y  C s3  VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnd s3 D VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends pfd_aoi22

* Y follows A, or B while HOLD is high
.subckt pfd_mux A B HOLD HOLDB Y VDD VSS
xna Y HOLDB A VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpa Y HOLD  A VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnb Y HOLD  B VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpb Y HOLDB B VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends pfd_mux

* ------------------------------------------------------------------
* Self-correcting mod-6 Johnson counter with hold
* ------------------------------------------------------------------
* Bits b0 b1 b2 come out in both polarities. The flip-flops invert, so
* each one holds when its own complement is fed back.
.subckt pfd_counter CK HOLD HOLDB B0 N0 B1 N1 B2 N2 VDD VSS
xf0 e0 CK B0 VDD VSS linco_dff
xf1 e1 CK N1 VDD VSS linco_dff
xf2 e2 CK B2 VDD VSS linco_dff

xi0 B0 N0 VDD VSS pfd_inv
xi1 N1 B1 VDD VSS pfd_inv
xi2 B2 N2 VDD VSS pfd_inv

* next b1 = b0 & (b1 | !b2) leaves the 101/010 cycle
xg1 N1 B2 x    VDD VSS pfd_nand2
xg2 B0 x  d1n  VDD VSS pfd_nand2
xg3 d1n d1     VDD VSS pfd_inv

xm0 B2 N0 HOLD HOLDB e0 VDD VSS pfd_mux
xm1 d1 B1 HOLD HOLDB e1 VDD VSS pfd_mux
xm2 N1 N2 HOLD HOLDB e2 VDD VSS pfd_mux
.ends pfd_counter

* ------------------------------------------------------------------
* Phase detector
* ------------------------------------------------------------------
.subckt pfd CKP CKM UP DN VDD VSS
xcp CKP holdp holdpb p0 np0 p1 np1 p2 np2 VDD VSS pfd_counter
xcm CKM holdm holdmb m0 nm0 m1 nm1 m2 nm2 VDD VSS pfd_counter

* P against M advanced once (a) and twice (b), XNOR and XOR of each pair
xa0 p0 nm2 np0 m2 xa0 VDD VSS pfd_aoi22
xa1 p1 nm0 np1 m0 xa1 VDD VSS pfd_aoi22
xa2 p2 nm1 np2 m1 xa2 VDD VSS pfd_aoi22
xb0 p0 nm1 np0 m1 xb0 VDD VSS pfd_aoi22
xb1 p1 nm2 np1 m2 xb1 VDD VSS pfd_aoi22
xb2 p2 nm0 np2 m0 xb2 VDD VSS pfd_aoi22
xia0 xa0 a0 VDD VSS pfd_inv
xia1 xa1 a1 VDD VSS pfd_inv
xia2 xa2 a2 VDD VSS pfd_inv
xib0 xb0 b0 VDD VSS pfd_inv
xib1 xb1 b1 VDD VSS pfd_inv
xib2 xb2 b2 VDD VSS pfd_inv

* states, each active low
xs1 a0  xa1 xa2 plus1b  VDD VSS pfd_nand3
xs2 b0  b1  xb2 plus2b  VDD VSS pfd_nand3
xs3 xb0 xb1 b2  minus1b VDD VSS pfd_nand3
xs4 xa0 a1  a2  minus2b VDD VSS pfd_nand3
xud plus1b  plus2b  upd VDD VSS pfd_nand2
xdd minus1b minus2b dnd VDD VSS pfd_nand2

* Exclusive outputs. A counter powered up in an unused Johnson state can
* match both decodes until its first edges correct it; both outputs
* then stay low, and neither counter holds, so neither can lock up.
xuq plus1b  plus2b  dnd UP VDD VSS pfd_aoi21
xdq minus1b minus2b upd DN VDD VSS pfd_aoi21

* hold at the ends
xhp plus2b  dnd holdp  VDD VSS pfd_nor2
xhm minus2b upd holdm  VDD VSS pfd_nor2
xip holdp holdpb VDD VSS pfd_inv
xim holdm holdmb VDD VSS pfd_inv

* estimated wire loads, removed once the block is drawn
cw_up UP VSS 5f
cw_dn DN VSS 5f

.ends pfd
