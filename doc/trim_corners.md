# Sense amplifier trim at the corners

The trim array hangs on the StrongARM output nodes. Each bit moves its cap_cmim units (1.145 um squares, about 2.15 fF) from outp to outn through a pair of PMOS unit switches, so code k leaves (2k - 31) units of imbalance and a larger code favours blb. On the integrating nodes a single unit would be far coarser than the step we can allow. On the output nodes the first stage's decision, held on 110 fF at each integrating node, divides it, and a fixed 100 fF on each output dilutes it further. The unit switch is 0.15 um wide and 0.5 um long, repeated 2^i times for bit i, so every bit has the same RC and the switch resistance trims the step at the fast corners most.

We simulated the amplifier alone with 40 fF bitlines released from a PMOS precharge and a split coupled in before sae rises. The offset is the bitline split, sampled as sae starts to rise, at which the decision flips (positive when bl must be above blb), found by bisection to about 0.1 mV. The step is the offset change from code 15 to code 16, and it must be positive.

These results come from `tclsh benches/trim_corners.tcl 20 2` (schematic, plain ngspice with the kit's corner libraries), started 2026-12-23 05:12 UTC and taking 33 min of wall time on 2 ngspice processes.

## Nominal devices

| Corner | Offset at 0 (mV) | 14 (mV) | 15 (mV) | 16 (mV) | 17 (mV) | 31 (mV) | Step 15 to 16 (mV) | Largest step 14 to 17 (mV) | Mean step 0 to 31 (mV) | Resolve at 15 (ps) | Resolve at 31 (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -33.88 | -3.26 | -1.07 | 0.97 | 3.15 | 33.88 | 2.04 | 2.18 | 2.19 | 185 | 177 |
| ss | -26.55 | -2.56 | -0.87 | 0.92 | 2.62 | 26.64 | 1.80 | 1.80 | 1.72 | 342 | 323 |
| ff | -44.66 | -4.22 | -1.30 | 0.70 | 3.62 | 44.15 | 2.00 | 2.92 | 2.86 | 131 | 124 |
| sf | -31.69 | -3.04 | -1.01 | 0.92 | 2.95 | 31.69 | 1.93 | 2.03 | 2.04 | 285 | 268 |
| fs | -30.82 | -2.97 | -1.00 | 0.97 | 2.94 | 30.82 | 1.97 | 1.97 | 1.99 | 199 | 191 |

The resolve time runs from sae at half supply to outn falling through half supply, with the split 10 mV beyond the offset at that code, so bl wins. At code 31 all 31 units load outn.

## Mismatch, 20 samples a corner

The untrimmed offset of a sample is the mean of its offsets at codes 15 and 16, which carry one unit each way. Seeds 1 to 20 were used at every corner.

| Corner | Mean untrimmed (mV) | Sigma (mV) | Largest untrimmed (mV) | Smallest step (mV) | Largest step (mV) |
|---|---|---|---|---|---|
| tt | 0.02 | 3.73 | 7.61 | 1.65 | 2.30 |
| ss | 0.68 | 4.31 | 8.11 | 1.56 | 2.00 |
| ff | -1.20 | 3.77 | 7.85 | 1.33 | 2.47 |
| sf | 0.63 | 4.37 | 8.33 | 1.69 | 2.07 |
| fs | -0.22 | 3.67 | 7.49 | 1.51 | 2.24 |

## Bounds

| Bound | Value | Limit | Result |
|---|---|---|---|
| largest nominal step | 2.04 mV | at most 3 mV | met |
| 15.5 smallest steps | 27.84 mV | largest untrimmed plus 3 smallest steps, 13.72 mV | met |
