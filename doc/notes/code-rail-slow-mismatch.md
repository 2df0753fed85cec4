# Calibrated code at the bottom rail under mismatch at slow

The cal bench with five fixed-seed mismatch samples at slow, on the extracted core, ended on code 0 in two samples. The function row asks for 1 to 30, so these two runs miss it. The signoff run does not judge that row per sample, because only the amplitude_mismatch row has samples.

| Run (cal, extracted core, slow) | Code | Amplitude (V) |
|---|---|---|
| nominal | 6 | 0.969 |
| sample 1 | 4 | 0.948 |
| sample 2 | 0 | 0.948 |
| sample 3 | 0 | 0.926 |
| sample 4 | 8 | 0.990 |
| sample 5 | 12 | 1.004 |

- The nominal code at slow is 6, and the LSB there is 20.1 uA. The five samples spread over 0 to 12 (standard deviation 5.2 codes), so the six codes to the rail are a little over one standard deviation.
- The amplitude stays inside 0.8 to 1.1 V in both code-0 runs. In sample 3 it is 0.926 V at code 0, so that sample read every trial down to code 1 as above its trip, which puts its trip roughly 30 mV under the 0.957 V of the detector bench. The trip spread of the detector and comparator adds to the tail spread of the base line.
- At fast the samples ended on codes 4 to 16, with 4 codes of margin at the least.

A fix must move slow further from the bottom rail, or narrow the spread, without losing the code-0 current that band 3 needs at fast and without pushing band 1 at code 0 over the 0.96 V trip at fast.

## Splitting QR1 and QR2 (estimated, not built)

The kit's mismatch is one area error per instance, so four instances in parallel would halve the share of each replica diode. At the same 47 uA reference, though, each split diode runs at a quarter of the density and drops about 36 mV, so RR would have to carry about 72 mV more to hold the degeneration. The share of the reference current times RR grows in proportion. With the split of the note on the calibrated code under mismatch (slow, schematic: 3.4 codes from the replica and follower Vbe, 1.9 codes from the reference current times RR), four instances each give an estimate of 2.0 and 3.0 codes, or 3.6 codes in all, the same as before. The split only pays with about four times the reference current from the bias block, so it was not built.

## Attempt 1: lower fixed segment, larger band 3 device (kept)

The four fixed-segment resistors per side went from 3.07 um to 3.5 um, and the band 3 resistor from 3.07 um to 1.9 um (about 140 ohm), both at w = 4 um. The fixed segment drops by about 120 uA at fast and 160 uA at slow, which moves the calibrated code up by six to eight codes, and the band 3 device makes up the difference in band 3. The band 3 resistor has its own entry in the size table of the drawn DAC.

The tail_current bench (schematic) gave:

| Corner | Code 0, before | Code 0, after | Code 31, after | Band 3 code 0, before | Band 3 code 0, after | LSB | Degeneration, after |
|---|---|---|---|---|---|---|---|
| tt | 1.653 mA | 1.515 mA | 2.126 mA | 2.066 mA | 2.084 mA | 19.69 uA | 90.2 mV |
| slow | 1.789 mA | 1.625 mA | 2.247 mA | 2.239 mA | 2.264 mA | 20.06 uA | 106.5 mV |
| fast | 1.599 mA | 1.479 mA | 2.091 mA | 1.987 mA | 1.999 mA | 19.74 uA | 78.3 mV |

The cal bench at slow on the extracted core, with the nominal run and five fixed-seed mismatch samples (`signoff sim -j 3 signoff/revku.toml cal --corner slow --samples 5`), gave:

| Run (cal, extracted core, slow) | Code | Amplitude (V) | vce_max_v (V) | vbc_max_v (V) | vce_run_v (V) | vbc_run_v (V) |
|---|---|---|---|---|---|---|
| nominal | 14 | 0.970 | 1.350 | 0.209 | 1.413 | 0.236 |
| sample 1 | 18 | 0.982 | 1.347 | 0.194 | 1.395 | 0.217 |
| sample 2 | 12 | 0.980 | 1.373 | 0.233 | 1.446 | 0.261 |
| sample 3 | 14 | 0.942 | 1.332 | 0.190 | 1.394 | 0.217 |
| sample 4 | 16 | 0.969 | 1.371 | 0.257 | 1.427 | 0.284 |
| sample 5 | 14 | 0.953 | 1.314 | 0.196 | 1.380 | 0.265 |

