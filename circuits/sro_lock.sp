* ------------------------------------------------------------------
* sro_lock.sp  delay-locked SRO bias from CLK
* ------------------------------------------------------------------
* lock_stage, lock_cell and lock_fix are copies of sro_stage, sro_cell
* and sro_fix in sro_pair.sp, renamed because every block file must
* stand alone. The stage and the correction paths must stay device for
* device equal to the ring's, since they set the stage delay.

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
* narrow NMOS keeps the threshold above that low. Its PMOS source is
* on UP as in the ring, where it cuts the buffers in a hold; the copies
* here are never gated.
xpo  OUT M UP  VDD sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xno  OUT M VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* the same inverter on P, as in the ring, so both nodes are loaded alike
xpp  pb  P UP  VDD sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnp  pb  P VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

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
* Half-rate drive
* ------------------------------------------------------------------
* One transition enters the line per CLK period, so at lock exactly
* one edge is inside copies 2 to 5 and their shared tail hands over
* from copy to copy as the ring tail does. The divider is a static
* master-slave pair that toggles at each rising CLK edge. The master
* reads dp, which an inverter drives, because a master fed from a node
* that only a keeper holds shares charge with it and follows CLK. A
* slave keeper in place of a clocked feedback gate avoids a fight at
* every edge, and that version stalled the solver on dp at slow.

* clock and its delayed copy
xpck ckb  CLK  VDD  VDD sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnck ckb  CLK  VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpc2 ck2  ckb  VDD  VDD sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnc2 ck2  ckb  VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* The master opens on ckb and ck2, one gate after the slave has shut
* on CLK and ckb, so a new master value cannot reach the slave at the
* falling edge.
xnm1 dp   ckb  ma   VSS sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpm1 dp   ck2  ma   VDD sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpm2 mb   ma   VDD  VDD sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnm2 mb   ma   VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* master keeper, long L so the pass gate overwrites it at slow
xpm3 ma   mb   VDD  VDD sg13_lv_pmos w=0.15u l=1.0u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnm3 ma   mb   VSS  VSS sg13_lv_nmos w=0.15u l=1.0u  as=0.051p ad=0.051p ps=0.98u pd=0.98u

* slave, open while CLK is high
xns1 mb   CLK  sa   VSS sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xps1 mb   ckb  sa   VDD sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* slave keeper, read from the copy-1 drive
xps2 sa   dm   VDD  VDD sg13_lv_pmos w=0.15u l=1.0u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
xns2 sa   dm   VSS  VSS sg13_lv_nmos w=0.15u l=1.0u  as=0.051p ad=0.051p ps=0.98u pd=0.98u

* true and complement drive for copy 1
xpqb dm   sa   VDD  VDD sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnqb dm   sa   VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpq  dp   dm   VDD  VDD sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnq  dp   dm   VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ------------------------------------------------------------------
* Replica line
* ------------------------------------------------------------------
* Replica tails are 1.11 times a ring tail. This detector locks the
* copy-5 buffer edge onto the copy-1 buffer edge with no offset, and
* with tails of 1/0.92 the rings then ran at g = 3.86 at slow and fast
* (hand runs without the quantizer). At 1.13 the lock bench gave 3.60
* at typical and 3.70 at slow, and 1.11 centres typical for the seeds. Copy 1 only shapes the edge into
* copy 2 and has a tail of its own, four times wider. It idles for
* most of a period, its tail node and low side then fall to VSS, and
* the next write fights a fully driven PMOS, which stalls a copy on the
* replica current at typical below 0.5 V on the tail gates.
xnt1 vn1  vbl  VSS  VSS sg13_lv_nmos w=4.44u  l=4.0u as=1.51p ad=1.51p ps=8.88u pd=8.88u
xnt  vn   vbl  VSS  VSS sg13_lv_nmos w=1.11u  l=4.0u as=0.377p ad=0.377p ps=2.90u pd=2.90u

* keeper rails, as in the ring
xnk1 vk1  vbl  VSS  VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnk  vk   vbl  VSS  VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* five copies, never gated
xc1  dp   dm   p1 m1 s1 r1  VDD VSS vn1 vk1 VDD VSS lock_cell
xc2  p1   m1   p2 m2 s2 o2  VDD VSS vn  vk  VDD VSS lock_cell
xc3  p2   m2   p3 m3 s3 o3  VDD VSS vn  vk  VDD VSS lock_cell
xc4  p3   m3   p4 m4 s4 o4  VDD VSS vn  vk  VDD VSS lock_cell
xc5  p4   m4   p5 m5 s5 f5  VDD VSS vn  vk  VDD VSS lock_cell
xfix p1   m1   p2 m2 s2 p3 m3 VSS lock_fix

