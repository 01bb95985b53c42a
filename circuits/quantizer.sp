* ------------------------------------------------------------------
* quantizer.sp  SRO samplers, toggle flip-flops and unit decode
* ------------------------------------------------------------------
* Stage k selects unit k when it toggles high and unit k+4 when it
* toggles low. A unit claimed by both SROs in the same sample stays on
* the DAC's park node, and the code is unchanged by that, because it
* counts the unit once for each SRO and the two cancel.
*
* All sixteen flip-flops share ck (CLK itself) and ckb. The toggle bit
* is latched rather than decoded: the toggle flip-flop's slave takes the
* xor of its own master (LAST) and the sampling master, which both hold
* while CK is high. Each select line is driven by its own inverter from
* a complement node of the decode. For a toggle between two quiet
* samples, a select pulse starts and ends at the toggle slave's DB for
* both directions. Between two toggles of one stage the sampler slave
* moves the pulse from one line to the other.

* ------------------------------------------------------------------
* Sampling flip-flop
* ------------------------------------------------------------------
.subckt q_sample D CK CKB MT MB Q QB VDD VSS

* master, open while CK is low; the input pair is the smallest that
* passes both levels, so the SRO output driver sees about 1 fF
xni    m     CKB   D     VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpi    m     CK    D     VDD  sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u

* master loop, closed while CK is high. P twice N puts the trip point
* near mid-supply, where a crossing sample meets the loop's highest
* gain; the width charges both slaves within about 0.2 ns at slow
xpm    MB    m     VDD   VDD  sg13_lv_pmos w=1.60u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xnm    MB    m     VSS   VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xpf    MT    MB    VDD   VDD  sg13_lv_pmos w=1.60u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xnf    MT    MB    VSS   VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
* loop pass wider than the input pair, so MT stays strong for the xnor
xnk    m     CK    MT    VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpk    m     CKB   MT    VDD  sg13_lv_pmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u

* Slave, open while CK is high. The NMOS is narrower than the master
* loop pass, so the steering moves no earlier than the other SRO's
* toggle bit (with 0.6u, a narrower xor and a symmetric DB inverter, a
* cancel after a toggle gave full select pulses in the logic check)
xns    QB    CK    MB    VSS  sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xps    QB    CKB   MB    VDD  sg13_lv_pmos w=0.90u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
* drives the steering gates and the samples-differ pass gates
xpq    Q     QB    VDD   VDD  sg13_lv_pmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xnq    Q     QB    VSS   VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
* keeper at about a tenth of the writer's current, so every write wins
xpw    QB    Q     VDD   VDD  sg13_lv_pmos w=0.15u l=0.80u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnw    QB    Q     VSS   VSS  sg13_lv_nmos w=0.15u l=0.80u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends q_sample

* ------------------------------------------------------------------
* Toggle flip-flop
* ------------------------------------------------------------------
* D is 1 when the sample differs from LAST. Both xor inputs come from
* masters that are closed while the slave is open, so D settles once
* per cycle and never glitches on a back-to-back toggle.
.subckt q_toggle S CK CKB MT MB D DB VDD VSS

* master, holds LAST while CK is high
xnl    l     CKB   S     VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpl    l     CK    S     VDD  sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
* drives only the xor gates
xpm    lb    l     VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnm    lb    l     VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* keeper at about a tenth of the writer's current
xpw    l     lb    VDD   VDD  sg13_lv_pmos w=0.15u l=0.80u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnw    l     lb    VSS   VSS  sg13_lv_nmos w=0.15u l=0.80u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* xor of the new sample and LAST; wide, since D also carries the 5 fF
* code load and must switch with the sampler slave
xna    x     l     MB    VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpa    x     lb    MB    VDD  sg13_lv_pmos w=1.50u l=0.13u as=0.510p ad=0.510p ps=3.68u pd=3.68u
xnb    x     lb    MT    VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpb    x     l     MT    VDD  sg13_lv_pmos w=1.50u l=0.13u as=0.510p ad=0.510p ps=3.68u pd=3.68u

