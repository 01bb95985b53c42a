* ------------------------------------------------------------------
* sro_pair.sp  gated four-stage ring pair
* ------------------------------------------------------------------
* Each stage is a latch (cross-coupled PMOS, weak cross-coupled NMOS)
* written by an NMOS pair from the shared tail. Both the NMOS pair and
* the PMOS pair are switched per stage, because a shared switched rail
* lets a held ring creep through the other stages' on devices, and an
* ungated PMOS pair regenerates a part-written stage during a hold.

* ------------------------------------------------------------------
* Stage
* ------------------------------------------------------------------
.subckt sro_stage IP IM P M UP UPB VN VK VDD VSS

* write pair, the tail sets the current
xna  M  IP s   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb  P  IM s   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* minimum size, its source node shares charge with M at every hold
xns  s  UP VN  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* cross-coupled PMOS, long L limits the rise and the write fight
xpa  P  M  q   VDD sg13_lv_pmos w=0.15u l=1.0u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb  M  P  q   VDD sg13_lv_pmos w=0.15u l=1.0u  as=0.051p ad=0.051p ps=0.98u pd=0.98u

* The PMOS switch is wide because its off current holds the high node
* against the NMOS leakage at ff, 125 C during a hold.
xps  q  UPB VDD VDD sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* keeper, limited by the shared VK rail
xka  P  M  VK  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkb  M  P  VK  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* estimated wire loads, removed once the block is drawn
cw_p P VSS 2f
cw_m M VSS 2f

.ends sro_stage

* ------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------
.subckt sro_ring UP VBS P0 P1 P2 P3 VDD VSS

* gate inverter for the PMOS switches
xpi  upb UP  VDD VDD sg13_lv_pmos w=1.0u  l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xni  upb UP  VSS VSS sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* Write tail trimmed for g = 3.5 (44 MHz) at typical. The outputs fall
* about 1 ns later than the write that starts them, so four edges span
* only 4T - 1 ns, and a higher g lets a fifth edge into a sample.
xnt  vn  VBS VSS VSS sg13_lv_nmos w=0.25u l=1.0u  as=0.085p ad=0.085p ps=1.18u pd=1.18u

* keeper rail limit, about 150 nA, far below the write current
xnk  vk  VBS VSS VSS sg13_lv_nmos w=0.15u l=10u   as=0.051p ad=0.051p ps=0.98u pd=0.98u

* four stages, twisted at the closure
xs0  c3 t3 t0 c0 UP upb vn vk VDD VSS sro_stage
xs1  t0 c0 t1 c1 UP upb vn vk VDD VSS sro_stage
xs2  t1 c1 t2 c2 UP upb vn vk VDD VSS sro_stage
xs3  t2 c2 t3 c3 UP upb vn vk VDD VSS sro_stage

* The ring low follows the tail node, up to 0.45 V at ff, so every
* output is restored. Each buffer reads the complement node, so P0 to
* P3 follow the true nodes, and its narrow NMOS keeps the threshold
* above that low.
xpo0 P0  c0  VDD VDD sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xno0 P0  c0  VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpo1 P1  c1  VDD VDD sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xno1 P1  c1  VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpo2 P2  c2  VDD VDD sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xno2 P2  c2  VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpo3 P3  c3  VDD VDD sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xno3 P3  c3  VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* estimated wire loads, removed once the block is drawn
cw_o0 P0 VSS 3f
cw_o1 P1 VSS 3f
cw_o2 P2 VSS 3f
cw_o3 P3 VSS 3f

.ends sro_ring

* ------------------------------------------------------------------
* Pair
* ------------------------------------------------------------------
.subckt sro_pair UP DN VBS PP0 PP1 PP2 PP3 PM0 PM1 PM2 PM3 VDD VSS
xsrop UP VBS PP0 PP1 PP2 PP3 VDD VSS sro_ring
xsrom DN VBS PM0 PM1 PM2 PM3 VDD VSS sro_ring
.ends sro_pair
