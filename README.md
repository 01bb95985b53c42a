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

The table gives the block figures of the core after the corner work,
from the two clean-clone runs of `.ci/run` made while this revision was
prepared: the run of the commit before "Loop bench: 1 pF on the bench
reference", whose loop stopped on a solver stall (design notes 2.25),
and the run of that commit, whose blocks did not change. The CCO pair
and the DAC array are simulated extracted from their drawn layouts, and
every other block is simulated from its schematic with junction areas
and estimated wire loads. No figure comes from a model, which is not
built yet. The loop runs of that revision had not finished when this
table was written, so the converter rows have no figure on this core yet.
They stand under the pending row linco:spec:*, and the CI report names
each row that fails.

| Row | Limit | Typical | Slow | Fast | Source |
|---|---|---|---|---|---|
| converter rows (function, gain, offset, overflows, start-up, power) | specification | not yet known | not yet known | not yet known | loop bench |
| CCO gain (MHz/uA) | 1.2 to 2.5 | 1.330 | 1.286 | 1.398 | cco bench, extracted pair |
| CCO centre frequency (MHz) | 110 to 150 | 125.5 | 114.3 | 144.7 | cco bench, extracted pair |
| CCO tail current (uA) | 85 +-1% (aim) | 85.24 | 84.43 | 86.25 | cco bench, extracted pair |
| CCO gain difference, 20 seeds at typical (sigma) | 0.3% | 1.45% | | | cco bench, extracted pair |
| DAC unit current (uA) | 6.000 +-0.5% (aim) | 6.014 | 5.995 | 6.046 | dac_clocked bench, extracted DAC |
| charge error per INP / INM event (% of 60 fC) | +-0.5% | -0.09 / -0.30 | -0.20 / -0.47 | +0.20 / +0.04 | dac_clocked bench, extracted DAC |
| PFD against the saturating machine (departures) | 0 | 0 | 0 | 0 | pfd bench, schematic |
| SRO lock settling (cycles) | 20 | 15.2 | 19.1 | 8.9 | lock bench, schematic |
| SRO lock ripple | 2% | 0.77% | 0.76% | 0.90% | lock bench, schematic |
| SRO count g | 3.45 to 3.95 | 3.69 | 3.67 | 3.80 | lock bench, schematic |

The drawn blocks pass their own configurations (signoff/cco_pair.toml and
signoff/dac.toml): zero DRC errors, an LVS match, 645 fF of extracted
wiring in the CCO pair and a DAC unit sigma of 0.96% over 40 seeds. The
pfd figures also hold at every corner in the runs of `signoff sim
signoff/linco.toml pfd`. The figures of the quantizer, sro and restart
benches come from single `signoff sim` runs and are given in the design
notes, sections 2.13, 2.21 and 2.23.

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

Two runs stay outside CI and keep their results in the design notes:
`make overload` (+-30 uA for 50 cycles, then zero input) and `make trace`
(zero-input runs with INM loaded like INP and with the phase detector fed
from the other ring). `make pictures` redraws the layout PNGs in doc/.

`.ci/run` installs what it uses, builds the layouts and runs `make
test`. On a clean clone with an empty HOME, the run of this revision had
not finished after 55 minutes on this machine (8 cores), and it had
stopped loop run A2 at fast on a solver stall in the SRO lock (design
notes 2.25, pending item loop_solver_stall). The slow loop runs take the
longest, and the core has 1173 MOSFETs against the 800
planned. Reaching the 30-minute aim is a pending item.

## 4 Files

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block |
| benches/ | block decks and command benches (cco, dac, dac_clocked, pfd, quantizer, sro, restart, lock, loop) |
| linco/ | raw-file reading and the converter measurements |
| tests/ | pytest of the measurements, with cases in tests/cases/ |
| signoff/ | sign-off configurations (converter, drawn CCO pair, drawn DAC), the locked limits and the pending list; extra/ holds runs outside CI |
| layout/ | Magic scripts of the CCO pair and the DAC array, and the PNG script |
| doc/ | design review table, design notes and layout pictures |
