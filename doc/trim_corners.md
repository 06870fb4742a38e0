# Sense amplifier trim at the corners

The trim array hangs on the StrongARM output nodes. Bit i repeats one unit 2^i times: two PMOS switches (0.5/0.13 um) in series from outp to outn, whose shared diffusion is the unit's own node, so code k leaves (2k - 31) units of imbalance and a larger code favours blb. A unit moves about 1.2 fF of channel and junction charge from one output to the other, and no wire or capacitor on a shared node breaks the binary weights in the layout. The first stage's gain, set by 60 fF on each integrating node, and a fixed 65 fF on each output divide it into the step.

We simulated the amplifier alone on its own supply, with 40 fF bitlines released from a PMOS precharge, a split coupled in before sae rises and sa_out loaded by a kit sg13g2_buf_2 driving 10 fF and a sg13g2_buf_1. The offset is the bitline split, sampled as sae starts to rise, at which the decision flips (positive when bl must be above blb), found by bisection to about 0.1 mV in one ngspice process a corner and sample. Each step is the offset change from one code to the next, and it must be positive.

These results come from `tclsh benches/trim_corners.tcl 20 2` (schematic, plain ngspice with the kit's corner libraries), started 2026-12-23 22:20 UTC and taking 47 min of wall time on 2 ngspice processes.

## Nominal devices

| Corner | Offset at 0 (mV) | 7 (mV) | 8 (mV) | 14 (mV) | 15 (mV) | 16 (mV) | 17 (mV) | 31 (mV) | Step 15 to 16 (mV) | Largest step 14 to 17 (mV) | Mean step 0 to 31 (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -31.71 | -17.30 | -15.26 | -3.03 | -1.01 | 1.02 | 3.05 | 31.72 | 2.03 | 2.03 | 2.05 |
| ss | -18.68 | -10.21 | -9.00 | -1.79 | -0.60 | 0.60 | 1.80 | 18.69 | 1.20 | 1.20 | 1.21 |
| ff | -52.39 | -28.55 | -25.19 | -5.01 | -1.66 | 1.70 | 5.05 | 52.42 | 3.36 | 3.36 | 3.38 |
| sf | -22.27 | -12.15 | -10.71 | -2.13 | -0.71 | 0.72 | 2.14 | 22.26 | 1.42 | 1.43 | 1.44 |
| fs | -35.32 | -19.26 | -16.99 | -3.38 | -1.13 | 1.14 | 3.40 | 35.33 | 2.26 | 2.26 | 2.28 |

## Speed, energy and switch time constant

The resolve time runs from sae at half supply to sa_out, and to outn, at half supply, with the split 10 mV beyond the offset at that code, so bl wins. At code 31 all 31 units load outn. The output fall is outn from 90 to 10 % of the supply in the same run. The switch time constant is the unit switch's resistance, with its gate at 0 and both ends near vdd, times the 1.2 fF unit. The energy is the charge from the amplifier's own supply over one decision at a 200 mV split and the precharge after it, times the supply, with the leakage over the same time taken off.

| Corner | Resolve to sa_out at 15 (ps) | at 31 (ps) | Resolve to outn at 15 (ps) | Output fall (ps) | Switch time constant (ps) | Energy a read (pJ) |
|---|---|---|---|---|---|---|
| tt | 332 | 340 | 227 | 251 | 4.4 | 0.550 |
| ss | 659 | 670 | 438 | 470 | 5.7 | 0.452 |
| ff | 213 | 219 | 157 | 197 | 3.5 | 0.664 |
| sf | 516 | 527 | 369 | 396 | 4.2 | 0.437 |
| fs | 402 | 413 | 262 | 315 | 6.0 | 0.452 |

## Mismatch, 20 samples a corner

The untrimmed offset of a sample is the mean of its offsets at codes 15 and 16, which carry one unit each way. A sample's steps are those from code 14 to 15, 15 to 16 and 16 to 17. Seeds 1 to 20 were used at every corner.

| Corner | Mean untrimmed (mV) | Sigma (mV) | Largest untrimmed (mV) | Smallest step (mV) | Largest step (mV) |
|---|---|---|---|---|---|
| tt | -0.62 | 3.10 | 6.00 | 1.83 | 2.26 |
| ss | -0.60 | 3.10 | 6.30 | 1.02 | 1.37 |
| ff | -0.50 | 3.38 | 7.11 | 3.04 | 3.74 |
| sf | -0.62 | 3.20 | 6.49 | 1.29 | 1.61 |
| fs | -0.63 | 3.33 | 6.18 | 2.02 | 2.50 |

## Bounds

Both bounds are taken over the sample steps. The residual after calibration is at most the largest step plus a fifth of a step for the amplifier's memory.

| Bound | Value | Limit | Result |
|---|---|---|---|
| largest sample step plus a fifth | 4.49 mV | under 4 mV | not met |
| 15.5 smallest sample steps | 15.81 mV | largest untrimmed plus 3 smallest steps, 10.17 mV | met |
