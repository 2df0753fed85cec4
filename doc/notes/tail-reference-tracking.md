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
| fast_cold | 1.154 mA | 1.425 mA | 1.545 mA | 1.822 mA | not found |

Runs: `signoff sim -j 3 signoff/revku.toml need --corner C --schematic --samples 0 --at point=0,1,2,3`. Every amplitude search ended within 1 % of the target at the end of its search and had settled to 0.1 % between 5 and 8 ns.

- Relative to tt, the band 1 need is 1.03 at slow, 0.96 at fast, 1.17 at slow_hot and 0.85 at fast_cold. Fitted as separate factors, ss devices with wcs passives need about 10 % more than nominal and ff with bcs 9 % less, and 85 C needs about 6 % more than 27 C and -40 C about 6 % less.
- The bands differ by the same ratios at every corner within 5 %, so one step per band can serve all corners.
- The loop gain of 1.5 in band 3 asks for 1.26 times the trip current at slow_hot but less than the trip current at the other corners. It is the bound that sets the top code.
- The gain search at fast_cold saturated its growth window at the top of its first bracket and returned no value. The search now bisects, and was not rerun at fast_cold. The tt and slow_hot figures come from the first search, which converged there (1.495 and 1.501 at tt, 0.973 at 1.5 mA and 1.504 at 3.30 mA at slow_hot).
- The whole circuit needs 15 to 29 % more than the ideal tail (cal bench, schematic, below). The collector capacitance of the tail devices on the emitter node, the drop of the tail current in the troughs of the swing and the detector's own trip (about 1.0 V at slow_hot) account for the difference.

## Reference

The tail current is the reference current into vb_dac times RR over the rppd of each segment, so its temperature and process slopes are those of the reference current. The reference is now the sum of:

| Share | Devices | Current at tt | Process | Temperature |
|---|---|---|---|---|
| PTAT copy | M21 | 31 uA | 1/rppd | PTAT |
| PTAT times rhigh/rppd | M22 to M26 | 7 uA | rhigh/rppd² | about +0.1 %/K |
| PTAT times (rhigh/rppd)² | M27 to M31 | about 100 uA | rhigh²/rppd³ | about -0.1 %/K |
| Vbe over rppd | M19, R14, M20, M7 | 2 uA | 1/rppd | CTAT |

The two rhigh stages each copy a current into an rhigh and buffer that voltage onto an rppd through two NMOS at the same density (M23 and M24, M28 and M29), so the gate-source voltages cancel. The replica diodes QR2 and QR1 run at 140 uA, above the density of the follower and the tail devices, which adds a PTAT share to the degeneration (66 mV across RR and 128 mV across the fixed segment at tt). Every share comes from the bias core current, so the PTAT pair is split into 2 x Nx=4 and 8 x Nx=8 devices and M3 and M4 are four times larger, to cut its offset with area.

| Corner (tail_current, schematic) | Band 0 code 0 | Band 3 code 0 | LSB | Reference | Ratio to tt | Need ratio |
|---|---|---|---|---|---|---|
| tt | 0.815 mA | 2.169 mA | 41.4 uA | 139 uA | 1 | 1 |
| slow | 0.778 mA | 2.122 mA | 41.5 uA | 146 uA | 0.95 | 1.03 |
| fast | 0.855 mA | 2.191 mA | 40.4 uA | 133 uA | 1.05 | 0.96 |
| slow_hot | 0.806 mA | 2.168 mA | 41.7 uA | 140 uA | 0.99 | 1.17 |
| fast_cold | 0.727 mA | 1.896 mA | 35.7 uA | 125 uA | 0.89 | 0.85 |

(band 3 before the last change of step 3, which adds 0.14 mA at slow_hot). Over temperature the reference follows the need within 5 %. Over process it still falls short by about 20 % at 85 C (ss against ff), so the ratio of reference to need runs from 0.85 (slow_hot) to 1.09 (fast), about ±12 % around its centre. The note on the reference against the process corner gives the cause and the attempts.

## Segments

| Segment | Devices per side | Emitter resistor (rppd, w = 4 um) | Base switch | Pull-down | On in | Current at tt |
|---|---|---|---|---|---|---|
| fixed | QXp0..3, RXp0..3 | 9.9 um each | MPp0, on_n | MNp0, L = 0.5 um | every band | 0.815 mA |
| step 1 | QS1p0..1, RS1p0..1 | 5.2 um each | MPS1p, step1_n | MNS1p, L = 0.5 um | bands 1, 2, 3 | 0.64 mA |
| step 2 | QS2p0, RS2p0 | 6.4 um | MPS2p, step2_n | MNS2p, L = 0.5 um | bands 2, 3 | 0.28 mA |
| step 3 | QS3p0..1, RS3p0..1 | 5.9 um each | MPS3p, step3_n | MNS3p, L = 0.5 um | band 3 | 0.58 mA at slow_hot |
| units | QUp0_0..QUp4_15, RUp0..4 | l = 5 um, w = 0.5 um times the bit weight | MPp1..5 | MNp1..5, L = 0.5 um | code | 41.4 uA per LSB |

