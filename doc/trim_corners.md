# Sense amplifier trim at the corners

The trim array hangs on the StrongARM's integrating nodes dn and dp. Bit i has 2^i units, each the kit's smallest legal cap_cmim, whose bottom plates a pair of PMOS switches puts on dn when the bit is set and on dp when it is clear. Every top plate sits on one middle node, which ten more units take to vss, so the charge that a side draws through its units is scaled by 10 / 41; code k leaves (2k - 31) units of imbalance and a larger code favours blb. The switches scale with their bits from 0.15 um for bit 0. Nothing else loads dn and dp but the amplifier's own devices and, on the drawn slice, its wiring.

We simulated the amplifier alone on its own supply, with 40 fF bitlines released from a PMOS precharge, a split coupled in before sae rises and sa_out loaded by a kit sg13g2_buf_2 driving 10 fF and a sg13g2_buf_1. The offset is the bitline split, sampled as sae starts to rise, at which the decision flips (positive when bl must be above blb), found by bisection to about 0.1 mV in one ngspice process a corner and sample. Each step is the offset change from one code to the next, and it must be positive.

These results come from `tclsh benches/trim_corners.tcl 20 3` (schematic, plain ngspice with the kit's corner libraries), started 2026-12-25 04:28 UTC and taking 25 min of wall time on 3 ngspice processes. The amplifier here carries no wiring. On the drawn slice about 44 fF of extracted wiring loads each of dn and dp, 14 fF of it between the two, and the offset bench on the extracted slice finds smaller steps than these, so the step bound below is judged there (offset rows at five corners), not here.

## Nominal devices

| Corner | Offset at 0 (mV) | 7 (mV) | 8 (mV) | 14 (mV) | 15 (mV) | 16 (mV) | 17 (mV) | 31 (mV) | Step 15 to 16 (mV) | Largest step 14 to 17 (mV) | Mean step 0 to 31 (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -36.42 | -19.90 | -17.55 | -4.07 | -1.40 | 1.42 | 4.08 | 36.41 | 2.81 | 2.81 | 2.35 |
| ss | -18.99 | -10.94 | -9.06 | -2.27 | -1.17 | 1.18 | 2.29 | 19.00 | 2.36 | 2.36 | 1.23 |
| ff | -57.13 | -30.59 | -27.75 | -5.86 | -1.50 | 1.51 | 5.88 | 57.14 | 3.01 | 4.37 | 3.69 |
| sf | -23.25 | -12.88 | -11.20 | -2.72 | -1.06 | 1.08 | 2.74 | 23.25 | 2.14 | 2.14 | 1.50 |
| fs | -37.40 | -20.53 | -18.03 | -4.07 | -1.43 | 1.44 | 4.08 | 37.41 | 2.87 | 2.87 | 2.41 |

## Speed, energy and switch time constant

The resolve time runs from sae at half supply to sa_out, and to outn, at half supply, with the split 10 mV beyond the offset at that code, so bl wins. At code 31 all 31 units load dn. The output fall is outn from 90 to 10 % of the supply in the same run. The switch time constant is bit 0's switch resistance, with its gate at 0 and both ends near vdd, times one 2.15 fF unit, which bounds the time constant of every bit since the switches scale with their units. The energy is the charge from the amplifier's own supply over one decision at a 200 mV split and the precharge after it, times the supply, with the leakage over the same time taken off.

| Corner | Resolve to sa_out at 15 (ps) | at 31 (ps) | Resolve to outn at 15 (ps) | Output fall (ps) | Switch time constant (ps) | Energy a read (pJ) |
|---|---|---|---|---|---|---|
| tt | 248 | 252 | 131 | 193 | 16.0 | 0.284 |
| ss | 569 | 583 | 242 | 465 | 19.1 | 0.215 |
| ff | 159 | 161 | 97 | 149 | 14.7 | 0.371 |
| sf | 393 | 400 | 215 | 321 | 14.0 | 0.221 |
| fs | 296 | 301 | 148 | 237 | 24.3 | 0.236 |

## Mismatch, 20 samples a corner

The untrimmed offset of a sample is the mean of its offsets at codes 15 and 16, which carry one unit each way. A sample's steps are those from code 14 to 15, 15 to 16 and 16 to 17. Seeds 1 to 20 were used at every corner.

| Corner | Mean untrimmed (mV) | Sigma (mV) | Largest untrimmed (mV) | Smallest step (mV) | Largest step (mV) |
|---|---|---|---|---|---|
| tt | -0.94 | 4.85 | 9.19 | 1.83 | 3.35 |
| ss | -0.89 | 4.23 | 8.83 | 0.98 | 2.91 |
| ff | -0.82 | 6.59 | 17.09 | 1.43 | 4.56 |
| sf | -0.87 | 4.30 | 8.27 | 1.46 | 2.66 |
| fs | -1.02 | 5.41 | 10.39 | 1.83 | 3.49 |

## Bounds

Both bounds are taken over the sample steps. The residual after calibration is at most the largest step plus a fifth of a step for the amplifier's memory.

| Bound | Value | Limit | Result |
|---|---|---|---|
| largest sample step plus a fifth | 5.47 mV | under 4 mV | not met |
| 15.5 smallest sample steps | 15.16 mV | largest untrimmed plus 3 smallest steps, 20.03 mV | not met |
