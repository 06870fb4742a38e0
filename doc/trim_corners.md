# Sense amplifier trim at the corners

The sense amplifier and its trim array were simulated alone, with 40 fF bitlines released from a PMOS precharge and a split coupled in before sae rises. The offset is the bitline split, sampled as sae starts to rise, at which the decision flips (positive when bl must be above blb), found by bisection to about 0.1 mV. The step is the offset change from code 15 to code 16, and it must be positive, since a larger code favours blb.

These results come from `tclsh benches/trim_corners.tcl 20 1` (schematic, plain ngspice with the kit's corner libraries), started 2026-12-23 04:24 UTC and taking 33 min of wall time on 1 processes.

## Nominal devices

| Corner | Offset at 0 (mV) | 15 (mV) | 16 (mV) | 31 (mV) | Step (mV) | Range 0 to 31 (mV) | Resolve at 15 (ps) | Resolve at 31 (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | -42.39 | -0.85 | 1.04 | 42.64 | 1.89 | 85.03 | 187 | 178 |
| ss | -27.68 | -0.75 | 0.87 | 27.85 | 1.62 | 55.52 | 340 | 324 |
| ff | -67.12 | -1.25 | 1.50 | 67.29 | 2.75 | 134.41 | 133 | 127 |
| sf | -34.01 | -0.77 | 0.90 | 34.10 | 1.67 | 68.11 | 283 | 270 |
| fs | -42.73 | -1.00 | 1.24 | 42.99 | 2.25 | 85.72 | 202 | 193 |

The resolve time runs from sae at half supply to the falling output node at half supply, with the split 10 mV beyond the offset at that code. Code 31 puts all 31 units on the node that falls, so it is the slowest case.

## Mismatch, 20 samples a corner

The untrimmed offset of a sample is the mean of its offsets at codes 15 and 16, which carry one unit each way. Seeds 1 to 20 were used at every corner.

| Corner | Mean untrimmed (mV) | Sigma (mV) | Largest untrimmed (mV) | Smallest step (mV) | Largest step (mV) |
|---|---|---|---|---|---|
| tt | 0.14 | 3.66 | 7.18 | 1.34 | 2.37 |
| ss | 0.70 | 4.30 | 7.90 | 1.29 | 2.08 |
| ff | -0.82 | 3.63 | 7.47 | 1.68 | 3.57 |
| sf | 0.72 | 4.33 | 8.04 | 1.34 | 2.00 |
| fs | -0.11 | 3.58 | 7.06 | 1.73 | 2.74 |

## Bounds

| Bound | Value | Limit | Result |
|---|---|---|---|
| largest nominal step | 2.75 mV | at most 3 mV | met |
| 15.5 smallest steps | 25.16 mV | largest untrimmed plus 3 smallest steps, 12.91 mV | met |
