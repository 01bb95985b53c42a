* ------------------------------------------------------------------
* sro_pair.sp  gated four-stage ring pair
* ------------------------------------------------------------------
* Each stage is a latch (cross-coupled PMOS, weak cross-coupled NMOS)
* written by an NMOS pair from the shared tail. Both the NMOS pair and
* the PMOS pair are switched per stage, because a shared switched rail
* lets a held ring creep through the other stages' on devices, and an
* ungated PMOS pair regenerates a part-written stage during a hold.
* sro_lock carries copies of sro_stage, sro_cell and sro_fix under its
* own names for its replica line. Change both files together, because
* the SRO count rests on the replica matching the ring (tests/test_lock.py
* compares them).

* ------------------------------------------------------------------
* Stage
* ------------------------------------------------------------------
.subckt sro_stage IP IM P M S UP UPB VN VK VDD VSS

* write pair, the tail sets the current
xna  M  IP S   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb  P  IM S   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* minimum size, its source node shares charge with M at every hold
xns  S  UP VN  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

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
* Stage with its restoring inverters
* ------------------------------------------------------------------
.subckt sro_cell IP IM P M S PB MB UP UPB VN VK VDD VSS
xstage IP IM P M S UP UPB VN VK VDD VSS sro_stage

* The ring low follows the tail node, up to 0.45 V at ff, so both nodes
* are restored. The narrow NMOS keeps the threshold above that low, and
* both nodes carry the same load.
* The PMOS sources sit on UP, so in a hold every restored output is
* pulled low and nothing conducts, wherever the held stage nodes drift.
xpp  PB P UP  VDD sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnp  PB P VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpm  MB M UP  VDD sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnm  MB M VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends sro_cell

* ------------------------------------------------------------------
* Output latch
* ------------------------------------------------------------------
* A stage is written by its falling node, and the other node rises about
* 1.3 ns later through the weak latch PMOS. Both nodes are low in
* between, whichever way the stage goes, so the direction is taken from
* the input stage. SET (M restored) with SETQ (the input IM restored)
* sets the latch, RST (P restored) with RSTQ (IP restored) resets it,
* and OUT follows P from the write edge in both directions. In a hold
* every restored input is low, so both stacks are off and the latch
* keeps its state.
.subckt sro_out SET SETQ RST RSTQ OUT VDD VSS

* set and reset stacks, twice the latch NMOS to win against its PMOS
xsa  qb   SET  sn   VSS sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsb  sn   SETQ VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xra  q    RST  rn   VSS sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrb  rn   RSTQ VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* latch
xlpa q    qb   VDD  VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlna q    qb   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlpb qb   q    VDD  VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlnb qb   q    VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* output driver into the quantizer
xpo  OUT  qb   VDD  VDD sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xno  OUT  qb   VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* estimated output wire load
cw_o OUT VSS 3f

.ends sro_out

* ------------------------------------------------------------------
* Edge-count correction
* ------------------------------------------------------------------
* A four-stage twisted ring can also hold three edges, and this ring
* then stalls. One stage then differs from both neighbours, and this
* pair of paths gives that stage a second write path into the shared
* tail whenever the next stage already differs from it. The stage
* completes first, and the two edges around it annihilate. With one
* edge the next stage always equals the stage being written, so both
* paths stay off.
.subckt sro_fix IP IM P M S NP NM VSS
xfa  M  IP ma  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfb  ma NP S   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfc  P  IM pa  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfd  pa NM S   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends sro_fix

* ------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------
.subckt sro_ring UP VBS P0 P1 P2 P3 VDD VSS

* gate inverter for the PMOS switches
xpi  upb UP  VDD VDD sg13_lv_pmos w=1.0u  l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xni  upb UP  VSS VSS sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* Write tail, 0.92 of a replica tail in sro_lock, longer than the first
* cut (0.25u x 1u) for matching at the same current density
xnt  vn  VBS VSS VSS sg13_lv_nmos w=1.0u  l=4.0u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* Keeper rail limit, about 150 nA, far below the write current. It is
* switched off during a hold, because the keepers would otherwise pull
* every low node down, and the tail recharges them in a burst that
* speeds up the stage in transit at the next gate pulse.
xnk  vkl VBS VSS VSS sg13_lv_nmos w=0.15u l=10u   as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnks vk  UP  vkl VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* During a hold the tail flows through a copy of a write path, so VN
* stays up and a gate pulse starts without a burst of write current.
* One device of twice the length stands for the switch and write
* device in series.
xdsw VDD upb vn  VSS sg13_lv_nmos w=0.15u l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* four stages, twisted at the closure
xs0  c3 t3 t0 c0 s0 pb0 mb0 UP upb vn vk VDD VSS sro_cell
xs1  t0 c0 t1 c1 s1 pb1 mb1 UP upb vn vk VDD VSS sro_cell
xs2  t1 c1 t2 c2 s2 pb2 mb2 UP upb vn vk VDD VSS sro_cell
xs3  t2 c2 t3 c3 s3 pb3 mb3 UP upb vn vk VDD VSS sro_cell
xfix c3 t3 t0 c0 s0 t1 c1 VSS sro_fix

* output latches, the closure swaps the input nodes of stage 0
xo0  mb0 pb3 pb0 mb3 P0 VDD VSS sro_out
xo1  mb1 mb0 pb1 pb0 P1 VDD VSS sro_out
xo2  mb2 mb1 pb2 pb1 P2 VDD VSS sro_out
xo3  mb3 mb2 pb3 pb2 P3 VDD VSS sro_out

.ends sro_ring

* ------------------------------------------------------------------
* Pair
* ------------------------------------------------------------------
.subckt sro_pair UP DN VBS PP0 PP1 PP2 PP3 PM0 PM1 PM2 PM3 VDD VSS
xsrop UP VBS PP0 PP1 PP2 PP3 VDD VSS sro_ring
xsrom DN VBS PM0 PM1 PM2 PM3 VDD VSS sro_ring
.ends sro_pair