* The detector times only falling stage nodes, each seen through the
* same buffer, so the rise and fall skew of the buffer cancels.
* Copies 1 and 5 get a second buffer on P for the other polarity.
xpr  r1b  p1   VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnr  r1b  p1   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpf  f5b  p5   VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnf  f5b  p5   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* input load of a sixth copy
xl1  VSS  p5   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xl2  VSS  m5   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* sampling flip-flop input of the ring outputs, estimated
cw_o2  o2  VSS 1.5f
cw_o3  o3  VSS 1.5f
cw_o4  o4  VSS 1.5f

* second buffers, output wire load as in lock_cell
cw_r1b r1b VSS 3f
cw_f5b f5b VSS 3f

* ------------------------------------------------------------------
* Detector
* ------------------------------------------------------------------
* Copy 5 rising (f5) pairs with the next copy-1 fall (r1b), copy 5
* falling (f5b) with the next copy-1 rise (r1). The slow PMOS rise
* makes the other buffer of each copy fall late, so a flag is taken
* from levels only while its pair is armed. A pair is armed by a
* C element once both of its inputs are low and disarmed once both are
* high, which both compared edges do. A down flag is f5 high with r1b
* still low, an up flag r1b high with f5 still low, and no flag has a
* reset pulse. The reference reaches the pump through one inverter and
* the feedback through two, so both compared buffers carry the same
* load and the pump gates hang on strong drivers. Loaded straight from
* f5, the pump gates slowed its rise to 1 ns at slow.

* arm latch of the f5 pair
xpa1 na1   r1b   VDD  VDD sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpa2 arma  f5    na1  VDD sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xna1 arma  f5    na2  VSS sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xna2 na2   r1b   VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpa3 armab arma  VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xna3 armab arma  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpa4 arma  armab VDD  VDD sg13_lv_pmos w=0.15u l=1.0u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
xna4 arma  armab VSS  VSS sg13_lv_nmos w=0.15u l=1.0u  as=0.051p ad=0.051p ps=0.98u pd=0.98u

* arm latch of the f5b pair
xpb1 nb1   r1    VDD  VDD sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpb2 armb  f5b   nb1  VDD sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnb1 armb  f5b   nb2  VSS sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnb2 nb2   r1    VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpb3 armbb armb  VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnb3 armbb armb  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpb4 armb  armbb VDD  VDD sg13_lv_pmos w=0.15u l=1.0u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnb4 armb  armbb VSS  VSS sg13_lv_nmos w=0.15u l=1.0u  as=0.051p ad=0.051p ps=0.98u pd=0.98u

* reference complements
xpi1 refa  r1b   VDD  VDD sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xni1 refa  r1b   VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpi2 refb  r1    VDD  VDD sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xni2 refb  r1    VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* feedback drivers
xpj1 f5n   f5    VDD  VDD sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnj1 f5n   f5    VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpj2 f5d   f5n   VDD  VDD sg13_lv_pmos w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnj2 f5d   f5n   VSS  VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpg1 f5bn  f5b   VDD  VDD sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xng1 f5bn  f5b   VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpg2 f5bd  f5bn  VDD  VDD sg13_lv_pmos w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xng2 f5bd  f5bn  VSS  VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ------------------------------------------------------------------
* Start
* ------------------------------------------------------------------
* enb follows VDD up through its capacitor and en stays at VSS, so vbl
* is held at VDD (largest current, shortest delay) and both arm latches
* are held disarmed until the start lets go. The first edge then enters
* a line at full current, so the loop starts from the short side and
* cannot settle on two periods. Without a clock the line is static and
* the two inputs of each C element differ, so an arm state taken up
* while the supply ramps would hold a down flag and drain vbl until the
* replica tails starve; with vbl starved the line stops and gives no
* flag, so the lock cannot come back. The start therefore lets go only
* at a rising CLK edge after vbl has come up: the prime latch below is
* set by CLK low with vbl high, and the start latch by CLK high with the
* prime latch set. A clock that runs while the supply ramps, or idles
* high or low, lets go at its first rising edge after that (runs at the
* three corners with the clock running from t = 0, first rising at
* 10 ns, idling low for 100 ns and 1 us, and idling high for 100 ns and
* 1 us; a 2 us supply ramp with the clock running at typical only).
xea  enb  en   VDD  VDD sg13_lv_pmos w=0.15u l=1.0u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
xeb  enb  en   VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xec  en   enb  VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xed  en   enb  VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcen en   VSS  cap_cmim w=4u l=4u
xceb VDD  enb  cap_cmim w=4u l=4u

