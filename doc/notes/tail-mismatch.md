# Calibrated code under mismatch

Five mismatch samples of the first design at tt ended on codes 9 to 23 (standard deviation 6.4 codes), while the amplitude stayed within 0.960 to 1.007 V.
The kit draws the mismatch of an npn13G2 as one 10 % area error per instance whatever its Nx, which is about 2.5 mV of Vbe per device.
The unit and fixed-segment currents follow the base line, which carries two single replica diodes (QR1, QR2), the follower pair of its side and the reference current times RR, all against a degeneration of about 0.1 V. A larger Nx does not help, and only more instances or a larger degeneration would.

We recorded these attempts, each with an operating-point mismatch run of the tail current (10 fixed-seed samples, schematic, tt):

| Attempt | Degeneration, fixed segment at tt | LSB | Code spread (std) |
|---|---|---|---|
| PTAT reference, first design (cal, 5 samples) | 0.10 V | 33.5 uA | 6.4 codes |
| Vbe/rppd reference, replica at Nx = 3, 0.5 um RR | 72 mV | 15.0 uA | 6.5 codes |
| same, 2 um RR and the mirror at L = 8 um | 72 mV | 15.0 uA | 5.6 codes |
| PTAT and CTAT mixed reference | 93 mV | 14.5 uA | 11.6 codes, dropped |
| rhigh follower sink, replica at Nx = 1, RR 26 um | 120 mV | 16.5 uA | 3.6 codes |
| as built, RR 20 um | 86 mV | 16.3 uA | 4.6 codes |

The 120 mV degeneration was dropped because the base line then sat at 0.99 V at slow and bit 0 of the DAC reached 0.34 V base-collector forward bias at the trial edges.

The built design gives these codes in the cal bench (schematic, five fixed-seed samples at each corner):

| Corner | Nominal | Samples | Std |
|---|---|---|---|
| tt | 14 | 18, 20, 7, 13, 14 | 5.0 codes |
| slow | 9 | 12, 14, 4, 9, 10 | 3.8 codes |
| fast | 12 | 16, 18, 3, 9, 11 | 5.9 codes |

Every sample ends inside 3 to 20, and three standard deviations (15 to 18 codes) and the corner spread (9 to 14) each fit inside the 32 codes. The third sample is low at every corner, as one draw would be.
The amplitude after calibration stays within 0.947 to 0.986 V over the 15 samples.

The operating-point run splits the spread as follows (10 samples, standard deviation in codes at the calibrated code):

| Corner | Total | Base line | Reference current times RR | Replica and follower Vbe | Fixed segment alone | Units alone |
|---|---|---|---|---|---|---|
| tt | 4.6 | 4.7 | 2.3 | 4.4 | 0.48 | 0.02 |
| slow | 3.6 | 3.7 | 1.9 | 3.4 | 0.39 | 0.01 |
| fast | 5.2 | 5.3 | 2.6 | 5.0 | 0.62 | 0.03 |

The base line takes nearly all of it, and within the line the two single replica diodes and the followers take most. Splitting QR1 and QR2 into four instances each would halve their share, but it changes the device list of the drawn DAC and is left for the next layout pass.
