* ------------------------------------------------------------------
* linco_dff.sp  TSPC flip-flop, inverting output
* ------------------------------------------------------------------
* QB takes the complement of D at each rising CLK edge. Nine devices
* against 34 in a kit flip-flop keeps the core near its device budget.
* Every node is dynamic, so the clock must keep running (all users are
* clocked by free-running rings or CLK).

.subckt linco_dff D CLK QB VDD VSS

* input latch, transparent while CLK is low
xp1 a   D   VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp2 x   CLK a   VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn1 x   D   VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* precharged stage
xp3 y   CLK VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn2 y   x   b   VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xn3 b   CLK VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* output stage, evaluates while CLK is high
xp4 QB  y   VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn4 QB  CLK c   VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xn5 c   y   VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

.ends linco_dff
