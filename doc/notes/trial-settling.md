# Settling of the search trials

The plan asks every code that the search applies to settle by its strobe. The cal bench printed each trial's swing at its strobe and 2 ns before it, and trial_drift_pct, the largest change between the two. That figure read 19 % to 47 % at every corner and band point on the extracted core, tt included, which looked like trials still moving at their strobes.

## What the figure measured

A trial lasts a whole clock period: it is applied at a rising edge, strobed 5 ns later and replaced at the next rising edge. The swing at the end of the trial (0.5 ns before that edge, twice as long after the step as the strobe) is the level that the strobe would read had the trial settled. measure.py now prints it as trialN_end_v, and trial_settle_pct, the largest distance of a strobe reading from its trial's end level. At tt in band 1 (cal bench, extracted core, `signoff sim` on this design):

| Trial | Code | 2 ns before the strobe | Strobe | End |
|---|---|---|---|---|
| 1 | 16 | 1.004 V | 1.094 V | 1.087 V |
| 2 | 8 | 0.522 V | 0.826 V | 0.841 V |
| 3 | 12 | 0.984 V | 0.976 V | 0.973 V |
| 4 | 14 | 1.042 V | 1.038 V | 1.036 V |
| 5 | 13 | 1.002 V | 1.009 V | 1.006 V |

The 37 % drift is trial 2 recovering from a dip. By its strobe it is within 1.8 % of its end level, and the trials near the trip within 0.4 %. trial_settle_pct on this design:

| Run (cal, extracted core) | trial_drift_pct | trial_settle_pct | Trial that sets it |
|---|---|---|---|
| tt, band 1 | 36.8 | 1.3 | code 8 |
| tt, bands 0, 2 and 3 | 46.3, 30.5, 21.7 | 0.5, 0.9, 0.8 | |
| tt, mismatch samples 1 to 5 | 36.0 to 39.0 | 1.1, 1.1, 5.4, 3.1, 1.4 | code 8 (sample 3: 0.695 V against 0.735 V) |
| slow, bands 0, 2 and 3 | 47.3, 25.9, 19.1 | 0.7, 0.9, 0.8 | |
| fast, bands 0, 2 and 3 | 41.1, 31.8, 22.1 | 0.7, 1.5, 0.6 | |
| slow_hot, band 1 | 37.7 | 10.6 | code 16, the first trial |
| slow_hot, band 0 | 39.8 | 46.7 | code 16: 0.303 V at the strobe, 0.569 V at the end |
| crossings ss_bcs_cold, ss_bcs_hot, ff_wcs_cold, ff_wcs_hot | 27.2, 40.9, 5.5, 27.6 | 2.4, 47.5, 0.8, 0.4 | ss_bcs_hot: code 8, 0.426 V against 0.810 V |

Every decision in these runs was right: the unsettled trials read far under the trip and settle under it too. Two cases stay open against the plan's rule:

- At slow_hot the first trial (code 16) is still part of the start: the top code's 20 ns do not bring the swing up with ss devices at 85 C, and code 16 keeps growing through its trial. This comes from the same tail reference as the top-code stress (note on the reference against the process corner).
- After a step down from a high code (16 to 8 in these runs) the swing dips to about half and recovers over 4 to 5 ns, longer at ss_bcs_hot, where code 8 has the least excess gain.

## Cause of the dip

A copy of the tune deck at tt (band 1, vtune = vcc/2, extracted core) ran code 16 and stepped it to code 8 at 8 ns, with the base line, emitter node and switch gate of bits 3 and 4 saved. Bit 4's current is gone 1.5 ns after the step, but bit 3's base line charges from 0 V to the follower line (0.88 V) through the 2 um switch PMOS with a time constant of about 2 ns, and its current reaches 90 % of its value only about 4 ns after the step. Bit 3's gate moves first, so both bits briefly conduct (core current 2.11 mA against 1.99 mA before), and then for about 2 ns the core current falls to 1.24 mA, under the 1.67 mA of code 8 and under the 1.34 mA that code 0 would give (eight LSBs less), while bit 3 is still turning on:

| Deck (step 16 to 8 at 8 ns, tt) | Swing peak after the step | Least swing | Within 1 % of its final swing from |
|---|---|---|---|
| as drawn, unit switch PMOS w = 2 um | 1.155 V | 0.526 V | 13.0 ns |
| every unit switch PMOS w = 4 um | 1.318 V | 0.671 V | 11.75 ns |
| every unit switch PMOS w = 6 um | 1.528 V | 0.776 V | 11.75 ns |
| unit switch PMOS w = 2, 2, 4, 8 and 16 um for bits 0 to 4 | 1.731 V | 0.800 V | 11.75 ns |

