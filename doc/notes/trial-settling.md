# Settling of the search trials

The plan asks every code that the search applies to settle by its strobe. A trial is applied at a rising edge and strobed at the next falling edge, 5 ns later. On the extracted core the swing dipped after every step down of the search, to about half after the step from 16 to 8, and recovered over 4 to 5 ns. At slow_hot in band 0 it fell from 1.26 V to 0.19 V after the step from 31 to 16.

## Design now

- The logic switches the next trial's bit on at the strobe, half a cycle before the trial itself is applied (make before break). A bit that the comparator clears then turns off with its successor already conducting. The code outputs between a strobe and the next rising edge are the trial code with the next bit set, and the project's logic test checks them after every strobe.
- In the tail DAC layout, every base track of the units has an empty slot on either side, in the array's rail bands, in the switch rows' channels and among the spines. The coupling between the base lines of neighbouring bits fell from 42 to 83 fF to 10 to 27 fF (table below).

The cal bench prints each trial's swing at its strobe, 1 ns before it (trialN_late_v) and 2 ns before it (trialN_early_v). trial_final_drift_pct is the largest change over the final nanosecond, and trial_drift_pct over the final 2 ns. The swing at the end of the trial no longer shows the trial's own level, because the next bit is already on then, so the earlier trialN_end_v and trial_settle_pct are gone.

## Cause of the dip

Two causes were found, both on the extracted core.

- Base-line coupling. The base rails of the five bits ran side by side on a 0.7 um pitch in every rail band, channel and spine group. The extracted taildac had 42, 63, 62 and 83 fF between the base lines of bits 0 and 1, 1 and 2, 2 and 3, and 3 and 4, against 76 fF of wiring in all on bit 0's line. A cal run at the ss_bcs_hot crossing with the base lines saved showed the step from code 15 to 13 pulling bit 0's and bit 2's bases from 0.795 V down to 0.704 V and 0.680 V, while their supply line moved by 2 mV. The whole tail then stalled for about 1.5 ns, and the swing fell from 1.08 V to 0.85 V for a 2 LSB step. Each on-base recovers through its 2 um switch PMOS.
- Break before make. Bit 4's current is gone 1.5 ns after a step from 16 to 8, but bit 3's base charges from 0 V to the follower line (0.88 V) through its switch PMOS with a time constant of about 2 ns. Its current reaches 90 % only about 4 ns after the step. A copy of the tune deck at tt (band 1, vtune = vcc/2, extracted core, code 16 stepped to 8 at 8 ns) gave:

| Deck (step 16 to 8 at 8 ns, tt) | Swing peak after the step | Least swing | Within 1 % of its final swing from |
|---|---|---|---|
| as drawn, unit switch PMOS w = 2 um | 1.155 V | 0.526 V | 13.0 ns |
| every unit switch PMOS w = 4 um | 1.318 V | 0.671 V | 11.75 ns |
| every unit switch PMOS w = 6 um | 1.528 V | 0.776 V | 11.75 ns |
| unit switch PMOS w = 2, 2, 4, 8 and 16 um for bits 0 to 4 | 1.731 V | 0.800 V | 11.75 ns |

The turn-off needs only the first 0.1 V of the base to fall, the turn-on the whole 0.88 V to rise. Wider switch PMOS only shorten the gap at the price of an overlap, and the swing overshoots. Slowing the code inverters' PMOS (L = 2 um) only moved the break later and made the overlap worse (1.59 V).

## Attempt 1: an early break (reverted)

The break cannot be matched to the slow make by a delay, because it is abrupt whenever it comes. It can come early instead: with the code inverters' PMOS at L = 0.13 um, code_n rises within about 0.5 ns and the bit turns off before the next one starts to conduct. The dip is then as deep as before but starts and ends 1 ns earlier, and it has recovered 3 ns after the step instead of 5 ns. The NMOS of those inverters and the unit pull-downs stayed at L = 0.5 um (note on tail unit switching).

Copies of the cal decks of the clean-clone CI run on 2a72ee0, with their extracted netlist edited the same way and run directly in ngspice, gave the figures below. trial_settle_pct was the figure printed then: the largest distance of a strobe reading from the swing 0.5 ns before the trial's next edge.

