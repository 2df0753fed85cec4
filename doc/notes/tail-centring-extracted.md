# Calibrated code on the extracted core

The tail DAC was centred on the schematic (codes 14, 9 and 12 at tt, slow and fast). With the drawn core, the 8.4 ohm centre tap and C1 and C2 five percent smaller, the cal bench on the extracted core ended on code 8 at tt, 0 at slow and 8 at fast, so the function row failed at slow.

- The slow corner needs the most tail current for the 0.96 V trip, and the Vbe/rppd reference also gives it the most current at code 0 (1.90 mA, against 1.75 mA at tt and 1.68 mA at fast).
- A smaller fixed segment moves every corner up by the same number of codes, but it also lowers the top code's current, and band 3 at fast is the slowest start-up of the core bench (17.8 ns against 20 ns).

We lengthened the fixed-segment resistors from 2.82 um to 3.07 um (about 8 % less current) and shortened the unit resistors from 14.1 um to 11.1 um, so the LSB grew from 16.3 uA to 19.7 uA and the top code kept its current.

| Corner | Code 0 | Code 31 | LSB | Calibrated code, extracted core |
|---|---|---|---|---|
| tt | 1.653 mA | 2.263 mA | 19.7 uA | 12 |
| slow | 1.789 mA | 2.411 mA | 20.1 uA | 6 |
| fast | 1.599 mA | 2.211 mA | 19.7 uA | 10 |

The currents come from the tail_current bench on the schematic and the codes from the cal bench on the extracted core, both with `signoff sim` at each corner. The core bench then gave 15.2 ns at tt and 17.3 ns at fast in band 3.

- Band 3 at code 0 no longer starts at fast: the startup bench saw no growth to 20 mV within 16 ns. The architecture asks for a loop gain of 1.15 there, so that a low trial shrinks the oscillation without stopping it. A startup run on the extracted core before this change had also failed there, but that run still had the 0.42 ohm centre tap, so it does not separate the two causes.
- The slow corner sits six codes above the bottom rail. The five-sample code spreads at slow and fast (standard deviation 3.8 and 5.9 codes on the schematic) have not been rerun on this design.
