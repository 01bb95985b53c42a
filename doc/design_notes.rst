.. ------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ------------------------------------------------------------------

=====================
Linco design notes
=====================

1 Transistor core
=================

The first transistor core closes the loop of the plan with every block on
kit devices. It holds 787 MOSFETs, against about 500 planned. The table
below gives the count of each block.

=============  ========  ==============================================
Block          MOSFETs   Note
=============  ========  ==============================================
bias           9         cascode mirror, no lock
cco_pair       36        two five-stage rings with tails and restorers
pfd            226       two mod-6 Johnson counters, a full decode and
                         exclusive output gates
sro_pair       88        two four-stage latch rings with per-stage gates
quantizer      356       16 TSPC flip-flops, toggle logic, unit decode
dac            72        eight units of nine devices
=============  ========  ==============================================

The PFD decode (96 devices in twelve four-input NANDs) and the quantizer
gates are the places to cut when the count is revisited.

The core after the corner work holds 1173 MOSFETs, counted from the
subcircuits. The sampler, the SRO output latches and the lock account for
most of the growth, and the count is well over the plan's 800.

=============  ========  ==============================================
Block          MOSFETs   Note
=============  ========  ==============================================
bias           13        low-voltage cascode references
sro_lock       159       half-rate replica line, detectors and pump
cco_pair       36        two five-stage rings with tails and restorers
pfd            226       saturating, XNOR decode and counter hold
sro_pair       198       output latches, restart correction, hold path
quantizer      460       static master-slave samplers, toggle logic
dac            81        eight units and the park driver
=============  ========  ==============================================

2 Design failures
=================

Each failure met while building the core is listed with its cause and fix.
Where a figure is quoted, the run that made it is named. Every figure in
these notes is from schematic simulation (kit transistors with junction
areas and estimated wire loads, no layout); none is from the model or an
extracted layout, since neither exists yet. The SRO-only and block runs
named here were hand-written decks in the build folder and are not
committed; the loop, cco and dac figures come from the committed benches.

2.1 CCO centre frequency
------------------------

The first ring (stages of 14u/28u) ran at 111 MHz at 75 uA with the PFD as
load, short of the 130 MHz aim. The stage capacitance was too large for the
current. Stages of 12u/24u give 129.4 MHz and 1.72 MHz/uA on both rings,
with a gain difference of 0.002% (``signoff sim signoff/linco.toml cco
--corner typical``, schematic).

2.2 Floating DAC bias pin
-------------------------

The first bias cell generated VBN on its IREF node and left the VBN pin
unconnected, so the DAC gates would have floated in the core. The pin is
now tied to the reference diode through an estimated 10 ohm route
(``rw_vbn``).

2.3 DAC unit matching and ratio
-------------------------------

With the reference at 4u/2u the mirror sits near weak inversion (gm/Id
about 10.7), and a 2.4u/2u unit was estimated at 2.4% sigma, above the
specification's 1.5%. The reference is now 6u/6u in five fingers and the
unit 3.7u/6u in three fingers, at gm/Id about 7.5, which gives 0.91% over
40 seeds (``signoff sim signoff/linco.toml dac --corner typical --samples
40``, schematic).

The unit then read 12% low, from the narrow-width effect and a lower source
drain voltage than the reference diode. Fingers of nearly equal width in
reference and unit and a 3u cascode-bias diode bring it to 6.02 uA at
typical, 5.85 uA at slow and 6.19 uA at fast.

Switching a parked unit onto INP at first lifted the cascode drain through
the overlap with the park switch, for a 1.07 fC error at typical. A narrower
park switch (0.3u) cuts this to 0.68 fC. The switch back to park still
breaks before it makes, and the cascode drain sags about 0.1 V for 60 to
90 ps.

2.4 SRO hold and gating
-----------------------

The first gated ring used one switched rail for all stages. A held ring
crept forward, because the stage in transit leaked through the other
stages' on devices. Every stage now has its own NMOS gate switch.

With the PMOS latch pair left ungated, 0.3 ns gate pulses advanced the ring
by nothing, because the latch pulled the part-written stage back during
each hold. The PMOS pair is now switched per stage too.

During a 3 us hold at ff and 125 C the high nodes drooped to 0.66 V. The
PMOS switch is widened to 1u so that its off current holds the node against
the NMOS leakage.

The ring low level rides on the tail node (0.41 V at typical, 0.54 V at
fast), so every stage output is restored by an inverter with a high
threshold before the quantizer samples it.

2.5 SRO gate-pulse gain (open)
------------------------------

Every gating edge shares charge between the switch nodes and the stage in
transit, so each gate pulse advances the ring by about 0.25 edge more than
its width accounts for. Trains of 100 pulses gave 0.63 edges per 1 ns
pulse (0.37 expected) and 0.32 per 0.3 ns pulse (0.11 expected). The loop
sets the mean code through the first integrator, so the DC rows are not
affected, but the error is a pulse-count-dependent gain of the second
integrator. It is listed as the pending item sro_pulse_gain. Larger ring
nodes with more current, or charge compensation per stage, are the
candidate fixes.

2.6 SRO count at the corners (open)
-----------------------------------

The open-loop SRO bias gives g = 3.70 at typical, about 2.2 at slow and
4.74 at fast (block hand runs of the SRO pair with the bias cell). Below
3.4 the loop cannot reach full scale, and above 4.0 the XOR wraps. This is
case 3 of the second review. The delay-locked SRO bias is the pending item
sro_lock. The fast-corner ring also draws 50 uA against 9.6 uA at typical,
which is not yet explained.

2.7 PFD overflow figure
-----------------------

The first comparison of the simulated PFD with the ideal five-state machine
counted every departure longer than 0.3 ns. The PFD answers a CK edge 0.5
to 0.7 ns late at typical, so 135 departures were counted in 500 ns of a
run at +10 uA in which no edge was lost. The loop bench now counts only
departures longer than 1.5 ns, and the same record gives 0.

2.8 PFD range
-------------

The five-state PFD is built from two mod-6 counters and a decode of their
difference. It wraps at a difference of three cycles rather than
saturating at two. An edge that would take the machine past +2 or -2 is
still counted by the pfd_overflows figure, because the ideal machine
saturates and the real one then departs from it. A saturating gate is the
pending item pfd_saturation.

2.9 SRO output skew and the first loop run
------------------------------------------

The first loop run at typical (g = 3.7) tracked with an error of 0.967% FS
and counted 5 SRO overflows after the step. Every one was a sample with
five edges and no more than one gate event. An SRO-only run with the
quantizer as load showed the cause. A stage is written by its falling
node, and the opposite node rises about 1.3 ns later through the weak
latch PMOS. Each output buffer reads one node, so its rising edge follows
the write and its falling edge comes about 1 ns later. Four consecutive
edges then span 4T - 1.06 ns, which is 9.74 ns at g = 3.7, so a fifth edge
can fall inside a 10 ns sample and the XOR wraps.

The write tail was narrowed from 0.27u to 0.25u, which gives g = 3.51 and
a shortest four-edge span of 10.24 ns in the same SRO-only run. The lasting
fix is an output stage that switches on the write edge of both nodes. It is
listed with the pending item sro_pulse_gain, since both come from the
stage and its gating.

The second typical loop run, after the trim, counted 3 SRO overflows after
the step. The typical run after the PFD output fix (section 2.11) counts 5
at g = 3.57, and the slow run also 5: the count moves with small timing
changes, so the trim alone does not hold the row, and it stays on the
pending list after these two recorded attempts.

2.10 Raw file test cases absent in CI
-------------------------------------

The CI run on record for an earlier hand-in failed in pytest: the raw file
cases in tests/cases/ were absent from the checkout that CI ran, so every
parser test that read one raised FileNotFoundError. Raw files are waveform
files, which the project does not commit. The cases are now written by
tests/cases/make_cases.py into a temporary folder at the start of each
pytest session (the cases fixture in tests/conftest.py), and no raw file
is committed.

2.11 PFD outputs at power-up
----------------------------

The first CI run (``.ci/run`` on a clean clone) stopped the slow-corner
loop bench: UP and DN were both high from about 25 to 32 ns of run A,
after the supply ramp. A Johnson counter can power up in one of its two
unused states, and until its first clock edges correct it, the decode can
match both an UP term and a DN term. Each output now goes through a NOR
gate that blocks it while the other decode is active, so UP and DN are
exclusive in every counter state, and both stay low in the unused ones.
This adds eight MOSFETs. The slow-corner loop run after the fix
(``signoff sim signoff/linco.toml loop --corner slow``, schematic) ran
through, and so did the slow corner of the second CI run. The bench
checks UP and DN together only at the start of each comparison window;
exclusivity at other times follows from the gates and was not checked
point by point.

2.12 PFD saturation
-------------------

The first PFD wrapped at a counter difference of three. The detector now
decodes d = nP - nM by comparing each Johnson counter with the other one
advanced by one and by two steps (six XNOR gates on counter bit pairs),
and a counter reloads its own value while d sits at its own end (+2 for
P, -2 for M). The reload keeps every TSPC node refreshed by the
free-running CCO, which a gated clock would not. A state with both ends
decoded, which only an unused Johnson state at power-up can give, holds
neither counter, so the counters cannot lock each other up. The device
count stays at 226. A square-wave pfd bench (CKP at 150 MHz, then
110 MHz, against CKM at 130 MHz, loaded by the SRO pair) drives the
machine into +2 and -2 and compares UP and DN with the ideal saturating
machine. It counts no departure longer than 1.5 ns at typical, slow and
fast (``signoff sim signoff/linco.toml pfd --corner typical``, and
``slow`` and ``fast``, schematic), with UP and DN never high together
after the supply ramp and an edge-to-output delay of at most 0.54, 0.85
and 0.40 ns.

2.13 Quantizer sampler at slow
------------------------------

The TSPC sampler left its output floating when a sample was taken while
an SRO edge crossed CLK, and the slow loop run gave a CLK-to-code delay
of 6.07 ns. A quantizer bench now bisects the offset of an input edge
against the CLK edge (12 steps from +-500 ps, so the last step lies
0.24 ps from the point where the sample moves to the next edge, for a
rising and a falling input) and prints the longest CLK-to-code delay seen
from the edge that took the sample.

The first replacement was a StrongARM sense-amplifier flip-flop with a
NAND latch. At slow (ss, 1.08 V, -40 C) its outputs stalled near 0.6 and
0.54 V for about 3 ns after a close sample, because the threshold
voltages of the cross-coupled NMOS and PMOS add up to about the supply
and the NMOS sources sit on the partly discharged input pair drains. The
bench gave 5.66 ns at slow. A static transmission-gate master-slave
flip-flop regenerates through two inverters with no stack, and gave
2.50 ns at slow in a 16-step hand bisection (0.015 ps from the switching
point). The master loop was then widened and the slave moved behind an
output buffer so that it hardly loads the loop, which gave 2.30 ns in a
13-step hand bisection at slow (a hand copy of the bench deck, schematic).
The delay grows by about 0.25 ns for each halving of the offset, so the
regeneration time constant is about 0.36 ns at slow, and the bound is a
bound at the bench's resolution, not an absolute one. The 12-step bench
gives 0.62 ns at typical and 0.53 ns at fast with the first
master-slave sizing (``signoff sim signoff/linco.toml quantizer --corner
typical`` and ``fast``, schematic). The sampler has 24 devices against 9
in the TSPC flip-flop, so the quantizer grows by 120 devices.

2.14 CCO tail reference at slow
-------------------------------

With the tail reference at 10 uA per 1u/0.5u, the tail overdrive at slow
was about 0.3 V. With V(INP) at 0.78 V and a 1.08 V supply, only 0.30 V
was left for tail and cascode, so the tail went into triode and small
differences of the cascode source became large current errors (69 uA at
slow with a wide-cascode variant, hand deck). The tail now runs at half
that current density (10 uA per 4u/1u) in 17 fingers of 2u/1u, with a
56u/0.5u cascode, and the reference branch carries the same cascode. In a
hand sweep of the drain over 0.35 to 0.80 V the tail holds 85.0 to
83.7 uA at slow, within 0.5% at typical and 86.0 to 86.2 uA at fast. The
fast corner is +1.4% against the 1% aim, because VBN is 0.43 V there and
leaves about 0.14 V across the NMOS reference cascode. A level shift
between that cascode's drain and VBN is the candidate fix (open).

2.15 Zero-current bias state
----------------------------

The NMOS cascode gate VBNC was first fed from VBP, while the VBP reference
branch needs VBNC. From the supply ramp the pair stayed off and the DAC
units drew 6.7 nA (hand run of the clocked dac bench, typical). VBNC now
takes its current from the reference input branch.

2.16 DAC unit source node at slow
---------------------------------

A single short diode for VBNC left the unit source node at 0.13 V at slow.
The unit's bottom device was in triode and the unit read 5.815 uA
(``signoff sim signoff/linco.toml dac_clocked --corner slow``,
schematic). VBNC now comes from a diode and a 10 kohm rppd drop, and the
NMOS cascodes are 1u long. The source node sits at 0.20 to 0.29 V and the
unit reads 5.995 uA at slow (dac bench, schematic).

2.17 Reference input leakage
----------------------------

With IREF on the NMOS diode (about 0.55 V), the 10 Mohm of the bench
reference would take 65 nA (0.65%) from the reference. A common-gate PMOS
input now holds IREF 60 to 85 mV below VDD, so the loss is under 0.1%.

2.18 DAC park node
------------------

Steering at the cascode gates from the VBNC rail was tried first. It drew
5 to 10 uA on average from the rail, the rail fell 0.1 V during clocking,
the unit current fell 8% and the error was -5.5 fC per event (hand deck,
typical). The DAC went back to triode switches with a driven park node.

An NMOS follower from VDD put the park node at 0.54 V at slow and 0.90 V
at fast, against 0.6 V at INP, for +0.32 fC and -1.67 fC per event
(``signoff sim signoff/linco.toml dac_clocked --corner fast``). A
two-stage park driver in the dac block (nine MOSFETs and two MIM
capacitors) now holds the park node at the mean of INP and INM within
1.3 mV. Its only stability evidence is the response to the 24 uA load
step of the first steer (dip 59 to 77 mV, overshoot 5 to 10 mV, settled
in 19 to 22 ns at the three corners); no phase margin was computed.

The clocked bench first read the reference unit current at 200 to 248 ns,
before the bias had settled, and showed a false -0.45 fC at typical. The
reference is now read after the steering pattern. The bias settles 150
to 250 ns after the supply reaches 90%, which the start-up row must
absorb.

The charge error per INM event is -0.32 fC (-0.53% of 60 fC) at slow,
over the 0.5% event budget (``signoff sim signoff/linco.toml
dac_clocked --corner slow``, schematic). The suspected cause is gate
feedthrough at the direct INM-to-INP handover, where the switch threshold
sits near the top of the gate swing at slow. It is not proven, and the row
is pending. Half-size dummy switches or a handover through the park node
are the candidate fixes.

2.19 CCO centre frequency and gain mismatch
-------------------------------------------

With true 85 uA tails, 12u/24u stages ran at 158.4 MHz at a 75 uA ring
current (typical, schematic), against 129 MHz at the first core's 58 uA.
The stages were widened to 14.4u/28.8u for 129.7 MHz, on the assumption
that layout would slow the rings by about 4%. The drawn pair ran about 3%
faster than the schematic with its 5 fF wire estimates instead (section
5.5), 154.1 MHz at fast on the extracted pair. The stages are now
15.3u/30.6u, which gives 114.95 MHz at slow and 143.0 MHz at fast on the
extracted pair alone (``signoff run signoff/cco_pair.toml``), at least 3%
inside 110 and 150 MHz. 15.2u/30.4u stages met the frequency too, but
their contact rows broke Cnt.b in the drawn pair.

Over 20 seeds at typical the gain difference between the rings had a sigma
of 0.343% with 34u/1u tails and 0.349% with 17u/0.5u tails, against the
0.3% of the cco_mismatch row (``signoff sim signoff/linco.toml cco
--corner typical --samples 20``, schematic, 14.4u/28.8u stages). Halving
the tail sigma hardly moved it, so the rest is in the ring devices. The
row is pending, with larger ring devices as the next step.