* slave, open while CK is high
xns    D     CK    x     VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xps    D     CKB   x     VDD  sg13_lv_pmos w=1.50u l=0.13u as=0.510p ad=0.510p ps=3.68u pd=3.68u
* D, the slave node, is also the code output. DB is the data of two
* select lines and the cancel gate of the other SRO's two. Its fall
* starts a pulse and sets a cancel, its rise ends a pulse and clears
* the cancel. The strong NMOS and weak PMOS move the cancel earlier and
* its release later than the steering, and lengthen each
* pulse by about the charge its edges lose at the DAC switch (select
* bench at slow, INP: -2.54% of unit charge with 1.2u/1.0u, -1.29% with
* 0.3u/2.0u)
xpd    DB    D     VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnd    DB    D     VSS   VSS  sg13_lv_nmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
* keeper at about a tenth of the writer's current
xpk    D     DB    VDD   VDD  sg13_lv_pmos w=0.15u l=0.80u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnk    D     DB    VSS   VSS  sg13_lv_nmos w=0.15u l=0.80u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends q_toggle

* ------------------------------------------------------------------
* Unit decode for stage k of both SROs
* ------------------------------------------------------------------
* The decode works on complement nodes (z), one inverter per select
* line. A toggle of SRO_P is cancelled when DM and q (both samples
* equal) are high. The uncancelled toggle brings DPB low onto wp, and
* the sample steers wp to the rise or the fall node. The node not
* selected is pulled up by its own steering PMOS, and when there is no
* uncancelled toggle the other node follows it through the bridge
* (DP low, or DM and q high), so both lines are driven low.
* Hazard: a cancel after a toggle is safe only while the steering
* moves no earlier than DMB falls. The sampler slave and the DB inverter
* are sized for that race, which at slow still leaves runts of up to
* 0.42 V on the line of the cancelled unit (logic check, 15 cycles).
.subckt q_steer SP SPB DP DPB SM SMB DM DMB TPR TPF TMR TMF VDD VSS

* qb changes only when one SRO toggles alone, when it is not used, so
* it may settle slowly; small pass devices keep its charge from
* disturbing the sampler nodes that feed it
xnq1   qb    SP    SMB   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpq1   qb    SPB   SMB   VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnq2   qb    SPB   SM    VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpq2   qb    SP    SM    VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* SRO_P selects
xnep1  wp    DMB   DPB   VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnep2  wp    qb    DPB   VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnrp   zpr   SP    wp    VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnfp   zpf   SPB   wp    VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xprp   zpr   SP    VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpfp   zpf   SPB   VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* weak bridge, so a pulse ends when DPB rises and not when DP falls
xptp   zpr   DP    zpf   VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpcp1  zpr   DMB   cp    VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpcp2  cp    qb    zpf   VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* select drivers, for a DAC switch, its park NOR and the wire, about 8 fF
xpop   TPR   zpr   VDD   VDD  sg13_lv_pmos w=2.20u l=0.13u as=0.748p ad=0.748p ps=5.08u pd=5.08u
xnop   TPR   zpr   VSS   VSS  sg13_lv_nmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpoq   TPF   zpf   VDD   VDD  sg13_lv_pmos w=2.20u l=0.13u as=0.748p ad=0.748p ps=5.08u pd=5.08u
xnoq   TPF   zpf   VSS   VSS  sg13_lv_nmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* SRO_M selects
xnem1  wm    DPB   DMB   VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnem2  wm    qb    DMB   VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnrm   zmr   SM    wm    VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnfm   zmf   SMB   wm    VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xprm   zmr   SM    VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpfm   zmf   SMB   VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* weak bridge, so a pulse ends when DMB rises and not when DM falls
xptm   zmr   DM    zmf   VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpcm1  zmr   DPB   cm    VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpcm2  cm    qb    zmf   VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* select drivers, for a DAC switch, its park NOR and the wire, about 8 fF
xpom   TMR   zmr   VDD   VDD  sg13_lv_pmos w=2.20u l=0.13u as=0.748p ad=0.748p ps=5.08u pd=5.08u
xnom   TMR   zmr   VSS   VSS  sg13_lv_nmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpon   TMF   zmf   VDD   VDD  sg13_lv_pmos w=2.20u l=0.13u as=0.748p ad=0.748p ps=5.08u pd=5.08u
xnon   TMF   zmf   VSS   VSS  sg13_lv_nmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends q_steer

* ------------------------------------------------------------------
* Quantizer
* ------------------------------------------------------------------
.subckt quantizer CLK PP0 PP1 PP2 PP3 PM0 PM1 PM2 PM3 DP0 DP1 DP2 DP3
+ DM0 DM1 DM2 DM3 TP0 TP1 TP2 TP3 TP4 TP5 TP6 TP7
+ TM0 TM1 TM2 TM3 TM4 TM5 TM6 TM7 VDD VSS

