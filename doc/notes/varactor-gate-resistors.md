# Varactor gate resistors and the stretch row

With the tail filters and the consistent varactor noise in place, the model bench still gave −99.89 dBc/Hz at fast, against the −100 dBc/Hz stretch row. The worst point was band 0 at mid range, where the tuning gain is 730 MHz/V, and the varactor bias term was −104.5 dBc/Hz there beside −102.0 for the tank (`make model-data` on the work tree with the tail filters).

## Cause

A per-device listing of the gate noise run at fast put 91 % of the gate-to-well noise (11.6 nV/√Hz at 1 MHz) into the two gate resistors RGP and RGN, 24 kohm of rhigh each. At 1 MHz the gate node sees the 0.6 pF coupling capacitor, far above the resistor in impedance, so the whole thermal noise of each resistor lands on its gate. The vg_var filter (R11) gave 4.5 %.

## Fix

The gate resistors are now 12 kohm (rhigh 0.5 um by 3.7 um). We compared three lengths in copies of the fast run folders, by the gate noise and tank decks of the model bench:

| RGP, RGN | Gate noise at 1 MHz | R_p, band 0 at vtune = vcc | R_p, band 3 at vtune = 0 |
|---|---|---|---|
| 24 kohm (7.4 um), before | 11.6 nV/√Hz | 618 Ω | 336 Ω (slow_hot) |
| 12 kohm (3.7 um) | 8.6 nV/√Hz | 609 Ω | 334 Ω (slow_hot) |
| about 5 Mohm (2000 um) | 10.7 nV/√Hz | 307 Ω | not run |

A resistor far above the coupling capacitor's impedance would filter its own noise, but the 2000 um resistor's capacitance to the substrate halves the tank's R_p. The 12 kohm resistors cost 1.5 % of R_p in band 0 and 0.5 % in band 3, which the calibration takes up.

After the change the model bench gives −100.6 dBc/Hz at fast and −100.6 to −101.5 dBc/Hz over the five corners (`make model-data`, tree of 02f1a72), so the stretch row is met at every corner.
