# Band 3 did not start at code 0 on the extracted core

After the tail DAC was recentred for the extracted core, band 3 (vtune = 0) at code 0 no longer started at fast, and it did not start at tt either.
The startup bench on the extracted core gave these swings at 16 ns, from a kick that leaves about 8 mV on the tank:

| Corner | Fixed segment (tail_current, schematic) | Band 3, code 0 at 16 ns | Loop gain, code 0 |
|---|---|---|---|
| tt | 1.653 mA | 3.5 mV | not measured, no growth to 20 mV |
| slow | 1.789 mA | 0.600 V | 1.23 |
| fast | 1.599 mA | 0.09 mV | not measured, no growth to 20 mV |

## Cause

We reran the band 3 and band 1 code-0 transients of the startup deck, as signoff writes it at fast, with the four fixed-segment resistors per side resized in a copy of the extracted taildac netlist. The tail current is the mean over the last 2 ns of each run.

| Fixed resistors | Tail current | Band 3, code 0 at 16 ns | Band 1 (vtune = vcc/2), code 0 at 16 ns |
|---|---|---|---|
| 4 x 3.07 um (as drawn) | 1.599 mA | 0.09 mV | not run |
| 4 x 2.4 um | 1.856 mA | 31 mV | 0.990 V |
| 4 x 2.3 um | 1.888 mA | 83 mV | not run |
| 4 x 2.2 um | 1.935 mA | 0.213 V | 1.063 V |

- Band 3 at code 0 needs about 1.89 mA at fast to reach 80 mV within 16 ns, and about 1.95 mA for the loop gain of 1.15 that the plan asks for.
- Band 1 at code 0 passes the 0.96 V trip near 1.8 mA at fast. The cal bench ends there on code 10, at 19.7 uA per code above 1.60 mA.
- No fixed segment serves both bands at fast, whatever its temperature slope. A fixed segment that starts band 3 at fast leaves the band 1 calibration on code 0.
- At 1.60 mA the swing does grow, at 0.07 per ns, but only after the 8 mV kick has fallen to 50 uV by 6.5 ns, so the startup bench never sees 20 mV.

## Attempt 1: flatter fixed segment (dropped)

One of the four fixed-segment resistors per side became an rhigh of w = 8 um and l = 1 um (192 ohm at tt). Its negative slope and wide spread raise the current at fast and lower it at slow, so the fixed segment spreads over 3 % across the corners instead of 12 %.

| Corner | Code 0 (tail_current, schematic) | Code 31 | Band 3, code 0 at 16 ns (startup, extracted) | Band 3, code 31 | Band 1, code 31 | Band 1, code 0 |
|---|---|---|---|---|---|---|
| tt | 1.690 mA | 2.301 mA | 8.1 mV | 0.871 V | 1.265 V | 0.839 V |
| slow | 1.740 mA | 2.361 mA | 0.570 V (loop gain 1.21) | 0.908 V | 1.246 V | 0.867 V |
| fast | 1.722 mA | 2.334 mA | 1.8 mV | 0.922 V | 1.370 V | 0.890 V |

Band 3 at code 0 still did not start at tt or fast, and band 1 at code 0 at fast came within 7 % of the trip. The cal bench was not run. We restored the four rppd resistors.

## Attempt 2: band 3 segment (kept)

Band 3 now gets a fifth fixed device per side, the same Nx = 8 device and 3.07 um rppd as the other four. Its base switch follows a nand of on and both bank bits, so it conducts only while the tail is on in band 3. The taildac and the core take band[1] and band[0] as two more ports. In bands 0 to 2, and so in the calibration of the cal bench, the tail is unchanged.

| Corner | Code 0 (tail_current, schematic) | Code 31 | Band 3, code 0 | LSB |
|---|---|---|---|---|
| tt | 1.653 mA | 2.263 mA | 2.066 mA | 19.69 uA |
| slow | 1.789 mA | 2.411 mA | 2.239 mA | 20.06 uA |
| fast | 1.599 mA | 2.211 mA | 1.987 mA | 19.74 uA |

The startup bench (extracted core) gave:

| Corner | Band 3, code 0 at 16 ns | Loop gain, code 0 | Band 3, code 31 | Band 1, code 31 | Band 1, code 0 |
|---|---|---|---|---|---|
| tt | 0.725 V | 1.22 | 1.091 V | 1.244 V | 0.807 V |
| slow | 0.853 V | 1.35 | 1.156 V | 1.279 V | 0.899 V |
| fast | 0.528 V | 1.15 | 1.105 V | 1.284 V | 0.775 V |

The cal bench (extracted core, band 1, vtune = vcc/2) gave:

| Corner | Code | Amplitude | vce_max_v | vbc_max_v | vce_run_v | vbc_run_v | Cycles | Settling | Power |
|---|---|---|---|---|---|---|---|---|---|
| tt | 12 | 0.981 V | 1.333 V | 0.099 V | 1.408 V | 0.241 V | 7 | 99.97 % | 56.5 mW |
| slow | 8 | 0.995 V | 1.357 V | 0.211 V | 1.442 V | 0.272 V | 7 | 99.96 % | 46.7 mW |
| fast | 10 | 0.951 V | 1.336 V | 0.069 V | 1.399 V | 0.247 V | 7 | 99.97 % | 69.6 mW |

The five mismatch samples of the cal bench at tt ended on codes 16, 8, 12, 14 and 12, with amplitudes from 0.958 to 0.993 V, vce_max_v up to 1.365 V and vbc_max_v up to 0.148 V. The CI run before this change ended on code 6 at slow. The band 1 tail is the same, and the startup bench gave band 1 swings within 0.5 % of those before at tt and slow, so the two codes at slow were not traced further.

The core bench (extracted core, top code) started band 3 at vtune = 0 in 11.6, 7.7 and 12.5 ns at tt, slow and fast, where it took 15.2, 10.6 and 17.3 ns before, and band 0 at vtune = vcc in 6.2, 5.7 and 6.3 ns, against 20 ns.
DRC and LVS of both drawn cells pass. The taildac grew from 76098 um² to 96328 um².

- Band 3 at code 0 starts at every corner. The loop gain at fast is 1.152, which leaves 0.002 over the planned 1.15.
- Band 3 at the top code now reaches 1.16 V at slow at 16 ns. Before this change it gave 0.93 V there, under the 0.96 V trip, so a calibration in band 3 at slow would likely have ended on the top code. No cal run in band 3 was made.
- Band 3 at the top code still swings less than band 1 at the top code (1.105 V against 1.284 V at fast, startup bench), so the start-up in band 1 that the cal bench scans should stay the harder case for the stack.
- The model bench was not rerun. Its tail model has no band 3 segment, and one of its three check points lies in band 3 at code 12.
