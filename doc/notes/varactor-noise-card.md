# Varactor noise in the kit's card

With the tail noise added, the model bench gave −93.6 dBc/Hz at fast, band 0, against −95. The noise factor in band 0 at vtune = vcc came out at 17.7 dB there, against 10 to 12 dB elsewhere. A per-device listing of the tank noise run put 86 % of the noise current into the accumulation resistance ("rac") of the two varactor halves.

## Cause

The kit's sg13_hv_svaricap is the mosvar compact model. Its intrinsic branch under the gate conducts gsub + gac, where gac follows the accumulation charge and is small in depletion. The card leaves RACNOISE at its default of 1, which takes the noise current of that branch from gac0 instead, the zero-bias conductance. gac0 grows with temperature through STUAC = 40. So the branch makes far more noise than its own loss allows, most of all when hot and with the gate far below the well. RACNOISE = 2 takes the noise from gac, the same conductance that the branch has.

A passive block must make exactly 4kT·Re(Z) of noise voltage. We checked the tuning block alone (band 0, vg_var swept against the well, 1 Gohm feeds, 13.5 GHz) for the noise power over 4kT·Re(Z):

| Gate to well | Re(Z) at fast | fast (85 C), kit default | fast, RACNOISE = 2 | tt, kit default | tt, RACNOISE = 2 |
|---|---|---|---|---|---|
| −2.0 V | 12.1 Ω | 448 | 0.999 | 2.74 | 0.999 |
| −1.0 V | 11.3 Ω | 646 | 0.999 | 3.53 | 0.999 |
| −0.2 V | 9.6 Ω | 51 | 0.999 | 5.44 | 0.999 |
| 0 V | 9.4 Ω | 13.2 | 0.999 | 5.79 | 0.999 |
| +1.0 V | 9.2 Ω | 1.44 | 1.000 | 5.13 | 0.999 |

At fast_cold (−40 C) the default gives 1.03 to 1.10. So the kit's default also overstated the varactor's share at tt, where it was about 5 % of the tank noise current. The runs were the deck benches/model/varnoise.sp by hand in copies of the model-data run folders (work tree on top of fa65e9a).

## Fix

The tank noise and gate noise decks of the model bench set `racnoise=2` on the varactor's model with altermod, beside the tlevc fix of the well diode. The kit is not touched. The model bench now runs the tuning block's noise deck at every corner and fails when any of its five biases is more than 5 % away from 4kT·Re(Z), as it already did for the poly resistors.

With the kit's default the fast, band 0 tank noise current at 15.1 GHz was 43.2 pA/√Hz; with RACNOISE = 2 it is 16.5 pA/√Hz (the tank noise deck at code 17, by hand in the model-data run folder).
