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

* five starved stages, width sets 126 MHz at 75 uA as drawn, so that
* the slow and fast corners sit 3% inside the frequency window
xp1 n2 n1 VIN VIN sg13_lv_pmos w=30.6u l=0.3u as=10.404p ad=10.404p ps=61.88u pd=61.88u
xn1 n2 n1 VSS VSS sg13_lv_nmos w=15.3u l=0.3u as=5.202p ad=5.202p ps=31.28u pd=31.28u
xp2 n3 n2 VIN VIN sg13_lv_pmos w=30.6u l=0.3u as=10.404p ad=10.404p ps=61.88u pd=61.88u
xn2 n3 n2 VSS VSS sg13_lv_nmos w=15.3u l=0.3u as=5.202p ad=5.202p ps=31.28u pd=31.28u
xp3 n4 n3 VIN VIN sg13_lv_pmos w=30.6u l=0.3u as=10.404p ad=10.404p ps=61.88u pd=61.88u
xn3 n4 n3 VSS VSS sg13_lv_nmos w=15.3u l=0.3u as=5.202p ad=5.202p ps=31.28u pd=31.28u
xp4 n5 n4 VIN VIN sg13_lv_pmos w=30.6u l=0.3u as=10.404p ad=10.404p ps=61.88u pd=61.88u
xn4 n5 n4 VSS VSS sg13_lv_nmos w=15.3u l=0.3u as=5.202p ad=5.202p ps=31.28u pd=31.28u
xp5 n1 n5 VIN VIN sg13_lv_pmos w=30.6u l=0.3u as=10.404p ad=10.404p ps=61.88u pd=61.88u
xn5 n1 n5 VSS VSS sg13_lv_nmos w=15.3u l=0.3u as=5.202p ad=5.202p ps=31.28u pd=31.28u

* level shifter, NMOS driven by about 0.6 V of ring swing
xla  la  n1  VSS VSS sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlb  lb  n2  VSS VSS sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpa  la  lb  VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpb  lb  la  VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output buffer, CK rises when n1 rises
xpo  CK  la  VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xno  CK  la  VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends cco_ring

.subckt cco_pair INP INM CKP CKM VBP VBPC VDD VSS
xccop INP CKP VBP VBPC VDD VSS cco_ring
xccom INM CKM VBP VBPC VDD VSS cco_ring
.ends cco_pair
