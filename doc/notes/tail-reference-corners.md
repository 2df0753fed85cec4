# Tail DAC range over the corners

The first tail DAC took its reference from the PTAT bias current, and the whole-circuit cal bench ended on code 14 at tt, on the top code 31 at slow and on code 0 at fast (schematic).
An operating-point run of the tail current (bias, core and coil, schematic) showed why:

| Corner | Code 0 | Code 31 | LSB |
|---|---|---|---|
| tt | 1.50 mA | 2.54 mA | 33.5 uA |
| slow | 1.05 mA | 1.78 mA | 23.6 uA |
| fast | 2.07 mA | 3.48 mA | 45.6 uA |

Short fixed-code runs of the core, tank and loading blocks (band 1, vtune = vcc/2, 16 ns at 2 ps) showed that the core needs nearly the same tail current for the 0.96 V trip at every corner, about 1.9 mA at tt, 2.0 mA at slow and 1.85 mA at fast.
The PTAT reference falls to 0.76 of nominal at -40 C and, through the rppd spread, rises to 1.26 at fast, so the range moved by a factor of two.

We made these changes:
- The bias now feeds vb_dac from a Vbe/rppd branch (M19 copies M3, so its source follows e1, into a 40 kohm rppd), mirrored 2.5 times by M20 and M7 at L = 8 um. The replica resistor RR is rppd too, so the unit degeneration voltage is Vbe times a resistor ratio, and the unit current is that over rppd.
- The tail follower sink is rhigh (see the note on the follower headroom). Its current, and so the follower Vbe, falls at slow and rises at fast, which takes a few percent off the slow corner's tail current.
- A mix of PTAT and CTAT was tried and dropped, because the PTAT core's own offset (two single devices across 54 mV) tripled the code spread under mismatch.
- RR is 2 um wide for matching, the fixed segment is 4 x 190 ohm and the units 7.3 kohm over the bit weight, so the LSB is about 16.4 uA at every corner.

The tail_current bench (schematic) now gives:

| Corner | Code 0 | Code 31 | LSB | Reference | Degeneration (fixed segment) |
|---|---|---|---|---|---|
| tt | 1.747 mA | 2.252 mA | 16.28 uA | 47.2 uA | 85.5 mV |
| slow | 1.902 mA | 2.411 mA | 16.40 uA | 45.8 uA | 102.4 mV |
| fast | 1.681 mA | 2.192 mA | 16.48 uA | 49.3 uA | 73.5 mV |

The startup bench (schematic, 16 ns fixed-code runs) gives the range ends in band 1: the top code reaches 1.158 V differential at slow (at least 1.056 V is wanted, 10 % over the trip) and code 0 gives 0.827 V at fast (at most 0.864 V is wanted).
The top code at fast gives 1.178 V, which keeps the stacked devices, the buffer and the detector inside their limits during start-up.
