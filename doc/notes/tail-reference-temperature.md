# Tail reference over temperature and supply

After calibration the code stays where the search left it, so the swing at that code follows the tail current against the core's need as temperature and vcc move. We compared both at the ss and ff ends of the process (wcs and bcs passives and HBT) at -40, 27 and 85 C. At ss the tail's temperature slope falls short of the need by 16 %, at ff by 2 %, and no share of the reference has a slope that differs between the two ends the way the need does. A steeper reference (the PTAT copy made half of vb_dac) halved the loss at ss, but it moved ff further out and raised the top-code start stress at fast past the whole-run rows, so the schematic stays as it was.

## Reference against need

The tail current comes from the tail_current bench and the reference shares from copies of its deck with an ammeter in each drain into vb_dac. The ideal need is the need bench in band 1 (ideal DC tail per side for 0.96 V). The need of the whole circuit is the tail current at the code that gives 0.96 V in the held-code runs below, interpolated between two codes.

| ss, 3.135 V | -40 C | 27 C | 85 C | 85 C over -40 C |
|---|---|---|---|---|
| Reference | 146.5 uA | 144.2 uA | 140.4 uA | 0.958 |
| Tail, band 1, code 0 | 1.307 mA | 1.344 mA | 1.341 mA | 1.026 |
| LSB | 41.5 uA | 42.2 uA | 41.7 uA | 1.003 |
| Ideal need, schematic core | 1.725 mA | 1.848 mA | 1.965 mA | 1.139 |
| Ideal need, extracted core | 1.780 mA | | 2.030 mA | 1.141 |
| Need of the whole circuit | 1.864 mA (code 13.4) | | 2.253 mA (code 21.9) | 1.209 |

| ff, 3.465 V | -40 C | 27 C | 85 C | 85 C over -40 C |
|---|---|---|---|---|
| Reference | 125.0 uA | 130.2 uA | 132.7 uA | 1.061 |
| Tail, band 1, code 0 | 1.185 mA | 1.301 mA | 1.376 mA | 1.161 |
| LSB | 35.7 uA | 38.7 uA | 40.4 uA | 1.132 |
| Ideal need, schematic core | 1.438 mA | 1.532 mA | 1.617 mA | 1.125 |
| Ideal need, extracted core | 1.486 mA | | 1.675 mA | 1.127 |
| Need of the whole circuit | 1.528 mA (code 9.6) | | 1.803 mA (code 10.6) | 1.180 |

At a fixed code the tail rises 2 % from -40 to 85 C at ss and 15 % at ff, while the whole circuit needs 21 % and 18 % more. The tail falls 16 % short of the need at ss and 2 % at ff. The gap of about 14 points between the two ends splits as follows:

- The reference itself rises 10 points less at ss. Its largest share, PTAT times (rhigh/rppd)², falls 13 % at ss and 4 % at ff (113.9 to 99.2 uA and 88.0 to 84.3 uA). The PTAT copy rises 36 % and 39 %, and the first rhigh share 9.5 % and 15 %.
- The DAC turns the reference into tail current with a slope that is 2 points lower at ss. At ss the fixed segment rises 5.1 % while the step 1 segment and the units stay within 0.4 %, and at ff every segment rises 13 to 19 %.
- The whole circuit needs a slope 2.5 points steeper at ss. The ideal need is nearly the same at both ends (14 % and 13 %), and the DAC in the loop adds 6 % and 5 % to it.

The swing is more sensitive to current at ss than at ff. Around the calibrated codes in band 1 one per cent of tail current moves the swing by 1.3 % at slow (codes 11, 13 and 15 gave 0.895, 0.950 and 1.007 V) and by 1.7 % at slow_hot (codes 21, 23 and 25 gave 0.932, 0.998 and 1.055 V). The 16 % shortfall at ss, with the swing falling faster the further it drops, gives the 31 % loss of swing. At ff the 2 % shortfall gives 3 to 4 %.

## What moves the slope

We changed each part of the reference in turn on copies of the tail_current deck and read the current error at 85 C of a code that calibrates at -40 C, with the need of the whole circuit above taken as fixed.