2.20 SRO rate lock, first attempt
---------------------------------

The first sro_lock drove five replica copies of the SRO stage from CLK,
paired each copy-5 edge with the next copy-1 edge in a tri-state
detector, and set the replica tail from a charge pump on a 0.5 pF MIM
capacitor, with a start latch that holds VBS at VDD until the first
down pulse. It does not lock (``signoff sim signoff/linco.toml lock
--corner typical``, then slow and fast, schematic):

=========  ==============  ==========  =========  ========================
Corner     Settle cycles   Ripple      SRO count  VBS
=========  ==============  ==========  =========  ========================
typical    30.3            0.26%       7.76       1.149 V, pinned high
slow       149.7 (never)   9.26%       4.38       0.587 V, limit cycle
fast       27.3            0.30%       8.98       1.264 V, pinned high
=========  ==============  ==========  =========  ========================

A fixed 10 uA pump into about 1 pF first pulled VBS past lock. Near lock
four stage delays moved from 6.8 to 8.2 to about 15.7 ns within 10 mV of
VBS, the line dropped pulses, and the detector then paired each copy-1
edge with the copy-5 edge of the same period, so VBS ran to VDD. Pump
currents that follow the tail current gave a smooth approach, but the
line still drops an edge at lock: replica tails shared by two copies are
busy all the time there, charge carries from cycle to cycle and the line
delay drifts at a fixed VBS. A tail for each copy was tried too. Its idle
tail node collapses between writes, each write starts with a
charge-sharing step, and four stage delays moved only from 4.7 to 8.4 ns
while VBS fell from 1.0 to 0.44 V (hand decks, typical). A stage whose
pull-ups are cut by their own write input was tried and reverted: both of
its inputs are high during the previous stage's transit, so the two nodes
share charge through the source node, and it has a DC state with every
node low. In the ring itself one tail serves all four stages and exactly
one stage writes at a time, which a line driven from both CLK edges does
not reproduce. An open-loop SRO bias stood in for the lock during
integration (section 2.24) until the second attempt locked (section
2.22).

2.21 SRO restart
----------------

A four-stage twisted ring forced into the three-edge state (0 1 0 0)
stayed there for a whole 200 ns hand run (typical). The stage that
differs from both neighbours now gets a second write path when the next
stage already differs (sro_fix, on stage 0 of each ring), and the same
forced state returns to one edge within 30 ns. The restart bench counts
exactly one circulating edge after power-up and after a 100 us hold at
slow, typical and fast (``signoff sim signoff/linco.toml restart
--corner typical``, and slow and fast, schematic), with revolution
periods of 26.4, 18.9 and 15.4 ns on the bench's diode bias. A second
pair started by .ic in the three-edge state stopped the slow run with
"timestep too small", so the forced-state case rests on the typical hand
run. An ideal current into the bias diode, or 1 pF on VBS, also stopped
the bench at slow; it uses a 200 kohm diode bias, gear and reltol 1e-4.

2.22 SRO rate lock, second attempt
----------------------------------

The line is now driven at half rate. A divide-by-two flip-flop (the TSPC
cell with its output fed back) launches one transition a period, so at
lock exactly one edge is inside copies 2 to 5, which share one tail (1/0.92
of a ring tail) and one keeper rail, as the four stages of a ring do. Copy
1 has its own tail, four times the replica size, because on a
replica-size tail it idled for most of a period and stalled (0.011 uA
in its tail against 2.27 uA in the ring, hand run with VBS forced,
typical). Copies 1 and 5 drive the detectors through a buffer reading
the same node, so every compared edge is a falling stage node. Two
tri-state detectors pair copy-5 rising with the next copy-1 fall and
copy-5 falling with the next copy-1 rise. A mending gate allows an up
flag only while a down flag is pending or the paired edge is still in the
line, a start latch holds the up sides in reset until the first down
flag, and 2u x 2u MIM capacitors keep the armed nodes at VSS during the
supply ramp (without them a false down flag released the latch at fast,
125 C). The pump currents follow the tail current onto 0.5 pF, an extra
sink doubles the down current once a down flag has lasted about 2.3 ns,
and VBS is taken through a 10 ns rhigh and MIM low-pass, which cut the
ripple from the line's 9 mV kicks on the loop node from 1.30% to 0.55%.

The lock bench (``signoff sim signoff/linco.toml lock --corner
typical``, and slow and fast, schematic, before the ring cells gained the
P-side inverter of section 2.23) gave:

=============================  ========  ======  =========  ========
Corner                         Settle    Ripple  SRO count  VBS
=============================  ========  ======  =========  ========
typical                        15.87     0.553%  3.694      0.479 V
slow                           15.59     0.124%  3.637      0.541 V
fast                           11.63     0.281%  3.827      0.422 V
fast at 1.08 V (crossing)      19.92     0.125%  3.794      0.417 V
slow at 125 C (crossing)       42.86     1.709%  3.821      0.738 V
=============================  ========  ======  =========  ========

The replica and ring tails carry 3.06 and 2.82 uA at typical. Once four
stage delays exceed a period, copies 5 and 2 write on the shared tail
together and both slow down, so every extra push of loop gain overshot
(a 0.6x tail capacitor rang, an earlier or stronger extra sink ran away
or lost edges). Half up current gave a limit cycle with 15% ripple, and
double up current a 20-cycle creep. At lock the up flags are about twice
as long as the down flags, for a reason not yet found. At ss, 1.08 V,
125 C the start latch lets go during the ramp and the lock is still
creeping after 1 us (42.9 cycles against 20), so that crossing is open.
The settling misses the 10-cycle aim at every corner.

2.23 SRO outputs and gate-pulse gain
------------------------------------

Both stage nodes are low between a write and the slow PMOS rise,
whichever way the stage goes, so a latch of the two nodes alone cannot
tell the direction. Each stage now restores both nodes with inverters of
equal size, and a small latch per stage is set by the restored M with
the restored input IM and reset by the restored P with the restored
input IP. Both output edges then follow a falling node through the same
gates, and the skew is one regeneration delay of the latch: 0.059, 0.094
and 0.050 ns at typical, slow and fast against 0.2 ns (``signoff sim
signoff/linco.toml sro --corner typical``, and slow and fast,
schematic, on a 200 kohm diode bias with 0.5 pF on VBS). The pair has
214 MOSFETs against 96.

Probing the tail node during pulse trains showed three causes of the
excess advance per gate pulse (0.33 edge for 1.05 ns pulses and 0.22 for
0.35 ns pulses, typical). The tail discharged its node to 0 during every
hold, so each pulse began with a burst of write current. The keeper limit
pulled every low node from 0.26 to 0.18 V within 10 ns of a hold, and the
tail recharged them at the next pulse. The gating edges kicked VBS by
20 mV through the tail's gate. During a hold the tail current is now
steered into a copy of a write path, which holds the tail node near
0.5 V, and the keeper limit is switched off. The error is 0.039, -0.024
and 0.062 edge a pulse at typical, slow and fast (sro bench), and 0.031
and 0.060 for the two widths in a fast hand run biased to g = 3.76, so
the row misses at fast and is pending. The rest comes at the gating edges
themselves. Aligning the NMOS and PMOS switches through a second inverter
made it worse, and halving the PMOS switch changed nothing. The restart
bench still counts one edge after power-up and after the hold at every
corner, and stopped at typical with "timestep too small" after the hold
until the keeper limit was switched as well.

2.24 Loop at typical during integration
---------------------------------------

During integration the core ran on an open-loop SRO bias copied from the
CCO tail reference, sized by estimate for g = 3.7. The typical loop run
(``signoff sim signoff/linco.toml loop --corner typical``, extracted
CCO pair and DAC, before the output latch) measured g = 4.54 and 4.35,
22 SRO overflows after the step, a gain error of +2.27% and a tracking
error of 1.25% FS, with 450 uW. The open-loop bias was dropped when the
second lock locked. The same run first stopped the bench: at zero input
the loop settled with no code change after start-up, and the CLK-to-code
measurement took that as a failure. A run without code changes is now
skipped for that figure, and the bench fails only when no run has one.

2.25 Solver stall on the bench reference
----------------------------------------

The first clean-clone CI run of the core with the lock stopped run A1 of
the loop bench at typical (0.84 us) and at fast (1.04 us) with "timestep
too small" on the bias reference input (xcore.xbias.vg, then iref). The
reference input is a common-gate PMOS fed by the bench's ideal 10 uA
with 10 Mohm, so nothing but device capacitance held that node. The bench
reference now carries 1 pF across it, as a real reference source would.
The block benches had run through with the same reference.

Section 2.55 later removed the positive loop through the input device,
and a run of that core still stopped on iref. The second clean-clone run got past that point, but stopped run A2 at
fast at 1.09 us with "timestep too small" on node xcore.xlock.dp of the
SRO lock, and run A1 at typical at 0.969 us on the bench input node. Both
were taken up in section 2.26.

2.26 Solver stalls in the loop runs
-----------------------------------

The two decks that stalled in the second clean-clone run were run again by
hand, cut at 1.3 us, eight at a time on the machine. Each stalled again at
the same time and node, so a stall is repeatable for a given deck. The
table gives what each change of the solver settings did.

=======================================  ======================  ======================
Setting (gear and reltol 3e-3 unless     Run A1, typical         Run A2, fast
named)                                   (stall at 0.969 us)     (stall at 1.092 us)
=======================================  ======================  ======================
as in the bench (100 ps step cap)        stall, 0.969 us, iin    stall, 1.092 us, dp
itl4 = 100                               same stall              same stall
gmin = 1e-11                             passes                  same stall
rshunt = 1e12                            passes                  stall, 1.224 us, half
abstol = 1e-10, vntol = 1e-5             stall, 0.618 us, clk    not run to the end
200 ps step cap                          not run to the end      stall, 0.103 us, a1
400 ps step cap                          stall, 0.208 us, dm     stall, 0.107 us, clk
trapezoidal integration                  passes                  passes
=======================================  ======================  ======================

