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
     - Restart bench: one circulating edge after power-up and after a
       100 us hold at every corner. A forced three-edge state clears in
       30 ns (hand run, design notes 2.21).
     - Yes
   * - 3
     - An open-loop SRO bias moves g by about 20% over the corners, past
       the 3.4 to 4.0 window, and the optional lock has no clock or budget.
     - Breaks the range at the corners
     - The delay-locked SRO bias (sro_lock), on a half-rate replica line.
     - Lock bench and the sro_count row at every corner (3.64 to 3.83,
       design notes 2.22); g printed by the loop bench.
     - Yes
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
     - The quantizer bench bounds CLK to code with a sample taken on a
       crossing input (row quantizer_delay, 3 ns); the 6.07 ns of the
       first core was a TSPC sampler resolving while floating (design
       notes 2.13). The decimator is not built yet (pending item
       decimator).
     - Bench yes, decimator no

3 Findings on the revised plan
==============================

The plan was revised after the first transistor core and read again by a
reader who had only the specification and the revised plan. The table
keeps each finding with its failing case, severity, fix and coverage.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 22 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - R9
     - A lock that compares the fifth replica copy with CLK holds the
       first copy's delay as well, so g settles at 4.2 to 4.6 and the XOR
       overflows from g = 4.23 at K = 2.5 MHz/uA.
     - Breaks the SRO count, then the overflow rows
     - The detector compares copy 5 with copy 1 one period later, so that
       exactly copies 2 to 5 are in the loop.
     - lock.sro_count (project row sro_count, 3.45 to 3.95, every corner
       and 20 seeds at typical); the overflow rows.
     - Yes, at three corners; the 20 seeds are not run (pending
       item sro_count_seeds)
   * - R10
     - At -FS the loop holds the phase near -0.9 and SRO_P never toggles,
       so a rule that both SROs toggle in every run fails run A1.
     - Breaks CI
     - Both CCOs must toggle in every run, and the SRO of the input's sign
       in every segment (SRO_M in A1, SRO_P after the step of A2).
     - Loop bench. tests/test_measure.py, the idle SRO of the other sign
       passes and a dead active SRO fails, for both signs.
     - Yes
   * - R11
     - Parking units at VDD swings the node between the unit cascode and
       its switches by 0.3 to 0.9 V at each turn-on, a gain error of +1 to
       +3% that the static dac bench cannot see.
     - Breaks gain_error at fast
     - Park into a node held near the CCO node voltage by a driver in the
       dac block. A clocked dac bench prints the charge error per steering
       event at 100 MHz in rotation order.
     - dac_clocked bench (project row dac_event_charge) and gain_error at
       every corner.
     - Event charge met at every corner (INM -0.47% at slow); the loop's
       -FS point reads 4.7% too large at slow (design notes 2.28, rows
       function and gain_error pending)
   * - R12
     - At 2.3 ns of transient per CPU-second, nine loop runs on eight cores
       and the lock seeds do not fit a 30-minute CI.
     - Breaks the CI aim
     - The loop bench is split into runs A1, A2 and B side by side, each
       printing its CPU seconds.
     - The CPU seconds of every loop run and the CI wall time, recorded in
       the README and the design notes.
     - Printed yes; 30 minutes not reached (pending item ci_time)
   * - R13
     - 0.27 to 0.39 uA are lost from INP beyond INM, of which the bench's
       10 Mohm explains 0.06 uA, so the offset budget has no cause for
       most of the measured offset.
     - Breaks offset at fast, then model_agreement
     - Trace the cause with one zero-input run with INM loaded like INP
       and one with the phase detector fed from the other ring, before
       sizing.
     - ``make trace`` (runs outside CI), recorded in the design notes.
       The offset row at every corner.
     - Target yes, not run on the final core, whose zero-input code is
       exactly 0 at typical and slow and -0.028 at fast (pending item
       offset_trace)

4 Cases of the corner work
==========================

