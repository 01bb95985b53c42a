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
* Edge detector
* ------------------------------------------------------------------
* Tri-state detector on rising inputs. BU (active low) asks for more
* tail current, DN for less. ENB high holds the up side in reset.
.subckt lock_detector REF FB LATE ENB BU DN VDD VSS

* reference side
xpu1 xu   rst  VDD  VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpu2 au   REF  xu   VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnu1 au   rst  VSS  VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnu0 au   ENB  VSS  VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpu3 BU   au   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnu2 BU   REF  yu   VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnu3 yu   au   zu   VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* A reference edge may raise the up flag only to close a down flag, or
* while the feedback edge it pairs with is still inside the line (LATE
* high). After a slip the wrong reference edge finds both low, so the
* pairing mends itself within one cycle.
xngl zu   LATE VSS  VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xngd zu   DN   VSS  VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* feedback side
xpd1 xd   rst  VDD  VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpd2 ad   FB   xd   VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnd1 ad   rst  VSS  VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnd0 ad   VSS  VSS  VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpd3 bd   ad   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnd2 bd   FB   yd   VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnd3 yd   ad   VSS  VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpdn DN   bd   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xndn DN   bd   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* reset while both flags are low
xpr1 xr   BU   VDD  VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpr2 rst  bd   xr   VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnr1 rst  BU   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnr2 rst  bd   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Both flags follow VDD up and both armed nodes stay at VSS, so the
* detector starts idle. At ff, 125 C the copy-5 buffers both sit high
* during the supply ramp, and without the armed-node capacitors a false
* down flag released the start latch and pulled VBS to 0.45 V. The off
* device xnd0 gives the feedback side the load of xnu0.
xcbu VDD  BU   cap_cmim w=3u l=3u
xcbd VDD  bd   cap_cmim w=3u l=3u
xcau au   VSS  cap_cmim w=2u l=2u
xcad ad   VSS  cap_cmim w=2u l=2u

.ends lock_detector

* ------------------------------------------------------------------
* Lock
* ------------------------------------------------------------------
.subckt sro_lock CLK VBS VDD VSS

* ------------------------------------------------------------------
* Half-rate drive
* ------------------------------------------------------------------
* One transition enters the line per CLK period, so at lock exactly
* one edge is inside copies 2 to 5 and their shared tail hands over
* from copy to copy as the ring tail does.
xpa1 a1   half VDD  VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpa2 x1   CLK  a1   VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xna1 x1   half VSS  VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpa3 y1   CLK  VDD  VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xna2 y1   x1   b1   VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xna3 b1   CLK  VSS  VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xpa4 half y1   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xna4 half CLK  c1   VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xna5 c1   y1   VSS  VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* true and complement drive for copy 1
xpq  dp   half VDD  VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnq  dp   half VSS  VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpqb dm   dp   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnqb dm   dp   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ------------------------------------------------------------------
* Replica line
* ------------------------------------------------------------------
* Replica tails are 1/0.92 of a ring tail. Copy 1 only shapes the edge
* into copy 2 and has a tail of its own, four times wider. It idles for
* most of a period, its tail node and low side then fall to VSS, and
* the next write fights a fully driven PMOS, which stalls a copy on the
* replica current at typical below 0.5 V on the tail gates.
xnt1 vn1  vbl  VSS  VSS sg13_lv_nmos w=4.348u l=4.0u as=1.48p ad=1.48p ps=8.70u pd=8.70u
xnt  vn   vbl  VSS  VSS sg13_lv_nmos w=1.087u l=4.0u as=0.37p ad=0.37p ps=2.85u pd=2.85u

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

* The detector compares only falling stage nodes, each seen through
* the same buffer, so the rise and fall skew of the buffer cancels.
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
* Detectors
* ------------------------------------------------------------------
* Copy 5 rising pairs with the next copy-1 fall, copy 5 falling with
* the next copy-1 rise.
xdr  r1b  f5   f5b  enb  bur  dnr  VDD VSS lock_detector
xdf  r1   f5b  f5   enb  buf  dnf  VDD VSS lock_detector

* Start latch. enb follows VDD up through its capacitor and holds both
* up sides in reset until the first down flag, which fixes the pairing.
xea  enb  en   VDD  VDD sg13_lv_pmos w=0.15u l=1.0u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
xeb  enb  en   VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xec  en   enb  VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xed  en   enb  VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xesr enb  dnr  VSS  VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xesf enb  dnf  VSS  VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcen en   VSS  cap_cmim w=4u l=4u
xceb VDD  enb  cap_cmim w=4u l=4u

* ------------------------------------------------------------------
* Charge pump and filter
* ------------------------------------------------------------------
* Both pump currents follow the tail current, so each flag moves the
* log of the tail current by a fixed share of the period error.
xnsr vbl  dnr  cpd  VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnsf vbl  dnf  cpd  VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xncs cpd  vbl  VSS  VSS sg13_lv_nmos w=1.0u l=4.0u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnum vum  vbl  VSS  VSS sg13_lv_nmos w=1.0u l=4.0u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpum vum  vum  VDD  VDD sg13_lv_pmos w=1.0u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpcs cpu  vum  VDD  VDD sg13_lv_pmos w=1.0u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpsr vbl  bur  cpu  VDD sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpsf vbl  buf  cpu  VDD sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Fast approach. A down flag longer than about 2.3 ns (2.8 ns at ss)
* doubles the sink current for the rest of the flag, so the long flags
* of the start come down fast while the short flags near lock see the
* plain pump. A larger boost or a shorter delay overshoots into the
* region beyond one period, where two edges share the tail.

* flag delays
xhr1 hrb  dnr  VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhr2 hrb  dnr  VSS  VSS sg13_lv_nmos w=0.15u l=6.0u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
xhr3 hr   hrb  VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhr4 hr   hrb  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xchr hrb  VSS  cap_cmim w=2u l=2u
xhf1 hfb  dnf  VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhf2 hfb  dnf  VSS  VSS sg13_lv_nmos w=0.15u l=6.0u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
xhf3 hf   hfb  VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhf4 hf   hfb  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xchf hfb  VSS  cap_cmim w=2u l=2u
* boost sink
xfr1 vbl  dnr  fra  VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfr2 fra  hr   cfd  VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xff1 vbl  dnf  ffa  VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xff2 ffa  hf   cfd  VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfc1 cfd  vbl  VSS  VSS sg13_lv_nmos w=1.0u l=4.0u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Start switch. vbl is held at VDD (largest current, shortest delay)
* until the first down flag, so the loop cannot settle on two periods.
xpst vbl  en   VDD  VDD sg13_lv_pmos w=4.0u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* the filter is this 0.5 pF and the tail gates
xcf  vbl  VSS  cap_cmim w=18.3u l=18.3u

* The line and the pump kick the loop node by about 9 mV at every
* transition. This 10 ns low-pass keeps those kicks out of the ring
* tails, and it is outside the loop.
xrf  vbl  VBS  VSS  rhigh w=0.5e-6 l=17e-6
xco  VBS  VSS  cap_cmim w=10u l=10u

* estimated wire loads, removed once the block is drawn
cw_vbl vbl VSS 10f
cw_vbs VBS VSS 10f

.ends sro_lock