The stalls come at nodes that change with every setting (the bench input,
the lock's divider and its buffer, CLK), and a larger step cap brings them
within the first 0.2 us. Trapezoidal integration, which every block bench
already uses, ran both decks through 1.3 us and took 796 and 900
CPU-seconds, against 694 s for 0.969 us and 805 s for 1.092 us on gear.

Trapezoidal integration only moved the stalls. In the next loop runs
(``signoff sim signoff/linco.toml loop --corner typical``, and fast) run
A1 at typical stopped at 1.525 us, again on the bench input node, and run
A2 at fast at 2.902 us on the lock's divider output. A retry on gear
stopped exactly where the hand runs had, so a stall is repeatable for one
deck and moved with every change of the solver settings that was tried. A hand run of the
typical deck that saved every node shows what precedes it. The solver had
taken 100 ps steps through a PFD transition, and dynamic nodes of the PFD
counter sat at -0.27 V and stacked nodes in the quantizer gates at 1.35 V,
with their junctions forward biased, at the last accepted point. The
cause inside the device models is not found.

The benches now share one run function that tries a list of solver
settings in turn and keeps each stalled run beside the next (run_a1,
run_a1_stalled1 and so on). The loop bench tries trapezoidal integration
with a 100 ps step cap, then an 80 ps cap, then gear with a 60 ps cap,
and prints solver_retries and the CPU seconds of every attempt for each
run. The sro bench tries trapezoidal integration and then gear, because
its fast run stopped at 72 ns on gear (reltol 1e-4) and ran through on
trapezoidal integration. A deck that stalls on every setting still fails
the bench.


2.27 Ring pulling in the cco bench
----------------------------------

The gain difference over 20 seeds had a sigma of 1.45% on the extracted
pair against 0.343% on the schematic. The seeds split into two groups. In
10 of the 20 the two rings ran within 0.05% of each other at all three
currents, where the seeds' own frequency spread is about 1.2%, so those
rings were locked to each other. In the other 10 the difference between
the rings moved by up to 1% from one current to the next, as a pulled
pair beating in a five-period window does. Both rings had been given the
same current, so the bench took the pulled gains (clean-clone CI run of
the revision before this change, ``cco`` at typical with 20 samples,
extracted pair).

A first change stepped the rings through 65, 75 and 85 uA in different
orders, so that they were always 10 or 20 uA apart, and timed eight
periods a point. The sigma fell to 0.345% over the same 20 seeds, but the
two nominal rings then differed in gain by +0.97% at fast and +0.98% at
slow against -0.08% at typical. The PFD was driven to +2 at some points
and to -2 at others, and its input load depends on its state, so the
ring frequency moved with the order of the points. The bench now steps
CCO_P through the three currents while CCO_M idles at 45 uA, then CCO_M
while CCO_P idles, so the PFD stays at one end through each ring's three
points. The nominal gain difference is then -0.08%, -0.15% and -0.20% at
typical, slow and fast, and the sigma over the 20 seeds is given in
section 7.

The locking itself is a property of the drawn pair, and it matters to the
converter. At a small input the rings run at nearly one frequency, and if
they lock the phase detector sees no edges to count, so the code stays at
zero. The unlocked seeds differed by 0.2 to 1.3%, and half of the seeds
locked, so the lock range is estimated at 0.3 to 0.4% of the frequency
(about 0.4 MHz, 0.3 uA or 1.5% FS at 1.33 MHz/uA). That estimate bounds a
dead zone of the same order. The loop bench runs no input that small, so
the dead zone is not measured yet (pending item cco_pulling).

2.28 Full-scale accuracy of the locked core
-------------------------------------------

The loop runs of the core with the SRO lock (``signoff sim
signoff/linco.toml loop`` at each corner, extracted CCO pair and DAC,
with the stalled runs repeated as section 2.26 describes) read the -FS
point too large in magnitude. The sinc2 averages were -3.4174 at typical
and -3.4952 at slow against -3.3333, and -3.3121 at fast. The +FS point
was +3.3629 at typical, +3.4441 at slow and +3.2566 at fast, so the gain
error is +4.09% at slow. The ring frequencies locate the error. At -FS at slow
both rings ran at 101.07 to 101.09 MHz, which the cco bench places at
64.3 and 64.4 uA of ring current, so the DAC sank 20.0 uA from INM as the
balance requires. The code then carries 20.0 uA in 3.4952 units, 5.72 uA
a unit against the 5.995 uA of the unit itself. The dac_clocked bench
steers the units from ideal sources with 50 ps edges and finds the
charge of an INM event within 0.47% at slow. A hand copy of that bench
at slow (extracted DAC, schematic bias), with each select line driven instead by a q_nor3 gate of the
quantizer from an inverted copy of the same pulse, gave -1.03% for INP
and -1.82% for INM events, so the slow rising edge of the steering gates
costs about 1.3% of the charge of an event at slow, by shortening the
time each select line holds its switch on and lengthening the overlap
with the park switch. The rest of the 4.7% (the gates' real loads and
inputs, the INM voltage of about 0.7 V at -FS, the PFD's state-dependent
load on the rings) is not yet measured. With two inverters (1.2u/0.6u,
then 2.4u/1.2u) after each q_nor3 in the same hand copy, the errors came
back to -0.27% and -0.57%, so buffered select lines are the first fix.
It is not in the core yet, because every loop run would have to be
repeated, and the dac_clocked bench should then drive the units through
the quantizer's own gates.

At -FS the supply current was also 635 uA against 392 uA at zero input
and 407 uA at +FS (typical, averaged over 0.2 us windows of the same
runs), so 762.6 uW against the 800 uW of the power row. The extra 243 uA
flows only while the rings run at 65 uA; section 2.32 traces it.


2.29 Overload run
-----------------

The overload run (``make overload``, typical, extracted CCO pair and DAC)
holds +30 uA or -30 uA for 50 cycles and then zero input for 100. Its
first form applied the overload from the supply ramp, and the +30 uA run
gave codes of -1, -2, -3 and -1 in cycles 5 to 8, while the lock was
still settling, which the bench counted as wrong-sign codes. The runs now
start with 30 cycles at zero input. Then neither run gave a code of the
wrong sign during the overload or after it, the code returned to zero
within 7 cycles (+30 uA) and 6 cycles (-30 uA) of the release, and no
PFD or SRO overflow followed the release. The two runs took 840 and 808
CPU-seconds.

2.30 Select pulses shorter than a cycle
---------------------------------------

A hand bench at slow, with the quantizer's own samplers and gates driving
the extracted DAC (SRO_P stage 0 rising and stage 1 falling, SRO_M stage
2 rising and stage 3 falling, one sample each), gave select pulses of
9.787 ns for a rising toggle and 9.851 ns for a falling one, and 2.8% and
3.0% less charge than two units for 10 ns into INP and INM. A select
pulse starts when the sampler's SB moves and ends when LAST moves one
cycle later, and LAST came from a TSPC flip-flop: at slow SB fell 0.627 ns
after CLK and LAST rose 0.436 ns after it, so every rising-toggle pulse
lost 0.19 ns. The three-high NOR of the rising path then rose 0.19 ns
after SB and fell 0.17 ns after LAST. This is part of the charge
shortfall of section 2.28. The first bench of this form let the bias
start from the supply ramp within 80 ns and read 22 uA for two units,
because VBN was still settling; the bench now starts from the operating
point.

Fix (attempt 1 at the function and gain_error rows at slow): LAST now
comes from a second copy of the static sampler, fed from SB, so that both
edges of a pulse leave the same cell, and each of the sixteen select
lines has a two-inverter driver (1.2/0.6 um, then 2.4/1.2 um) after its
NOR gate. The quantizer grows by 168 MOSFETs. The select bench
(``signoff sim signoff/extra/diagnostics.toml select --samples 0``,
extracted DAC, schematic quantizer and bias) gives, per corner:

==========================  =========  =========  =========
Figure                      slow       typical    fast
==========================  =========  =========  =========
unit current (mid-pulse)    6.001 uA   6.018 uA   6.051 uA
rising-toggle pulse         9.882 ns   9.930 ns   9.962 ns
falling-toggle pulse        10.080 ns  10.050 ns  10.034 ns
CLK to select line          0.913 ns   0.567 ns   0.409 ns
event charge error, INP     -0.08%     +0.40%     +0.80%
event charge error, INM     -0.20%     +0.95%     +1.38%
==========================  =========  =========  =========

The two pulse kinds now err in opposite directions, by about 0.1 ns each,
and each SRO stage alternates between them. Charge per event now rises
with the corner. The likely source is the switches' channel charge: at
turn-off the park switch is not yet on, so most of a steering switch's
channel charge (about 0.6 fC at fast for 1.0 by 0.13 um, 1% of an event,
estimated from the gate area and overdrive, not simulated on its own)
leaves through INP or INM. Hand copies of the select bench with the
DAC's schematic in place of the extracted array, against 6 uA: with the
drawn 1.0 um switches -0.14 and -0.32% at slow, +0.46 and +0.56% at
typical and +1.49 and +1.60% at fast (INP and INM); with the three
switches of each unit at 0.5 um -0.39 and -0.58%, +0.16 and +0.14%, and
+1.01 and +1.05% (the unit itself is +0.8% at fast). So half-width
switches narrow the spread over the corners; they change the drawn DAC.

The loop runs of the core with this quantizer (``signoff sim
signoff/linco.toml loop --corner CORNER --samples 0``, extracted CCO pair
and DAC, schematic other blocks; run A2 at fast retried once by the
bench; the clean-clone CI run of commit e9ea476 gave the same figures)
gave:

=======================  ================  ================  ================
Figure                   slow              typical           fast
=======================  ================  ================  ================
-FS and +FS averages     -3.3283, +3.2662  -3.3553, +3.3133  -3.2837, +3.2132
tracking error           1.01% FS          0.33% FS          1.80% FS
gain error               -1.08%            +0.03%            -2.55%
before (section 2.28)    2.43%, +4.09%     1.26%, +1.70%     1.15%, -1.47%
=======================  ================  ================  ================

The function rows are now met at every corner, and the gain error at
slow and typical. The gain error at fast misses, as the rise of the event
charge with the corner predicts: both averages read small at fast, where
each event carries more charge than a unit. The loop's charge per code
still differs from the select bench's event charge by -1.9 to +2.1%,
by corner and end, and the +FS average reads 1.3 to 2.1% below the -FS
one at every corner. Part of that asymmetry is the bench's 10 Mohm input
load (about 60 nA, 0.3% of full scale, which enlarges -FS and shrinks
+FS); the rest is not traced. Attempt 2 is the half-width DAC switches.

2.31 Park driver loop gain
--------------------------

Section 2.18 judged the park driver by its load step only. The park bench
(``signoff sim signoff/linco.toml park``) opens the follower loop at its
park-side input gates with a series AC source and reads
T = -v(park)/v(fb) on the schematic of the DAC, with all eight units
parked (60 uA in the output device) and none parked (12 uA, the fixed
sink alone):

==========================  =========  =========  =========
Figure                      slow       typical    fast
==========================  =========  =========  =========
phase margin, all parked    64.8 deg   65.7 deg   67.3 deg
phase margin, none parked   41.2 deg   42.4 deg   44.7 deg
unity gain, none parked     18.5 MHz   17.1 MHz   15.1 MHz
DC loop gain, none parked   56.9 dB    57.8 dB    57.7 dB
park node, none parked      0.603 V    0.604 V    0.606 V
==========================  =========  =========  =========

With no unit parked, the output device's transconductance falls with its
current, and its pole and the right-half-plane zero of the Miller
capacitor come within a factor of two of the unity-gain frequency. The
new project row park_phase_margin (60 degrees at least) is missed and
pending. In hand copies at typical, 10 kohm in series with the Miller
capacitor gave 70.7 degrees with none parked and 97.2 with all parked,
5 kohm 57.3 and 81.9 degrees, and a 24 uA sink 54.9 and 67.8 degrees. The resistor is the fix; it changes the drawn
DAC.


2.32 Supply current of an SRO that never ran
--------------------------------------------

Hand runs of the core at typical with a supply source for each block
(extracted CCO pair and DAC, schematic other blocks, the netlists of the
typical loop run; 600 ns, -FS or +FS from the supply ramp, currents averaged from 400 to
600 ns, the quantizer of section 2.30) located the extra current of
section 2.28. At -FS the SRO pair drew 254.5 uA against 6.7 uA at zero
input, and with the two rings on separate supplies SRO_P, which holds
while DN is high, drew 242.9 uA and SRO_M, which runs, 11.7 uA. At +FS the
held ring (SRO_M) drew 6.8 uA and the running one 11.9 uA. Every other
block moved by less than 40 uA between the three inputs (DAC 67.3, 52.1
and 52.7 uA at zero, -FS and +FS; quantizer 25.6, 54.5 and 55.1 uA).

A 300 ns run at -FS shows why: UP never rose above 0.18 V after the ramp,
so SRO_P never ran. Both nodes of each of its stages sat at 0.37 V, every
restoring inverter output was high, and so each output latch had both its
set and its reset stack on and its two nodes at 0.175 V, with the latch
PMOS devices conducting into the stacks. When the input was zero for the
first 150 ns, so that the ring ran (UP last fell at 123 ns), and then
-FS, the held ring drew 12.8 uA over a hold of 477 ns, but
the two nodes of stage 0 had drifted to 0.75 and 0.65 V. So a ring that
has not run since power-up has no state, and a held ring's state decays.
Run A1 of the loop bench starts at -FS from the ramp, which puts about
290 uW of this current into the power figure (779.9 uW at typical against
800 uW). An SRO start-up (each ring run briefly from the supply ramp, or
stage nodes set by a power-up pulse) is the fix, and the held ring's
decay over long holds is to be measured with it. The restart bench
counts the circulating edges after a 100 us hold and after power-up, but
does not measure the supply current during the hold.

2.33 PFD comparison started with an edge in flight
--------------------------------------------------

The first fast loop run with the quantizer of section 2.30 printed 475
PFD overflows after the step. The ideal five-state machine alone gave
none. All 475 were departures of the real PFD from the machine, one a
CCO cycle for the whole +FS segment. The comparison starts at the step
(520 ns) and reads its start state from UP and DN there. A CKP edge came
at 519.626 ns and DN fell at 520.039 ns, so at 520 ns DN still showed
state -1 while the PFD had already moved to 0. The machine started one
state low and stayed so. In the earlier runs no edge fell within the
PFD's delay before the step. The loop bench now moves the start to the
first point after the step with no CK edge in the 1.5 ns before it, the
bound it already used for a departure (linco.measure.settled_start, with
tests of a start read while an edge is in flight and of a lost edge after
a settled start). The same records then gave 0 overflows at fast and at
typical; the start-up overflow counts, which gate nothing, moved from 6
and 2 to 5 and 1 at typical.

2.34 Lock start-up at slow after the quantizer change
-----------------------------------------------------

The lock bench at slow (``signoff sim signoff/linco.toml lock --corner
slow --samples 0``, schematic) gave 23.36 settling cycles after the quantizer change of section
2.30, against 19.07 before and the row's 20. The revolution periods of
ring P, relative to the final period, were -2.95% at 19.1 cycles, -1.93%
at 21.2, -2.01% at 23.4 and -1.24% at 25.5. The approach has a time
constant of about 5 cycles at slow, so it stays within a few hundredths of
a percent of the 2% tolerance for several cycles. The quantizer change,
whose only links to this bench are the load of the samplers on the SRO
outputs and of the clock buffer on CLK, moved the last revolution outside
tolerance by 4 cycles; which of the two did it was not traced.
Typical (15.2 cycles, ripple 1.00%) and fast (8.9, 0.55%) stay met. The
row is pending. The fix is a faster approach at slow (the lock's loop
gain or its filter), which is the pending aim of 10 cycles, so that the
figure no longer rests on a single revolution near the tolerance.

2.35 Park driver nulling resistor
---------------------------------

The 10 kohm of section 2.31 was first drawn as a Magic rppd from the
kit's device generator. LVS found no resistor in the layout, because
Magic writes no EXTBlock layer into its GDS, so its own extraction reads
the body back as plain poly (``signoff run signoff/dac.toml --only
drc,lvs``: rppd 0 in the layout, 1 in the schematic, and 4 CntB.h1 and
2 V1.a errors at the terminals). A triode PMOS in its place (gate at VSS,
body on its source, 0.5u/1.0u and then 2.0u/0.5u) tracked the gate node
of the output device, which sits lowest at slow with every unit parked,
and gave 3.2 and -2.1 degrees there (park bench, slow, schematic). The
resistor is now the kit's rppd (0.5u/20u, 10 kohm) drawn by the kit's
KLayout PCell (layout/nulling.py) and read into the DAC read-only, which
keeps its EXTBlock. The drawn DAC passes DRC and LVS (``signoff run
signoff/dac.toml``: SIGNOFF PASS, unit sigma row met), and the park
bench gives the figures below (``signoff sim signoff/linco.toml park
--corner slow,typical,fast --samples 0``, schematic copy of the DAC).

==========================  =========  =========  =========
Figure                      slow       typical    fast
==========================  =========  =========  =========
phase margin, all parked    105.9 deg  98.4 deg   91.7 deg
phase margin, none parked   77.9 deg   71.4 deg   66.4 deg
unity gain, none parked     19.1 MHz   17.0 MHz   14.8 MHz
DC loop gain, none parked   56.9 dB    57.8 dB    57.7 dB
==========================  =========  =========  =========

park_phase_margin is met at every corner.

2.36 Half-width DAC switches (attempt 2 at gain_error)
------------------------------------------------------

The event charge of the select bench rose with the corner (section 2.30),
which points at the channel charge of the 1.0u steering switches. The
steering and park switches are now 0.5u/0.13u, drawn so, and the two
dummy sources at the ends of the unit row are single fingers where the
inner finger of a three-finger dummy stood, which takes the drawn DAC
from 127 to 123 MOSFETs as simulated. The select bench (``signoff sim
signoff/extra/diagnostics.toml select --corner slow,typical,fast
--samples 0``, quantizer of section 2.30) and the clocked dac bench
(ideal select drive, extracted DAC) gave:

=================================  ==============  ==============  ==============
Figure (INP / INM)                 slow            typical         fast
=================================  ==============  ==============  ==============
select bench, 1.0u switches (%)    -0.08 / -0.20   +0.40 / +0.95   +0.80 / +1.38
select bench, 0.5u switches (%)    -0.38 / -0.53   -0.11 / -0.02   +0.18 / +0.44
dac_clocked, 0.5u switches (%)     -0.24 / -0.52   -0.18 / -0.45   -0.02 / -0.28
=================================  ==============  ==============  ==============

The spread over the corners is unchanged at about 0.9%, and the whole
range moved down by 0.5 to 0.9%, which is the switch charge. The
dac_clocked INM figure at slow, -0.52%, now misses the project row of
0.5% by 0.02% (it was -0.47%), and is pending. The loop's gain error
with these switches is measured by the clean-clone CI run.

2.37 Solver time at the slow corner
-----------------------------------

The profile bench (``signoff sim signoff/extra/diagnostics.toml profile
--samples 0 --corner CORNER``) runs the first 150 ns of loop run A1 twice
side by side, on KLU and on ngspice's default sparse solver, at the
configuration's reltol of 1e-3, and prints ngspice's own statistics. On
the core of section 2.30 (1451 MOSFETs as simulated) it gave:

==============================  ===========  ===========  ===========  ===========
Figure                          typ KLU      typ sparse   slow KLU     slow sparse
==============================  ===========  ===========  ===========  ===========
CPU seconds                     91.7         103.2        93.8         173.4
accepted points                 1948         1946         1895         1888
rejected points                 230          229          217          216
iterations a point              6.04         6.00         5.08         5.10
load time (s)                   81.9         86.8         71.5         78.8
factor time (s)                 3.2          7.9          2.8          77.0
==============================  ===========  ===========  ===========  ===========

The slow corner's half rate is the default sparse solver's factorisation,
which took ten times as long at slow as at typical for the same number of
iterations. Points and iterations are no worse at slow. KLU factors the
same matrices in 2.8 s, so that slow and typical run at the same rate
(1.60 and 1.64 ns a CPU-second over the first 150 ns). The loop decks
now use KLU at the configuration's reltol of 1e-3, and the loop bench
prints the CPU seconds, accepted and rejected points, iterations a point
and the load share of every run. About one point in nine is rejected.

2.38 CCO bench solver and step
------------------------------

The three-point run of the cco bench caps its step at its 20 ps print
step, and 20 of them run for the cco_mismatch row. Hand copies of that
run at typical (extracted pair, the deck of ``signoff sim
signoff/linco.toml cco --corner typical --samples 0`` with SPICE_USERINIT_DIR
on its spice folder) gave:

===========================  =========  =========  =========  =========
Setting                      fcco       gain P     gain M     difference
===========================  =========  =========  =========  =========
default solver, 20 ps cap    125.368    1.32961    1.32750    +0.159%
KLU, 20 ps cap (199 CPU-s)   125.368    1.32961    1.32750    +0.159%
KLU, 10 ps cap (374 CPU-s)   125.398    1.32716    1.32693    +0.017%
KLU, 50 ps cap (91 CPU-s)    125.407    1.33024    1.33039    -0.012%
===========================  =========  =========  =========  =========

KLU gives the same figures to every printed digit, so the deck now uses
it. The step, however, moves the gain difference of the nominal pair by
up to 0.17%, which is half of the 0.3% sigma that the cco_mismatch row
allows, so the measured sigma of 0.312% carries a numerical part of that
order. The step stays at 20 ps until the measurement windows are made
longer than the eight periods they take now (open, item cco_mismatch).

2.39 Injection pull of the drawn pair
-------------------------------------

The cco bench now runs the pair at the zero-input point of 85 uA with
CCO_M slowed by 0.2% (208 nA at typical) for 2.2 beat periods, and reads
the lock range from the beat rate (linco/pull.py fits the windowed beat
rate against the sine and cosine of the phase difference, after Adler's
relation). On the drawn pair at typical (``signoff sim
signoff/linco.toml cco --corner typical --samples 0``, old PFD) the rings
locked: the phase difference stayed at 0.608 cycle from 0.4 to 8.2 us,
so the lock range exceeds the detuning and the bench prints the detuning,
208 nA, as the lower bound of pull_na. The run took 863 CPU-seconds on
the default solver. The rows cco_pull and cco_pull_resolution are pending
until the pair is decoupled.

The first form of the measurement took the beat rate over 100 ns windows,
and its resolution on the schematic pair was 5.9 nA, short of the 2 nA
that the row needs. The phase difference is now read at every edge of the
slow ring and fitted with a line plus the sine and cosine of the beat
phase, whose ripple amplitude is the lock range over 2 pi times the beat
rate. The same bench with ``--schematic`` (no wiring capacitance, the
tail gate nets VBP and VBPC shared as drawn) gave a pull of 0.0995 nA
with a resolution of 0.193 nA, a beat of 265.6 kHz over 2.12 periods, in
747 CPU-seconds. The schematic pair is therefore some two thousand times
less coupled than the drawn one, which locks at 208 nA of detuning, so
the coupling that matters is in the drawn wiring and not in the shared
tail gate nets.

``make pull`` (the same run at slow and fast, extracted pair, static PFD)
found the drawn rings locked at both corners, so the pull is at least
the detuning there: 197.9 nA at slow and 227.0 nA at fast, in 793 and
654 CPU-seconds.

2.40 Static phase detector
--------------------------

The TSPC counters of section 2.12 left dynamic nodes that stood off the
rails at solver stalls. Each counter bit is now a master-slave pair of
static latches (a transmission gate, an inverter and a 0.15u/1.0u
keeper), and a counter holds at its end of the range by keeping its
masters shut while its clock is low. Only the next bit to change differs
between holding and advancing, so a hold released at a clock edge gives
one count or the other, never a mixed code. UP is the majority of the
three bit mismatches of P against M advanced once, and DN the same with
M against P, gated off by UP, which also covers the one unused state.
Two clockless pairs move a counter out of its unused codes. A Python
model of the logic took all 64 power-up codes to a used state within
four edges with no lock-up (a logic check, not a transistor run).

The pfd bench gained a segment of close edge pairs, leads of 0 to
160 ps either way from states 0 and +-1, the detector's own supply and
the solver retries of the loop bench. ``signoff sim signoff/linco.toml
pfd --corner slow,typical,fast --samples 0`` (schematic) gave no
disagreement with the saturating machine, no overlap of UP and DN, and
both ends reached at every corner.

==========================  =========  =========  =========
Figure                      slow       typical    fast
==========================  =========  =========  =========
CK to UP or DN (ns)         0.835      0.505      0.360
supply current (uA)         10.63      11.77      14.59
widest lead with no pulse   160 ps     160 ps     120 ps
solver retries              0          0          1
==========================  =========  =========  =========

Three attempts failed on the way. Keepers of 0.15u/0.5u held a slave node
at 0.47 V against its write gate at slow, so neither counter counted and
the detector drew 45 uA. An inner node named e was the port E, because
SPICE names are case-insensitive, which tied a pull-down to its own
enable and gave 8 disagreements. A correction of unused codes through the
clocked input of bit 0 could hold both counters in an unused code for
good (logic model). The fast run stalled once with every node within
0.1 V of a rail, and the trapezoidal retry finished it.

The detector has 166 MOSFETs against a budget of 100 (226 before). A
per-clock register with five values needs three bits, that is twelve
static latches and about 60 devices a counter, and the smallest decode of
the difference found adds about 45, so 100 needs another structure. The
dead zone misses the 20 ps of the plan: a lead of 120 to 160 ps gives no
pulse, because the P-driven pass path follows the counter edge, about
100 ps after the M-driven select. The TSPC detector, on the same
stimulus in a hand run at typical, gave no pulse for leads up to 40 ps
and pulsed only at some leads beyond, so the plan's 20 ps had not been
met before either. Both are pending.

2.41 Held SRO state, first attempt
----------------------------------

A held ring needs a defined state from power-up (section 2.32). The first
attempt replaced each stage's
restoring inverters and output latch with one restoring inverter on M and
a static output gate, OUT = not M and (P or the previous stage's restored
M), which has no state of its own. Each stage latch got a weak hold
supply in a hold, a 0.15u/10u PMOS mirroring a diode in the tail's hold
path, the keepers returned to the tail node, and the restoring inverter
got an NMOS foot gated by UP with a 150 nA limiter. The pair came to 174
MOSFETs and the lock, whose stage follows the ring's, to 148. The
restart bench, now with a pair held from the ramp on its own supply
(``signoff sim signoff/linco.toml restart --corner CORNER --samples 0``,
schematic), gave 3.76, 2.85 and 5.53 uA held at typical, slow and fast,
with every stage output at a rail and one circulating edge after
power-up and after the hold at each corner. The held current is mostly
the tail current, which keeps flowing through the hold path, so the 5 uA
row misses at fast.

The attempt broke two other rows, so it was not taken into the core. The
sro bench gave a gate-pulse gain of -0.130, -0.165 and +0.738 edge at
typical, slow and fast against +-0.05, and the lock bench settled in 34.0
cycles at slow against 20. The short-pulse error stayed near -0.125 edge
over six variants of the hold level and the keeper rail, and in a hold
the rising node of a stage in transit kept rising under the hold supply
(0.72 to 0.88 V over 8 ns), which a weaker supply made worse for long
pulses. Three sub-steps failed on the way: PMOS set and reset stacks
reading raw stage nodes could not switch a 0.15u/0.4u latch, a 0.15u/100u
hold device loaded each supply node with about 60 fF so that held nodes
reached only 0.86 V by 400 ns, and keepers tied to a tail node held at
0.51 V drew 10.7 uA through the restoring inverters of a held ring. The
lock's divide-by-two is a TSPC cell, whose dynamic nodes the static rule
does not allow. sro_unstarted stays pending, and the core keeps the ring of section
2.23.

The restart bench of that attempt, with a pair held from the ramp on its
own supply, measured the core's ring at typical: the held pair drew
486 uA, 243 uA a ring, with every stage node at 0.369 to 0.378 V
(``signoff sim signoff/linco.toml restart --corner slow,typical,fast
--samples 0``). At slow and fast the run stopped with "timestep too
small" at the release after the hold, on VBS. With a bias of its own for
the held pair, slow stopped at 110.6 ns on VBS, and without the 50 ns
step cap fast stopped at 100.42 us on a restored stage node. The bench
stays with one pair until the held state is fixed, and the held-current
row comes with that fix.

2.42 Quantizer within the device budget, first attempt
------------------------------------------------------

A 330-device quantizer made ckb once for all sixteen
flip-flops from a 6/3 um inverter and used CLK itself as ck. The
sampling flip-flop has a transmission-gate master with a clocked loop
and a slave with a 0.15u/0.8u keeper, the toggle flip-flop latches the
XNOR of LAST and the sampling master in its slave, so DPk and DMk come
straight from a latch node, and each stage pair decodes its four select
lines from one shared node through series PMOS and pass devices. The
quantizer bench gave CLK to code of 1.335, 0.561 and 0.313 ns at slow,
typical and fast (limit 3 ns), and a hand deck of 24 seeded cycles found
no logic error against a model at the three corners. With the newest
DAC, the select bench (``signoff sim signoff/extra/diagnostics.toml
select --corner slow,typical,fast --samples 0``) gave event charge errors
of -2.19/-2.98%, -1.71/-2.08% and -1.06/-1.16% (INP/INM), against
-0.38/-0.53%, -0.11/-0.02% and +0.18/+0.44% for the block of section
2.30. The select edges take about 150 ps against 60 ps, and the deficit
follows the edge shape rather than the pulse width. A select line can
also glitch for 0.35 ns at slow when a toggle is followed by a cancel,
because the sampler slave switches the line before the other SRO's toggle
bit arrives. Keepers of minimum length could not be written over (slave
nodes stuck at 0.40 and 0.27 V), 3 um series PMOS drivers gave
-1.67/-2.38% at typical, and 12 um drivers or a slower slave pass gate
made slow worse.

2.43 Quantizer within the device budget, second attempt
-------------------------------------------------------

The second cut, now in the core, decodes on complement nodes and drives
each of the sixteen select lines with its own 2.2u/1.2u inverter, which
takes the block to 362 MOSFETs (628 before). The toggle slave takes the
XOR, so its node D is both the code output and the bridge gate, and DB,
the line data and the other SRO's mask, comes from a skewed inverter
(0.3u PMOS, 2.0u NMOS) that falls fast to start a pulse or set a cancel
early and rises slowly to end a pulse. The sampler slave's pass gate is
0.45u/0.9u, so the steering does not move before the other SRO's toggle
bit arrives. The select bench (``signoff sim
signoff/extra/diagnostics.toml select --samples 0 --corner
slow,typical,fast``, schematic quantizer, extracted DAC) and the
quantizer bench gave:

=================================  ==============  ==============  ==============
Figure                             slow            typical         fast
=================================  ==============  ==============  ==============
event error, INP / INM (%)         -1.20 / -1.34   -0.51 / -0.50   +0.20 / +0.42
event error, 628 devices (%)       -0.38 / -0.53   -0.11 / -0.02   +0.18 / +0.44
CLK to code, metastable (ns)       1.731           0.501           0.177
CLK to select (ns)                 0.508           0.288           0.193
=================================  ==============  ==============  ==============

A hand deck of 20 cycles with seeded random toggles on all eight SRO
outputs and forced cancels, against a logic model, found no logic error
at any corner. At slow seven select lines showed runts of up to 0.42 V
after a toggle followed by a cancel, none reaching mid-supply, and TP and
TM of one unit overlapped above mid-supply for up to 110 ps, which was
not traced. The slow event error misses the 0.5% aim, and the spread of
about 1.6% over the corners is the next step. Five sizings failed on the
way, among them symmetric slaves (full-height glitches, 7 in 15 cycles),
a stronger bridge (pulses ending early, -1.70% at typical) and level
restorers in place of the bridges (pulses that did not end at slow).

2.44 Static divider in the lock (not taken)
-------------------------------------------

The loop run at typical after the PFD change (``signoff sim
signoff/linco.toml loop --corner typical --samples 0``) stalled runs A1
and A2 on their first solver setting, at 1.690 us on CLK and at 2.961 us
on the lock's half-rate node, which the TSPC divider leaves dynamic. A
static master-slave divider with 0.15u/1.0u keepers took its master's
input from the slave's inner node hb, which only a keeper holds. At each
falling CLK edge that node shared charge with the master and the divider
followed CLK (29 rises of half in 28 CLK periods in a hand run of the
lock bench deck at typical), and the lock bench failed at every corner
with VBS at 0.22 V and the rings stopped. Fed from dp, the driven
complement of half, the divider divided, but the replica line's fifth
copy never switched in 300 ns and VBS stayed at VDD, which was not traced
further. The TSPC divider stays. With it and the quantizer of section
2.43 the lock bench at typical gave 17.28 settling cycles, 0.649% ripple
and g = 3.653, with one solver retry (``signoff sim signoff/linco.toml
lock --corner typical --samples 0``).

2.45 Loop figures and solver time of the cut core
-------------------------------------------------

The clean-clone CI run of commit eac58d2 (``.ci/run``, empty HOME, 8
cores) ran the loop bench on the core of sections 2.35 to 2.43 at the
configuration's reltol of 1e-3 on KLU. The table gives its figures.

==============================  ===============  ===============  ===============
Figure                          slow             typical          fast
==============================  ===============  ===============  ===============
gain error (%)                  -0.496           -0.505           -2.695
tracking error (% FS)           0.646            0.683            1.778
-FS average                     -3.3433          -3.3452          -3.2722
+FS average                     +3.2903          +3.2878          +3.2148
PFD and SRO overflows           0, 0             0, 0             0, 0
start-up (cycles)               10               5                11
power (uW), largest segment     525.4            752.6            793.6
SRO count g (P, M)              3.59, 3.61       3.58, 3.58       3.66, 3.75
CLK to code (ns)                0.05 to 0.61     0.04 to 0.15     0.03 to 0.08
CPU seconds, A1 / A2 / B        860/1286/738     1029/1556/802    1997/2004/826
iterations a point, A1/A2/B     4.97/5.06/4.34   5.78/5.93/4.68   5.05/5.71/4.70
solver retries, A1 / A2 / B     0/0/0            0/0/0            2/1/0
==============================  ===============  ===============  ===============

The core has 1121 MOSFETs as simulated (bias 13, sro_lock 159, CCO pair
100 and DAC 123 extracted, PFD 166, SRO pair 198, quantizer 362). Run A2
at slow took 1286 CPU-seconds (2.74 ns a CPU-second) against 3789 before,
inside its 30-minute budget. The loop bench took 185 CPU-minutes over the
three corners against 140, because fast A1 stalled twice and A2 once (on
iref, the bench reference node, and on clk) and each retry ran the whole
transient again. The slow runs take 4.97 and 5.06 iterations a point
against 4.5. The whole CI run took 46.6 minutes and 327.6 CPU-minutes
(printed by ``.ci/run``), of which the cco bench's 20 mismatch seeds and
its pull run are a large part.

The gain error at fast is -2.695% (attempt 2 at the row, half-width DAC
switches, section 2.36). Both full-scale averages are short at fast,
+FS by 3.6% and -FS by 1.8%, while the select bench gives only +0.20 and
+0.42% of event charge there, so the steering events are not the main
cause. The loop's own CCO gains differ by 3.7% between the rings at fast
(1.369 and 1.421 MHz/uA) against 0.2% in the cco bench, and the unit is
0.7% high at fast. Tracing that asymmetry is the next step.

2.46 SRO count over 20 seeds
----------------------------

``make lock-seeds`` (the lock bench over 20 fixed seeds at typical, with
the cut quantizer as the SRO load) gave an SRO count of 3.567 to 3.825
in the 20 samples, read from each sample's printed figures, all inside
3.45 to 3.95. The settling of the samples read so far lay between 13.4
and 17.7 cycles.

2.47 CCO bench step order and its mismatch samples
--------------------------------------------------

The 20 mismatch samples of the cco bench took about 87 of the 327.6
CPU-minutes of the CI run of eac58d2. A sample needs only the gain
points, so the bench now runs each ring's 65 and 85 uA points first and
the two 75 uA points last, and a sample stops at 695 ns instead of
915 ns. The change moved the gain difference. ``signoff sim
signoff/linco.toml cco --corner typical --samples 2`` (extracted pair,
schematic bias and PFD of section 2.40) gave -0.222% for
the nominal pair (0.119% with the old order) and 0.244 and 0.336% for
seeds 1 and 2 (0.077 and 0.200%). Only the history before each 8-period
window changed, so the gain points carry an error of a few tenths of a
percent that depends on what ran before them. The idle ring at 45 uA
beats with the measured one at 25 to 40 MHz, and the drawn pair's
coupling, strong enough to lock the rings at 0.2% detuning (section
2.39), modulates the measured ring over the two or so beat periods of
a window. The row is a sigma about the mean, so a shift common to every
seed does not enter it, but the part that varies with each seed's
frequencies does. The pull is the subject of the pulling issue, and the
mismatch figure is read again once the pull is cut.

2.48 Gain error at fast traced to the drawn pair's pull (attempt 3)
------------------------------------------------------------------

Hand runs of the loop deck at fast (the CI run's netlists of commit
eac58d2: extracted CCO pair and DAC, schematic other blocks; 1.52 us at +FS or -FS from the supply ramp, gear with a 60 ps
cap) carried a 0 V source in series with each DAC output, so that the
DAC's average current into INP and INM could be set against the code.
Over the last 100 cycles the code averaged +3.20 and -3.27, and the DAC
drew 19.305 uA from INP at +FS and 19.696 uA from INM at -FS, which is
6.033 and 6.023 uA a code step. The DAC therefore delivers what the code
asks within 0.5%, and the converter's input balance is short by 0.695
and 0.304 uA. That leaves each ring running at a current that differs
from the other's by +0.64 uA at +FS and -0.36 uA at -FS (after the
bench's 10 Mohm), an error that changes sign with the input and so acts
as a gain error of about -2.5%. The cco bench measures the two rings
within 0.2% of each other in gain and 0.12% in frequency at fast, so the
difference arises in the loop.

Attempt 3 took the phase detector's state-dependent input load off the
rings: two inverters (0.6/0.3 um, then 1.2/0.6 um) between each CCO
output and the detector. The DAC currents did not move (19.332 and
19.689 uA), so the detector's load is not the cause. The same runs with
the schematic CCO pair in place of the extracted one drew 19.478 uA at
+FS and 20.244 uA at -FS (over 100 and 50 cycles, the -FS run stopping
at 821 ns on INP), so the odd part of the error fell from 0.50 to
0.14 uA, that is from -2.5% to -0.7% of gain. The drawn pair's coupling,
which locks its rings at 0.2% detuning (section 2.39), pulls each ring
by an amount that depends on the phase between them, and that phase
sits in mirrored places at +FS and -FS. So the gain error at fast goes
with the pull, and its fix is the shielding of the pulling issue.
gain_error stays pending with its best figure of -2.55% (section 2.36).

Two of these hand runs on trapezoidal integration stopped with
"timestep too small" on INP at 195 ns, at a falling CLK edge, with
itl4 of 10 or 50 alike, and the gear run with the schematic pair
stopped on INP at 821 ns. The loop bench's stalls on iref and CLK are
the same kind of stop on a node that a current source or a 50 ohm
source drives. The trapezoidal deck ran past 400 ns with xmu of 0.4 or
with rshunt of 1e12 (213 and 205 CPU-seconds), and stopped at 89 ns on
CLK with both. A stop moves with any change of setting and no setting
removed it, so the bench keeps its retries and solver_stalls stays open.

2.49 Phase detector with a four-state counter per clock
-------------------------------------------------------

The detector of section 2.40 had 166 MOSFETs against 100. Each clock now
drives a two-bit Johnson counter of its own (mod 4), each bit a static
master-slave pair (transmission gate, inverter, 0.15u/1.0u keeper). Two
bits per clock give the difference d only modulo 4, so +2 and -2 look
alike. A cross-coupled NAND pair (UP = A and not DN, DN = B and not UP,
with A for d of 1 or 2 and B for d of 2 or 3, each a 4:1 pass-gate mux
of P's bits selected by M's) holds that one bit. It is set at d = 1,
reset at d = 3 and cleared at d = 0, and it holds only at d = 2, so UP
and DN cannot be high together. A gate of the form not (CK or H1 and H2)
keeps a counter's masters shut at its end. No register is written by
both clocks, and all 16 counter codes are states, so there is no unused
code to leave. A logic model checked every power-up code with random
edges and every state with coincident edges (a logic check, not a
transistor run). The detector has 106 MOSFETs, 6 over the budget; the
eight latches (48 devices) are the floor for two bits a clock, and the
sign bit needs one more latch.

The pfd bench (``signoff sim signoff/linco.toml pfd --corner CORNER
--samples 0``, schematic) gained leads of 240 and 320 ps from state 0, because no
lead up to 160 ps gave a pulse and the dead zone was not bracketed.

==========================  =========  =========  =========
Figure                      slow       typical    fast
==========================  =========  =========  =========
disagreements, both high    0, 0       0, 0       0, 0
CK to UP or DN (ns)         0.828      0.478      0.329
supply current (uA)         10.63      12.02      15.23
dead zone (ps)              320        160        120
==========================  =========  =========  =========

The delay is below that of section 2.40 at every corner (0.839 ns at
slow on the same stimulus). The dead zone at slow is longer than the old
detector's 240 ps on the same stimulus. B rose only to 0.54 V in the
270 ps after its select fell, through two 0.3u/0.45u pass gates in
series driving 4 to 5 fF, and the NAND latch needs an input pulse of
about 130 ps at typical. Buffering A and B would cost 4 devices. The
first sizing gave 0.621 ns at typical, because P's data crawled through
an extra inverter and two pass levels (190 ps from p1 to A) into the
wide hold inputs of the gating gate; smaller hold inputs, a wider slave
write gate and stronger data inverters brought it to 0.478 ns. Taking a
select complement from the slave's keeper-held node made the mux
branches fight longer (0.515 ns) and was not kept. The cco bench at
typical with this detector gave 125.36 MHz, 1.3295 MHz/uA and a gain
difference of 0.022%.

2.50 Held SRO state, second attempt
----------------------------------

The crowbar current of section 2.32 flows in the output path, so this
attempt takes the current out of that path and leaves the stage alone.
The PMOS sources of each stage's two restoring inverters sit on the
ring's gate UP. In a hold every restored output is pulled low, so both
stacks of every output latch are off and the latch holds its output,
however far the held stage nodes drift. The tail's hold path is one
0.15u/0.26u device with its drain on VDD. sro_stage and sro_fix are
unchanged, so the replica line of sro_lock is too; lock_cell took the
same restorer change, which does nothing there, because its UP is tied
to VDD. The pair has 196 MOSFETs (198 before, budget 180).

The restart bench gained a second pair on its own supply, held from the
supply ramp, and prints held_ramp_ua and held_run_ua, each the larger of
an early and a late 200 ns window, and held_ua, the larger of the two.
The figures below are of the first cut of this attempt, with the
8-device output latch described at the end of this section, from
``signoff sim signoff/linco.toml restart`` and ``sro`` at each corner,
schematic, except where marked as a hand copy of the restart deck. The
pair as committed is measured in section 2.54.

=============================  ===============  ===============  ===============
Figure                         slow             typical          fast
=============================  ===============  ===============  ===============
held current, from the ramp    2.76 uA (hand)   3.531 uA         4.261 uA (hand)
held current, after running    2.76 uA (hand)   3.531 uA         4.241 uA (hand)
edges after power-up, hold     stalled          1, 1             1, 1 (hand)
output skew (ns), 8-device     0.202            0.119            0.139
gate-pulse gain, 8-device      -0.089           0.061            0.120
=============================  ===============  ===============  ===============

The held current is the tail's, through the hold path. At typical the
held ring's outputs stayed within 0.12 uV of 0 V, its P nodes at 0.21 V
and M nodes at 0.25 V at 400 ns, and 0.34 and 0.75 to 0.84 V at 100 us,
with VN at 0.607 V (0.303 V running). So the outputs have a defined
state and no current path opens, but the held stage nodes still float,
which only a change of sro_stage can give. The lock bench at typical
gave g = 3.702, 15.4 settling cycles and 0.82% ripple.

The restorers on UP cost gate-pulse gain and skew. At fast the same deck
with their PMOS sources back on VDD gave 0.032 edge and 0.060 ns, so the
switching of the restored outputs at each gate edge sets the error; at
slow the short-pulse ring made no output toggle over 50 pulses of
0.36 ns. Stacks of 0.45u let OUT fall slowly against the latch PMOS at
slow, and a falling CLK edge kicked it back (an output edge 15.5 ns after
its write), so they are 0.6u. A 0.2u latch PMOS raised the fast skew to
0.202 ns and was not kept. A 1u-long hold device left the slow error at
-0.086. A ring-local supply switch for the restorers with no hold path
gave 0.14 to 0.35 edge. The restart bench stalled on VBS with one diode
on 200 kohm at typical, with any step cap, trap, 0.5 pF on VBS, a bias
for each pair or a larger itl4; ten diodes on 20 kohm with time marks run
at typical and, with a 10 ns cap, at fast, while slow still stops on VBS
after the release. The restart bench is now a command bench
(benches/restart.py) that runs the deck again on the next solver
setting when it stops.

The first cut of this attempt also dropped the output latch's separate
driver (8 devices, one latch half driving OUT and the reset stack pulling
OUT down against a 0.3u PMOS), which brought the pair to 180. In the
pre-commit sign-off run of the merged core (``signoff run
signoff/linco.toml`` in the working tree), the lock bench at slow read
45.8 settling cycles, because PP0 crossed mid-supply three times within
100 ps at 465.04 ns, where its write edge met a CLK edge: the samplers'
kick at the clock edge bounced the weakly driven output. The loop bench
of that run counted 7, 2 and 2 SRO overflows after the step at slow,
typical and fast, and the sro bench gave 0.202 ns of skew at slow. The
pair went back to the 10-device output latch with its own 0.6u/0.3u
driver, keeping the restorers on UP, so a hold still cuts both stacks.
At slow that gave 0.106 ns of skew, -0.085 edge of gate-pulse gain and a
lock settling of 13.82 cycles with 0.46% ripple (``signoff sim
signoff/linco.toml sro`` and ``lock --corner slow --samples 0``,
schematic).
sro_pulse_gain stays pending.

2.51 Static lock with a faster approach
---------------------------------------

The lock of section 2.44 settled in 21.2 cycles at slow and kept a TSPC
divider and two dynamic phase detectors. The divider is now a static
master-slave pair: the master is fed from dp, the driven complement of
the half-rate clock, with a 0.15u/1.0u keeper, and opens on a delayed
clock one gate after the slave shuts; the slave is held by a keeper read
from dm. The detector is static too. A C element for each edge pair
(copy 5 against the delayed first copy) arms the pair when both inputs
are low and disarms it when both are high, a down flag is copy 5 high
while the reference is still low and an up flag the reverse, and each
flag switches a three-device stack on the filter node with its feedback
gate on top. The boost sink and the reset pulses are gone, and the start
latch is released by the first armed copy-5 edge. The pump mirror is 4u
(3.6 times the replica tail), the replica tails are 1.11 times a ring
tail, because this detector locks without the 0.45 ns lag of the old
one that had been lowering g, and the VBS low-pass is 14u by 14u (about
20 ns). The block has 145 MOSFETs (159 before).

``signoff sim signoff/linco.toml lock --corner CORNER --samples 0``
(schematic, with the SRO pair as it was before section 2.50) gave:

==========================  =========  =========  =========
Figure                      slow       typical    fast
==========================  =========  =========  =========
settling (cycles)           13.79      11.48      6.03
ripple (%)                  0.790      0.938      0.737
SRO count g                 3.751      3.658      3.770
VBS (V)                     0.5648     0.4927     0.4429
replica, ring tail (uA)     3.61, 3.37 3.43, 3.09 3.23, 2.94
pump down, up peak (uA)     9.10, 21.2 10.2, 18.4 12.7, 17.1
CPU seconds, retries        324, 0     295, 0     411, 1
==========================  =========  =========  =========

The fast run stopped once on CLK with gear and finished on trapezoidal
integration. The aim of 10 cycles is missed at slow and typical, where
the descent from VDD is the limit and the first armed flag is partly
spent against the start switch. A pump of three times the old one with
the old detector settled at slow in 5.2 cycles but gave 1.77% ripple at
fast. The first static divider of this attempt divided, and locked at
typical in 9.2 cycles, so the failure of section 2.44 did not recur; it
stalled at slow on dp, and the slave keeper and the delayed master clock
replaced its clocked feedback gate. Stacks of 0.5u/1.0u on the filter
node driven straight from copy 5 gave 23.8 cycles at slow, because copy
5 rose in 1 ns under the pump gates, so two-inverter drivers were added.
Switches at the rails with current sources on the filter node gave a
period-4 limit cycle at fast (2.57% ripple), because the charge stored
on each source node was dumped at every flag; the switches went back on
the filter node. A 10 ns VBS filter gave a period-4 pattern at typical
(1.44% ripple). At ss, 1.08 V and 125 C the lock does not start in a
hand run (VBS stays at VDD, because the line at full current is never
faster than one period there), and the old block crept from 0.71 to
0.88 V over 32 cycles there, so that crossing stays open. The inner
nodes of the series stacks float while their stack is open at both ends,
but none holds logic state.

2.52 Quantizer within the device budget, third attempt
-----------------------------------------------------

The quantizer keeps 362 MOSFETs against 330: each of the eight bits has
a sampler and a toggle flip-flop of four static latches (about six
devices each) with a 4-device xor and the MT inverter, 30 devices, and a
saving of 4 a bit means one latch sharing an element with another. Four
such cuts were drawn and checked with a hand deck of seeded SRO toggles
(seed 11, 30 cycles, 11 forced cancels, five of them right after a
pulse) against a logic model, with the run folder's DAC and bias as the
load. Today's block gave no logic error and no glitch at slow and fast.
Every cut failed at slow, so none was taken:

- A sampler slave without a keeper, held through the toggle master's
  pass gate, floated at the falling edge and was pulled to the old LAST
  (1.06 V to 0), and a two-NMOS xor passed a high only to about VDD less
  a threshold, so D stopped at 0.31 V (330 devices, 424 logic errors).
- Closing the master loop through the slave, without the MT inverter,
  drove the previous sample into the master at every rising edge, one
  slave delay before the new sample reached Q (330, 372 errors).
- An active-low xnor of two NMOS passes into a DB storage node left DB at
  0.31 to 0.39 V where it should be high, and the keeperless slave still
  collapsed (330, 458 errors).
- The keeperless slave alone, with today's xor and DB inverter, shared
  its charge with the toggle master's storage node, whose capacitance is
  about equal to QB's, and QB fell from 1.05 to 0.03 V (346, 482 errors
  at the first sizing).

