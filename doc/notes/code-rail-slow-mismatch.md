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

The design was not changed. A fix must move slow further from the bottom rail, or narrow the spread, without losing the top-code current that band 3 needs at fast. Splitting the single replica diodes QR1 and QR2 of the base line would narrow the tail spread, as the note on the calibrated code under mismatch found.