* ckb, made once for all sixteen flip-flops (about 45 fF); ck is CLK.
* The width keeps ckb within about 50 ps of CLK, which bounds the overlap
* of master and slave at both edges
xcp    ckb   CLK   VDD   VDD  sg13_lv_pmos w=6.00u l=0.13u as=2.040p ad=2.040p ps=12.68u pd=12.68u
xcn    ckb   CLK   VSS   VSS  sg13_lv_nmos w=3.00u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u

* SRO_P samplers
xsp0 PP0 CLK ckb mtp0 mbp0 sp0 sbp0 VDD VSS q_sample
xsp1 PP1 CLK ckb mtp1 mbp1 sp1 sbp1 VDD VSS q_sample
xsp2 PP2 CLK ckb mtp2 mbp2 sp2 sbp2 VDD VSS q_sample
xsp3 PP3 CLK ckb mtp3 mbp3 sp3 sbp3 VDD VSS q_sample

* SRO_P toggle flip-flops
xtp0 sp0 CLK ckb mtp0 mbp0 DP0 dbp0 VDD VSS q_toggle
xtp1 sp1 CLK ckb mtp1 mbp1 DP1 dbp1 VDD VSS q_toggle
xtp2 sp2 CLK ckb mtp2 mbp2 DP2 dbp2 VDD VSS q_toggle
xtp3 sp3 CLK ckb mtp3 mbp3 DP3 dbp3 VDD VSS q_toggle

* SRO_M samplers
xsm0 PM0 CLK ckb mtm0 mbm0 sm0 sbm0 VDD VSS q_sample
xsm1 PM1 CLK ckb mtm1 mbm1 sm1 sbm1 VDD VSS q_sample
xsm2 PM2 CLK ckb mtm2 mbm2 sm2 sbm2 VDD VSS q_sample
xsm3 PM3 CLK ckb mtm3 mbm3 sm3 sbm3 VDD VSS q_sample

* SRO_M toggle flip-flops
xtm0 sm0 CLK ckb mtm0 mbm0 DM0 dbm0 VDD VSS q_toggle
xtm1 sm1 CLK ckb mtm1 mbm1 DM1 dbm1 VDD VSS q_toggle
xtm2 sm2 CLK ckb mtm2 mbm2 DM2 dbm2 VDD VSS q_toggle
xtm3 sm3 CLK ckb mtm3 mbm3 DM3 dbm3 VDD VSS q_toggle

* unit decode, rises to units 0 to 3 and falls to units 4 to 7
xd0 sp0 sbp0 DP0 dbp0 sm0 sbm0 DM0 dbm0 TP0 TP4 TM0 TM4 VDD VSS q_steer
xd1 sp1 sbp1 DP1 dbp1 sm1 sbm1 DM1 dbm1 TP1 TP5 TM1 TM5 VDD VSS q_steer
xd2 sp2 sbp2 DP2 dbp2 sm2 sbm2 DM2 dbm2 TP2 TP6 TM2 TM6 VDD VSS q_steer
xd3 sp3 sbp3 DP3 dbp3 sm3 sbm3 DM3 dbm3 TP3 TP7 TM3 TM7 VDD VSS q_steer

* estimated wire loads, removed once the block is drawn; ck and ckb
* both run to all sixteen flip-flops, and each select line runs to
* the DAC array
cw_ck  CLK VSS 20f
cw_ckb ckb VSS 20f
cw_tp0 TP0 VSS 5f
cw_tp1 TP1 VSS 5f
cw_tp2 TP2 VSS 5f
cw_tp3 TP3 VSS 5f
cw_tp4 TP4 VSS 5f
cw_tp5 TP5 VSS 5f
cw_tp6 TP6 VSS 5f
cw_tp7 TP7 VSS 5f
cw_tm0 TM0 VSS 5f
cw_tm1 TM1 VSS 5f
cw_tm2 TM2 VSS 5f
cw_tm3 TM3 VSS 5f
cw_tm4 TM4 VSS 5f
cw_tm5 TM5 VSS 5f
cw_tm6 TM6 VSS 5f
cw_tm7 TM7 VSS 5f

.ends quantizer