A slave NMOS on a clock delayed by one more inverter would let MB drive
the toggle master for both levels during the overlap, which could make
the keeperless slave work, but saves only about 14 devices (about 348).
No decode smaller than today's 22 devices a stage pair was found on
paper; direct complex gates and cancel-after-steer forms came to 24 to
32. The same logic deck found TP and TM of one unit both above
mid-supply for 80 ps with today's block (the lower of the two reaching
0.786 V at slow and 1.055 V at fast), and runts of up to 0.41 V on a
select line at slow. With the SRO pair of section 2.50 the core has
1045 MOSFETs as counted from its blocks (bias 13, sro_lock 145, CCO pair
100, PFD 106, SRO pair 196, quantizer 362, DAC 123), against 1000.

2.53 Gate-pulse gain with the held-state fix
--------------------------------------------

Hand runs of the sro bench deck on variants of the 180-device pair of
section 2.50 (schematic; ``signoff sim signoff/linco.toml sro`` where
marked official) looked for the gate-pulse error that the restorers on
UP brought. That pair gave -0.013 and 0.0615 edge (short and long
pulses) at typical. Feeding the restorer sources from UP through an rppd
of about 5.2 kohm halved the long-pulse error at typical (0.028) and
left slow unchanged (-0.088, skew 0.202 ns). A 0.15u restorer PMOS cut
the UP kick on the low stage nodes from about 70 to 20 mV and gave
0.020 edge at typical, but -0.104 at slow, and the official fast run
failed with an output rise 8.58 ns after its write (not traced). A 0.26u
restorer NMOS on top of it did not cure fast (8.96 ns), and a 0.15u
gate-inverter PMOS moved the slow long-pulse error to -0.009 but left
the short one at -0.106. None was taken.

