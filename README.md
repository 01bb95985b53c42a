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

The tables give the figures of commit 186630c at the three corners of
the specification, from the clean-clone CI run (`.ci/run` with an empty
HOME, 8 cores, exit 0; design notes 2.56). In that run fast runs A1 and
A2 each stopped once on "timestep too small" and went on from their node
voltages before the stop, as the loop bench now does (design notes
2.56). The CCO pair and the DAC array are simulated
extracted from their drawn layouts, and every other block from its
schematic with junction areas and estimated wire loads. No figure comes
from a model, which is not built yet.

The converter rows come from the clean-clone CI run of commit 6fd302d,
whose lock start lets go only at a rising CLK edge after a CLK low with
vbl up (design notes 2.58); with the start of design notes 2.57 the
fast gain error read -2.125%, and -1.960% before that. They come from
the loop bench (CCO pair and DAC extracted, the other blocks
schematic), runs A1 (-FS), A2 (-FS, then +FS), B (zero input), S
(-FS with the reference rising with the supply) and SC (as S, with CLK
from a kit buffer running through the supply ramp) side by side, on KLU
at the configuration's reltol of 1e-3. Runs A1, A2 and B start CLK at
the end of the supply ramp. Runs R1 and R2 (-FS; -FS, then +FS) power
up with the input and the reference rising with the supply, CLK from a
kit buffer running through the ramp and a kit inverter and 5 fF on each
code bit; CI runs them at fast, and their row below comes from runs of
the ramped bench of signoff/extra/diagnostics.toml on commit 1e24a88
(design notes 2.59), with the same blocks extracted; the clean-clone CI
run of commit 64ce9e9 read -2.1865% at fast.

| Row | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| tracking error (% FS) | 1 at typical, 2 | 0.222 | 0.869 | 1.379 |
| gain error (%) | +-2 | +0.061 | -0.895 | -2.161 (missed) |
| gain error, R1 and R2 (%) | +-2 | -0.379 | -0.801 | -2.187 (missed) |
| offset (% FS) | +-1 | 0.00 | 0.00 | -0.06 |
| -FS and +FS averages (codes, ideal -+3.3333) | | -3.3481, +3.3226 | -3.3316, +3.2754 | -3.2812, +3.2414 |
| PFD overflows after the step | 0 | 0 | 0 | 0 |
| SRO overflows after the step | 0 | 0 | 0 | 0 |
| start-up (cycles) | 30 | 10 | 10 | 3 |
| start-up, reference rising, 5 pF on IREF (cycles) | 30 (project) | 11 | 11 | 15 |
| start-up as run S, buffered CLK running through the ramp (cycles) | 30 (project) | 11 | 11 | 15 |
| power (uW), largest segment | 800 at typical | 490.4 | 421.7 | 719.1 |
| SRO count g in the loop (P, M) | 3.4 to 4.0 (plan) | 3.55, 3.57 | 3.66, 3.67 | 3.60, 3.70 |
| MOSFETs of the core as simulated | 1000 (project) | 1059 (missed) | | |

The zero-input code is exactly 0 at typical and slow, because the drawn
rings pull each other into lock (design notes 2.39); at fast it averages
-0.0042 codes (-0.06% FS; -0.57% FS with the start of design notes 2.57). The same pull sets
most of the gain error at fast (design notes 2.48). Two drawn pairs
with less coupling between the rings brought it to -0.83% and -1.25%
in the loop bench at fast (each pair extracted from its own layout,
the DAC extracted, the other blocks schematic) but let SRO overflows
through after the step, and were not taken (design notes 2.59). A held SRO now draws
only its tail current, which took the typical power from 752.6 to
487.5 uW.

The block rows come from the block benches, with the bench named in
each row, in the runs named below the table.

| Row | Limit | Typical | Slow | Fast | Bench |
|---|---|---|---|---|---|
| CCO gain (MHz/uA) | 1.2 to 2.5 | 1.329 | 1.283 | 1.396 | cco |
| CCO centre frequency (MHz) | 110 to 150 | 125.42 | 114.19 | 144.63 | cco |
| CCO tail current (uA) | 85 +-1% (aim) | 85.27 | 84.39 | 86.26 | cco |
| CCO gain difference, 20 seeds at typical (sigma) | 0.3% | 0.332% (missed) | | | cco |
| CCO injection pull (nA) | 10 at typical | at least 209 (locked, missed) | | | cco |
| DAC unit current (uA) | 6.000 +-0.5% (aim) | 6.010 | 5.989 | 6.046 | dac_clocked |
| charge error per INP / INM event (%) | +-0.5 | -0.19 / -0.46 | -0.24 / -0.52 (missed) | -0.09 / -0.36 | dac_clocked |
| DAC park driver phase margin (deg) | 60 | 71.4 | 77.9 | 66.4 | park |
| PFD against the saturating machine (departures) | 0 | 0 | 0 | 0 | pfd |
| PFD delay, CK to UP or DN (ns) | | 0.483 | 0.835 | 0.333 | pfd |
| SRO lock settling (cycles) | 20 | 10.8 | 9.4 | 10.3 (98.7 in the CI run, broken by the solver) | lock |
| SRO lock ripple | 2% | 0.90% | 0.45% | 0.36% (25.2% in the CI run, broken by the solver) | lock |
| SRO count g | 3.45 to 3.95 | 3.65 | 3.74 | 3.73 | lock |
| SRO lock settling from the first clock, CLK 100 ns / 1 us after the ramp (cycles) | 20 (project) | 10.6 / 10.6 | 4.8 / 4.8 | 11.9 / 11.9 | lock |
| SRO count g, CLK 100 ns / 1 us after the ramp | 3.45 to 3.95 (project) | 3.65 / 3.65 | 3.74 / 3.74 | 3.73 / 3.73 | lock |
| SRO lock settling from the first source edge, buffered CLK running through the ramp / idling high for 1 us (cycles) | 20 (project) | 12.6 / 11.3 | 11.1 / 9.8 | 16.4 / 14.7 | lock |
| SRO count g, buffered CLK running through the ramp / idling high for 1 us | 3.45 to 3.95 (project) | 3.66 / 3.66 | 3.73 / 3.73 | 3.73 / 3.73 | lock |
| CLK to code with a metastable sample (ns) | 3 | 0.50 | 1.73 | 0.18 | quantizer |
| SRO output skew (ns) | 0.2 | 0.083 | 0.106 | 0.074 | sro |
| SRO gate-pulse gain (edge a pulse) | +-0.05 | 0.021 | -0.085 (missed) | -0.077 (missed) | sro |
| circulating edges after power-up and after a hold | 1 | 1, 1 | 1, 1 | 1, 1 | restart |
| held SRO ring current (uA) | 5 | 3.53 | 2.76 | 4.27 | restart |

