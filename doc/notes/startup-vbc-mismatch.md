# Base-collector forward bias at start-up under mismatch

The cal bench prints vbc_run_v, the highest base-collector forward voltage of any HBT over the whole run after enable. It has no row of its own but must stay under the same 0.3 V. In the mismatch samples at slow and fast on the extracted core, five of ten samples went over it, each at the top code during start-up, before the search begins.

| Run (cal, extracted core) | vbc_run_v (V) | Device | Time |
|---|---|---|---|
| slow, nominal | 0.272 | detector Q1 | start-up |
| slow, sample 1 | 0.337 | buffer follower QP | 13.4 ns, code 31 |
| slow, sample 2 | 0.304 | detector Q1 | 12.5 ns, code 31 |
| slow, sample 3 | 0.304 | detector Q2 | 12.4 ns, code 31 |
| fast, nominal | 0.248 | detector Q1 | start-up |
| fast, sample 2 | 0.306 | detector Q1 | 13.4 ns, code 31 |
| fast, sample 3 | 0.301 | detector Q2 | 14.3 ns, code 31 |

- The locked vbc_forward row reads the idle and calibrated windows only, and it was met in every sample (at most 0.262 V).
- The nominal runs leave only 28 mV (slow) and 52 mV (fast) at start-up, so the mismatch of one device is enough to cross 0.3 V. The buffer follower at slow had already needed its base level lowered for the top-code swing.

A lower top-code amplitude, or more base-collector headroom on the detector pair and the buffer followers, restores the margin. The attempt below gives both blocks more headroom and leaves the detector's trip and the buffer's output swing where they were.

## Samples before the change

The recorded samples predate the band 3 tail segment, and the same seeds no longer give the same draws device for device. We screened the current design with the cal deck cut to 22 ns, which covers the start-up at code 31, at slow with the same five seeds (extracted core). The start-up maxima were:

| Run (22 ns start-up screen, slow) | Detector Q1, Q2 vbc (V) | Buffer QP, QN vbc (V) | Buffer QP vce (V) | Peak tank amplitude (V) |
|---|---|---|---|---|
| sample 1 | 0.242 | 0.225 | 1.409 | 1.281 |
| sample 2 | **0.308** | 0.289 | 1.473 | 1.390 |
| sample 3 | 0.269 | 0.245 | 1.426 | 1.316 |
| sample 4 | 0.276 | 0.228 | 1.442 | 1.310 |
| sample 5 | 0.259 | 0.296 | 1.412 | 1.311 |

- Sample 2 still misses 0.3 V on the detector pair, and the buffer followers come within 4 mV in sample 5.
- The buffer follower near 1.47 V collector-emitter and 0.29 V base-collector at the same swing has no room to trade one for the other, so a lower base level on the buffer was not tried.

## Attempt 1: lower detector bases, larger buffer followers (kept)

Detector:
- The replica bases Q3 and Q4 moved from vref to a new tap vr, half a unit down the divider, so vr = vref - 130 mV.
- A new unit R16 between vr and vb, and a half unit R13 at the bottom, keep eleven units in all. The signal follower bases therefore sit 130 mV lower as well, and vr - vb stays at vref/11, which sets the trip.
- C6 (100 fF) holds vr against the comparator's strobe kicks, since vr is now a divider tap.
- The detector bench now reads the replica's base-collector voltage from vr.

Buffer:
- The followers QP and QN went from Nx = 3 to Nx = 5. The lower collector resistance takes most of the collector drop out of the inner junction at the peak of the swing, when the emitter current is largest.
- CP1 and CN1 grew from 2.9 um to 3.2 um square (about 15.5 fF), which keeps the tap near 0.48 with the larger follower input.
- A hand deck of the buffer alone, driven with 1.4 V differential through 100 ohm at slow, gave an inner base-collector voltage of 0.211 V with Nx = 3, 0.158 V with Nx = 4 and 0.126 V with Nx = 5 at the same output swing, with the inner collector-emitter voltage at 1.51 V in every case.

The detector bench (schematic) gave:

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| trip_diff_v (V) | 0.961 | 0.960 | 0.957 | 0.957 | 0.958 | 0.957 |
| Signal follower vbc, bp - vcf (V) | 0.271 | 0.137 | 0.270 | 0.134 | 0.273 | 0.142 |
| vbc_max_v (V) | 0.271 | 0.137 | 0.270 | 0.134 | 0.273 | 0.142 |
| vce_max_v (V) | 1.095 | 1.124 | 1.072 | 1.209 | 1.195 | 1.195 |
| droop_ns | 3.15 | 3.16 | 3.26 | 3.26 | 2.97 | 3.01 |
| strobe_error_mv | -1.64 | -1.51 | -2.26 | -2.25 | -1.75 | -1.51 |
| ripple_mv | 2.55 | 2.61 | 2.19 | 2.13 | 3.35 | 3.43 |
| cin_ff | 6.01 | 6.00 | 6.62 | 6.62 | 5.39 | 5.39 |

