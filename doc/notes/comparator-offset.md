# Comparator offset

The calibration error budget gives the comparator 10 mV single-ended 3 sigma at the tank. The detector's 0.6 tap multiplies the comparator's own input offset by 1/0.6, so the budget is a 2.0 mV standard deviation at vpk and vrp. The 30-sample trip run of the first design gave the comparator 25 mV.

- The kit draws hv NMOS threshold mismatch as 7 mV·um over the root of the gate area. The 20 um² input pair alone gives 2.2 mV, just over the whole budget.
- The input capacitance at vpk grows with the pair's gate area, about 2.1 fF per um² at L = 1 um, and the hold capacitor is 0.3 pF. A pair that met the budget alone would need 25 um² or more and about 10 fF more on vpk.
- Deterministic shifts of one device at a time (5 mV of threshold, tt, schematic) moved the trip by 0.12 mV for the latch input device, 0.13 mV for the cross-coupled NMOS and 0.03 mV for the cross-coupled PMOS, and a 1 % load resistor by 0.43 mV. That sets the preamplifier gain at about 8.

We measured the comparator alone with a short deck that holds vpk and vrp, strobes twice and bisects the input difference to 0.05 mV (tt, schematic, kit mismatch models, fixed seeds). The trip runs are the detector and comparator together, figures differential at the tank. The vpk load is the capacitance into vpk from an AC run at 100 MHz with the clock high (tt).

| Attempt | vpk load | Comparator sigma at the input | Trip run sigma | Comparator 3 sigma at the tank, single-ended |
|---|---|---|---|---|
| First design: pair 20 um by 1 um, gain 7, latch pair 4 um, cross-coupled 1 um | 42.1 fF | 5.7 mV (10 samples) | 20.1 mV | 25 mV (per-sample difference with the detector run) |
| Pair 40 um by 0.5 um, gain 10.4, latch pair 8 um, cross-coupled 4 um and 2 um | 46.5 fF | 5.2 mV (10 samples) | 16.6 mV | 20.5 mV (from the variances) |
| As the second, with a second resistor-loaded stage (4 um by 1 um pair, 60 kohm rppd, 20 uA) ahead of the latch | not measured | not measured | not run | not kept |

The second attempt is the one built. With mismatch drawn on the input pair alone it gives 2.16 mV (8 samples), and on the latch pair, tail, cross-coupled and precharge devices alone 1.07 mV (8 samples, all of them negative, mean -1.36 mV). Together these make about 2.4 mV, against 5.2 mV with every device drawn. We have not found the rest. Loads, cascodes, the tail mirror, the set and reset stages and the hold latch each gave under 0.5 mV in one or two samples of the first design, and the clock level shifter was not tried. Turning off the mismatch of some devices can change the draws of the others, so these splits are samples of each group, not parts of one sample.

The third attempt decided right with held inputs at tt but made wrong decisions in the comparator bench at slow and at ss_hot, from the +1 mV step onward. It was not analysed further.

The budget is still missed by a factor of two. The next steps are to find the missing part of the offset (the level shifter, the latch devices' length and the kit's length mismatch on 0.45 um devices), and to decide whether about 10 fF more on vpk can be taken for a larger input pair.
