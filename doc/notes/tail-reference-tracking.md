# Tail reference tracking and band steps

The tail current per side is the sum of a fixed segment, up to three band steps and the 31 binary-weighted units. Every segment is an Nx = 8 device over its own rppd on the shared base line, so each scales with the reference current that sets vb_dac. The reference must follow what the core needs over process and temperature, and the band steps must put every band point near the middle of the code range.

## What the core needs

The need bench drives the colpitts core with ideal DC tail currents per side, together with the coil, tuning, bias and every block that loads the tank (schematic, 8 ns runs at 2 ps). It searches for the current that holds the 0.96 V differential trip amplitude at each band point, starting from a 0.7 V kick so that the swing settles within the run. In band 3 at vtune = 0 it also bisects for the current that gives a loop gain of 1.5, read as 1 + growth/decay from a 0.06 fC kick against the decay of the tank with the tail off.

| Corner (need, schematic) | Band 0, vtune = vcc | Band 1, vcc/2 | Band 2, vcc/2 | Band 3, vtune = 0 | Loop gain 1.5, band 3 |
|---|---|---|---|---|---|
| tt | 1.315 mA | 1.669 mA | 1.848 mA | 2.159 mA | 2.13 mA |
| slow | 1.353 mA | 1.716 mA | 1.903 mA | 2.201 mA | 1.83 mA |
| fast | 1.288 mA | 1.599 mA | 1.767 mA | 2.076 mA | 2.18 mA |
| slow_hot | 1.510 mA | 1.953 mA | 2.230 mA | 2.619 mA | 3.29 mA |
| fast_cold | 1.154 mA | 1.425 mA | 1.545 mA | 1.822 mA | GAIN_FC |

Every amplitude run read within 0.1 % of the target at the end of its search and had settled to 0.1 % between 5 and 8 ns.

- Relative to tt, the band 1 need is 1.03 at slow, 0.96 at fast, 1.17 at slow_hot and 0.85 at fast_cold. Fitted as separate factors, ss devices with wcs passives need about 10 % more than nominal and ff with bcs 9 % less, and 85 C needs about 6 % more than 27 C and -40 C about 6 % less.
- The bands differ by the same ratios at every corner within 5 %, so one step per band can serve all corners.
- The loop gain of 1.5 in band 3 asks for 1.26 times the trip current at slow_hot but less than the trip current at the other corners. It is the bound that sets the top code.
- The whole circuit needs about 12 % more than the ideal tail: at tt the previous design calibrated band 1 on code 18, which is 1.87 mA against 1.67 mA here. The collector capacitance of the tail devices on the emitter node and the drop of the tail current in the troughs of the swing account for the difference.
