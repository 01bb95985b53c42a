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

3 Simulation rate
=================

A 300 ns run of the core at +10 uA and typical was timed with four
settings, four runs side by side. A 50 ps step cap gave 2.35 ns of
transient per CPU-second, with either gear or trapezoidal integration, and
a 100 ps cap gave 3.2 ns per CPU-second. The loop decks use gear, reltol of
3e-3 and the 100 ps cap. The CCO frequency of the ring that carried no DAC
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
CPU-second budget, so the rate stays on the pending list (item sim_rate)
until the device count is cut.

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