At slow the short-pulse ring made no stage toggle in 50 pulses of
0.35 ns, so the slow error is in the stage and the tail, not in the
restorers. The written node fell from 1.10 to 0.93 V in each pulse and
recovered to 1.015 V in the hold, the stage's switched PMOS source was
kicked to 1.178 V at each fall of UP, and VN sat at 0.419 V in a hold
against 0.15 to 0.24 V running. The partial write is undone in the hold
through the held latch PMOS, so the next step is a hold path that keeps
VN near its running level, or a change of sro_stage together with the
lock's replica.

2.54 Loop figures of the core with the new detector, lock and SRO pair
----------------------------------------------------------------------

``signoff run signoff/linco.toml`` in the working tree at commit
31dd501 (8 cores, all benches side by side, not a clean clone; CCO pair
and DAC extracted, every other block schematic) ran the
loop bench on the core of sections 2.49 to 2.51 with the SRO pair of
section 2.50 (1045 MOSFETs as simulated). The table gives its figures.

==============================  ===============  ===============  ===============
Figure                          slow             typical          fast
==============================  ===============  ===============  ===============
gain error (%)                  -0.921           +0.259           -1.836
tracking error (% FS)           0.881            0.297            1.093
-FS and +FS averages            -3.3307, 3.2746  -3.3531, 3.3308  -3.2838, 3.2605
PFD and SRO overflows           0, 0             0, 0             0, 3
start-up (cycles)               11               9                11
power (uW), largest segment     419.7            487.5            716.5
SRO count g (P, M)              3.66, 3.67       3.54, 3.59       3.59, 3.69
CLK to code, largest (ns)       0.98             0.10             0.18
CPU seconds, A1 / A2 / B        1084/1627/969    1226/2920/1003   1385/3094/1019
iterations a point, A1/A2/B     4.99/5.09/4.42   5.50/4.80/4.52   6.23/5.49/4.63
solver retries, A1 / A2 / B     0/0/0            0/1/0            0/1/0
==============================  ===============  ===============  ===============

