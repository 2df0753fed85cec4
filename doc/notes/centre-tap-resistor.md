# Centre-tap resistor was 0.42 ohm, and the in-phase mode won at slow

The in-phase bench at slow (code 31, vtune = vcc/2, no seed) ended band 3 with 215 mV of common-mode swing at 15.4 GHz and 4.5 mV of differential swing at 16 ns. In bands 0 to 2 the differential mode won, but only because it grew faster: the estimated in-phase loop gain was 2.04, 1.82, 1.67 and 1.53 in bands 0 to 3.

- The cause was the size of the centre-tap rsil. The kit's rsil has 7 ohm per square plus an end resistance of about 4.5 ohm·um over the width at each end, so w = 50 um and l = 1.7 um gives 0.42 ohm at tt (operating-point run with 5 mA), not the 8.4 ohm that the in-phase note assumed.
- In AC runs of the loaded tank at code 31 with an ideal resistor in the centre tap, the in-phase conductance at resonance turns positive above about 1 ohm at slow and about 2.5 ohm at fast. 8.4 ohm leaves a wide margin at both.
- We resized the rsil to w = 20 um and l = 22.7 um, 8.4 ohm at tt (operating-point run). The in-phase bench then gave an in-phase loop gain estimate of 0.15 to 0.18 in every band at tt, slow and fast, and the differential mode won in every run.
- The resistor now drops about 45 mV at code 31 (5.4 mA of core current) and less after calibration, which lowers the DC collector voltage of both upper devices by the same amount.

The in-phase bench prints the loop gain estimate from two AC runs per band: the in-phase conductance at the in-phase resonance with the tails on at code 31, against the same conductance with the tails off.