The turn-off needs only the first 0.1 V of the base to fall, the turn-on the whole 0.88 V to rise, so break comes before make. Wider switch PMOS alone only shorten the gap at the price of an overlap: the turn-on then beats the slow code inverter (L = 0.5 um) of the bit that turns off, both bits conduct and the swing overshoots, to 1.73 V with the widest switches, which would break the stress rows. Slowing that inverter's PMOS further (L = 2 um, three more rows of the same step deck) only moved the break later and made the overlap worse (1.59 V).

## Attempt 1: an early break (reverted)

The break cannot be matched to the slow make by a delay, because it is abrupt whenever it comes. It can come early instead: with the code inverters' PMOS at L = 0.13 um, code_n rises within about 0.5 ns and the bit turns off before the next one starts to conduct. The dip is then as deep as before but starts and ends 1 ns earlier, and it has recovered 3 ns after the step instead of 5 ns. The NMOS of those inverters and the unit pull-downs stayed at L = 0.5 um (note on tail unit switching).

Copies of the cal decks of the clean-clone CI run on 2a72ee0, with their extracted netlist edited the same way and run directly in ngspice, gave:

| Run (cal, extracted core) | as drawn | inverter PMOS L = 0.13 um | and unit switch PMOS w = 4 um | and unit switch PMOS w = 6 um |
|---|---|---|---|---|
| tt: trial_settle_pct, vce_run_v, vbc_run_v | 1.35, 1.497 V, 0.292 V | 0.51, 1.495 V, 0.291 V | 0.91, 1.499 V, 0.296 V | 0.97, 1.502 V, 0.298 V |
| slow | 0.78, 1.499 V, 0.322 V | 0.52, 1.497 V, 0.308 V | 1.14, 1.503 V, 0.312 V | 0.94, 1.505 V, 0.311 V |
| fast_cold | 0.59, 1.509 V, 0.357 V | 0.38, 1.506 V, 0.350 V | 0.28, 1.511 V, 0.355 V | 0.30, 1.515 V, 0.367 V |
| slow_hot, band 0: trial_settle_pct, code, amp_diff_v | 46.7, 26, 1.009 V | 31.7, 26, 1.009 V | 2.8, 24, 0.943 V | 1.1, 24, 0.947 V |

At tt, slow and fast_cold the code stayed, and the amplitude and the rows after calibration moved by less than 2 mV. At slow_hot in band 0 the shorter inverter PMOS raised vbc_max_v after calibration from 0.107 V to 0.120 V. The wider switches also settle the first trial at slow_hot, because the top code's bases charge faster and the start is further along at the MSB trial; there the unsettled trial had cost two codes (26 against 24, 1.009 V against 0.943 V, both inside the amplitude row). But they make the top-code start itself faster and raise its overshoot, and so the whole-run stress by 2 to 6 mV at every corner, on rows that the top-code start already misses, so only the shorter inverter PMOS was drawn (schematic and layout table, commit a80d821; DRC, LVS and core start-up passed).

Its clean-clone CI run ended in SIGNOFF OPEN with every row after calibration met, trial_settle_pct at 0.5 % to 1.5 % at tt, slow, fast and fast_cold, 3.1 % to 4.9 % at slow_hot in bands 1 to 3, but still 31.8 % at slow_hot in band 0. The cal bench at the four crossings on that design then showed a new fault: at ff_wcs_cold the tail followers (Nx = 10, collector on cfp) reached 1.545 V collector-emitter at the MSB trial's edge, where code 31 steps to 16, and 1.492 V at the final code's edge, inside the window of the row after calibration, against 1.512 V and 1.478 V before (on whichever device read highest; the earlier crossing run was not kept). The likely path, not checked in a run of its own: the fast rising gates of the switches that open at once couple into the base line through the switch PMOS, the followers briefly carry less current, and their collector rises towards vcc. The code 8 trial at ss_bcs_hot still read 47.3 %. A change that trades a settling figure for a new stress excursion is not a fix, so the inverters went back to L = 0.5 um.

Fix (not yet made). Make and break must be matched rather than both sped up, without fast gate edges on the base line: an off level of the unit bases near the turn-on voltage instead of ground, so that a unit turns on from a small step, or a steered tail whose units never turn off. Either is a change of the tail DAC's switches and layout, and has to be checked against the stress rows at every corner, the crossings and the disable edge. search_settling stays on the pending list.