Every run took 7 cycles and settled to 99.96 % or more, at 45.8 to 46.5 mW and a core current of 3.83 to 3.95 mA. Every row of the cal bench was met in every run at slow, except function_tt, which holds at tt only.

The nominal cal bench at tt and fast (extracted core) gave:

| Corner | Code | Frequency | Amplitude | vce_max_v | vbc_max_v | vce_run_v | vbc_run_v | Cycles | Settling | Power | Core current |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 18 | 13.494 GHz | 0.967 V | 1.331 V | 0.095 V | 1.377 V | 0.197 V | 7 | 99.96 % | 56.4 mW | 3.85 mA |
| fast | 16 | 14.086 GHz | 0.950 V | 1.336 V | 0.069 V | 1.391 V | 0.204 V | 7 | 99.98 % | 69.6 mW | 3.73 mA |

The same bench at fast with five samples (`signoff sim -j 3 signoff/revku.toml cal --corner fast --samples 5`, extracted core) gave:

| Run (cal, extracted core, fast) | Code | Amplitude (V) | vce_max_v (V) | vbc_max_v (V) | vce_run_v (V) | vbc_run_v (V) |
|---|---|---|---|---|---|---|
| sample 1 | 20 | 0.976 | 1.371 | 0.077 | 1.423 | 0.181 |
| sample 2 | 12 | 0.966 | 1.360 | 0.086 | 1.407 | 0.260 |
| sample 3 | 20 | 0.960 | 1.359 | 0.079 | 1.414 | 0.183 |
| sample 4 | 20 | 0.991 | 1.377 | 0.076 | 1.402 | 0.204 |
| sample 5 | 18 | 0.962 | 1.441 | 0.134 | 1.495 | 0.194 |

Sample 5 again gives the highest collector-emitter voltage, now on the bit-0 unit QUN0_0, and its vce_run_v of 1.495 V is under the 1.5 V limit by only 5 mV. The change was not aimed at this figure, and the bit-0 units still need more headroom at fast.

The startup bench at fast (extracted core) gave the following, against the figures before the change in the note on band 3 start-up on the extracted core:

| Run (startup, extracted core, fast) | Before | After |
|---|---|---|
| Band 3, code 0 at 16 ns | 0.528 V | 0.637 V |
| Loop gain, band 3, code 0 | 1.152 | 1.159 |
| Band 3, code 31 | 1.105 V | 1.116 V |
| Band 1, code 31 | 1.284 V | 1.194 V |
| Band 1, code 0 | 0.775 V | 0.655 V |

- The slow samples now end on codes 12 to 18 (standard deviation 2.3 codes), at least 12 codes from either rail. The same seeds gave 0 to 12 (5.2 codes) before. The spread narrowed by more than the 12 % rise of the degeneration at slow explains, and the cause was not traced.
- Every vbc_run_v figure at slow stays under 0.3 V. Before the change, three of the five slow samples exceeded it.
- Band 1 at code 0 at fast now swings 0.655 V, further under the 0.96 V trip than before.

## Band 2 and band 0 at fast (copies of the startup deck)

The startup bench covers band 3 and band 1 only. We ran its deck, as signoff writes it at fast on the extracted core, with band[0] held low, so the band 3 runs become band 2 at vtune = 0 and the band 1 runs become band 0 at vtune = vcc/2. A second copy had the resistor lengths of the extracted netlist set back to 3.07 um.

| Run (startup deck, extracted core, fast) | Before | After |
|---|---|---|
| Band 2, code 0 at 16 ns | 2.9 mV | 0.09 mV |
| Band 2, code 31 | 0.980 V | 0.893 V |
| Band 0, code 31 | 1.479 V | 1.383 V |
| Band 0, code 0 | 0.952 V | 0.837 V |

- Band 2 at code 0 does not reach 20 mV at fast, either before or after the change. The band 3 device is off in band 2.
- Band 2 at code 31 at fast swings under the 0.96 V trip at 16 ns after the change, so a calibration there could end on the top code. No cal run in band 2 was made.
- Band 0 at code 0 came within 1 % of the trip before the change, and now sits 12 % under it.