The signal followers' collector-emitter voltage rises by the same 130 mV (1.209 V at slow), and the replica's by 130 mV to 1.175 V at fast. The comparator inputs sit 130 mV lower, near 1.89 V at slow.

The buffer bench (schematic, 1.1 V differential input, 100 fF loads) gave:

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| out_diff_v (V) | 0.512 | 0.510 | 0.511 | 0.512 | 0.512 | 0.507 |
| tap_ratio | 0.489 | 0.480 | 0.493 | 0.484 | 0.486 | 0.476 |
| vce_max_v (V) | 1.496 | 1.453 | 1.552 | 1.516 | 1.419 | 1.372 |
| vbc_max_v (V) | -0.075 | -0.066 | -0.076 | -0.070 | -0.049 | -0.039 |
| cin_ff | 6.67 | 8.25 | 7.26 | 8.97 | 6.07 | 7.51 |
| i_ma | 9.18 | 9.36 | 7.54 | 7.70 | 11.24 | 11.45 |

The buffer bench reads the outer terminals, so its collector-emitter figure is higher than the inner one that the cal bench holds to 1.5 V. The buffer loads each tank node with about 1.6 fF more.

The cal bench at slow with five samples (extracted core) gave:

| Run (cal, extracted core, slow) | Code | amp_diff_v (V) | vce_max_v (V) | vbc_max_v (V) | vce_run_v (V) | vbc_run_v (V) | vbc_run device |
|---|---|---|---|---|---|---|---|
| nominal | 8 | 0.994 | 1.357 | 0.211 | 1.441 | 0.249 | colpitts QHP |
| sample 1 | 10 | 0.982 | 1.347 | 0.192 | 1.422 | 0.246 | colpitts QHN |
| sample 2 | **0** | 0.936 | 1.360 | 0.231 | 1.478 | 0.275 | colpitts QHP |
| sample 3 | 8 | 0.978 | 1.346 | 0.195 | 1.430 | 0.246 | colpitts QHN |
| sample 4 | 8 | 0.972 | 1.372 | 0.258 | 1.456 | 0.292 | taildac QUP0_0 |
| sample 5 | 8 | 0.976 | 1.331 | 0.151 | 1.417 | 0.275 | colpitts QHP |

| Run (cal, extracted core, slow) | Detector Q1, Q2 vbc (V) | Buffer QP, QN vbc (V) | Buffer QP, QN vce (V) |
|---|---|---|---|
| nominal | 0.136 | 0.163 | 1.438 |
| sample 1 | 0.106 | 0.145 | 1.410 |
| sample 2 | 0.166 | 0.191 | 1.477 |
| sample 3 | 0.130 | 0.160 | 1.430 |
| sample 4 | 0.138 | 0.143 | 1.445 |
| sample 5 | 0.126 | 0.203 | 1.417 |

- Every sample meets 0.3 V on vbc_run_v. The detector pair gained about 140 mV and the buffer followers about 95 mV against the screen above, and the highest figure is now on the core and the tail.
- The nominal run at slow ends on code 8 at 0.994 V, as before this change (code 8, 0.995 V), so the trip did not move.
- Sample 2 ends on code 0 at 0.936 V, the bottom-rail case of the note on the calibrated code at the bottom rail under mismatch. The detector bench trip did not move, so this change does not cause it.
- The buffer followers' inner collector-emitter voltage is unchanged (1.477 V in sample 2, against 1.473 V in the screen).

The slow runs took 38 minutes on two cores (71 CPU minutes).

The nominal cal bench at tt and fast (extracted core) gave:

| Run (cal, extracted core) | Code | amp_diff_v (V) | vce_max_v (V) | vbc_max_v (V) | vce_run_v (V) | vbc_run_v (V) | f_ghz | power_mw |
|---|---|---|---|---|---|---|---|---|
| tt | 12 | 0.980 | 1.338 | 0.064 | 1.413 | 0.176 | 13.474 | 57.1 |
| fast | 10 | 0.950 | 1.336 | 0.005 | 1.400 | 0.143 | 14.065 | 70.3 |

- Both runs end on the codes of the note on the band 3 start-up (12 at tt, 10 at fast) with the same amplitudes within 1 mV, and meet every row.
- The frequency after calibration at tt is 13.474 GHz, against 13.516 GHz in the datasheet, from the extra buffer load on the tank. The tune bench was not rerun with this change.
- The crossings and the trip bench were not rerun. The replica's collector-emitter voltage at the fast and cold crossing is the figure to watch, since it rose by 130 mV at the fast corner.
