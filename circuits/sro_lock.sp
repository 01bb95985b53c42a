* ------------------------------------------------------------------
* sro_lock.sp  delay-locked SRO bias from CLK
* ------------------------------------------------------------------
* Copies 2 to 5 of the SRO cell are held to exactly one CLK period,
* so each sets four stage delays. The detector pairs every edge that
* leaves copy 5 with the next edge that leaves copy 1. Its up side is
* held in reset until its down side has fired once, which fixes that
* pairing at power-up. VBS starts at VDD (largest current, shortest
* delay), so the loop can never settle on two periods.
*
* lock_stage, lock_cell and lock_fix are copies of sro_stage, sro_cell
* and sro_fix in sro_pair.sp, renamed because every block file must
* stand alone. They must stay device for device equal to those.

* ------------------------------------------------------------------
* Stage
* ------------------------------------------------------------------
.subckt lock_stage IP IM P M S UP UPB VN VK VDD VSS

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

.ends lock_stage

* ------------------------------------------------------------------
* Stage with its output buffer
* ------------------------------------------------------------------
.subckt lock_cell IP IM P M S OUT UP UPB VN VK VDD VSS
xstage IP IM P M S UP UPB VN VK VDD VSS lock_stage

* The ring low follows the tail node, up to 0.45 V at ff, so the
* output is restored. The buffer reads M, so OUT follows P, and its
* narrow NMOS keeps the threshold above that low.
xpo  OUT M VDD VDD sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xno  OUT M VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* estimated output wire load
cw_o OUT VSS 3f

.ends lock_cell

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
.subckt lock_fix IP IM P M S NP NM VSS
xfa  M  IP ma  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfb  ma NP S   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfc  P  IM pa  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfd  pa NM S   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends lock_fix

* ------------------------------------------------------------------
* Lock
* ------------------------------------------------------------------
.subckt sro_lock CLK VBS VDD VSS

* ------------------------------------------------------------------
* Replica line
* ------------------------------------------------------------------
* clock complement for the first copy
xpc  clkb CLK  VDD  VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnc  clkb CLK  VSS  VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Copy 1 only shapes the edge, so its tail is doubled to keep it
* following CLK whatever VBS does.
xnt1 vn1  VBS  VSS  VSS sg13_lv_nmos w=2.174u l=4.0u as=0.739p ad=0.739p ps=4.81u pd=4.81u

* Replica tails, each 1/0.92 of a ring tail. Copies 2 and 3 share one
* tail and copies 4 and 5 the other: at lock one copy of each pair is
* always being written, so each tail hands over from copy to copy as
* the ring tail does, and both deliver the same charge per write.
xnta vna  VBS  VSS  VSS sg13_lv_nmos w=1.087u l=4.0u as=0.37p ad=0.37p ps=2.85u pd=2.85u
xntb vnb  VBS  VSS  VSS sg13_lv_nmos w=1.087u l=4.0u as=0.37p ad=0.37p ps=2.85u pd=2.85u

* keeper rails, as in the ring
xnk1 vk1  VBS  VSS  VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnka vka  VBS  VSS  VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnkb vkb  VBS  VSS  VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* five copies, never gated
xc1  CLK  clkb p1 m1 s1 ref VDD VSS vn1 vk1 VDD VSS lock_cell
xc2  p1   m1   p2 m2 s2 a2  VDD VSS vna vka VDD VSS lock_cell
xc3  p2   m2   p3 m3 s3 a3  VDD VSS vna vka VDD VSS lock_cell
xc4  p3   m3   p4 m4 s4 a4  VDD VSS vnb vkb VDD VSS lock_cell
xc5  p4   m4   p5 m5 s5 fb  VDD VSS vnb vkb VDD VSS lock_cell

* one of the four timed copies carries the correction paths, as one of
* the four ring stages does
xfix p1   m1   p2 m2 s2 p3 m3 VSS lock_fix

* input load of a sixth copy
xl1  VSS  p5   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xl2  VSS  m5   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* sampling flip-flop input of the ring outputs, estimated
cw_a2 a2 VSS 1.5f
cw_a3 a3 VSS 1.5f
cw_a4 a4 VSS 1.5f

* ------------------------------------------------------------------
* Phase detector
* ------------------------------------------------------------------
* Each side arms while its input is low and fires on the rising edge.
* bu and bd are the active-low up and down flags, and both fired
* together discharge the armed nodes through rst.

* reference side, copy 1
xpu1 xu   rst  VDD  VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpu2 au   ref  xu   VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnu1 au   rst  VSS  VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnu0 au   enb  VSS  VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpu3 bu   au   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnu2 bu   ref  yu   VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnu3 yu   au   zu   VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* A copy-1 edge may raise the up flag only to close a down flag, or
* while the edge sent one period earlier is still inside the line
* (copy 3 or copy 4 output high), which holds for four stage delays
* from 0.67 to 2 periods. An edge of the same period, the wrong pairing
* after a lost or extra edge, finds both low, so the pairing mends
* itself within a cycle.
xng3 zu   a3   VSS  VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xng4 zu   a4   VSS  VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xngd zu   dn   VSS  VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* feedback side, copy 5
xpd1 xd   rst  VDD  VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpd2 ad   fb   xd   VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnd1 ad   rst  VSS  VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpd3 bd   ad   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnd2 bd   fb   yd   VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnd3 yd   ad   VSS  VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpdn dn   bd   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xndn dn   bd   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* reset, both flags low
xpr1 xr   bu   VDD  VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpr2 rst  bd   xr   VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnr1 rst  bu   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnr2 rst  bd   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Start latch. enb follows VDD up through its capacitor, so the up
* side is held in reset from power-up until the first down flag.
xea  enb  en   VDD  VDD sg13_lv_pmos w=0.15u l=1.0u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
xeb  enb  en   VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xec  en   enb  VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xed  en   enb  VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xes  enb  dn   VSS  VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcen en   VSS  cap_cmim w=4u l=4u
xceb VDD  enb  cap_cmim w=4u l=4u

* Both flags follow VDD up, so the detector starts idle and cannot
* drain the filter before CLK runs. Equal on both sides, so the
* detector stays balanced.
xcbu VDD  bu   cap_cmim w=3u l=3u
xcbd VDD  bd   cap_cmim w=3u l=3u

* ------------------------------------------------------------------
* Charge pump and filter
* ------------------------------------------------------------------
* Both pump currents follow the tail current, about one ring tail. Each flag then moves the log of the tail current by about half
* of the log of its period error, from any start, so the loop comes down
* fast from VDD without overshooting to a stage delay of half a period,
* where the line would drop pulses.
xnsw VBS  dn   cpd  VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xncs cpd  VBS  VSS  VSS sg13_lv_nmos w=1.0u l=4.0u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnum vum  VBS  VSS  VSS sg13_lv_nmos w=1.0u l=4.0u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpum vum  vum  VDD  VDD sg13_lv_pmos w=1.0u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpcs cpu  vum  VDD  VDD sg13_lv_pmos w=1.0u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpsw VBS  bu   cpu  VDD sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Start switch. VBS is held at VDD (largest current, shortest delay)
* until the first down flag sets the start latch.
xpst VBS  en   VDD  VDD sg13_lv_pmos w=4.0u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* the filter is this 0.5 pF and the tail gates
xcf  VBS  VSS  cap_cmim w=18.3u l=18.3u

* estimated wire loads, removed once the block is drawn
cw_vbs VBS VSS 20f

.ends sro_lock