The corner work added the checks below. Each names the bench or run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Case
     - Coverage
     - Status
   * - CCO tails at 85 uA within 1%, DAC unit at 6.000 uA within 0.5%
     - cco bench prints each tail current; dac bench; hand sweeps of the
       drain over 0.35 to 0.80 V (design notes 2.14)
     - Tail +1.4% and unit +0.8% at fast (pending item bias_accuracy)
   * - PFD saturating at +-2, UP and DN exclusive
     - pfd bench and rows pfd_saturation, pfd_exclusive and the two
       stimulus rows, at every corner
     - Met
   * - Overload of +-30 uA for 50 cycles recovers within 30 cycles with
       no code of the wrong sign
     - ``make overload``, outside CI (design notes 2.29)
     - Met at typical: no wrong-sign code, recovery in 7 and 6 cycles
   * - SRO outputs switch on the write edge, pulse gain within 0.05
     - sro bench, rows sro_skew and sro_pulse_gain
     - Skew met; pulse gain misses at fast (pending)
   * - SRO restart with one edge after any hold and after power-up
     - restart bench, rows sro_restart_powerup and sro_restart_hold
     - Met
   * - Static regenerative sampler, falling-edge capture with 2 ns margin
     - quantizer bench, row quantizer_delay
     - Met, 2.23 ns at slow
   * - DAC park node near the CCO node, event charge within 0.5%
     - dac_clocked bench, rows dac_event_charge_p and dac_event_charge_m
     - Met (INM -0.47% at slow)
   * - Rings drawn in common centroid for a gain mismatch of 0.3%
     - cco_pair configuration (nominal pair match), row cco_mismatch over
       20 seeds
     - Nominal met; 0.312% over the seeds once the bench keeps the rings
       apart (pending, design notes 2.27)
   * - Drawn CCO pair and DAC array, DRC, LVS, extracted capacitance
     - signoff/cco_pair.toml and signoff/dac.toml, and the layout keys in
       signoff/linco.toml
     - Met
   * - Planted layout fault
     - tests/faults/dac_switch_gate.patch, faults check of
       signoff/dac.toml
     - Caught
   * - Rings that pull each other at equal currents
     - cco bench measures each ring while the other idles 20 uA lower
       (design notes 2.27)
     - The lock range of about 0.3 to 0.4% is estimated, and the dead zone
       near zero input is not measured (pending item cco_pulling)
   * - Solver stalls in long runs
     - the loop bench goes on from the node voltages before a stall; the
       sro and lock benches retry with other settings (design notes 2.26,
       2.56)
     - NaN from the PSP junction model at a runaway Newton iterate, traced
       in one stop; loop bench worked around
   * - Select pulses that start in the sampler and end in another cell
     - select bench (``make select``, outside CI, design notes 2.30) and
       the loop bench's function and gain_error rows
     - Half-width switches moved the event charge down by 0.5 to 0.9%
       (design notes 2.36). The cut quantizer drives each line with an
       inverter and gives -1.20/-1.34% at slow and +0.20/+0.42% at fast
       (design notes 2.43, pending item quantizer_event_charge)
   * - Park driver stability over its load range
     - park bench, row park_phase_margin (design notes 2.31)
     - Met: 66.4 to 77.9 degrees over the corners and 67.1 degrees or more
       at the crossings, with a 10 kohm rppd in series with the Miller
       capacitor (design notes 2.35)
   * - Supply current of an SRO that has not run since power-up
     - hand runs with a supply a block (design notes 2.32); no bench yet
     - Found: 242.9 uA in the held SRO_P at -FS from power-up, and 243 uA
       a ring in a restart bench with a held pair (design notes 2.41);
       not fixed (pending item sro_unstarted)

5 Findings on the drawn core
============================

