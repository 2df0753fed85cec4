# Tail reference against the process corner

The core needs more tail current with ss devices and wcs passives than with ff and bcs, by about 22 % at the same temperature (need bench, schematic, see the note on tail reference tracking). Every share of the reference that is a voltage over rppd gives the opposite, because the tail current is that reference times RR over the rppd of the segment, and so falls by 18 % from bcs to wcs. The first reference below followed temperature but left the band 3 code spanning the whole range.

## Attempt 1: PTAT and rhigh-scaled PTAT (dropped)

vb_dac took a plain PTAT copy of the bias core current (41 uA), a copy scaled by rhigh over rppd (about 100 uA, M22 to M26) and a Vbe/rppd share of about 4 uA through M7. RR was 2 x 5 um, the units kept their 11.1 um resistors, so the LSB was 30.7 uA at tt against 19.7 uA before. The fixed segment was 4 x 11.6 um and the steps 2 x 9.4 um, 1 x 13.7 um and 2 x 9.8 um, all at w = 4 um.

| Corner (tail_current, schematic) | Code 0, band 0 | Band 3, code 0 | LSB | Degeneration |
|---|---|---|---|---|
| tt | 0.985 mA | 2.300 mA | 30.7 uA | 177 mV |
| slow | 0.836 mA | 1.972 mA | 26.5 uA | |
| fast | 1.129 mA | 2.592 mA | 34.2 uA | |
| slow_hot | 0.982 mA | 2.317 mA | 31.3 uA | |
| fast_cold | 0.891 mA | 2.052 mA | 27.1 uA | |

Relative to tt, the reference gave 0.85 at slow, 1.15 at fast, 1.00 at slow_hot and 0.90 at fast_cold, where the need is 1.03, 0.96, 1.17 and 0.85. Over temperature it follows within 5 %, over process it misses by a factor of 1.35 at 85 C.

| Run (cal, schematic) | Code | Amplitude | vce_run_v | vbc_run_v | Least trial amplitude |
|---|---|---|---|---|---|
| slow_hot, band 0 | 24 | 0.982 V | 1.456 V | 0.190 V | 0.775 V |
| slow_hot, band 3 | 30 | 1.019 V | 1.431 V | 0.264 V | 0.794 V |
| fast, band 0 | 9 | 0.963 V | 1.491 V | 0.262 V | 0.929 V |
| fast, band 3 | 0 | 1.063 V | 1.481 V | 0.282 V | 1.084 V |
| fast_cold, band 0 | 14 | 0.953 V | 1.538 V | 0.220 V | 0.812 V |
| fast_cold, band 3 | 3 | 0.998 V | 1.480 V | 0.355 V | 0.983 V |

- Band 3 ends on code 30 at slow_hot and on code 0 at fast. The band 3 need in tail current units spans 0.93 mA over the corners, which is 30 codes of 30.7 uA.
- At fast_cold in band 3 the tail follower QFn1 reaches 0.355 V base-collector forward during start-up. The 177 mV degeneration raised vb_dac by about 75 mV over the previous design, and the follower collector drop did not move with it.
- At fast_cold in band 0 the bit-0 unit QUp0_0 reaches 1.538 V collector-emitter during the search. This is the switching spike of an off unit under a large swing, which the first trial at code 16 gives in band 0.

## Attempt 2: second rhigh scaling, wider code span

Fix. A second rhigh-over-rppd stage (M27 to M31) now carries most of the reference, so the sum scales about as rhigh squared over rppd cubed, which rises at wcs. RR went to 2 x 3.5 um, which brings the degeneration of the fixed segment down to 128 mV at tt and vb_dac down by about 50 mV. The units went to 5 um, for an LSB of 41 uA, so the 30 % spread that is left fits into the code range.
