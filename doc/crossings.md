# Crossings

The sign-off corners pair slow devices with low supply and cold, and fast devices with high supply
and hot. `make crossings` runs each block's shortest bench once, with nominal devices, at the four
crossings that they leave out, on the same netlists as the sign-off: the bitcell and the column
slice extracted, the decoder, drivers and timing schematic. The corners are set in
crossings/meisa_crossings.toml.

| Corner | Devices | Supply (V) | Temperature (C) | Resistors, capacitors (cap_cmim) |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 | -40 | wcs |
| ff_hot_low | ff | 1.08 | 125 | bcs |
| ss_fast_passives | ss | 1.08 | -40 | bcs |
| ff_slow_passives | ff | 1.32 | 125 | wcs |

## Results

From `make crossings` of 2026-12-24 (00:39 to 01:04 UTC, 23.2 CPU minutes, one bench at a time,
while a CI run shared the machine). The timing figures of the first three corners come from
`signoff sim crossings/meisa_crossings.toml timing --corner CORNER --samples 0 --out DIR` runs of
the same commit, since the target then kept only the first figures of each log; it now keeps
each run's folder in build/crossings.

| Figure | Limit | ss_cold_high | ff_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|
| read noise margin (mV) | at least 100 | 500.5 | 284.4 | 497.5 | 272.4 |
| hold leakage a bit (nA, stretch) | at most 5 | 0.017 | 41.4 | 0.006 | 47.7 |
| sense amplifier memory (steps) | at most 0.2 | 0.003 | 0.020 | 0.012 | 0.004 |
| trimmed offset (mV) | at most 4 | 0.68 | 0.13 | 0.06 | 0.48 |
| untrimmed offset (mV) | printed | 3.09 | 1.31 | 2.75 | 1.83 |
| calibrated code | 1 to 30 | 13 | 15 | 13 | 15 |
| largest step next to the code (mV) | printed | 1.63 | 2.36 | 1.20 | 2.69 |
| smallest step next to the code (mV) | printed | 1.42 | 2.29 | 1.01 | 2.57 |
| read access (ns) | at most 4 | 1.65 | 1.82 | 2.77 | 1.33 |
| write time (ns) | at most 1.0 | 0.54 | 0.59 | 0.74 | 0.50 |
| highest other wordline in back-to-back accesses (V) | at most 0.1 | 0.0014 | 0.0016 | 0.0012 | 0.0019 |
| split at sae (mV) | printed | 441 | 432 | 324 | 557 |

No block stopped working at a crossing, and every figure with a limit of the specification holds.
Hold leakage at the two hot corners misses the stretch limit, as it does at ff. Slow devices at low
supply and cold give the slowest read of the four (2.77 ns) with fast capacitors, and 1.65 ns at
high supply. The offset figures are of one sample with nominal devices; the mismatch runs are the sign-off's.