The second core was read block by block and measured with runs that its
own benches do not make, and the revised plan was read once more by an
independent reader (R18 onward). The table keeps each finding with the
test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 22 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - R14
     - 1451 MOSFETs as simulated put the slow run A2 at 3789 CPU-seconds,
       the loop bench at about 300 CPU-minutes and CI at 84 to 106
       minutes, against a refusal at 120.
     - Breaks CI, then every landing
     - A budget of 1000 MOSFETs for the core with a budget for every
       block, static nodes, KLU in the loop's transients, no solver
       retries.
     - Row core_devices (loop.mosfets_core); the CPU seconds, points,
       iterations a point and retries of every loop run; the CI time that
       .ci/run prints.
     - Rows and figures yes; 1121 MOSFETs, three retries at fast, CI 46.6
       minutes and 327.6 CPU-minutes (design notes 2.45, pending items
       core_devices and ci_time)
   * - R15
     - An SRO held from power-up has no state: its stage nodes settle at
       0.37 V and its output latches draw about 243 uA.
     - Breaks the power margin and the held ring's restart
     - Every stage of a held ring reaches a rail from power-up.
     - Row sro_held_current (restart.held_ua, at most 5 uA at every
       corner); the power row.
     - Yes for the held current and the outputs: restorers powered
       from the ring's gate, 2.8 to 4.3 uA held (design notes 2.50);
       the held stage nodes still float, and the gate-pulse gain and
       the slow skew are pending
   * - R16
     - The drawn rings pull into lock within 0.3 to 0.4% of each other,
       a dead zone of about 0.4 uA near zero input.
     - Breaks small-signal accuracy and the dynamic range
     - An input-referred pull of at most 10 nA, the coupling path found
       by comparing the schematic and extracted pairs.
     - Rows cco_pull and cco_pull_resolution (cco bench, typical);
       ``make pull`` at slow and fast.
     - Rows yes; the drawn pair locks at 0.2% detuning, 208 nA at least,
       and the schematic pair pulls 0.10 nA (design notes 2.39, pending);
       the pull also makes the gain error at fast (design notes 2.48)
   * - R17
     - The loop decks ran at reltol 3e-3 against 1e-3 in the block
       benches, which moved the -FS average at fast by 0.16% FS.
     - Risk to gain_error and model_agreement
     - The loop runs at the configuration's reltol of 1e-3.
     - The loop bench deck (tests/test_loop.py checks that it sets no
       reltol of its own); gain_error at every corner.
     - Yes
   * - R18
     - A centre of 130 MHz with the 1.25 spread from slow to fast puts
       fast at 149 MHz, and a tail 1% high passes 150 MHz.
     - Breaks cco_frequency on the extracted core
     - Centre the rings near 125 MHz, and again once shields are drawn.
     - cco_frequency on the extracted pair at every corner.
     - Yes (125.4 MHz at typical, extracted)
   * - R19
     - The block budgets summed to 1067, and at 5.8 iterations a point the
       slow A2 run would take about 46 CPU-minutes.
     - Breaks the A2 and CI budgets
     - Block budgets that sum to 1000, a budget of 4.5 iterations a point
       for the slow loop runs, KLU counted only where a profile shows it.
     - The device count of each block and the solver figures that the
       loop bench prints; the profile bench (``make profile``, design
       notes 2.37).
     - Printed yes; slow A2 1286 CPU-seconds, 5.06 iterations a point
       against 4.5 (design notes 2.45, pending item slow_iterations)
   * - R20
     - A 3 us run cannot resolve a lock range of 0.02%, whose beat period
       is over 34 us.
     - Breaks the pull row, which could not fail
     - The pull is measured from one run detuned by about 0.2% over two
       beat periods, with its resolution printed.
     - Rows cco_pull and cco_pull_resolution; tests/test_pull.py (a known
       lock range, a factor of two, uncoupled rings, swapped rings, locked
       rings and garbled edges).
     - Yes
   * - R21
     - A capacitor on the shared tail gate nets isolates nothing unless it
       is about 9 pF, which takes 54 cycles to charge.
     - Risk to start-up and noise
     - The cut is made on the wiring path, and any decoupling is sized by
       the start-up row.
     - The schematic and extracted pull figures in the design notes;
       startup_cycles at every corner.
     - The schematic pair pulls 0.10 nA with the tail gate nets shared, so
       the wiring carries the coupling (design notes 2.39)
   * - R22
     - The -60 dBFS tone of the dynamic range has an amplitude of 20 nA,
       which a 20 nA dead zone swallows.
     - Risk to the stretch row and the datasheet
     - The pull is budgeted at 10 nA, and the model's dynamic range
       carries it.
     - cco_pull; the model's dr_db with its Adler term.
     - Row yes, model no
   * - R23
     - 20 pF on IREF makes the self-biased input oscillate; a rising
       reference with 5 pF starts after 82 cycles.
     - Breaks the converter
     - Input gate from an independent diode; start-up kick.
     - Bias bench rows, startup_ramped_reference.
     - Yes, design notes 2.55
   * - R24
     - CLK starting after the supply: the start latch let go in the ramp,
       a held down flag drained vbl, and the lock stayed dead.
     - Breaks the converter
     - Start latch released at a rising CLK edge (R25); arm latches and
       VBS held until then.
     - lock_startup_late_clock and sro_count_late_clock at every corner
       (lock bench).
     - Yes, design notes 2.57
   * - R25
     - CLK running or idling high in the ramp released the start before
       vbl rose; the lock stayed dead.
     - Breaks the converter
     - Prime latch gates the release: CLK low with vbl high.
     - Buffered-clock lock rows; startup_running_clock.
     - Yes, design notes 2.58
   * - R26
     - 18.6 fF between the drawn rings pulls them; the fast gain error
       follows the power-up (-2.19%).
     - Breaks the gain row
     - Rings in mirrored halves (0.39 fF) expose late SRO edges.
     - gain_error_ramped_power_up at fast.
     - No, design notes 2.59
