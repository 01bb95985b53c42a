* ------------------------------------------------------------------
* linco_core.sp  ring-oscillator delta-sigma converter core
* ------------------------------------------------------------------
* The input current sums straight into the CCO_P supply node, so IIN
* and INP are one net.

.subckt linco_core IIN IREF CLK DP0 DP1 DP2 DP3 DM0 DM1 DM2 DM3 VDD VSS

xbias  IREF vbp vbpc vbn vbnc VDD VSS bias
xlock  CLK vbs VDD VSS sro_lock

xcco   IIN inm ckp ckm vbp vbpc VDD VSS cco_pair
xpfd   ckp ckm up dn VDD VSS pfd
xsro   up dn vbs pp0 pp1 pp2 pp3 pm0 pm1 pm2 pm3 VDD VSS sro_pair

xquant CLK pp0 pp1 pp2 pp3 pm0 pm1 pm2 pm3 DP0 DP1 DP2 DP3 DM0 DM1 DM2 DM3
+      tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tm0 tm1 tm2 tm3 tm4 tm5 tm6 tm7 VDD VSS quantizer

xdac   IIN inm tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tm0 tm1 tm2 tm3 tm4 tm5 tm6 tm7
+      vbn vbnc VDD VSS dac

.ends linco_core
