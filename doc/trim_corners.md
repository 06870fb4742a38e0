# Sense amplifier trim at the corners

The trim array hangs on the StrongARM output nodes. Bit i repeats one unit 2^i times: two PMOS switches (0.8/0.13 um) in series from outp to outn, whose shared diffusion is the unit's own node, so code k leaves (2k - 31) units of imbalance and a larger code favours blb. A unit moves about 1.9 fF of channel and junction charge from one output to the other, and no wire or capacitor on a shared node breaks the binary weights in the layout. The first stage's gain, set by 60 fF on each integrating node, and a fixed 65 fF on each output divide it into the step.

We simulated the amplifier alone on its own supply, with 40 fF bitlines released from a PMOS precharge, a split coupled in before sae rises and sa_out loaded by a kit sg13g2_buf_2 driving 10 fF and a sg13g2_buf_1. The offset is the bitline split, sampled as sae starts to rise, at which the decision flips (positive when bl must be above blb), found by bisection to about 0.1 mV in one ngspice process a corner and sample. Each step is the offset change from one code to the next, and it must be positive.

These results come from `tclsh benches/trim_corners.tcl 20 2` (schematic, plain ngspice with the kit's corner libraries), started 2026-12-23 23:27 UTC and taking 57 min of wall time on 2 ngspice processes. The amplifier here carries no wiring. On the drawn slice about 43 fF of extracted wiring loads each output and 13 fF joins the two, and the offset bench on the extracted slice finds steps of roughly 0.6 of these, so the step bound below is judged there (offset rows at five corners), not here.

## Nominal devices

| Corner | Offset at 0 (mV) | 7 (mV) | 8 (mV) | 14 (mV) | 15 (mV) | 16 (mV) | 17 (mV) | 31 (mV) | Step 15 to 16 (mV) | Largest step 14 to 17 (mV) | Mean step 0 to 31 (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -45.86 | -24.92 | -21.97 | -4.37 | -1.45 | 1.48 | 4.40 | 45.88 | 2.92 | 2.93 | 2.96 |
| ss | -27.10 | -14.74 | -13.00 | -2.60 | -0.86 | 0.87 | 2.60 | 27.11 | 1.73 | 1.74 | 1.75 |
| ff | -75.64 | -40.97 | -36.12 | -7.17 | -2.36 | 2.44 | 7.25 | 75.71 | 4.81 | 4.81 | 4.88 |
| sf | -32.02 | -17.41 | -15.35 | -3.06 | -1.01 | 1.03 | 3.07 | 32.04 | 2.04 | 2.04 | 2.07 |
| fs | -51.30 | -27.88 | -24.57 | -4.88 | -1.62 | 1.65 | 4.92 | 51.34 | 3.27 | 3.27 | 3.31 |

## Speed, energy and switch time constant

The resolve time runs from sae at half supply to sa_out, and to outn, at half supply, with the split 10 mV beyond the offset at that code, so bl wins. At code 31 all 31 units load outn. The output fall is outn from 90 to 10 % of the supply in the same run. The switch time constant is the unit switch's resistance, with its gate at 0 and both ends near vdd, times the 1.9 fF unit. The energy is the charge from the amplifier's own supply over one decision at a 200 mV split and the precharge after it, times the supply, with the leakage over the same time taken off.

| Corner | Resolve to sa_out at 15 (ps) | at 31 (ps) | Resolve to outn at 15 (ps) | Output fall (ps) | Switch time constant (ps) | Energy a read (pJ) |
|---|---|---|---|---|---|---|
| tt | 347 | 361 | 241 | 269 | 4.5 | 0.569 |
| ss | 690 | 707 | 464 | 502 | 5.7 | 0.467 |
| ff | 224 | 232 | 168 | 213 | 3.6 | 0.692 |
| sf | 543 | 561 | 394 | 427 | 4.3 | 0.452 |
| fs | 421 | 438 | 279 | 338 | 6.1 | 0.468 |

## Mismatch, 20 samples a corner

The untrimmed offset of a sample is the mean of its offsets at codes 15 and 16, which carry one unit each way. A sample's steps are those from code 14 to 15, 15 to 16 and 16 to 17. Seeds 1 to 20 were used at every corner.

| Corner | Mean untrimmed (mV) | Sigma (mV) | Largest untrimmed (mV) | Smallest step (mV) | Largest step (mV) |
|---|---|---|---|---|---|
| tt | -0.60 | 3.12 | 6.08 | 2.66 | 3.22 |
| ss | -0.59 | 3.11 | 6.36 | 1.56 | 1.95 |
| ff | -0.46 | 3.43 | 7.11 | 4.37 | 5.32 |
| sf | -0.61 | 3.21 | 6.55 | 1.89 | 2.27 |
| fs | -0.61 | 3.36 | 6.23 | 2.98 | 3.61 |

## Bounds

Both bounds are taken over the sample steps. The residual after calibration is at most the largest step plus a fifth of a step for the amplifier's memory.

| Bound | Value | Limit | Result |
|---|---|---|---|
| largest sample step plus a fifth | 6.38 mV | under 4 mV | not met |
| 15.5 smallest sample steps | 24.25 mV | largest untrimmed plus 3 smallest steps, 11.80 mV | met |
