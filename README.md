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

The typical and slow columns of the converter rows come from single
typical and slow runs of the loop bench after the PFD output fix
(`signoff sim signoff/linco.toml loop --corner typical`, and `--corner
slow`), the fast column from the loop bench in the CI run recorded in
section 3. The block rows come from `signoff sim` of the cco and dac
benches at each corner, and the CI run gave the same figures. No figure
here comes from the model or from an extracted layout; neither exists
yet. At slow and fast the open-loop SRO bias gives SRO
counts of 2.09 and about 4.8, outside the 3.4 to 4.0 that the loop needs;
the delay-locked SRO bias is not built yet.

| Row | Limit | Typical | Slow | Fast | Source |
|---|---|---|---|---|---|
| tracking error (function_typ, function) | 1% FS typ, 2% FS | 0.958% FS | 39.0% FS | 0.977% FS | schematic (transistors), loop bench |
| gain error | +-2% | +0.57% | -75.9% | +0.06% | schematic (transistors), loop bench |
| offset | +-1% FS | -0.68% FS | -0.55% FS | -0.98% FS | schematic (transistors), loop bench |
| PFD overflows after the step | 0 | 0 | 196 | 0 | schematic (transistors), loop bench |
| SRO overflows after the step | 0 | 5 | 5 | 2 | schematic (transistors), loop bench |
| start-up | 30 cycles | 4 | never settles | 205 | schematic (transistors), loop bench |
| power | 800 uW | 351 uW | 290 uW | 460 uW | schematic (transistors), loop bench |
| CCO gain | 1.2 to 2.5 MHz/uA | 1.72 | 1.67 | 1.77 | schematic, cco bench |
| CCO centre frequency | 110 to 150 MHz | 129.4 | 109.8 | 154.1 | schematic, cco bench |
| DAC unit sigma/mean, 40 seeds | 1.5% | 0.91% | | | schematic, dac bench |
| model agreement, SNDR, decimator | | not built | | | |

Other figures of the same typical loop run: measured SRO counts g of 3.57
(SRO_P) and 3.58 (SRO_M), CCO gains of 1.72 and 1.70 MHz/uA in the loop,
and CLK-to-code delays of 0.38 to 0.77 ns. The slow run gives SRO counts
of 2.09 and 2.06 and CLK-to-code delays of 0.72 to 6.07 ns, and the fast
run of CI SRO counts of 4.84 and 4.66 and delays of 0.27 to 1.15 ns. The
slow loop does not reach full scale, so its converter figures describe a
loop out of range rather than the converter.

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

`.ci/run` installs what it uses and runs `make test`. On a clean clone
with an empty HOME, after the PFD output fix, it took 2245 s of wall time
on this machine (8 cores), almost all of it the loop bench at the three
corners, and ended green with SIGNOFF OPEN: every open row is on the
pending list. The fast column of the results table comes from that run.
A repeat on the tree with only this section's wall time still to be
written took 2210 s, ended the same way and gave the same figures.

## 4 Files

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block |
| benches/ | cco and dac decks, and the loop command bench (runs A and B) |
| linco/ | raw-file reading and the converter measurements |
| tests/ | pytest of the measurements, with cases in tests/cases/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design notes |