* release, CLK high with the prime latch set, far stronger than the
* 0.15u/1.0u pull-up of enb
xes  enb  CLK  esx  VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xep  esx  pr   VSS  VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Prime latch, a copy of the start latch: pr powers up low with its
* capacitor and prb follows VDD.
xqa  prb  pr   VDD  VDD sg13_lv_pmos w=0.15u l=1.0u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
xqb  prb  pr   VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqc  pr   prb  VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqd  pr   prb  VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcpr pr   VSS  cap_cmim w=4u l=4u
xcpb VDD  prb  cap_cmim w=4u l=4u

* Prime, CLK low (ckb high) with vbl high. With the capacitor of prb
* pulling it up with VDD, the stack set the latch only once vbl was near
* VDD: with the clock running from t = 0 at 17.4, 20.6 and 16.2 ns
* (typical, slow, fast; vbl 0.96, 1.03 and 1.01 V, hand runs), and the
* start let go at the next rising edge, at 20.9, 22.3 and 20.7 ns. Once
* set, both devices sit at VSS and do not kick vbl.
xqp  prb  ckb  qx   VSS sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqv  qx   vbl  VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Arm resets. Each outpulls its C element's two 0.6u PMOS in series,
* which both inputs low turn on while the supply ramps.
xra  arma enb  VSS  VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xrb  armb enb  VSS  VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* start switch
xpst vbl  en   VDD  VDD sg13_lv_pmos w=4.0u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* The ring tails are held off while the start latch is set, so VBS
* rises from VSS through the filter when the clock starts, as it does
* from a supply ramp, and meets the falling vbl in a few cycles instead
* of trailing it down from VDD by several filter time constants. Until
* the first CLK high it draws VDD over the filter resistor, 13 to 37 uA
* at the three corners in hand runs.
xsv  VBS  enb  VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ------------------------------------------------------------------
* Charge pump and filter
* ------------------------------------------------------------------
* Each flag is a stack of three switches on vbl with the feedback gate
* on top, so a down flag opens onto lower nodes that already sit at
* the pump rail. Current sources on vbl with the switches at the rails
* were tried, and their source nodes gave a fixed charge at every flag
* and a period-4 limit cycle with 2.2% ripple at fast.

* down
xda1 vbl  f5d   da1  VSS sg13_lv_nmos w=2.0u  l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xda2 da1  arma  da2  VSS sg13_lv_nmos w=2.0u  l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xda3 da2  refa  cpd  VSS sg13_lv_nmos w=2.0u  l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdb1 vbl  f5bd  db1  VSS sg13_lv_nmos w=2.0u  l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdb2 db1  armb  db2  VSS sg13_lv_nmos w=2.0u  l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdb3 db2  refb  cpd  VSS sg13_lv_nmos w=2.0u  l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* up
xua1 vbl  f5d   ua1  VDD sg13_lv_pmos w=3.0u  l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xua2 ua1  refa  ua2  VDD sg13_lv_pmos w=3.0u  l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xua3 ua2  armab cpu  VDD sg13_lv_pmos w=3.0u  l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xub1 vbl  f5bd  ub1  VDD sg13_lv_pmos w=3.0u  l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xub2 ub1  refb  ub2  VDD sg13_lv_pmos w=3.0u  l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xub3 ub2  armbb cpu  VDD sg13_lv_pmos w=3.0u  l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* Both pump currents follow the tail current, so each flag moves the
* log of the tail current by a fixed share of the period error. The
* pump mirror is 3.6 times the replica tail in size and the pump has no
* boost. At 2.7 times, hand runs settled in 15.8 cycles at slow against
* 16.1 and in 12.5 at fast against 7.4.
xncs cpd  vbl   VSS  VSS sg13_lv_nmos w=4.0u  l=4.0u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnum vum  vbl   VSS  VSS sg13_lv_nmos w=4.0u  l=4.0u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpum vum  vum   VDD  VDD sg13_lv_pmos w=4.0u  l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpcs cpu  vum   VDD  VDD sg13_lv_pmos w=4.0u  l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* the filter is this 0.5 pF and the tail gates
xcf  vbl  VSS  cap_cmim w=18.3u l=18.3u

* The line and the pump kick the loop node at every transition. This
* 20 ns low-pass keeps those kicks out of the ring tails, and it is
* outside the loop. With 10 ns the lock bench gave 1.44% ripple at
* typical.
xrf  vbl  VBS  VSS  rhigh w=0.5e-6 l=17e-6
xco  VBS  VSS  cap_cmim w=14u l=14u

* estimated wire loads, removed once the block is drawn
cw_vbl vbl VSS 10f
cw_vbs VBS VSS 10f

.ends sro_lock
