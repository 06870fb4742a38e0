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

From `make crossings` of 2026-12-25 (05:59 to 06:21 UTC, 19.2 CPU minutes, one bench at a time,
while a CI run shared the machine), on the amplifier with the cap_cmim trim. Each run keeps its
folder in build/crossings.

| Figure | Limit | ss_cold_high | ff_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|
| read noise margin (mV) | at least 100 | 500.5 | 284.4 | 497.5 | 272.4 |
| hold leakage a bit (nA, stretch) | at most 5 | 0.017 | 41.4 | 0.006 | 47.7 |
| sense amplifier memory (steps) | at most 0.2 | 0 | 0 | 0.023 | 0.005 |
| trimmed offset (mV) | at most 4 | 0.43 | 0.77 | 0.19 | 1.11 |
| untrimmed offset (mV) | printed | 1.33 | -0.18 | 1.86 | -0.37 |
| calibrated code | 1 to 30 | 15 | 15 | 13 | 15 |
| largest step next to the code (mV) | printed | 1.86 | 2.81 | 0.82 | 3.95 |
| smallest step next to the code (mV) | printed | 1.80 | 1.20 | 0.58 | 1.49 |
| read access (ns) | at most 4 | 1.62 | 1.78 | 2.75 | 1.30 |
| write time (ns) | at most 1.0 | 0.54 | 0.60 | 0.74 | 0.50 |
| highest other wordline in back-to-back accesses (V) | at most 0.1 | 0.0014 | 0.0016 | 0.0011 | 0.0019 |
| split at sae (mV) | printed | 447 | 435 | 330 | 561 |

No block stopped working at a crossing, and every figure with a limit of the specification holds.
Hold leakage at the two hot corners misses the stretch limit, as it does at ff. Slow devices at low
supply and cold give the slowest read of the four (2.75 ns) with fast capacitors, and 1.62 ns at
high supply. Fast devices at high supply with slow capacitors give the largest trim step, 3.95 mV
next to the code, above the 3.51 to 3.85 mV of the ff corner. The offset figures are of one sample
with nominal devices; the mismatch runs are the sign-off's.