The power at typical fell from 752.6 to 487.5 uW, because the held SRO
no longer draws the crowbar current of section 2.32. The gain error at
fast is inside its 2% row for the first time, with 8% of the limit to
spare; the pull of section 2.48 still sets most of it. Three SRO
overflows after the step at fast are new. The loop bench took 239
CPU-minutes over the three corners against 140, of which the two A2
runs that stopped and ran again took about 100 minutes, and every run
competed with about 15 others for the 8 cores; slow A2 took 1627
CPU-seconds, inside its 30 minutes. The lock bench at typical stopped
twice and then ran past its 30-minute time-out on its third setting, so
its rows had no figure at typical in this run. Run alone (``signoff
sim signoff/linco.toml lock --corner typical --samples 0``) it stopped
at the same two times and finished on its third setting in 744
CPU-seconds, with 11.62 settling cycles, 1.40% ripple and g = 3.645,
so the bench's time-out is now 60 minutes. The restart bench needed
no retry at slow and one at typical, and gave 2.76, 3.53 and 4.27 uA of
held current. The CCO gain difference over 20 seeds came to a sigma of
0.283% against 0.3. The clean-clone CI run was not made on this commit.

2.55 Reference input with pin capacitance and a rising reference
-----------------------------------------------------------------

The common-gate input device took its gate from a PMOS diode fed by a
copy of the mirror current, so the input device, the diode and the NMOS
reference formed a positive loop that only the reference source's own
impedance broke. With the pin held by a capacitance to ground, the input
device acts as a common-source stage from its gate to VBN, and the loop
gain is the product of two density ratios that must exceed one for IREF
to rest below VDD. The bias bench (reference rising with the supply,
DAC parked and both CCO tails as loads) on the old block gave VBN
oscillating by 397.7, 301.9 and 311.0 mV peak to peak with 20 pF at
typical, slow and fast, an in-phase loop gain of 1.19, 1.18 and 1.18,
and at 100 pF no bias at all after 8 us, because the 10 uA had to charge
the pin to within 80 mV of VDD (``signoff sim signoff/linco.toml bias``
on commit e97a348 with the new bench). Run S of the loop bench (-FS,
reference and input rising with the supply, 5 pF from IREF to ground)
read its first code at cycles 78, 82 and 81 at slow, typical and fast
and had not settled after 100 cycles at any of them (``signoff sim
signoff/extra/diagnostics.toml startup`` on commit e97a348 with the new
bench). In the typical run VBS of the lock settled within 76 ns, while
IREF, VBN and VBP were still at 0.87, 0.14 and 0.89 V at the end of the
run, so the bias came up last. The VBN gates were estimated at about
3.5 pF from their areas. The bias block in all these runs is schematic
and the DAC and CCO pair are extracted.

The input device's gate now comes from a 0.15u/0.5u PMOS diode on a
0.15u/20u NMOS sink (about 1 uA), which holds IREF 29 to 114 mV below
VDD over the corners and the three crossings, against 60 to 85 mV
before. A kick device (8u/1u PMOS) charges IREF from the supply ramp,
and through the input device VBN, until an NMOS sensor on VBN outruns a
weak PMOS load, and an inverter then holds the kick device's gate at
VDD. The sensor, sized for 5 uA at the working point, faces a load of
0.7 to 2.6 uA over the corners and crossings (operating points), so the
kick is released well before VBN reaches its working point and cannot
stay on. The block has 20
MOSFETs (13 before). The table gives the bias bench (``signoff sim
signoff/linco.toml bias --corner slow,typical,fast``) and run S
(``signoff sim signoff/extra/diagnostics.toml startup --corner CORNER``),
both on the circuit of this section (bias schematic, DAC extracted).

======================================  ==========  ==========  ==========
Figure                                  slow        typical     fast
======================================  ==========  ==========  ==========
VBN peak to peak, 0, 20, 100 pF (uV)    under 0.1   under 0.2   0.6
in-phase loop gain, largest             0.0066      0.0061      0.0063
VBN within 1 mV, 0 pF (us)              0.17        0.21        0.29
VBN within 1 mV, 20 pF (us)             0.77        0.89        1.02
VBN within 1 mV, 100 pF (us)            3.36        3.73        4.44
IREF (V)                                1.0166      1.1200      1.2418
CCO tail copy (uA)                      84.58       85.25       86.19
run S start-up (cycles)                 11          11          15
run S first code (cycle)                13          12          12
run S CPU seconds                       762         837         928
======================================  ==========  ==========  ==========

The same bench at the crossings (``signoff sim signoff/extra/crossings.toml
bias``) gave loop gains under 0.009 and VBN within 1 mV after 5.91, 2.18
and 5.39 us at 100 pF at slow-hot, fast-cold and fast-hot at 1.08 V. The
kick device leaks 4.6 nA at fast (2.9 nA at fast-hot at 1.08 V, under
0.4 nA elsewhere). With the IREF level this puts 12.6 nA into the mirror
at fast against 8.4 nA before, and the DAC unit of the dac bench reads
5.9900, 6.0103 and 6.0462 uA at slow, typical and fast against 5.9898,
6.0098 and 6.0439 before. The clocked DAC figures at fast moved from
-0.02/-0.28% to -0.09/-0.36% (INP/INM), because the old bias was still
settling at 249 ns, inside the bench's 305 ns window, and now settles
at 82 ns. At slow they read -0.24/-0.52% as before.

Run S lasted 100 cycles in these runs and in the clean-clone CI run of
commit 201f613, which gave 11, 11 and 15 cycles again. It now lasts 60
cycles. Its codes over the first 60 cycles of those CI records give the
same figures, and ``make startup`` then read 11 cycles at typical in
442 CPU-seconds against 837.

In that CI run, run A2 at fast stopped on "timestep too small" at
2.777 us on iref with the first setting, at 2.288 us on clk with the
second and at 1.285 us on iin with the third, and run A1 at fast once on
iin. The loop bench therefore failed at fast, so the fast loop rows
have no figure, and the run ended after 133 minutes with SIGNOFF FAIL
for linco. A stall repeats for one deck (section 2.26), so this core
fails CI until run A2 at fast runs through. The typical and slow loop
runs needed no retry. The first-setting deck of that run, run again by
hand alone on the machine, stopped again at 2.77741 us on iref. Copies
of it with one change each, four side by side, stopped at 1.459 us on
iin with a 90 ps step cap, at 1.504 us on iin with gmin of 1e-11 and at
1.824 us on iref with a 110 ps cap. The copy with rshunt of 1e12 was
still running without a stop after 33 CPU-minutes when these notes were
written. The CCO gain difference over the 20
seeds of the same run read a sigma of 0.332% against the row's 0.3%
(0.283% before): the bias block's new devices take their own draws, so
the rings get other ones, and a sigma from 20 samples spreads by about
16%. It stands on the pending list.

Four versions failed before this one, each in hand decks of the bias
(schematic) with its loads (extracted DAC) at the three corners; the
converter figures of the second come from ``signoff sim
signoff/extra/diagnostics.toml startup`` at each corner:

- A PMOS diode on a 136 kohm rhigh resistor for the gate set IREF 27 to
  201 mV below VDD (0.2% through the 10 Mohm at fast), because the
  resistor current follows the supply and the resistor corner.
- A PMOS sensor on the copy diode's gate with an NMOS load driving the
  kick gate directly (three devices) started the converter in 11, 12 and
  10 cycles, but the supply ramp coupled the kick gate up to 0.3 to
  0.6 V, and once running it sat 24 to 37 mV below VDD, so the kick
  leaked 8 nA at fast and the DAC unit read 6.0501 uA there.
- A PMOS pulling the input gate down during the kick, to let the input
  device charge VBN faster, moved it by under 40 mV, because of the body
  effect.
- A PMOS from IREF to VBN during the kick charged VBN before the pin, so
  the sensor tripped with the pin still low and VBN reached only 0.37 V
  at 200 ns at fast.

2.56 Solver stalls traced to NaN, and restarts from the state
-------------------------------------------------------------

Cause. Copies of the fast run A2 deck of the clean-clone CI run of
commit 201f613 (its netlists: CCO pair and DAC extracted, every other
block schematic; run by hand with ``set ngdebug``) stopped
with "timestep too small" at 247 ns with a 400 ps step cap, at 417 ns
with 200 ps, and at 43 ns with 400 ps on the sparse solver. Each printed
"non-convergence, node iref is nan" ten times before the stop, and so
did the CI's own third-setting deck (gear, 60 ps), run again: it stopped
at 1.28482 us as in CI. The node that the stop names is a stale one. A
copy of the 43 ns deck run under gdb with floating-point
invalid-operation traps enabled (a preloaded library calling
feenableexcept) trapped in the kit's compiled PSP model on a square root
of -7.8e-9, which is 1 - 0.0903686629 / 0.0903686622: the SRH term
of the junction model, 1 - sqrt(1 - two_psistar / (vbi - vjsrh))
(JUNCAP2 macro definitions in the kit's Verilog-A source). two_psistar
sits at its floor there, which takes a junction forward biased by some
megavolts, where the smoothing function's rounding puts vjsrh past its
limit. The node voltages that the model was given at the trap read
-1.8e92 on the supply branch, -8e9 V on a model-internal node, -1.3e7 V
on CKM, -4e5 V and -7.8e3 V on the level shifter of CCO_M (la, lb) and
some -5.8e3 V in the PFD, and the instance under evaluation was the
output NMOS of CKM. At the last accepted point that level shifter was
mid-flip (la 0.035 to 0.458 V, lb 0.376 to 0.052 V across the last
step, which was 370 ps). A latch that regenerates within one time step
makes the step's Jacobian near singular, the Newton update runs off,
and the PSP model, which has no voltage limiting, is evaluated at the
runaway iterate. In ngspice's source, the OSDI load reads node voltages
from the last iterate, and the transient loop does not reset them after
a failed step, so every shorter step starts from NaN and the step falls
to its floor. Earlier notes (2.26 and on) named the stale node.

No setting removed it. On the 100 ps first-setting deck, the sparse
solver stopped at 764 ns and xmu 0.4 at 712 ns; the copy with rshunt
1e12 was stopped by hand, without a stall, after 2357 CPU-seconds and
short of its end. At a 400 ps cap, trtol 3 stopped at 231 ns, gear
at 389 ns and gear with trtol 1 at 594 ns; at 200 ps, trtol 1 stopped at
739 ns after 16,183 accepted points, 1.7 times the points a
nanosecond of the 100 ps bench deck (35,775 points to its stop at
2.777 us in the CI run of commit 186630c). 10 fF added to each level-shifter
node of both rings (400 ps) stopped at 186 ns, so that latch is not the
only one. The stop rate grows with the cap and is highest at fast, which
matches latches whose regeneration time is shortest there. The NaN was
seen in all four stops run with ``set ngdebug``; the trap and the runaway
iterate were read in one of them (the 43 ns copy), so the latch as the
start of every stop is inferred, not traced stop by stop. The stops at
2.777 us (first setting) and 2.288 us (second) of the CI run were not
run again with ``set ngdebug``.

Restart. The whole state of a loop run lies in its node voltages (ring
phases, SRO, lock and bias nodes; the PSP models are quasi-static), so a
run can go on from any accepted point. A restart from 38.6 ns of the
sparse 400 ps copy, with all its node voltages as ``.ic`` and its
sources shifted, ran through the stop at 43.28 ns to 138.6 ns, and from
38.6 to 43.2 ns it followed the original within 0.1 mV on VBN and VBS,
3 mV on IIN and 70 mV on the CKM edge (a few ps at its slope). The loop
bench now does this:

- An operating-point deck at power-up lists the run's nodes; the kit
  models' internal nodes (named with '#') and the two nodes held by
  voltage sources are left out (429 nodes on this core).
- Each deck saves those nodes and, if its transient ends short, writes
  them to snapshot.raw.
- After a stall the run goes on in a new deck from the last accepted
  point at least 2 ns before the stop with CLK low (5.5 to 9.5 ns after
  a rising edge), with the node voltages there as ``.ic``, the supply,
  reference, input and clock shifted to that time and the next solver
  setting (trapezoidal 100 ps, trapezoidal 80 ps, gear 60 ps in turn),
  up to four restarts. The kept part of the stalled run and the new
  one make one record, the stalled folder stays as run_x_stalled1 and
  so on, and solver_retries counts the restarts.

A copy of fast run A2 cut to 50 cycles at -FS and 10 at +FS, on a
400 ps cap, stalled at 247 ns, went on from 239.4 ns on 100 ps and ran
to 620 ns in 575 CPU-seconds in all, with codes of -3 and -4 at -FS and
+3 after the step.

The clean-clone CI run of commit 186630c (8 cores, empty HOME) ended
with exit 0 in 97.7 minutes. Fast A1 stopped at 1.293 us and went on
from 1.28942 us on the 80 ps setting, and fast A2 stopped at 2.777 us
(where the first setting of commit 201f613 had stopped too) and went on
from 2.76941 us; no typical or slow run stopped, and their figures
equal those of the CI run of commit 201f613 to every printed digit, so
the added saves leave the solution alone. The fast loop rows read a gain
error of -1.960%, tracking 1.259% FS, offset -0.42% FS (zero-input
average -0.0282 codes), start-up 9 cycles, run S 15 cycles, no PFD
overflow and one SRO overflow after the step (pending item
sro_overflow). Iterations a point of the two restarted runs, 9.0 and
11.1, count the stalled attempts' iterations at the NaN.


2.57 Lock start with a late clock
---------------------------------

Fault. The lock bench now also runs the lock with CLK starting 100 ns
and 1 us after the supply ramp, counted from the first clock edge
(rows lock_startup_late_clock and sro_count_late_clock). On the sro_lock
of commit d821f3a (``signoff sim signoff/linco.toml lock`` at typical,
slow and fast) en was at VDD 10 ns before the first clock in all six
late runs, VBS at the first edge was 0.293, 0.351 and 0.217 V (100 ns)
and 0.135, 0.226 and 0.054 V (1 us), and no ring ran in the last 50
cycles except at fast with 100 ns, which settled after 41.9 cycles.

Cause. Hand runs that saved the start and arm nodes (CLK 100 ns late):
every node starts at VSS, so both inputs of a C element are low early in
the ramp and it arms (armb 1.26 V at 20 ns at typical). Without a clock
the line is static, copy 5 equals copy 1 and the two inputs of each C
element differ, so that arm state holds. An armed pair with its copy-5
level high is what the release stack took for an armed edge (en rose at
20.15 ns at typical, 24.1 ns at slow and 16.6 ns at fast, before any
clock edge), and the same levels turn on all three switches of that
pair's down stack, so vbl drained through the pump sink for as long as
the clock stayed away: 0.44 V at 40 ns, 0.28 V at 110 ns and 0.175 V at
420 ns at typical. The pump currents follow vbl, so the up flags that
come once the clock starts carry almost no charge. With CLK from the
ramp the line runs before vbl has drained, so the earlier runs locked;
their release too came before the first clock edge.

Attempt 1, hand runs: both arm latches held disarmed while the start
latch is set and CLK is low. The start was never released, with or
without the delay, because at full current copies 2 to 5 take about
5 ns, as long as CLK stays high, and the reset disarmed each pair just
before its copy-5 edge (copy 5 rose at 26.5 ns against a CLK fall at
25 ns at typical).

Attempt 2, lock bench at the three corners: the start latch released by
CLK high, one 0.6u NMOS on enb in place of the two release stacks, and
both arm latches held disarmed by an NMOS on enb each while it is set.
vbl now waits at VDD however late the clock starts, but VBS waited there
too and then trailed vbl down through its 20 ns filter: the slow run
with the 100 ns delay settled in 22.4 cycles against 20 (vbl within
25 mV of its final value in 9 cycles, VBS 0.68 V against 0.565 V after
10). The fast run with the 1 us delay stalled on all three solver
settings during the wait, and the fast run from the ramp, which read
2.16% ripple on the first setting, was not run again on this circuit.

Fix. As attempt 2, and an NMOS on VBS (0.3u, gate enb) holds the ring
tails off while the start latch is set, so VBS rises from VSS through the
filter when the clock starts, as it does from a supply ramp, and meets
the falling vbl. Until the first clock high the filter resistor carries
20.5, 12.8 and 36.5 uA at typical, slow and fast (hand runs, 100 ns
delay). The block keeps 145 MOSFETs (four in, four out). A clock that
idles high lets the latch go during the ramp as before; that case is
not simulated.

The lock bench of the clean-clone CI run of commit ed48ea7 (this
circuit, schematic, with the solver settings below) gave:

=====================================  =========  =========  =========
Figure                                 slow       typical    fast
=====================================  =========  =========  =========
settling from the ramp (cycles)        11.62      10.84      8.12
ripple (%)                             1.07       0.88       1.07
SRO count g                            3.740      3.649      3.730
settling, CLK 100 ns late (cycles)     4.79       10.59      11.93
settling, CLK 1 us late (cycles)       4.79       10.62      11.93
SRO count g, CLK 100 ns late           3.740      3.652      3.732
SRO count g, CLK 1 us late             3.739      3.649      3.730
ripple, CLK 100 ns late (%)            0.65       0.92       0.83
ripple, CLK 1 us late (%)              0.71       1.80       0.90
VBS at the first edge, 1 us late (V)   0.043      0.053      0.100
VBS, final, from the ramp (V)          0.5645     0.4925     0.4428
ring tail, from the ramp (uA)          3.36       3.09       2.93
=====================================  =========  =========  =========

Solver. The fast run from the ramp stopped with "timestep too small" on
gear at 402 ns (100 ps cap; the same with maxord 3 and with trtol 1) and
at 281 ns with an 80 ps cap, and on gear with reltol 1e-4 at 46 ns
(100 ps) and 116 ns (80 ps); at the stop both rings' first stages were
mid-flip together. Trapezoidal integration with the 100 ps cap ran
through but rang on the ring driver's gate node (1.19 to 1.21 V from one
point to the next) and broke both rings' edges near the end (periods of
45.4 and 18.4 ns while VBS held within 7 mV), which read as 106% ripple
and 98.7 cycles. With 80 and 60 ps caps it ran through and read 8.12 and
12.41 cycles, 1.07 and 0.80% ripple and g 3.730 and 3.730, and gear with
60 and 50 ps caps ran through with 8.12 cycles and 0.65 and 1.03% ripple
(hand copies of the deck of the clean-clone CI run of commit fb3567f,
which was stopped once it had come to that trapezoidal setting).
Trapezoidal 80 ps also ran through the decks of that CI run that had
stopped at typical, from the ramp (10.84 cycles, 0.88%, g 3.649) and
with the 100 ns delay (10.59 cycles, g 3.652), and at fast with the 1 us
delay (11.93 cycles, g 3.730). The lock bench now tries trapezoidal
80 ps, gear 60 ps and trapezoidal 60 ps after gear 100 ps; a stalled
run still starts again from the beginning. In the CI run of commit
ed48ea7 four of the nine lock runs stopped once on gear (typical from
the ramp and 100 ns late, fast from the ramp and 1 us late) and each
finished on trapezoidal 80 ps; the lock bench took 9035 CPU-seconds
over the three corners. en read at most 15 uV 10 ns before the first
clock in the late runs (fast). The settling from the ramp was 13.8,
11.6 and 6.2 cycles at slow, typical and fast before (section 2.51),
when the released latch and the held down flag hurried the descent; at
fast it is now longer.

