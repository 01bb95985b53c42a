# Linco

Linco is a second-order ring-oscillator delta-sigma current-to-digital
converter IP in IHP SG13G2 with sg13_lv devices (1.08 to 1.32 V, -40 to
125 C). It converts a bipolar input current of +-20 uA into a 9-level code
at 100 MHz, for a 500 kHz band at an oversampling ratio of 100. Two
current-starved CCOs integrate the input as a phase difference, a
five-state PFD gates two switched ring oscillators (SROs) that form the
second integrator, and the XOR of successive SRO samples gives the code
and drives an eight-unit current-steering DAC back into the CCO supply
nodes.

## 1 Block diagram

```
 IREF -->[bias]-- VBP,VBPC ---------------------------+ (CCO tails, 85 uA)
           +----- VBN,VBNC -----------+ (DAC units)   |
 CLK --->[sro_lock]-- VBS --------+   |               |
 IIN -->(INP)---------------------|---+-->[cco_pair]--+-- CKP --+         +-- UP -->[sro_pair]-- PP[3:0] --+
        (INM)---------------------|---+-->[ CCO_M  ]----- CKM --+-->[pfd]-+-- DN -->[ SRO_M  ]-- PM[3:0] --+
          ^ ^                     +---------------------------------------------> (gated current)          |
          | |                                                                                               |
          +-+-- 8 units <-- TP[7:0],TM[7:0] <--[quantizer: sample at CLK, XOR with the last sample, <-------+
                [dac, park driver]                rise of stage k -> unit k, fall -> unit k+4] --> DP[3:0], DM[3:0]
                                                        ^ CLK (100 MHz)
```

The code is D = sum(DP) - sum(DM), from -4 to +4, with an LSB of 6 uA.
Full scale (+-20 uA) is 3.333 LSB. The SRO tail current comes from
sro_lock, which locks a half-rate replica line of SRO stages to CLK so
that the SRO count g = 8 f_H T_s stays near 3.7 at every corner. The PFD
saturates at +-2 CCO cycles. The DAC parks unused units on a node held at
the mean CCO node voltage. The CCO pair and the DAC array are drawn in
Magic from the kit's device generators and simulated extracted.

## 2 Results

The tables give the figures of this revision at the three corners of the
specification. The CCO pair and the DAC array are simulated extracted
from their drawn layouts, and every other block from its schematic with
junction areas and estimated wire loads. No figure comes from a model,
which is not built yet. Each figure comes from a `signoff sim
signoff/linco.toml BENCH --corner CORNER --samples 0` run of this
revision's benches (20 samples for the mismatch row), named in the last
column.

The converter rows come from the loop bench, runs A1 (-FS), A2 (-FS, then
+FS) and B (zero input) side by side, run by hand on this revision
(`signoff sim signoff/linco.toml loop --corner CORNER --samples 0`). Run
A2 at fast stalled on the first solver setting and the bench ran it
again with its second (80 ps step cap, design notes 2.26). The PFD
overflow figures come from the same records read with the settled start
of design notes 2.33.

| Row | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| tracking error (% FS) | 1 at typical, 2 | 0.33 | 1.01 | 1.80 |
| gain error (%) | +-2 | +0.03 | -1.08 | -2.55 (missed) |
| offset (% FS) | +-1 | 0.00 | 0.00 | 0.00 |
| -FS, zero and +FS averages (codes, ideal -+3.3333) | | -3.3553, 0, +3.3133 | -3.3283, 0, +3.2662 | -3.2837, 0, +3.2132 |
| PFD overflows after the step | 0 | 0 | 0 | 0 |
| SRO overflows after the step | 0 | 0 | 0 | 0 |
| start-up (cycles) | 30 | 11 | 12 | 11 |
| power (uW), largest segment | 800 at typical | 779.9 | 541.4 | 828.6 |
| SRO count g in the loop (P, M) | 3.4 to 4.0 (plan) | 3.59, 3.61 | 3.57, 3.59 | 3.67, 3.74 |
| CLK to code in the loop (ns) | | 0.54 to 0.63 | 0.87 to 1.40 | 0.35 to 0.47 |

The zero-input code is exactly 0 at every corner, because the nominal
rings stay in phase and the PFD sees no edge to count. Each steering
event carries more charge at fast than a unit for 10 ns, which makes the
fast gain error miss (design notes 2.30). The power figure of run A1
includes about 290 uW of an SRO that never ran since power-up (design
notes 2.32).

The block rows come from the block benches, with the bench named in each
row.