The lock rows come from the clean-clone CI run of commit 6fd302d
(schematic), whose sro_lock lets go only at a rising CLK edge after a
CLK low with vbl up (design notes 2.58). In that run the fast run from
the ramp failed: the solver (trapezoidal, 60 ps cap) broke ring P's
edges after 960 ns while VBS held. The fast figures from the ramp are
from the lock bench on its present first setting, gear with a 40 ps
cap (`signoff sim signoff/linco.toml lock --corner typical,slow,fast
--samples 0` on commit cd2e2b5, schematic), which met all seven lock
rows at the three corners with no run stopped; its other figures agree
with the CI run's to within 0.02 cycles and 0.01 in g, and its ripple
is at most 1.14%. Every other block row is from
the run of commit 186630c named above.

The bias reference input is stable and settles with 0, 20 and 100 pF
between IREF and ground, the values run, and the converter starts within
the 30 cycles of the start-up row with the reference and the input
rising with the supply and 5 pF on IREF, the one value run. The table gives the bias bench (reference
rising with the supply, 0, 20 and 100 pF on IREF, DAC and CCO tails as
loads) and run S of the loop bench (60 cycles) on the circuit of design
notes 2.55 (bias schematic, DAC and CCO pair extracted), from the same
CI run.

| Row | Limit | Typical | Slow | Fast | Bench |
|---|---|---|---|---|---|
| VBN peak to peak over the last 1 us, largest (mV) | 1 | 0.0001 | 0.00003 | 0.0006 | bias |
| VBN within 1 mV from the ramp, 100 pF (us) | 10 | 3.73 | 3.36 | 4.44 | bias |
| in-phase loop gain through the input device | 0.5 | 0.006 | 0.007 | 0.006 | bias |
| start-up, reference rising, 5 pF on IREF (cycles) | 30 | 11 | 11 | 15 | loop, run S |

The drawn blocks keep their own configurations (signoff/cco_pair.toml
and signoff/dac.toml: SIGNOFF PASS, zero DRC errors and an LVS match, in
the same CI run). The DAC unit sigma over 40 seeds is 0.77% (dac_sigma
row, schematic, limit 1.5%). Every figure that is
not met is on the pending list (signoff/pending).

In the CI run of commit 186630c the loop runs A1, A2, B and S took
2041, 3194, 1602 and 523 CPU-seconds at typical, 1793, 2763, 1593 and
459 at slow and 2358, 3672, 1790 and 589 at fast (A1 and A2 with their
stalled parts), about 16 runs sharing the 8 cores, so slow A2 missed
its 30 minutes. The whole run took 97.7 minutes and 718.2 CPU-minutes,
both printed by `.ci/run` at its end, against 45 minutes (aim 30) and
240 CPU-minutes (pending item ci_time). The clean-clone CI run of
commit 64ce9e9, with R1 and R2 added at fast, took 97.1 minutes and
714.5 CPU-minutes. The mismatch samples of the cco bench stop
after the gain points, a quarter less CPU a sample (design notes 2.47).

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

Nine targets stay outside CI and keep their results in the design
notes:

| Target | What it runs |
|---|---|
| `make startup` | runs S and SC of the loop bench alone at typical: -FS with the reference and the input rising with the supply and 5 pF on IREF, SC with CLK from a kit buffer running through the ramp |
| `make ramped` | runs R1 and R2 of the loop bench alone at the three corners: the gain error with the input and the reference rising with the supply (CI runs them at fast) |
| `make overload` | 30 cycles at zero input, +-30 uA for 50 cycles, then zero input |
| `make trace` | zero-input runs with INM loaded like INP and with the phase detector fed from the other ring (not run on this core) |
| `make select` | select pulses and charge per steering event with the quantizer driving the DAC |
| `make crossings` | the block benches at the crossing corners of signoff/extra/crossings.toml |
| `make pull` | the CCO pair's injection pull at slow and fast (CI runs it at typical) |
| `make profile` | the first 150 ns of loop run A1 on KLU and on the default solver, with ngspice's statistics |
| `make lock-seeds` | the SRO count under the lock over 20 fixed seeds at typical |

`make pictures` redraws the layout PNGs in doc/.

`.ci/run` installs what it uses, builds the layouts, runs `make
test` and prints the pending list and the CI time.
