.. ------------------------------------------------------------------
.. design_review.rst  review findings, fixes and their coverage
.. ------------------------------------------------------------------

==========================
Linco design review table
==========================

1 Findings on the plan
======================

The plan was reviewed before circuit work by readers who had only the
specification and the plan. The table below keeps each finding with its
failing case, its severity, the fix taken and the test or run that covers it.
"Exists" says whether that test or run is in the project now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 22 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - R1
     - Run A at g = 4.5 with a tri-state PFD: SRO_P makes more than four
       edges in some samples, so the XOR wraps (97 to 364 overflows and a
       gain error of -5 to -15% at g = 6). At K = 2.5 MHz/uA the PFD slips.
     - Breaks the overflow and gain rows
     - Five-state PFD and g held to 3.4 to 4.0 (f_H 42.5 to 50 MHz) at
       every corner.
     - pfd_overflow, sro_overflow and gain_error rows at every corner (loop
       bench). A model sweep of K, g, fcco and step phase.
     - Rows yes, model no
   * - R2
     - The reset pulse of a tri-state PFD runs both SROs, up to 0.32 count
       per sample at fcco 150 MHz, K 2.5 MHz/uA and a 300 ps reset.
     - Erodes margin
     - Five-state PFD with no UP and DN overlap. Budgets use the CCO
       frequency at 85 uA. The dead zone is measured for the model.
     - Loop rows. PFD characterisation in the model bench.
     - Rows yes, model no
   * - R3
     - DP always on units 0 to 3 and DM on units 4 to 7 give a
       sign-dependent gain, 53.0 dB SNDR at one sigma of 1.5% unit
       mismatch.
     - Breaks SNDR on real parts
     - First plan: swap the groups every sample. Replaced, see case 1 of
       section 2: each SRO now rotates through all eight units.
     - dac_sigma row (dac bench). Model SNDR over seeded units.
     - Row yes, model no
   * - R4
     - The CCO common mode follows the rectified input, so a ring gain
       mismatch of 1% gives HD2 of -53.6 dBc.
     - Breaks SNDR on real parts
     - Common-centroid rings for a mismatch of at most 0.3% (one sigma).
     - cco bench prints both gains and their difference. Model SNDR over
       seeded CCO mismatch.
     - Bench yes, model no
   * - R5
     - Overflows counted from the supply ramp: 15 of 20 start phases slip
       in the first 60 cycles.
     - Breaks the overflow rows on an unspecified case
     - Overflows count from the step to the end of run A, after 230 cycles
       at -FS. Start-up overflows are printed apart.
     - Loop bench. tests/test_measure.py on synthetic edge trains with
       known slips.
     - Yes
   * - R6
     - A converter whose rings never start reads 0 at 0 uA and passes the
       start-up and offset rows.
     - The rows measure nothing
     - Start-up is taken on run A against -3.333 LSB, and a run in which a
       CCO or an SRO never toggles fails the bench.
     - Loop bench. tests/test_measure.py on a dead record.
     - Yes
   * - R7
     - Kit flip-flops give about 850 MOSFETs and 1.33 ns of transient per
       CPU-second, so CI takes about 170 minutes on two cores.
     - Breaks CI
     - Own TSPC flip-flops, runs A and B in parallel, looser solver
       tolerance in the loop decks.
     - CPU seconds and rate printed by the loop bench and recorded in the
       design notes. CI wall time in the README.
     - Yes
   * - R8
     - Tails at 0.15 to 0.2 V overdrive give 3.1 to 4.3 nA rms over
       500 kHz, more than budgeted.
     - Erodes the noise target
     - Tail overdrive of at least 0.2 V, budgeted at 4 nA. Ring phase noise
       estimated per stage and labelled as an estimate.
     - Model bench noise estimate and the datasheet.
     - No

2 Cases from the second review
==============================

A second reading of the plan gave five more cases. Each was checked against
the design as built. The table keeps the ones that held.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 22 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - 1
     - The per-sample group swap multiplies the shaped mismatch error by
       (-1)^n, which moves it from near fs/2 into the band. At a steady
       code of 2 units 2 to 5 are never used.
     - Breaks first-order mismatch shaping
     - The swap was dropped. Stage k selects unit k when it toggles high
       and unit k+4 when it toggles low, so each SRO walks through all
       eight units. A unit claimed by both SROs steers to VDD.
     - Quantizer logic check at typical. Model SNDR over seeded units.
     - Check yes, model no
   * - 2
     - An SRO gated off far longer than 300 cycles can leak into an
       invalid ring state and restart with three edges circulating.
     - Breaks the code after long one-sided inputs
     - Weak static keepers on every SRO stage.
     - Restart after an unlimited hold and a forced power-up state are not
       benched yet (pending item sro_restart).
     - Keepers yes, bench no
   * - 3
     - An open-loop SRO bias moves g by about 20% over the corners, past
       the 3.4 to 4.0 window, and the optional lock has no clock or budget.
     - Breaks the range at the corners
     - Open. The first cut uses the open-loop mirror. The delay-locked
       bias is the pending item sro_lock.
     - Measured g printed by the loop bench at every corner: 2.09 at
       slow, 3.57 at typical and 4.84 at fast in the CI run.
     - Print yes, lock no
   * - 4
     - The PFD overflow figure replays edge times through an ideal machine,
       so a cycle lost by the real PFD is not counted.
     - The row misses a real slip
     - pfd_overflows adds every interval in which the simulated UP or DN
       departs for more than 1.5 ns from an ideal machine started in the
       simulated state (the PFD answers an edge 0.5 to 0.7 ns late at
       typical, so a shorter width counted delays as slips).
     - Loop bench. tests/test_measure.py with a planted lost edge.
     - Yes
   * - 5
     - DP and DM change about 0.3 ns after the rising CLK edge, so a
       decimator that captures on the same edge through a clock tree can
       store a mix of old and new bits.
     - Wrong output with every row passing
     - The decimator captures on the falling edge, and its input delays
       are the CLK-to-code delays printed by the loop bench.
     - Loop bench prints the delays: 0.27 to 1.15 ns at fast and 0.38
       to 0.77 ns at typical; the slow run, with its loop out of range,
       gives up to 6.07 ns, not yet explained. The decimator is not built
       yet (pending item decimator).
     - Print yes, decimator no