| Change | ss | ff |
|---|---|---|
| none | -15.7 % | -2.2 % |
| M7 four times wider (Vbe/rppd share) | -15.9 % | -3.0 % |
| M26 four times wider (first rhigh share) | -14.0 % | -0.9 % |
| R15 half as long | -11.0 % | +2.9 % |
| R17 half as long | -10.5 % | +3.4 % |
| R16 twice as long | -13.0 % | +1.7 % |
| R14 twice as long | -15.7 % | -2.0 % |
| M21 160 um, M31 20 um (mostly PTAT) | +4.1 % | +15.5 % |

M24 from 25 to 200 um and M29 from 10 to 80 um moved the tail's slope by at most 3 % at ss and 5 % at ff, and npn followers (Nx 1:2 and 2:2) in place of the two NMOS pairs lowered both slopes by 6 to 8 %. Every change moves both ends together, and the difference between them stays between 11 and 14 points. The kit's resistor temperature coefficients do not depend on the corner, and the npn corners change saturation current and resistances, not the slope of Vbe. Summing the measured shares with other weights, any mix that holds the reference at 85 C at both ss and ff leaves both slopes within 2 % of today's.

A MOS current is the only kind we found whose slope differs with the corner in the direction the core asks for. An sg13_hv_nmos of 20 um by 4 um with its gate held at 1.0 V rises 23 % from -40 to 85 C at ss and 6.5 % at ff. Its current at ss is only 0.53 to 0.62 of ff, however, so a share large enough to add 14 points of slope would take the ratio of the reference between ss and ff from 1.17 to about 0.6 and spread the band 1 code over more than 31 codes. Summed with the measured shares so that the reference at 85 C stays at both ends, the NMOS share lowers both slopes instead (at a gate of 1.0 V and 40 uA at ff, to 0.88 at ss and 0.94 at ff), because the PTAT copy has to give way to it. A gate near threshold also makes the share follow Vth mismatch and the noise of whatever sets the gate. We did not build it.

## Attempt: PTAT copy at half of the reference (not kept)

On commit 7b03298 the PTAT copy (M21) went from 30 um to 66 um and the second rhigh share (M31) from 60 um to 38 um. At tt the shares became 66.0, 8.0, 62.7 and 2.2 uA (PTAT copy, first and second rhigh share, Vbe share) against 30.0, 8.0, 98.9 and 2.2 uA, so the reference stayed at 139.0 uA. At slow_hot and fast_cold it moved by under 1 uA. From -40 to 85 C it then rises 7 % at ss (132.1 to 141.3 uA) and 17 % at ff (125.2 to 147.0 uA), which splits the slope error between the two ends.

The codes at slow_hot and fast_cold stay, and those at slow and fast move away from tt by about four codes:

| Calibration | Before | Attempt, from the tail current | Attempt, cal bench |
|---|---|---|---|
| slow, band 1 | 13 | 17 | 17 |
| slow_hot, band 1 | 23 | 23 | |
| fast, band 1 | 10 | 6 | 7 |
| fast_cold, band 1 | 9 | 9 | |
| slow, band 0 | 24 | 28 | |
| slow_hot, band 0 | 30 | 30 | |
| fast, band 3 | 4 | 0 | 0 |

The second column takes the tail current at the old code and finds the new code that gives it (tail_current bench), and the held-code runs below use those codes. The cal bench ended one code higher at fast in band 1. The band 3 code at fast before is from the band points in the recorded runs, on an earlier design.

### Held-code runs

