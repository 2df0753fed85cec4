# Detector trip point

The first detector tripped near 0.8 V single-ended instead of 0.48 V. With a 20 fF coupling capacitor and about 10 fF on the follower base (wire estimate, junctions, feed resistor), only 0.64 of the tank swing reached the base, and the divider ratio k = 0.833 of the plan assumed all of it.

We took a 15 fF coupling capacitor, which gives a tap of 0.6 and 6 fF of tank load per side, and set the divider to k = 10/11 with eleven 60 kohm rhigh units (w = 3 um). In the detector bench the trip sits at 0.957 to 0.960 V differential at tt, slow and fast.

A matched replica left the trip moving by 18 mV differential over the corners, because the peak follower conducts in short pulses and reads low by V_T·ln(peak/average current), which grows with temperature. Running the replica at 3.7 times the signal followers' mean current density tracks that error, and the spread fell to 3 mV.

The tap also scales the comparator offset seen at the tank by 1/0.6, which the calibration error budget must carry. The detector's own mismatch is estimated near 13 mV 3-sigma at the tank from the kit's 10 % area sigma, against a 10 mV budget. Both are open until the mismatch runs.
