# Top of band 0 under 13.8 GHz at slow on the extracted core

With the tune bench on the extracted core (colpitts and taildac from their layouts), the top of band 0 at slow was 13.795 GHz, under both 13.938 GHz and the specification's 13.8 GHz. At fast the bottom of band 3 was 12.710 GHz, 2.8 % under 13.068 GHz, so the top had to rise by at least 1 % and the bottom could follow.

- The extracted core puts more capacitance on the tank than the schematic did. The tank nodes carry 17 fF of wiring against the 10 fF estimate, and the emitters 185 fF against 3 fF, which raises the series capacitance of C1 and C2.
- In small-signal AC runs of the loaded tank at slow (extracted core, tails on, resonance where the differential admittance turns from capacitive to inductive), the series pair C1 and C2 makes about half of the 225 fF differential at the top of band 0. The three bank switches hold 15.6 fF of it when off.

| Change, AC at slow | Band 0 top | Band 3 bottom | Band 3 net conductance at vtune = vcc, code 3 |
|---|---|---|---|
| none | 13.946 GHz | 11.938 GHz | -0.51 mS |
| bank switches of 30 um | +0.69 % | +0.04 % | -0.39 mS |
| bank switches of 20 um | +1.46 % | +0.16 % | -0.15 mS |
| C1 and C2 each 5 % smaller | +1.52 % | +1.12 % | -0.51 mS |

## Smaller bank switches

We first tried bank switches of 20 um (ng = 4), which changes only the tuning block. The tune bench (extracted core) then gave 13.997 GHz at the top at slow and 12.800 GHz at the bottom at fast, with overlaps of 96.7 MHz at slow and 270.5 MHz at fast.

- The on-state Q of the switch halves to about 7, and band 3 pays for it. The startup bench at fast (extracted core) gave 1.8 mV in band 3 at code 31 at 16 ns, against 1.11 V with the 40 um switches, so band 3 no longer starts even at the top code.
- The tune bench does not show this, because its 100 fC kick gives band 3 enough swing to be counted while it decays.

We kept the 40 um switches.

## Smaller C1 and C2

C1 and C2 were each made 5 % smaller in area, which keeps ke and the loop gain in every band (AC at slow) and moves both ends up by 1.1 to 1.5 %. C1 is now 13.75 um square (about 285 fF) and C2 25.15 um square (about 950 fF). The layout must follow before the tune bench can run these sizes from the extracted core, so the figures below come from the tune deck as signoff writes it, with the four capacitors of the extracted colpitts netlist resized in a copy.

| Edge (GHz) | slow | fast |
|---|---|---|
| band 0, vtune = vcc | 14.000 | 15.136 |
| band 0, vtune = 0 | 13.239 | 14.157 |
| band 1, vtune = vcc | 13.393 | 14.528 |
| band 1, vtune = 0 | 12.735 | 13.668 |
| band 2, vtune = vcc | 12.868 | 13.996 |
| band 2, vtune = 0 | 12.292 | 13.233 |
| band 3, vtune = vcc | 12.409 | 13.527 |
| band 3, vtune = 0 | 11.900 | 12.845 |
| smallest overlap (MHz) | 117.4 | 294.0 |
| pushing (MHz/V) | 21.0 | 27.6 |

Both corners cover 13.068 to 13.938 GHz. The top at slow is 0.44 % above 13.938 GHz, and the bottom at fast 1.7 % under 13.068 GHz. A redrawn core with less wiring capacitance raises both ends, which widens the top margin and narrows the bottom one. The tt corner was not run with these sizes.

The startup bench, written out by signoff for the extracted core and run with the same four capacitors resized, gave these swings at 16 ns:

| Run | Band 3, code 0 | Band 3, code 31 | Band 1, code 31 | Band 1, code 0 |
|---|---|---|---|---|
| fast, C1 and C2 unchanged | 0.02 mV | 1.113 V | 1.573 V | 0.713 V |
| fast, C1 and C2 5 % smaller | 0.02 mV | 1.123 V | 1.601 V | 0.731 V |
| slow, C1 and C2 5 % smaller | 0.02 mV | 0.838 V | 1.174 V | 0.570 V |

Band 3 starts at the top code at slow. At fast it does not start at code 0 on that extracted core with either size of C1 and C2. These start-up runs still had the startup bench's earlier 0.42 ohm centre tap (see the note on the centre-tap resistor), so they do not separate the causes. The taildac layout still follows the earlier tail DAC, and its extracted tail current at code 0 has not been checked. The inphase bench was not rerun.

The layout now follows these sizes. The CI run on the redrawn core gave 14.085 GHz at the top at slow and 12.892 GHz at the bottom at fast.