The loop bench of the same CI run changed with the new power-up: the
fast start-up fell from 9 to 3 cycles, the fast gain error moved from
-1.960% to -2.125% against 2% (pending item gain_error; the fast gain
error follows the drawn pair's pull, section 2.48), the fast SRO
overflow after the step from 1 to 0, and the slow and typical gain
errors read -0.880% and +0.026% (-1.045% and +0.079% before). That run ended SIGNOFF FAIL: on gain_error at
fast, and because the cco bench at typical had not finished after its
60 minutes, sharing the 8 cores with the loop runs and the lock bench's
nine runs (cco_gain and cco_frequency gave no value at typical). The
run took about 109 minutes of wall time. The cco bench's time-out is
now 120 minutes; it bounds a hung run and no figure of the bench. The
clean-clone CI run of commit 966f4d6 (this circuit) ended SIGNOFF OPEN,
exit 0, in 90.7 minutes and 429.4 CPU-minutes, with every figure of
that run as above and the cco bench finished at every corner.

2.58 Lock start with a clock that runs through the supply ramp
--------------------------------------------------------------

Fault. The lock bench now also runs the lock with CLK from a kit buffer
(sg13g2_buf_4) on VDD, its source with 100 ps edges either toggling
from t = 0, so that the buffer passes its first rise at about mid-ramp,
or held high from the ramp and falling first 1 us after it (rows
lock_startup_buffered_clock and sro_count_buffered_clock, counted from
the first source edge), and the loop bench runs SC, run S with that
running clock (row startup_running_clock). On the sro_lock of design
notes 2.57 (lock bench runs by hand, the bench's own run and figure
functions on one run at a time, schematic), the running clock left the
lock dead at typical (VBS 0.200 V, g 0, the run's 100 cycles) and slow
(VBS 0.119 V) and locked at fast (13.76 cycles, g 3.731); the clock
idling high left it dead at all three corners (VBS 0.102, 0.121 and
0.049 V). The start latch let go at 13.7, 16.2 and 12.0 ns (running)
and 13.2, 16.2 and 10.6 ns (idling high) at typical, slow and fast,
inside the 20 ns ramp. Run SC (``benches/loop.py --startup-only`` by
hand) never settled at typical and slow (60 cycles, VBS 0.200 and
0.120 V) and settled in 15 cycles at fast; run S took 11, 11 and 15.

Cause. A hand run at typical with the running clock that saved the
start, arm and line nodes: the buffer's first full rise came at
10.3 ns with VDD at 0.6 V, and en rose from 12 to 14 ns. The start
switch, a PMOS with its gate at VSS, had brought vbl only to 0.056 V
by 10 ns and 0.25 V by 12.5 ns, because its gate drive is VDD itself.
Released there, vbl stayed at 0.26 V and sagged to 0.200 V: the replica
tails starved, copy 1 barely switched (p1 between 1.17 and 1.20 V),
copy 5 stayed high, and both arm latches stayed disarmed, so no flag
came and nothing charged vbl again. A lock whose vbl is below its
working range has no way back; the start latch is all that keeps it out
of that state, and a CLK high during the ramp let it go early. The
idling-high runs were not traced node by node.

Fix. The start lets go only at a rising CLK edge after vbl has come
up. A prime latch, a copy of the start latch (four MOSFETs and two
4 um capacitors), powers up unset and is set by CLK low (ckb) with vbl
high through a two-NMOS stack; the release stack of the start latch
gets a second NMOS, gated by the prime latch. A clock idling high
cannot prime it, a clock in the ramp primes it only once vbl is near
VDD, and the first rising edge after that lets the start go. With the
clock running from t = 0 the prime latch set at 17.4, 20.6 and 16.2 ns
(vbl 0.96, 1.03 and 1.01 V) and the start let go at 20.9, 22.3 and
20.7 ns at typical, slow and fast (hand decks). The block has 152
MOSFETs against 145.

Runs of this circuit (schematic), each counted from its first source
edge:

=============================================  =============  =============  =============
Run                                            slow           typical        fast
=============================================  =============  =============  =============
running clock: settling (cycles), g            11.12, 3.733   12.60, 3.659   16.40, 3.731
idling high, 1 us: settling (cycles), g        7.64, 3.732    11.25, 3.659   14.71, 3.732
first source edge at 10 ns: settling, g        10.15, 3.733   11.61, 3.656   15.40, 3.731
idling high, 100 ns: settling, g               9.85, 3.733    11.25, 3.656   10.40, 3.732
run SC, start-up (cycles)                      11             11             15
run S, start-up (cycles)                       11             11             15
=============================================  =============  =============  =============

The slow runs with the clock running and idling high for 1 us and the
fast running-clock run are hand decks of the same circuit and clock
(the fast one with gear and a 60 ps cap); the other lock runs are lock
bench runs by hand as above; the start-up rows are ``benches/loop.py
--startup-only`` by hand. With VDD ramped in 2 us and the clock running from t = 0
(typical, lock bench run by hand, 300 cycles) the start let go at
1.000 us, with VDD at 0.60 V, and the lock followed the rest of the
ramp and ran at g 3.647 with 1.04% ripple in its last 50 cycles; the
2 us ramp is run at typical only.

The lock bench of the clean-clone CI run of commit 6fd302d (this
circuit, schematic; gear 60 ps first, then trapezoidal 60 ps) gave:

============================================  =================  =================  ====================
Figure                                        slow               typical            fast
============================================  =================  =================  ====================
settling from the ramp (cycles)               9.40               10.78              98.73 (broken edges)
ripple from the ramp (%)                      0.45               0.90               25.19 (broken edges)
SRO count g from the ramp                     3.737              3.652              3.726
settling, CLK 100 ns / 1 us late (cycles)     4.80 / 4.80        10.60 / 10.61      11.93 / 11.93
SRO count g, CLK 100 ns / 1 us late           3.737 / 3.737      3.653 / 3.646      3.732 / 3.731
settling, running / idling high (cycles)      11.15 / 9.85       12.61 / 11.26      16.40 / 14.71
SRO count g, running / idling high            3.733 / 3.733      3.655 / 3.656      3.731 / 3.732
start released, running / idling high (ns)    22.30 / 1026.46    20.91 / 1025.91    20.64 / 1025.66
============================================  =================  =================  ====================

The fast figures from the ramp are those of a run whose edges the
solver broke (below); a hand copy of that deck on gear 40 ps gave 10.09
cycles, 0.36% ripple and g 3.731. Four of the fifteen runs stopped on
gear 60 ps, all at fast (from the ramp, 100 ns and 1 us late, idling
high), and the 100 ns one on trapezoidal 60 ps as well; each finished
on a later setting.

Solver. On the fast running-clock deck, gear with the 100 ps cap ran
through but broke both rings' edges after 780 ns while VBS held at
0.443 V (periods of 27 to 40 ns, read as 98.1 cycles and 94.5% ripple);
gear with a 60 ps cap ran through with 16.40 cycles and 1.11%. The
buffered decks stopped on "timestep too small" at the buffer's inner
node (xckb.net1): once at typical (first source edge at 10 ns, and
idling high 100 ns), once on the old circuit at fast, and three times
on the fast run idling high, which finished on trapezoidal 60 ps; a
50 ohm source resistance did not stop it (two hand decks). In the
clean-clone CI run of commit c1b8af0, with gear 60 ps first and
trapezoidal 80 ps second, the fast run from the ramp stopped on gear at
649 ns and on trapezoidal 80 ps ran through but broke both rings' edges
after 780 ns while VBS held at 0.443 V (98.87 cycles, 191.7% ripple,
g 3.177), so that run was stopped by hand; its other lock runs, and
the loop runs at slow, had finished. In the clean-clone CI run of
commit 6fd302d, with trapezoidal 60 ps second, the same fast run broke
ring P's edges after 960 ns (98.73 cycles, 25.2% ripple) and the lock
bench failed at fast there; every other lock run of that CI run met its
rows. A hand copy of that deck on gear with a 40 ps cap ran through with
clean edges: 10.09 cycles, 0.36% ripple, g 3.731, and gear 50 ps
stopped at 579 ns. The lock bench now tries gear 40 ps, trapezoidal
40 ps, gear 30 ps and trapezoidal 30 ps, and its time-out is 200
minutes for its five runs.

The loop bench of the same CI run (CCO pair and DAC extracted, the other
blocks schematic; CLK from the end of the ramp in runs A1, A2, B and S): start-up 10, 10 and 3 cycles at typical, slow and
fast (11, 10 and 3 before), run S 11, 11 and 15, run SC 11, 11 and 15,
gain error +0.061%, -0.895% and -2.161% (+0.026%, -0.880% and -2.125%
before; the fast figure stays on the pending list), tracking error
0.222, 0.869 and 1.379% FS, offset at fast -0.06% FS (-0.57% before),
no PFD or SRO overflow after the step. No loop run measures the gain
error with a clock that runs through the ramp. That run ended SIGNOFF
FAIL on lock_startup and lock_stability at fast only (the broken run
above); its other figures met their rows or are on the pending list.
The lock bench's first setting is now gear 40 ps; hand copies of the
other four fast decks of that run on it ran through without a stop:
100 ns late 11.93 cycles and 0.40% ripple, 1 us late 11.93 and 0.28%,
running clock 16.40 and 1.14%, idling high 14.69 and 1.01%, g 3.732
to 3.733. The lock bench on gear 40 ps first (``signoff sim
signoff/linco.toml lock --corner typical,slow,fast --samples 0`` on
commit cd2e2b5, schematic, alone on the machine) met all seven lock
rows at the three corners with no run stopped, in 9171 CPU-seconds:
from the ramp 10.79, 9.41 and 10.29 cycles with 0.63, 0.30 and 0.36%
ripple (typical, slow, fast), g 3.655, 3.735 and 3.732; late 10.61,
4.81 and 11.93; running clock 12.61, 11.15 and 16.40; idling high
11.26, 9.85 and 14.69; ripple at most 1.14%. No clean-clone CI run was
made with gear 40 ps first.

2.59 Gain error with the input rising with the supply (attempts 4 and 5)
------------------------------------------------------------------------

Fault. With the input and the reference rising with the 20 ns supply
ramp, CLK from a kit buffer whose source toggles from t = 0 and each
code bit loaded by a kit inverter and 5 fF, the fast gain error is
-2.187%: runs R1 and R2 of the loop bench (``signoff sim
signoff/extra/diagnostics.toml ramped --corner fast --samples 0`` on the
bench of commit 1e24a88, CCO pair and DAC extracted, other blocks
schematic) averaged -3.3016 and +3.2193 codes. Both rings ran at 130.06
and 130.08 MHz at -FS and 158.21 and 158.22 MHz at +FS, DN was high
89.8% and UP 89.3% of the averaging windows, and no PFD or SRO overflow
followed the step. At typical and slow the same runs (bench ramped,
``--corner typical,slow``) gave -0.379% (-3.3501 and +3.2913) and
-0.801% (-3.3491 and +3.2642), with no PFD or SRO overflow; the rings
ran at 111.72 and 111.73 MHz (-FS) and 138.48 and 138.49 MHz (+FS) at
typical. The loop bench's own power-up (input and reference
on before the ramp) gives -2.161% (clean-clone CI run of commit
6fd302d). The project row gain_error_ramped_power_up judges R1 and R2
at fast in CI; the clean-clone CI run of commit 64ce9e9 read -2.1865%
there, with no overflow after R2's step.

Cause. The same two runs with every extracted capacitor between a net
of ring P and a net of ring M (48 capacitors, 18.6 fF in all, the
largest 1.6 fF between adjacent metal4 risers of the two rings) moved to
ground at both ends, the circuit otherwise unchanged (hand run of the
bench script on a copy of that run's netlist), averaged -3.3398 and
+3.2843: -0.639%. The wiring between the rings therefore carries about
1.55% of the 2.19%, as section 2.48 found with the schematic pair. That
run also gave 3 SRO overflows after R2's step, where the coupled pair
gave none.

Attempt 4: each ring in its own half of the drawn pair (P1 to P5, P
cascode and tail, M tail and cascode, M5 to M1, shifters at the ends),
every device of ring M the mirror image of one of ring P (flipped kit
cells, mirrored risers), each ring net on the same track as its mirror
net of the other ring, 0.6 um more space between the halves for NBL.b,
and 32u/16u stages in place of 30.6u/15.3u to restore the centre
frequency, because the halves carry less wiring. DRC clean and an LVS
match (``signoff run signoff/cco_pair.toml``, SIGNOFF PASS); the
capacitance between the rings fell from 18.6 fF to 0.39 fF (INP to INM,
where their tracks meet end to end), and the five ring nodes of the
two rings carry the same wiring to 0.01 fF. Every figure of this
attempt and the next is from a copy of commit 1e24a88 with the changed
layout files: the CCO pair extracted from its new layout, the DAC
extracted, every other block schematic. Pair bench (tails off, part of
that cco_pair run):
124.94, 114.71 and 142.93 MHz at 75 uA (125.12, 114.95 and 143.01
before) and 1.334, 1.288 and 1.409 MHz/uA at typical, slow and fast;
the two rings now differ by less than 0.001% in gain, where the
interdigitated pair read 0.02 to 0.06% with its rings locked to one
period. Cco bench at typical with 20 seeds
(``signoff sim signoff/linco.toml cco --corner typical --samples 20``):
pull 0.1245 nA with a resolution of 0.914 nA (a beat of 257.3 kHz over
2.04 periods; the pair locked at 208 nA before), gain sigma 0.265%
against 0.3 (0.332% before), 125.28 MHz, 1.330 MHz/uA. Loop bench at
fast (``signoff sim signoff/linco.toml loop --corner fast --samples
0``): gain error -0.828% (A1 and A2) and -0.879% (R1 and R2, averages
-3.3703 and +3.2378), offset -0.555% FS, tracking 1.075% FS, start-up
4, 13 and 13 cycles (A1, S, SC), 718.1 uW. R1 and R2 at typical (``signoff
sim signoff/extra/diagnostics.toml ramped --corner typical``): +0.23%
(-3.3922 and +3.2898), no overflow. But A2 gave 3 SRO overflows after the
step and R2 gave 2, where the present pair gives 0 and 0 (the CI run of
commit 6fd302d and the R2 above), so the sro_overflow row, met at fast
now, would fail. Each overflow is a late output edge of ring P's SRO
(A2 at 1350, 2510 and 3460 ns, R2 at 1930 and 3570 ns): after a gap of
0.5 to 0.8 ns in UP, the output of the stage written in the gap came
2.5 ns late and the next stage's output 0.11 ns after it, so one stage
output toggled twice within a clock period and the quantizer lost two
edges. The late edge after a short gate pulse is of the kind
that the sro_pulse_gain row measures (sections 2.50 and 2.53); the sro
bench was not run on these gaps. With the present, locked rings the
same runs gave no overflow; their UP gaps were not measured. The issue's rule leaves out a change that worsens the SRO
overflows at fast, so attempt 4 is not taken, and the drawn pair stays
as it was.

Attempt 5: the interdigitated pair kept, with every metal4 riser of a
ring-P net at least 6 um from every riser of a ring-M net (riser groups
in the placement script, the level-shifter and clock risers in a third
group); devices and sizes unchanged. DRC clean and an LVS match
(``signoff run signoff/cco_pair.toml``, SIGNOFF PASS); the capacitance
between the rings fell from 18.6 to 15.5 fF, and between the ring nodes
from 10.8 to 8.0 fF. Pair bench: 125.30, 115.12 and 143.21 MHz, the
rings' gains within 0.11%. Loop bench at fast (``signoff sim
signoff/linco.toml loop --corner fast --samples 0`` on a copy of commit
1e24a88 with these layout files): gain error -1.249% (averages -3.3034
and +3.2800) and -1.308% in R1 and R2 (-3.3240 and +3.2555), offset
-0.039% FS, tracking 0.80% FS, start-up 3, 15 and 20 cycles (A1, S,
SC; SC read 15 before), 719.6 uW. But A2 gave 3 SRO overflows after
the step and R2 gave 1, so the sro_overflow row would fail as in
attempt 4, and attempt 5 is not taken either. The overflows were
counted, not traced to their edges. Both attempts show the same thing:
the less the rings pull each other, the nearer the fast gain error
comes to its limit's middle, and the more SRO overflows follow the step
(traced to short UP gaps in attempt 4 only).

gain_error and gain_error_ramped_power_up stay pending at fast with
-2.161% and -2.187%. The decoupled pair of attempt 4 waits for an SRO
whose output keeps its timing after a short gap in the gate.

3 Simulation rate
=================

A 300 ns run of the core at +10 uA and typical was timed with four
settings, four runs side by side. A 50 ps step cap gave 2.35 ns of
transient per CPU-second, with either gear or trapezoidal integration, and
a 100 ps cap gave 3.2 ns per CPU-second. The loop decks used gear, reltol
of 3e-3 and the 100 ps cap until the stalls of section 2.26. The CCO frequency of the ring that carried no DAC
current differed by 0.06% between the two caps.

The loop bench prints the CPU seconds of each run. The table below gives
the two typical runs of ``signoff sim signoff/linco.toml loop --corner
typical`` made while building the core, and the run at slow
(``--corner slow``) after the PFD output fix. The first had three other
simulations beside it on the machine, the second one; the third and the
slow run ran alone.

=================  =========  ===========  =================
Run                Transient  CPU seconds  ns per CPU-second
=================  =========  ===========  =================
A, first (g 3.7)   5.32 us    1851         2.87
B, first (g 3.7)   2.32 us    763          3.04
A, second (g 3.5)  5.32 us    1572         3.39
B, second (g 3.5)  2.32 us    687          3.38
A, third (g 3.57)  5.32 us    1314         4.05
B, third (g 3.57)  2.32 us    509          4.56
A, slow (g 2.09)   5.32 us    2347         2.27
B, slow (g 2.09)   2.32 us    810          2.87
=================  =========  ===========  =================

Run A of the first typical run and both slow runs were under the 3 ns per
CPU-second budget of that core.

The core with the SRO lock and the extracted CCO pair and DAC has 1173
MOSFETs. Its loop runs of this revision, with every core of the machine
shared by 9 to 18 simulations, gave the CPU seconds below (the
cpu_seconds file of each run folder, ``signoff sim signoff/linco.toml
loop``). A stalled run's time is given up to its stall.

===============  =========  ===========  =================
Run              Transient  CPU seconds  ns per CPU-second
===============  =========  ===========  =================
A1, typical      0.97 us    757          1.28 (gear, stalled)
A1, typical      1.53 us    1068         1.43 (stalled)
A1, typical      2.32 us    1251         1.85 (80 ps cap)
A2, typical      3.52 us    2329         1.51
B, typical       2.32 us    1241         1.87
A1, fast         2.32 us    1681         1.38
A2, fast         2.90 us    2147         1.35 (stalled)
A2, fast         3.52 us    2308         1.53 (80 ps cap)
B, fast          2.32 us    1236         1.88
A1, slow         2.32 us    3825         0.61
B, slow          2.32 us    2751         0.84
===============  =========  ===========  =================

The clean-clone CI run of commit 33ef98a (``.ci/run``, empty HOME, 106
minutes in all) printed 1982, 1834 and 961 CPU-seconds for runs A1 (with
one retry), A2 and B at typical, and 3306, 5153 and 2247 at slow (0.70,
0.68 and 1.03 ns per CPU-second).

The loop runs of the core with the quantizer of section 2.30 (1341
MOSFETs), nine simulations on the 8 cores, printed 1321, 1997 and 1010
CPU-seconds for runs A1, A2 and B at typical (1.76, 1.76 and 2.30 ns per
CPU-second), 2171, 3250 and 1833 at slow (1.07, 1.08 and 1.27) and 1395,
2890 (one retry) and 1000 at fast. The slow runs took about two thirds
of the CPU time of the clean-clone run of 33ef98a; why was not traced.
The clean-clone CI run of commit e9ea476 (``.ci/run``, empty HOME, 84
minutes in all) printed 2525, 3789 and 2118 CPU-seconds for runs A1, A2
and B at slow (0.92, 0.93 and 1.10 ns per CPU-second), with the same loop
figures as the hand runs.

At slow the rate is under a third of the 2.9 ns per CPU-second that the
20-minute budget of run A2 needs, so that run alone takes 86
CPU-minutes, and the loop bench's time-out is now 300 minutes. The CI
time is a pending item (ci_time).

4 Offset and gain at typical
============================

The second typical loop run (schematic, before the PFD output fix) gives
sinc2 averages of -3.3985 at -FS, 3.3078
at +FS and -0.0444 at zero, with CCO frequencies of 111.26 MHz at -FS and
145.95 MHz at +FS. Solved for one unit current u and a current lost from
INP beyond INM, the two full-scale points give u = 5.967 uA and a loss of
0.27 uA. The loss alone explains the zero-input offset of -0.67% FS, and u
the gain error of +0.59%. About 0.06 uA of the loss is the bench's 10 Mohm
at the INP voltage. The rest is not yet traced. The -FS point carries the
tracking error of 0.978% FS, close to the 1% limit of the specification's
typical function row.

5 Layout
========

The CCO pair and the DAC array are drawn by layout/cco_pair.tcl and
layout/dac.tcl from the kit's device generators, with plain metal2 stubs,
metal3 tracks and metal4 risers, and built by ``make layout``. Every
figure below is from the extracted layout unless a hand run is named.

5.1 Device placement in batch Magic
-----------------------------------

``magic::gencell`` with an instance name placed nothing under -dnull and
left the box in the generated cell. The scripts call
``magic::gencell_makecell``, reload the top cell and place the device with
``getcell NAME child 0 0 parent X Y``.

5.2 Narrow fingers and strip vias
---------------------------------

The kit's strip vias on the 0.3 um level-shifter PMOS crowded the gate
contact (8 M1.b, 8 M1.d and 48 M2.b errors, ``signoff run
signoff/cco_pair.toml --only drc``). Fingers under 0.58 um now get no
strip via, and a metal1 extension with its own via beyond the diffusion.
On the 0.5 um-long tails the full-length strip vias came within 0.15 um of
the gate bar (48 M2.b errors), so strip vias cover 80% of the finger, at
the end away from the gate.

5.3 Latch-up taps
-----------------

A 24 um single-finger PMOS with its tap at one end left P+ more than 20 um
from a tie (10 LU.a errors), so tall devices got a tap down one side as
well. With the first threshold of 15 um, the 15.2 um stage NMOS got a side
tap too, which broke Act.b, pSD.d and M1.e. Side taps now go on devices
over 20 um only, the distance LU.a allows.

5.4 Fingering changes the ring
------------------------------

The first layout folded the 24 um stage PMOS into 8 fingers of 3 um. In a
hand run of the schematic at typical with ng=8 and ng=4 (pre_layout=0), the
ring ran at 192 MHz instead of 142 MHz at 65 uA, and its swing fell from
0.62 to 0.56 V, at which the level shifter stopped flipping. The stage
devices are therefore drawn as single fingers, as the schematic has them.
A device folded in layout must carry the same ng in its schematic.

5.5 Layout loading of the rings
-------------------------------

Magic's netlist sets pre_layout=0, which removes the model's own fringe
and overlap capacitance. With the first-core sizes that alone raised the
ring from 115.7 to 142 MHz at 65 uA (hand runs, typical). The extracted
wiring, 23 to 42 fF a node, restores about the same: the drawn pair with
14.4u/28.8u stages gave 137.76 MHz against 137.49 MHz for the schematic
without its wire loads (``signoff sim signoff/linco.toml cco --corner
typical``, with and without --schematic). The drawn pair is therefore
about 3% faster than the schematic with its 5 fF estimates.

5.6 Ring symmetry
-----------------

The first placement (P1 M1 M2 P2 M3, tails, P3 P4 M4 P5 M5, one shifter at
each end) gave ring M three full-width nets against two for ring P, 129 fF
against 123 fF of wiring on the five nodes, and gains of 1.799 and
1.767 MHz/uA (1.77% apart, cco bench, typical). Ring M is now the mirror
image of ring P (M5 P1 P2 M4 M3, tails, P3 P4 M2 M1 P5), and the shifter
offsets are mirrored too. The gains then differ by 0.004 to 0.124% over the
three corners, nominal devices (``signoff run signoff/cco_pair.toml``).
The stage centroids of the two rings lie 0.2 column either side of the
centre, because an exact centroid together with a mirror image is
impossible with five single devices a ring, and the 17-finger tails split
8 and 9, so their centroids are about 0.2 column apart.

5.7 Level-shifter load
----------------------

With every net on its own track, la and lb carried 16 to 21 fF, 5.3 fF of
it between their adjacent risers, and CKP stayed at VDD (cco bench,
typical). Deleting the la and lb capacitors from the extracted deck
restored it. The shifter nets now share the tracks nearest each row, and
risers are 2 um apart, which leaves about 15 and 12 fF. With the old 63 uA
tails, the 65 uA point at slow still failed to flip (hand run of the
extracted deck). With 85 uA tails every corner toggles, but the shifter
has little margin and should be strengthened in the schematic (open).

5.8 Park driver rows
--------------------

Channel depths were first taken from the unit devices alone, so the park
driver's 4 um PMOS reached into the middle channel (M2.b at the driver).
Row extents now include every device. The DAC mirror's reference devices
are still in the bias block, so they are not part of the unit row, and
the park driver and its two MIM capacitors sit beyond the right-hand
dummy.

5.9 Planted layout fault
------------------------

tests/faults/dac_switch_gate.patch is a deliberate test bug applied to a
copy by signoff: it draws every INM steering switch with its gate on TP,
as if copied from the INP switch line above it. The layout still builds,
and LVS fails because TP0 to TP7 gain an extra gate
(``signoff run signoff/dac.toml``, faults check).

6 Crossings
===========

The crossings were run on each block's shortest bench with extra corners
in a scratch copy of signoff/linco.toml (slow and hot: ss, 1.08 V, 125 C;
fast and cold: ff, 1.32 V, -40 C; fast and hot at low supply: ff, 1.08 V,
125 C), or with ``--at`` on the lock bench, all on the schematic before
the CCO stages took their drawn widths. The table gives the figures.

==================  =========  =========  =========  =========  =========
Figure              slow hot   fast cold  fast 1.08  limit      status
==================  =========  =========  =========  =========  =========
CCO tail (uA)       84.66      85.49      85.71      85 +-1%    met
fcco (MHz)          128.51     133.64     148.21     110 - 150  met
CCO gain (MHz/uA)   1.294      1.416      1.415      1.2 - 2.5  met
DAC unit, 0.6 V     5.995      6.016      6.041      6 +-0.5%   met
DAC unit, 0.35 V    5.808      5.997      5.879      6 +-0.5%   missed
INP event (fC)      -0.091     +0.031     -0.045     +-0.3      met
INM event (fC)      -0.206     +0.078     -0.091     +-0.3      met
lock settle (cyc)   42.86      6.85       19.92      20         missed
lock ripple (%)     1.709      1.27       0.125      2          met
lock SRO count      3.821      3.745      3.794      3.45-3.95  met
==================  =========  =========  =========  =========  =========

The fast and cold lock run was made later on this revision's lock, with
``signoff sim signoff/extra/crossings.toml lock --samples 0 --corner
fast_cold`` (``make crossings`` runs every crossing). The same
configuration puts the MIM capacitors at the corner opposite to the
transistors, and the lock then gave the figures below.

======================================  ======  ======  =========
Corner                                  Settle  Ripple  SRO count
======================================  ======  ======  =========
ss, 1.08 V, -40 C, capacitors bcs       16.92   0.80%   3.675
ff, 1.32 V, 125 C, capacitors wcs       stall   stall   stall
======================================  ======  ======  =========

At ff with wcs capacitors the lock run stopped with "timestep too small"
at 0.964 us on gear and at 0.306 us on trapezoidal integration, and its
third setting (gear, reltol 1e-4) had not ended when the bench's
30-minute time-out stopped it, so that crossing is not measured.

The two misses of the first table are listed in signoff/pending (items
bias_accuracy and corner_crossings). The pfd, quantizer and sro benches
were not run at the crossings, and the cco, dac and dac_clocked rows
predate the drawn CCO widths and the present cco bench.