| Run (cal, extracted core) | as drawn | inverter PMOS L = 0.13 um | and unit switch PMOS w = 4 um | and unit switch PMOS w = 6 um |
|---|---|---|---|---|
| tt: trial_settle_pct, vce_run_v, vbc_run_v | 1.35, 1.497 V, 0.292 V | 0.51, 1.495 V, 0.291 V | 0.91, 1.499 V, 0.296 V | 0.97, 1.502 V, 0.298 V |
| slow | 0.78, 1.499 V, 0.322 V | 0.52, 1.497 V, 0.308 V | 1.14, 1.503 V, 0.312 V | 0.94, 1.505 V, 0.311 V |
| fast_cold | 0.59, 1.509 V, 0.357 V | 0.38, 1.506 V, 0.350 V | 0.28, 1.511 V, 0.355 V | 0.30, 1.515 V, 0.367 V |
| slow_hot, band 0: trial_settle_pct, code, amp_diff_v | 46.7, 26, 1.009 V | 31.7, 26, 1.009 V | 2.8, 24, 0.943 V | 1.1, 24, 0.947 V |

At tt, slow and fast_cold the code stayed, and the amplitude and the rows after calibration moved by less than 2 mV. At slow_hot in band 0 the shorter inverter PMOS raised vbc_max_v after calibration from 0.107 V to 0.120 V. The wider switches also settle the first trial at slow_hot, because the top code's bases charge faster and the start is further along at the MSB trial; there the unsettled trial had cost two codes (26 against 24, 1.009 V against 0.943 V, both inside the amplitude row). But they make the top-code start itself faster and raise its overshoot, and so the whole-run stress by 2 to 6 mV at every corner, on rows that the top-code start already misses, so only the shorter inverter PMOS was drawn (schematic and layout table, commit a80d821; DRC, LVS and core start-up passed).

Its clean-clone CI run ended in SIGNOFF OPEN with every row after calibration met, trial_settle_pct at 0.5 % to 1.5 % at tt, slow, fast and fast_cold, 3.1 % to 4.9 % at slow_hot in bands 1 to 3, but still 31.8 % at slow_hot in band 0. The cal bench at the four crossings on that design then showed a new fault: at ff_wcs_cold the tail followers (Nx = 10, collector on cfp) reached 1.545 V collector-emitter at the MSB trial's edge, where code 31 steps to 16, and 1.492 V at the final code's edge, inside the window of the row after calibration, against 1.512 V and 1.478 V before (on whichever device read highest; the earlier crossing run was not kept). The likely path, not checked in a run of its own: the fast rising gates of the switches that open at once couple into the base line through the switch PMOS, the followers briefly carry less current, and their collector rises towards vcc. The code 8 trial at ss_bcs_hot still read 47.3 %. A change that trades a settling figure for a new stress excursion is not a fix, so the inverters went back to L = 0.5 um.

## Attempt 2: make before break and spaced base lines

Three layouts were tried, each extracted with `signoff extract` and checked for DRC and LVS with `signoff run signoff/revku_core.toml --only drc,lvs,pex`. Coupling is the sum of the extracted capacitors between two nets.

| Layout | Base to base, bits 0-1, 1-2, 2-3, 3-4 (p side) | Base of bit 1 to emitters of bits 0 and 1 | taildac area |
|---|---|---|---|
| as drawn (30dc94f) | 42, 63, 62, 83 fF | small | 48012 um² |
| rails and spines in base, emitter order | 19, 21, 22, 23 fF | 20, 41 fF | 48012 um² |
| and an empty slot before each base track of the switch rows | 8.7, 9.2, 9.7, 10.3 fF | 20, 41 fF | 50486 um² |
| empty slots around every base rail, track and spine, emitter rails apart | 12.4, 19.6, 19.5, 27.1 fF | under 4 fF | 58491 um² |

The base and emitter interleave cut the base coupling most, but put each emitter rail beside the next bit's base. At fast_cold with the make before break, the step from 31 to 16 then pulled bit 0's emitter to -0.215 V while the core emitter peaked at 1.39 V, and QUp0_0 reached 1.554 V collector-emitter over the whole run, against 1.509 V as drawn. The last layout keeps the emitter rails away from the bases and was drawn.