Each run holds the band, the code and vtune = vcc/2 for 20 ns (bias, extracted core, tuning, buffer, detector, coil and loads, as in the model bench's transient deck, 2 ps steps) and takes the swing over the last 10 ns as half the peak-to-peak of each whole cycle of v(outp) - v(outn). Stress is the highest intrinsic Vce and Vbc forward of every HBT over the same 10 ns. Each percentage is against the swing at the calibration point of its row (slow and slow_hot at 3.135 V, fast and fast_cold at 3.465 V).

| Calibrated at | Code | -40 C, 3.135 V | -40 C, 3.465 V | 85 C, 3.135 V | 85 C, 3.465 V | Highest Vce, Vbc forward |
|---|---|---|---|---|---|---|
| Before (73b53a2) | | | | | | |
| slow, band 1 | 13 | 0.950 V (+0.0 %) | 1.002 V (+5.4 %) | 0.657 V (-30.9 %) | 0.748 V (-21.3 %) | 1.453 V, 0.201 V |
| slow_hot, band 1 | 23 | 1.215 V (+21.8 %) | 1.271 V (+27.4 %) | 0.998 V (+0.0 %) | 1.075 V (+7.8 %) | 1.461 V, 0.217 V |
| slow, band 0 | 24 | 0.955 V (+0.0 %) | 1.007 V (+5.5 %) | 0.746 V (-21.8 %) | 0.824 V (-13.7 %) | 1.453 V, 0.183 V |
| slow_hot, band 0 | 30 | 1.138 V (+16.0 %) | 1.194 V (+21.7 %) | 0.981 V (+0.0 %) | 1.053 V (+7.3 %) | 1.455 V, 0.202 V |
| fast, band 1 | 10 | 0.910 V (-3.2 %) | 0.971 V (+3.3 %) | 0.856 V (-8.9 %) | 0.940 V (+0.0 %) | 1.369 V, 0.118 V |
| fast_cold, band 1 | 9 | 0.882 V (-6.5 %) | 0.943 V (+0.0 %) | 0.818 V (-13.3 %) | 0.903 V (-4.3 %) | 1.369 V, 0.110 V |
| Attempt (7b03298) | | | | | | |
| slow, band 1 | 17 | 0.944 V (+0.0 %) | 0.995 V (+5.5 %) | 0.804 V (-14.8 %) | 0.885 V (-6.2 %) | 1.479 V, 0.187 V |
| slow_hot, band 1 | 23 | 1.094 V (+8.6 %) | 1.148 V (+13.9 %) | 1.007 V (+0.0 %) | 1.083 V (+7.6 %) | 1.481 V, 0.196 V |
| slow, band 0 | 28 | 0.966 V (+0.0 %) | 1.020 V (+5.5 %) | 0.915 V (-5.3 %) | 0.987 V (+2.1 %) | 1.480 V, 0.174 V |
| slow_hot, band 0 | 30 | 1.023 V (+3.3 %) | 1.077 V (+8.8 %) | 0.991 V (+0.0 %) | 1.061 V (+7.1 %) | 1.481 V, 0.183 V |
| fast, band 1 | 6 | 0.803 V (-13.4 %) | 0.862 V (-7.1 %) | 0.847 V (-8.7 %) | 0.928 V (+0.0 %) | 1.369 V, 0.090 V |
| fast_cold, band 1 | 9 | 0.885 V (-6.4 %) | 0.945 V (+0.0 %) | 0.963 V (+2.0 %) | 1.042 V (+10.3 %) | 1.369 V, 0.111 V |

- At a fixed supply, ss in band 1 loses 14.8 % from -40 to 85 C and gains 8.6 % the other way, against 30.9 % and 21.8 % before. Band 0 at ss moves by -5.3 % and +3.3 %, against -21.8 % and +16.0 %.
- ff in band 1 moves by -7.1 % and +10.3 %, against +3.3 % and -4.3 % before. Neither end meets the budget of -2 % and +5.5 %, before or after.
- Every HBT stays inside 1.5 V and 0.3 V forward once the swing has settled. The highest Vce, 1.481 V on a tail DAC device at -40 C and 3.465 V, is 25 mV above the same device before.

### Whole-run stress and start-up

The cal bench (extracted core, no mismatch samples) shows what the steeper reference does to the top-code start. The reference at fast rises by 11 %, and the start at code 31 and the first trial at code 16 overdrive the core further:

| Run (cal, extracted core) | Code | amp_diff_v | vce_run_v | vbc_run_v | vce_startup_v | vbc_startup_v |
|---|---|---|---|---|---|---|
| slow, band 1, before | 13 | 0.950 V | 1.497 V | **0.304 V** | 1.477 V | 0.287 V |
| slow, band 1, attempt | 17 | 0.944 V | 1.458 V | 0.256 V | 1.437 V | 0.231 V |
| fast, band 1, before | 10 | 0.940 V | 1.482 V | 0.279 V | 1.468 V | 0.262 V |
| fast, band 1, attempt | 7 | 0.969 V | **1.532 V** | **0.352 V** | 1.516 V | 0.335 V |
| fast, band 3, attempt | 0 | 1.016 V | **1.553 V** | **0.413 V** | 1.539 V | 0.394 V |

Figures in bold miss the whole-run rows (1.5 V and 0.3 V). Every run took seven cycles and met the rows after calibration. At slow the lower reference at -40 C takes the whole-run Vbc under 0.3 V, but at fast both whole-run rows, which held before, now miss, and band 3 at fast calibrates on code 0.

The start-up at code 31 in band 3 at slow_hot (startup bench, extracted core) reaches 1.204 V against 1.193 V before, and code 31 in band 1 1.249 V against 1.238 V. In both runs the code 0 growth in band 3 at slow_hot found no oscillation, so the bench printed no loop gain. The bias bench at the five corners started at every corner (start_ok = 1) with the attempt, with i_dac_ua of 138.7, 131.5, 146.8, 140.8 and 125.1 uA at tt, slow, fast, slow_hot and fast_cold.

Any steepening that keeps tt in place raises the reference at fast, where the whole-run rows had 18 mV and 21 mV of margin, and holding the reference at fast and slow_hot leaves the slope where it is (previous section). So the reference alone cannot take the swing into the budget without a new whole-run miss at fast, and we kept the schematic of 73b53a2.

## Supply

A rise of vcc from 3.135 to 3.465 V adds 4.6 % to 13.8 % of swing at ss and 6.7 % to 10.4 % at ff before the change, and about the same with the attempt. Over the same step the tail current rises 1.8 % to 2.0 % at ss, of which the reference gives 0.6 %, and that accounts for 2.4 % to 3.4 % of swing. The rest comes from the tail's headroom. The stack follows vcc, so the tail devices take the whole supply step as Vce, and the base-collector forward bias of the tail units in the troughs falls (0.20 V at slow in band 1 at 3.135 V, under 0.11 V at 3.465 V). Every HBT stays inside 1.5 V and 0.3 V at 3.465 V in the held-code runs.

Holding the swing against vcc would take a tail current that falls by about 14 %/V. A share that falls with vcc, such as a current set by a resistor from vcc and taken out of vb_dac, would have to be about half of the reference, which brings the supply's noise and the resistor's spread into the tail. We left the supply term as it is.

## Runs

Held-code runs were made with a scratch script (not kept in the project) that builds the model bench's transient deck at a given corner, temperature, supply, band and code (24 before, 24 with the attempt, 4 for the sensitivity), two at once, 44 minutes of processor time in all. The other runs, about 87 minutes with the held-code runs:

| Run | Processor time |
|---|---|
| `signoff sim -j 2 signoff/revku.toml need --corner slow,fast --schematic --samples 0 --at point=1 --at temp=-40,27,85`, and the same on the extracted core at -40 and 85 C | 3.6 min |
| `signoff sim -j 2 signoff/revku.toml tail_current --corner tt,slow,fast,slow_hot,fast_cold --schematic`, before and with the attempt | 0.5 min |
| copies of the tail_current deck for the shares and the slope table, and NMOS sweeps | about 5 min |
| `signoff sim -j 2 signoff/revku.toml bias --corner tt,slow,fast,slow_hot,fast_cold`, attempt | 0.2 min |
| `signoff sim signoff/revku.toml startup --corner slow_hot`, before and with the attempt | 5.9 min |
| `signoff sim signoff/revku.toml cal --samples 0 --at band=B`, three runs with the attempt and two before | 27.4 min |