The n side repeats every line with n for p. Every device is an npn13G2 with Nx = 8, except the units (Nx = 1). step1_n, step2_n and step3_n come from three gates on on, band[1] and band[0] (MPS1a..c and MNS1a..c, an or-and-invert; MPS2a..b and MNS2a..b, a nand; MPS3a..c and MNS3a..c, a three-input nand). The units keep their devices and only their resistor length changes, from 11.1 um to 5 um. RR is 2 um by 3.5 um, QR1 and QR2 stay Nx = 1.

The LSB is wider than before (41 uA against 20 uA) because the band 3 need spreads over 0.9 mA across the corners and must fit in the code range. With the band steps each band calibrates apart from the others, so band 3 can sit low in the range, where the top code keeps its start-up margin at slow_hot, and band 0 can sit high, where the top code gives the least swing at fast_cold.


## Results

Runs: `signoff sim signoff/revku.toml cal --corner C --schematic --samples 0 --at band=B`, after `make probes PROBE_VIEW=schematic`. Step 3 is on in band 3 only, so the band 0 to 2 runs made before its last change hold for the final design.

| Run (cal, schematic) | Code | Amplitude | vce_run_v | vbc_run_v | Least trial amplitude | Trial drift | Cycles |
|---|---|---|---|---|---|---|---|
| fast, band 0 | 14 | 0.936 V | 1.446 V | 0.231 V | 0.697 V | 0.11 % | 7 |
| fast_cold, band 0 | 15 | 0.941 V | 1.474 V | 0.242 V | 0.722 V | 0.11 % | 7 |
| slow_hot, band 2 | 24 | 0.993 V | 1.464 V | 0.183 V | 0.805 V | 0.19 % | 7 |
| slow_hot, band 3 | 26 | 1.008 V | 1.450 V | 0.203 V | 0.809 V | 0.13 % | 7 |
| fast_cold, band 3 | 5 | 1.005 V | 1.434 V | 0.313 V | 0.984 V | 0.10 % | 7 |
| fast, band 3 | 6 | 1.006 V | 1.462 V | 0.244 V | 0.957 V | 0.17 % | 7 |
| tt, band 1 | 11 | 0.974 V | 1.473 V | 0.268 V | 0.888 V | 0.11 % | 7 |
| slow_hot, band 1 | 21 | 0.987 V | 1.483 V | 0.190 V | 0.851 V | 0.22 % | 7 |
| fast_cold, band 2 | 7 | 0.977 V | 1.464 V | 0.299 V | 0.906 V | 0.10 % | 7 |

The tt figures were read by running the bench's own post script (`python3 scripts/measure.py cal`) on the finished run's folder, because the run was stopped before its band point runs. Trial drift is the largest change of a trial's amplitude over the last 2 ns before its strobe, so every trial oscillated and had settled.

- fast_cold in band 2 meets the base-collector row by under 1 mV, on the lower core device QLn.
- fast_cold in band 3 misses the base-collector row by 13 mV, on the lower core device QLp during the search. It met the row (0.288 V) with the smaller step 3, which left slow_hot in band 3 on code 29. The two ends of band 3 are the process corners that the reference does not separate, so one step cannot serve both.

## Not yet run

- The cal bench on the final segments at tt in bands 0, 2 and 3, at slow in every band, at fast in bands 1 and 2, at slow_hot in band 0 and at fast_cold in band 1.
- The startup bench, and the five mismatch samples of band 1.
- The loop gain of the top code in band 3 at slow_hot, which no bench measures.

## Extracted core

The first runs on the extracted core (drawn colpitts and taildac with their wiring capacitance, `signoff sim signoff/revku.toml cal --samples 0 --at band=3`) read band 3 about five codes lower than the schematic:

| Run (cal, extracted, fixed segment 9.9 um) | Code | Amplitude | vce_run_v | vbc_run_v | Worst device |
|---|---|---|---|---|---|
| slow_hot, band 3 | 21 | 1.028 V | 1.496 V | 0.224 V | QLp (Vbc) |
| fast_cold, band 3 | 0 | 1.020 V | 1.506 V | 0.441 V | QHp, at the top-code start |

So the fixed segment resistors went from 9.9 um to 12 um, which takes about 0.14 mA (three to four codes) off every band at every corner. At fast_cold the top-code start in band 3 drives the upper core device 0.42 V base-collector forward, which the schematic did not show (0.313 V there, on QLp during the search).

In the clean-clone CI run on commit c88dd50 (extracted core) the search trials at slow_hot had not settled by their strobes (see the note on the top-code start), which the schematic runs above did not show.