The runs as drawn are the clean-clone CI run on ef14257, read again with the new figures. The others are `signoff sim` of the cal bench on the drawn design (extracted core, outside CI):

| Run | Code | trial_final_drift_pct | vce_run_v | vbc_run_v | Slowest trial at its strobe, 1 ns and 2 ns before it |
|---|---|---|---|---|---|
| as drawn (clean-clone CI on ef14257): tt, band 1 | 12 | 16.3 | 1.497 V | 0.292 V | code 8: 0.826, 0.692, 0.522 V |
| as drawn: fast_cold, band 1 | 8 | 0.7 | 1.509 V | 0.357 V | |
| as drawn: slow_hot, band 0 | 26 | 35.0 | 1.477 V | 0.149 V | code 16: 0.303, 0.197, 0.182 V |
| tt, band 1 | 12 | 0.29 | 1.499 V | 0.294 V | code 8: 0.837, 0.836, 0.815 V |
| fast_cold, band 1 | 9 | 0.07 | 1.511 V | 0.360 V | |
| slow_hot, band 0 | 25 | 10.3 | 1.477 V | 0.143 V | code 16: 0.538, 0.483, 0.425 V |
| ss_bcs_hot crossing, band 1 | 12 | 4.7 | 1.480 V | 0.279 V | code 8: 0.802, 0.764, 0.719 V |
| ff_wcs_cold crossing, band 1 | 12 | 0.06 | 1.518 V | 0.305 V | |

The same layout without the make before break (a worktree of 30dc94f with only the interleaved layout) settled tt, fast_cold and ff_wcs_cold as well, but at ss_bcs_hot its code 8 trial read 0.536 V at the strobe against 0.819 V at the trial's end. So both parts are needed. At ss_bcs_hot the code 8 trial is now within about 2 % of that level at its strobe.

The clean-clone CI run on 01fd9ad (the same design) gave trial_final_drift_pct of 0.26 at tt, 0.30 at slow, 0.08 at fast, 0.07 at fast_cold, 0.10 to 0.14 in the fast_cold band points and 0.09 to 0.22 in the five mismatch samples at tt. At slow_hot it read 5.0 in band 1, 4.8 in band 2, 4.1 in band 3 and 10.3 in band 0.

Trials stay short of settled at slow_hot and at the ss_bcs_hot crossing, for example:

- slow_hot, band 0, code 16, the first trial. After the step from 31 the swing still collapses, to about 0.45 V, because the core's emitter bias has to relax from the top code's current, and code 16 has little excess gain in band 0 at slow_hot, so it grows back slowly. It reads 0.538 V at its strobe.
- ss_bcs_hot, code 8, after the step down from 16. It reads 0.802 V, still rising by 4.7 % over the last nanosecond.

The decisions were right in both, because those trials read far under the trip. The whole-run stress moved by at most 2 mV at the locked corners and 6 mV at ff_wcs_cold, on rows that the top-code start already misses.

## Attempt 3: a slower break (not drawn)

With the next bit already on, a bit could turn off slowly, so that the core's emitter bias follows the tail down instead of relaxing after a step. Copies of the attempt 2 cal runs (tt, fast_cold, slow_hot band 0 and the ss_bcs_hot and ff_wcs_cold crossings), with the unit pull-down NMOS of bits 0 to 3 at L = 3, 2, 1.2 and 0.8 um in their extracted netlists and run directly in ngspice, gave:

| Run | trial_final_drift_pct | vce_run_v | vbc_run_v |
|---|---|---|---|
| tt | 0.11 | 1.507 V | 0.307 V |
| fast_cold | 0.12 | 1.526 V | 0.379 V |
| slow_hot, band 0 | 10.9 | 1.484 V | 0.187 V |
| ss_bcs_hot | 4.6 | 1.492 V | 0.293 V |
| ff_wcs_cold | 0.05 | 1.516 V | 0.317 V |

The two open trials stayed as they were, and the whole-run stress rose by 8 mV to 19 mV, past 1.5 V and 0.3 V at tt. The pull-downs stay at L = 0.5 um.

search_settling stays on the pending list with the slow_hot trials and the ss_bcs_hot trial of attempt 2.
