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
 IREF -->[bias]-- VBP,VBPC ---------------------------+ (CCO tails)
           |  +-- VBN,VBNC ----------+ (DAC units)   |
           +----- VBS -----------+   |               |
 IIN -->(INP)--------------------|---+-->[cco_pair]--+-- CKP --+         +-- UP -->[sro_pair]-- PP[3:0] --+
        (INM)--------------------|---+-->[ CCO_M  ]----- CKM --+-->[pfd]-+-- DN -->[ SRO_M  ]-- PM[3:0] --+
          ^ ^                    +--------------------------------------------> (gated current)           |
          | |                                                                                              |
          +-+-- 8 units <-- TP[7:0],TM[7:0] <--[quantizer: sample at CLK, XOR with the last sample, <------+
                [dac]                           rise of stage k -> unit k, fall -> unit k+4] --> DP[3:0], DM[3:0]
                                                      ^ CLK (100 MHz)
```

The code is D = sum(DP) - sum(DM), from -4 to +4, with an LSB of 6 uA.
Full scale (+-20 uA) is 3.333 LSB.

## 2 Results

The table gives the figures of the first transistor core. Every figure is
from transistors (schematic blocks with junction areas and estimated wire
loads, no layout) unless stated, and names the run that made it. A figure
that misses its limit is listed in signoff/pending with its reason.

The converter rows come from the second typical loop run made while
building the core (`signoff sim signoff/linco.toml loop --corner typical`),
the block rows from `signoff sim` of the cco and dac benches at each corner.
The corner columns of the loop rows are in the CI run's report.

| Row | Limit | Typical | Slow | Fast | Source |
|---|---|---|---|---|---|
| tracking error (function_typ, function) | 1% FS typ, 2% FS | 0.978% FS | CORNER_SLOW_TRACK | CORNER_FAST_TRACK | transistors, loop bench |
| gain error | +-2% | +0.59% | CORNER_SLOW_GAIN | CORNER_FAST_GAIN | transistors, loop bench |
| offset | +-1% FS | -0.67% FS | CORNER_SLOW_OFFSET | CORNER_FAST_OFFSET | transistors, loop bench |
| PFD overflows after the step | 0 | 0 | CORNER_SLOW_PFD | CORNER_FAST_PFD | transistors, loop bench |
| SRO overflows after the step | 0 | 3 | CORNER_SLOW_SRO | CORNER_FAST_SRO | transistors, loop bench |
| start-up | 30 cycles | 4 | CORNER_SLOW_START | CORNER_FAST_START | transistors, loop bench |
| power | 800 uW | 350 uW | | | transistors, loop bench |
| CCO gain | 1.2 to 2.5 MHz/uA | 1.72 | 1.67 | 1.77 | schematic, cco bench |
| CCO centre frequency | 110 to 150 MHz | 129.4 | 109.8 | 154.1 | schematic, cco bench |
| DAC unit sigma/mean, 40 seeds | 1.5% | 0.91% | | | schematic, dac bench |
| model agreement, SNDR, decimator | | not built | | | |

Other figures of the same typical loop run: measured SRO counts g of 3.57
(SRO_P) and 3.55 (SRO_M), CCO gains of 1.72 and 1.70 MHz/uA in the loop,
and CLK-to-code delays of 0.38 to 1.77 ns.

## 3 Use

The Python measurements need numpy, scipy and pytest. The sign-off
command `signoff` is a required tool: it supplies the kit models and the
cells to every bench and judges every figure against the specification.
Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failure is on the pending list, which `.ci/run` prints.

Run the converter at typical on DC inputs (-20, +20 and 0 uA) and print
the sinc2-averaged codes (average_negative, average_positive,
average_zero) with the other loop figures:

    make dc

Run the tests (pytest, then `signoff run` on every configuration in
signoff/):

    make test

`.ci/run` installs what it uses and runs `make test`. CI_TIME

## 4 Files

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block |
| benches/ | cco and dac decks, and the loop command bench (runs A and B) |
| linco/ | raw-file reading and the converter measurements |
| tests/ | pytest of the measurements, with cases in tests/cases/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design notes |
