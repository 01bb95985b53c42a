* ------------------------------------------------------------------
* cco_pair.sp  pseudo-differential current-starved CCO pair
* ------------------------------------------------------------------
* Each ring runs from its own current-summing node (INP or INM), so its
* frequency follows the net current into that node. The low-swing ring
* is restored to full swing by a cross-coupled level shifter fed from
* two adjacent stages, which draws current only while it flips.

.subckt cco_ring VIN CK VBP VBPC VDD VSS

* PMOS cascode tail, 85 uA, 17 fingers against 2 in the bias reference,
* 1u long for about 1% current sigma
xpt  t   VBP  VDD VDD sg13_lv_pmos w=34u  l=1.0u ng=17 as=6.120p ad=6.120p ps=42.12u pd=42.12u
xpc  VIN VBPC t   VDD sg13_lv_pmos w=56u  l=0.5u ng=17 as=9.520p ad=9.520p ps=45.72u pd=45.72u

* five starved stages, width sets 130 MHz at 75 uA with loads
xp1 n2 n1 VIN VIN sg13_lv_pmos w=28.8u l=0.3u as=9.792p ad=9.792p ps=58.28u pd=58.28u
xn1 n2 n1 VSS VSS sg13_lv_nmos w=14.4u l=0.3u as=4.896p ad=4.896p ps=29.48u pd=29.48u
xp2 n3 n2 VIN VIN sg13_lv_pmos w=28.8u l=0.3u as=9.792p ad=9.792p ps=58.28u pd=58.28u
xn2 n3 n2 VSS VSS sg13_lv_nmos w=14.4u l=0.3u as=4.896p ad=4.896p ps=29.48u pd=29.48u
xp3 n4 n3 VIN VIN sg13_lv_pmos w=28.8u l=0.3u as=9.792p ad=9.792p ps=58.28u pd=58.28u
xn3 n4 n3 VSS VSS sg13_lv_nmos w=14.4u l=0.3u as=4.896p ad=4.896p ps=29.48u pd=29.48u
xp4 n5 n4 VIN VIN sg13_lv_pmos w=28.8u l=0.3u as=9.792p ad=9.792p ps=58.28u pd=58.28u
xn4 n5 n4 VSS VSS sg13_lv_nmos w=14.4u l=0.3u as=4.896p ad=4.896p ps=29.48u pd=29.48u
xp5 n1 n5 VIN VIN sg13_lv_pmos w=28.8u l=0.3u as=9.792p ad=9.792p ps=58.28u pd=58.28u
xn5 n1 n5 VSS VSS sg13_lv_nmos w=14.4u l=0.3u as=4.896p ad=4.896p ps=29.48u pd=29.48u

* level shifter, NMOS driven by about 0.6 V of ring swing
xla  la  n1  VSS VSS sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlb  lb  n2  VSS VSS sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpa  la  lb  VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpb  lb  la  VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output buffer, CK rises when n1 rises
xpo  CK  la  VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xno  CK  la  VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* estimated wire loads, removed once the block is drawn
cw_n1 n1 VSS 5f
cw_n2 n2 VSS 5f
cw_n3 n3 VSS 5f
cw_n4 n4 VSS 5f
cw_n5 n5 VSS 5f
cw_ck CK VSS 5f

.ends cco_ring

.subckt cco_pair INP INM CKP CKM VBP VBPC VDD VSS
xccop INP CKP VBP VBPC VDD VSS cco_ring
xccom INM CKM VBP VBPC VDD VSS cco_ring
.ends cco_pair