| Row | Limit | Typical | Slow | Fast | Bench |
|---|---|---|---|---|---|
| CCO gain (MHz/uA) | 1.2 to 2.5 | 1.330 | 1.283 | 1.393 | cco |
| CCO centre frequency (MHz) | 110 to 150 | 125.37 | 114.24 | 144.55 | cco |
| CCO tail current (uA) | 85 +-1% (aim) | 85.25 | 84.39 | 86.24 | cco |
| CCO gain difference, 20 seeds at typical (sigma) | 0.3% | 0.312% | | | cco |
| DAC unit current (uA) | 6.000 +-0.5% (aim) | 6.014 | 5.995 | 6.046 | dac_clocked |
| charge error per INP / INM event (%) | +-0.5 | -0.09 / -0.30 | -0.20 / -0.47 | +0.20 / +0.04 | dac_clocked |
| PFD against the saturating machine (departures) | 0 | 0 | 0 | 0 | pfd |
| SRO lock settling (cycles) | 20 | 15.2 | 23.4 (missed) | 8.9 | lock |
| SRO lock ripple | 2% | 1.00% | 0.89% | 0.55% | lock |
| SRO count g | 3.45 to 3.95 | 3.69 | 3.67 | 3.80 | lock |
| CLK to code with a metastable sample (ns) | 3 | 0.79 | 2.06 | 0.50 | quantizer |
| SRO output skew (ns) | 0.2 | 0.077 | 0.098 | 0.069 | sro |
| SRO gate-pulse gain (edge a pulse) | +-0.05 | 0.038 | 0.025 | 0.062 | sro |
| circulating edges after power-up and after a hold | 1 | 1, 1 | 1, 1 | 1, 1 | restart |
| park driver phase margin, no unit parked (deg) | 60 (project) | 42.4 | 41.2 | 44.7 | park (schematic DAC) |
| charge error per event through the quantizer, INP / INM (%) | | +0.40 / +0.95 | -0.08 / -0.20 | +0.80 / +1.38 | select (extracted DAC, outside CI) |

The quantizer, lock, sro, park and select figures come from runs of this
revision (`signoff sim` with `--samples 0`; select from
signoff/extra/diagnostics.toml). Every row is simulated with the extracted
CCO pair and DAC and schematic other blocks, except the park row, which
opens the loop in a copy of the DAC's schematic. The cco, DAC, pfd and restart figures come from runs of the
same benches on the same netlists before commit 33ef98a, whose
clean-clone CI run gave the same worst figures (cco gain 1.2826 MHz/uA
and centre frequency 114.24 MHz at slow, event charge +0.20% and -0.47%);
none of those blocks or benches changed since. The
drawn blocks pass their own configurations (signoff/cco_pair.toml and
signoff/dac.toml): zero DRC errors, an LVS match, 645 fF of extracted
wiring in the CCO pair and a DAC unit sigma of 0.96% over 40 seeds. The
overload run (`make overload`, typical, before the quantizer change of
design notes 2.30) gave no code of the wrong sign during +-30 uA and
recovered within 7 and 6 cycles of release.

## 3 Use

The Python measurements need numpy, scipy and pytest, listed in
requirements.txt, which `make dc` and `make test` install. The sign-off
command `signoff` is a required tool: it supplies the kit models and the
cells to every bench and judges every figure against the specification.
Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failure is on the pending list, which `.ci/run` prints.
Magic, ngspice and KLayout are taken from the machine.

Build the layouts of the CCO pair and the DAC array into build/layout/:

    make layout

Run the converter at typical on DC inputs (-20, +20 and 0 uA) and print
the sinc2-averaged codes (average_negative, average_positive,
average_zero) with the other loop figures:

    make dc

Run the tests (pytest, the layouts, then `signoff run` on every
configuration in signoff/):

    make test

Four targets stay outside CI and keep their results in the design
notes: `make overload` (30 cycles at zero input, +-30 uA for 50 cycles,
then zero input), `make trace` (zero-input runs with INM loaded like INP
and with the phase detector fed from the other ring, not yet run on this
core), `make select` (select pulses and charge per steering event with
the quantizer driving the DAC) and `make crossings` (the block benches at
the crossing corners of signoff/extra/crossings.toml). `make pictures`
redraws the layout PNGs in doc/.

`.ci/run` installs what it uses, builds the layouts and runs `make
test`. On a clean clone of commit e9ea476 with an empty HOME, `.ci/run`
exited 0 in 84 minutes on this machine (8 cores) with SIGNOFF OPEN for
the converter (22 of 34 spec items passed, every failure on the pending
list) and SIGNOFF PASS for the drawn CCO pair and DAC; its loop figures
equal the hand runs of section 2. The slow loop runs take the longest
(run A2 3789 CPU-seconds in that run), solver retries add whole runs
(design notes 2.26), and the core has 1341 MOSFETs against the 800
planned, so the 30-minute aim is a pending item. The commits after it
change only comments, documents and the ci_time pending reason, and
`.ci/run` was not run again on them.
