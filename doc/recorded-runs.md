# Runs outside CI

These runs are made once outside CI with `signoff sim signoff/revku.toml BENCH --corner tt`, on the schematic unless a section says otherwise. Each is rerun when its blocks change.

| Bench | Purpose | Figures at tt | CPU time |
|---|---|---|---|
| tail | base-line kick when bit 3 (8 units) switches on at code 16, design review DR-5 | dip 6.3 mV, error at the strobe 5 ns later 0.13 mV, final shift 0.09 mV, with the Vbe/rppd tail reference (the first DAC gave 11.0, 0.17 and 0.19 mV) | 1 min |
| step | band 1 at vtune = vcc/2 and code 9 at a 1 ps and a 2 ps step, trapezoidal, 100 periods, DR-9 | 13.388 GHz at 1 ps, 13.365 GHz at 2 ps, shift -0.17 % | 2.3 min |

The strobe error of the tail run is 0.15 % of the 86 mV unit degeneration, far below the quarter LSB that the error budget allows.
The step run shows why the tune bench keeps a 1 ps step: 2 ps would take a sixth of the 1 % that the model's frequency row allows.

## Tuning range at the corners

The tune bench was run with `signoff sim signoff/revku.toml tune --corner tt,slow,fast` on the schematic, with 40 um bank switches and the 8.4 ohm centre tap. Each upper edge (vtune = vcc) is taken at code 3 and each lower edge (vtune = 0) at code 28. Pushing is taken in band 1 at code 9 and vtune = vcc/2.

| Edge (GHz) | tt | slow | fast |
|---|---|---|---|
| band 0, vtune = vcc | 14.668 | 14.062 | 15.337 |
| band 0, vtune = 0 | 13.807 | 13.319 | 14.358 |
| band 1, vtune = vcc | 14.050 | 13.454 | 14.715 |
| band 1, vtune = 0 | 13.306 | 12.815 | 13.863 |
| band 2, vtune = vcc | 13.514 | 12.929 | 14.170 |
| band 2, vtune = 0 | 12.865 | 12.373 | 13.423 |
| band 3, vtune = vcc | 13.044 | 12.470 | 13.689 |
| band 3, vtune = 0 | 12.475 | 11.983 | 13.031 |
| smallest overlap (MHz) | 178.5 | 97.0 | 266.0 |
| pushing (MHz/V) | 20.8 | 19.7 | 23.2 |

Every corner covers 13.068 to 13.938 GHz, 1 % beyond the specification's 13.2 to 13.8 GHz. The narrowest margin is the bottom of band 3 at fast, 0.28 % under 13.068 GHz. The three corners took 11.5 minutes on two cores (16.9 CPU minutes).

The top edge at slow is 0.9 % above 13.938 GHz. Slow transients at code 3 in band 0 at vtune = vcc with extra cparasitic at both tank nodes gave 13.991 GHz with 4 fF and 13.922 GHz with 8 fF, so the top edge reaches 13.938 GHz with 7.1 fF more per tank node than the schematic's wiring estimate.

### Edges against the tail code

Short transients of the tune bench's circuit at tt (12 ns at 1 ps, schematic, with the 40 um switches and the earlier centre tap, which moves the edges by less than 0.1 %) at the two ends of the calibrated code range:

| Edge (GHz) | code 3 | code 28 | shift |
|---|---|---|---|
| band 0, vtune = vcc | 14.667 | 14.708 | +0.28 % |
| band 0, vtune = 0 | 13.757 | 13.803 | +0.34 % |
| band 1, vtune = vcc | 14.048 | 14.091 | +0.31 % |
| band 1, vtune = 0 | 13.257 | 13.301 | +0.33 % |
| band 2, vtune = vcc | 13.512 | 13.554 | +0.32 % |
| band 2, vtune = 0 | 12.818 | 12.859 | +0.32 % |
| band 3, vtune = vcc | 13.041 | 13.082 | +0.31 % |
| band 3, vtune = 0 | 12.429 | 12.467 | +0.31 % |

Every edge moves by more than 0.2 %, so the tune bench takes the upper edges at code 3 and the lower edges at code 28.

## In-phase mode at code 31

The inphase bench was run with `signoff sim signoff/revku.toml inphase --corner tt`, then `--corner slow,fast`, on the schematic with the 8.4 ohm centre tap. Both tails are enabled together at 1 ns with no seed, at vtune = vcc/2. The loop gain is the estimate from the in-phase conductance at the in-phase resonance with the tails on and off. The swings are peak values at 15 to 16 ns.

| Corner | Band | In-phase loop gain | In-phase resonance (GHz) | Common-mode swing early / late (mV) | Differential swing late (mV) |
|---|---|---|---|---|---|
| tt | 0 | 0.157 | 13.36 | 14.0 / 45.7 | 1439 |
| tt | 1 | 0.155 | 13.37 | 14.0 / 43.0 | 1272 |
| tt | 2 | 0.153 | 13.36 | 14.0 / 39.7 | 1132 |
| tt | 3 | 0.151 | 13.36 | 14.0 / 35.9 | 1007 |
| slow | 0 | 0.152 | 12.75 | 5.9 / 25.6 | 926 |
| slow | 1 | 0.151 | 12.76 | 5.9 / 22.9 | 807 |
| slow | 2 | 0.149 | 12.75 | 5.9 / 19.9 | 702 |
| slow | 3 | 0.148 | 12.76 | 5.9 / 4.3 | 289 |
| fast | 0 | 0.177 | 14.72 | 13.7 / 76.6 | 2128 |
| fast | 1 | 0.174 | 14.72 | 13.7 / 74.1 | 1906 |
| fast | 2 | 0.172 | 14.71 | 13.7 / 72.3 | 1729 |
| fast | 3 | 0.169 | 14.72 | 13.7 / 69.3 | 1574 |

The differential mode wins in every run. The late common-mode swing is 1.5 to 4.4 % of the differential swing and follows it from band to band, as the second harmonic of the differential oscillation would. Its frequency was not measured. In band 3 at slow the differential swing is still growing at 16 ns, and the common-mode swing has fallen below its early value. The tt run took 1.5 minutes and the slow and fast runs 2 minutes on two cores.

The same bench at slow with the centre-tap rsil at its earlier size (w = 50 um, l = 1.7 um, 0.42 ohm) gave in-phase loop gains of 2.04, 1.82, 1.67 and 1.53 in bands 0 to 3, and in band 3 it ended with 215 mV of common-mode swing and 4.5 mV of differential swing.

## Detector and comparator trip point under mismatch

The trip bench drives the detector and the comparator together with a held 13.5 GHz differential amplitude through 100 ohm per side, and finds by bisection (7 transients of 17 ns, 0.94 mV steps) the amplitude at which the comparator's decision at the 15 ns strobe turns high. It was run with a temporary configuration outside signoff/ that holds one row with 30 samples, as `signoff sim CONFIG trip --samples 30` at tt on the schematic (seeds 1 to 30). The figure is the differential peak amplitude at the tank at the trip point.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| Trip (V) | 0.9587 | 0.9438 | 0.9541 | 0.9401 | 0.9718 | 0.9475 | 0.9755 | 0.9419 | 0.9699 | 0.9559 |

| Sample | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|
| Trip (V) | 0.9652 | 0.9755 | 0.9512 | 0.9550 | 0.9680 | 0.9065 | 0.9578 | 0.9877 | 0.9438 | 0.9811 |

| Sample | 21 | 22 | 23 | 24 | 25 | 26 | 27 | 28 | 29 | 30 |
|---|---|---|---|---|---|---|---|---|---|---|
| Trip (V) | 0.9307 | 0.9625 | 0.9344 | 0.9297 | 0.9354 | 0.9176 | 0.9876 | 0.9755 | 0.9690 | 0.9634 |

The mean is 0.9552 V and the standard deviation 20.1 mV differential at the tank, so 3 sigma is 60 mV differential (30 mV single-ended). The run took 21 minutes on two cores (42 CPU minutes).

The detector bench with the same 30 seeds, whose trip is the crossing of vpk and vrp without the comparator's decision, gave a mean of 0.9599 V and a standard deviation of 9.4 mV. The comparator's share, the difference of the two figures per sample, has a mean of -4.7 mV and a standard deviation of 16.8 mV differential at the tank. Its 3 sigma of 25 mV single-ended at the tank is more than the 10 mV that the calibration error budget of the architecture gives the comparator. The detector's share (14 mV single-ended, 3 sigma) lies between the root-sum-square (12.8 mV) and the plain sum (18 mV) of the budgets for the replica and the divider.

### After the latch change

The same run was repeated with the wider latch, the 40 um by 0.5 um input pair and the direct cmp pull-ups (seeds 1 to 30, tt, schematic). The detector is unchanged.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| Trip (V) | 0.9335 | 0.9494 | 0.9634 | 0.9466 | 0.9484 | 0.9447 | 0.9774 | 0.9400 | 0.9736 | 0.9578 |

| Sample | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|
| Trip (V) | 0.9821 | 0.9690 | 0.9671 | 0.9690 | 0.9615 | 0.9233 | 0.9616 | 0.9755 | 0.9438 | 0.9708 |

| Sample | 21 | 22 | 23 | 24 | 25 | 26 | 27 | 28 | 29 | 30 |
|---|---|---|---|---|---|---|---|---|---|---|
| Trip (V) | 0.9279 | 0.9372 | 0.9700 | 0.9437 | 0.9438 | 0.9326 | 0.9661 | 0.9821 | 0.9643 | 0.9559 |

The mean is 0.9561 V and the standard deviation 16.6 mV differential at the tank (20.1 mV before). The run took 24 minutes on two cores.
The detector bench was not rerun for these samples, so the comparator's share is taken from the variances, as the root of 16.6 squared less 9.4 squared. That gives 13.7 mV differential, or 20.5 mV single-ended 3 sigma at the tank, still twice the 10 mV of the calibration error budget. The attempts are listed in the design note on the comparator offset.

## Mismatch at slow and fast on the extracted core

The cal bench was run outside CI with `signoff sim -j 3 signoff/revku.toml cal --corner slow,fast --samples 5` on the extracted core (colpitts and taildac from their layouts, the other blocks from their schematics), with the current tail DAC and C1 and C2. This gives the nominal run and five fixed-seed mismatch samples (seeds 1 to 5) at each corner, twelve runs in all. It replaces the five-sample code spreads at slow and fast that the note on the calibrated code under mismatch gives for the schematic.

| Run | Code | amp_diff_v (V) | vce_max_v (V) | vbc_max_v (V) | vce_run_v (V) | vbc_run_v (V) |
|---|---|---|---|---|---|---|
| slow, nominal | 6 | 0.969 | 1.349 | 0.212 | 1.441 | 0.272 |
| slow, sample 1 | 4 | 0.948 | 1.338 | 0.220 | 1.438 | **0.337** |
| slow, sample 2 | **0** | 0.948 | 1.362 | 0.237 | 1.482 | **0.304** |
| slow, sample 3 | **0** | 0.926 | 1.327 | 0.199 | 1.444 | **0.304** |
| slow, sample 4 | 8 | 0.990 | 1.378 | 0.262 | 1.464 | 0.296 |
| slow, sample 5 | 12 | 1.004 | 1.327 | 0.196 | 1.405 | 0.273 |
| fast, nominal | 10 | 0.955 | 1.340 | 0.070 | 1.410 | 0.248 |
| fast, sample 1 | 8 | 0.953 | 1.371 | 0.152 | 1.449 | 0.268 |
| fast, sample 2 | 4 | 0.973 | 1.360 | 0.058 | 1.446 | **0.306** |
| fast, sample 3 | 4 | 0.935 | 1.361 | 0.052 | 1.449 | **0.301** |
| fast, sample 4 | 12 | 1.005 | 1.376 | 0.074 | 1.418 | 0.251 |
| fast, sample 5 | 16 | 0.996 | 1.449 | 0.129 | **1.514** | 0.234 |

Figures in bold miss a limit.

| Row or limit | Limit | slow samples | fast samples | Result |
|---|---|---|---|---|
| Calibrated code (function) | 1 to 30 | 0 to 12 | 4 to 16 | missed in slow samples 2 and 3 |
| Amplitude (amplitude_mismatch) | 0.8 to 1.1 V | 0.926 to 1.004 | 0.935 to 1.005 | met |
| Vce in the idle and calibrated windows (vce_peak) | at most 1.5 V | 1.378 | 1.449 | met |
| Vbc forward in the same windows (vbc_forward) | at most 0.3 V | 0.262 | 0.152 | met |
| Vce over the whole run (vce_run_v) | at most 1.5 V | 1.482 | 1.514 | missed in fast sample 5 |
| Vbc forward over the whole run (vbc_run_v) | at most 0.3 V | 0.337 | 0.306 | missed in five samples |

The codes spread with a standard deviation of 5.2 codes at both corners (3.8 and 5.9 codes on the schematic). Every vbc_run_v miss falls at the top code during start-up, on the buffer follower QP (slow sample 1) or the detector pair. The vce_run_v miss is on the bit-0 tail unit QUP0_0 at 25.9 ns, while the search tried code 16. The notes on the calibrated code at the bottom rail, on base-collector forward bias at start-up and on the tail unit collector-emitter voltage hold these cases.

The signoff run judged only the nominal runs for the function row and ended with exit status 1, because the function_tt row, which holds at tt alone, was applied to slow and fast by `--corner`. The run took 44.4 minutes (126 CPU minutes), each run 8.6 to 12.6 minutes beside the runs of other work on the same machine.

### With the lower fixed segment and the detector and buffer changes

The same command, `signoff sim -j 3 signoff/revku.toml cal --corner slow,fast --samples 5 --out build/runs/mm-final`, was rerun on the final design at commit 58659ba: the band 3 tail segment, the fixed segment at 3.5 um, the detector bases 130 mV lower and Nx = 5 buffer followers, with the extracted colpitts and taildac. It took 28 minutes on three cores.

| Run | Code | amp_diff_v (V) | vce_max_v (V) | vbc_max_v (V) | vce_run_v (V) | vbc_run_v (V) |
|---|---|---|---|---|---|---|
| slow, nominal | 14 | 0.970 | 1.350 | 0.209 | 1.413 | 0.237 |
| slow, sample 1 | 18 | 0.981 | 1.347 | 0.195 | 1.395 | 0.219 |
| slow, sample 2 | 8 | 0.927 | 1.358 | 0.230 | 1.446 | 0.261 |
| slow, sample 3 | 16 | 0.965 | 1.342 | 0.192 | 1.396 | 0.217 |
| slow, sample 4 | 14 | 0.945 | 1.364 | 0.256 | 1.426 | 0.284 |
| slow, sample 5 | 16 | 0.976 | 1.331 | 0.152 | 1.387 | 0.233 |
| fast, nominal | 16 | 0.949 | 1.336 | 0.005 | 1.391 | 0.102 |
| fast, sample 1 | 20 | 0.975 | 1.371 | 0.037 | 1.424 | 0.105 |
| fast, sample 2 | 10 | 0.930 | 1.355 | 0.006 | 1.413 | 0.132 |
| fast, sample 3 | 20 | 0.959 | 1.359 | 0.022 | 1.413 | 0.091 |
| fast, sample 4 | 16 | 0.922 | 1.367 | 0.005 | 1.402 | 0.068 |
| fast, sample 5 | 20 | 0.993 | 1.442 | 0.073 | 1.497 | 0.142 |

Every run meets every row and limit: codes 8 to 18 at slow and 10 to 20 at fast (1 to 30), amplitudes 0.922 to 0.993 V (0.8 to 1.1 V), vce_max_v at most 1.442 V and vce_run_v at most 1.497 V (1.5 V), vbc_max_v at most 0.256 V and vbc_run_v at most 0.284 V (0.3 V). The codes spread with a standard deviation of 3.9 codes at slow and 4.4 at fast, against 5.2 before. The smallest margin is vce_run_v in fast sample 5, 3 mV under 1.5 V, on the bit-0 tail unit QUN0_0, as in the earlier fast sample 5; the note on the tail unit collector-emitter voltage holds that case. As before, the run ended with exit status 1 only because `--corner` applied the function_tt row, which holds at tt alone, to slow and fast.

## Crossings of the ranges

The crossings are defined in a temporary configuration outside signoff/, a copy of the project configuration with six more corners. The logic supply vddd follows vcc, at 1.08 V with 3.135 V and 1.32 V with 3.465 V. The bias, buffer, detector and comparator benches were run once on the schematic, as `signoff sim CONFIG bias buffer comparator detector tail tune`, which took 20 minutes on two cores (40 CPU minutes). The tune and tail figures of that run are replaced by the rerun on the extracted core below. The cal bench was not run at the crossings.

| Crossing | Process, HBT | Resistors and capacitors | Supply | Temperature |
|---|---|---|---|---|
| ss_hot | ss, wcs | wcs | 3.135 V | 85 C |
| ff_cold | ff, bcs | bcs | 3.465 V | -40 C |
| ss_bcs_cold | ss, wcs | bcs | 3.135 V | -40 C |
| ss_bcs_hot | ss, wcs | bcs | 3.135 V | 85 C |
| ff_wcs_cold | ff, bcs | wcs | 3.465 V | -40 C |
| ff_wcs_hot | ff, bcs | wcs | 3.465 V | 85 C |

| Figure | ss_hot | ff_cold | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|
| bias start_ok | 1 | 1 | 1 | 1 | 1 | 1 |
| bias stack vcc - e (V) | 2.312 | 2.276 | 2.309 | 2.323 | 2.268 | 2.278 |
| detector trip (V differential) | 0.988 | 0.941 | 0.999 | 1.021 | 0.906 | 0.926 |
| detector Vce max (V) | 0.929 | 1.342 | 1.071 | 0.925 | 1.326 | 1.175 |
| detector Vbc max (V) | 0.267 | 0.273 | 0.250 | 0.248 | 0.292 | 0.291 |
| comparator decisions ok | 0 | 1 | 1 | 0 | 1 | 1 |
| comparator delay (ns) | 0.961 | 0.448 | 0.810 | 0.961 | 0.448 | 0.574 |
| buffer Vce max (V) | 1.441 | 1.378 | 1.422 | 1.426 | 1.411 | 1.351 |
| buffer Vbc max (V) | -0.078 | 0.099 | 0.044 | -0.073 | 0.086 | 0.038 |

The comparator failed with ss transistors at 85 C and 3.135 V, with either set of passives. Its first two decisions were right, but then the high output read only 0.71 V and later 0.44 V, and the low output 0.12 V and later 0.26 V, against logic levels of 0.97 V and 0.11 V. The decisions were right but late, so the bench's window, which opens 1 ns after the strobe, caught the edge.

### Tune and tail at the crossings on the extracted core

The tune and tail benches were rerun outside CI at the six crossings on the extracted core, with the current tail DAC and C1 and C2. The configuration was rebuilt in /tmp from the project configuration, with its layout entries for colpitts and taildac, and the six corners of the table above. The command was `signoff sim -j 3 CONFIG tune tail --corner ss_hot,ff_cold,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot`. As on the corners, each upper edge is taken at code 3 and each lower edge at code 28, and pushing in band 1 at code 9 and vtune = vcc/2.

| Edge (GHz) | ss_hot | ff_cold | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|
| band 0, vtune = vcc | 13.999 | 15.323 | 15.119 | 15.008 | 14.262 | 14.181 |
| band 0, vtune = 0 | 13.241 | 14.277 | 14.213 | 14.129 | 13.359 | 13.315 |
| band 1, vtune = vcc | 13.392 | 14.688 | 14.516 | 14.416 | 13.615 | 13.554 |
| band 1, vtune = 0 | 12.736 | 13.770 | 13.721 | 13.647 | 12.835 | 12.804 |
| band 2, vtune = vcc | 12.853 | 14.130 | 13.986 | 13.885 | 13.056 | 13.015 |
| band 2, vtune = 0 | 12.274 | 13.319 | 13.282 | 13.199 | 12.374 | 12.358 |
| band 3, vtune = vcc | 12.394 | 13.636 | 13.515 | 13.411 | 12.566 | 12.546 |
| band 3, vtune = 0 | 11.857 | 12.913 | 12.888 | 12.790 | 11.966 | 11.965 |
| smallest overlap (MHz) | 117.2 | 317.3 | 233.7 | 212.7 | 191.6 | 187.8 |
| pushing (MHz/V) | 42.7 | 23.3 | 26.4 | 36.9 | 24.0 | 37.3 |
| Covers 13.2 to 13.8 GHz with overlap | yes | yes | yes | yes | yes | yes |

| Tail figure (mV) | ss_hot | ff_cold | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|
| kick | 2.90 | 8.96 | 6.66 | 2.25 | 10.35 | 5.96 |
| error at the strobe | 0.24 | 0.45 | 0.51 | 0.30 | 0.45 | 0.16 |
| final shift | 0.08 | 0.06 | 0.14 | 0.13 | 0.09 | -0.05 |

Every crossing covers 13.2 to 13.8 GHz with a positive overlap, and also 13.068 to 13.938 GHz. The narrowest ends are the top of band 0 at ss_hot, 13.999 GHz (1.4 % above 13.8 GHz), and the bottom of band 3 at ff_cold, 12.913 GHz (2.2 % under 13.2 GHz). The smallest overlap, 117.2 MHz, is at ss_hot. Pushing reaches 42.7 MHz/V at ss_hot, against 14.8 MHz/V there on the schematic and the 150 MHz/V limit. Every hot crossing pushes more (36.9 to 42.7 MHz/V) than every cold one (23.3 to 26.4 MHz/V).

The tail kick is lower than on the schematic at every crossing (8.4 to 13.2 mV there), and lowest at the hot ss crossings, where the base line sits near 0.76 to 0.77 V against 0.95 V cold. The largest error at the strobe, 0.51 mV at ss_bcs_cold, is 0.6 % of the 86 mV unit degeneration.

The run took 19.7 minutes on three cores (57 CPU minutes), each tune run 7.4 to 11.3 minutes beside the runs of other work on the same machine, and each tail run under a minute.

### Comparator at the crossings after the latch change

The comparator bench was rerun on the schematic with direct cmp pull-ups and a wider latch, at the three corners with `signoff sim -j 2 signoff/revku.toml comparator --corner tt,slow,fast` (30 s) and at the six crossings with the same temporary configuration holding only the comparator bench and an `ok` row (43 s). To rerun the hot case alone, give `--corner ss_hot` or `--corner ss_bcs_hot`.

| Run | Decisions ok | Delay (ns) | Rising (ns) | Falling (ns) | icc (uA) | iddd (uA) |
|---|---|---|---|---|---|---|
| tt | 1 | 0.564 | 0.564 | 0.535 | 99.5 | 12.8 |
| slow | 1 | 0.714 | 0.714 | 0.691 | 87.5 | 10.2 |
| fast | 1 | 0.504 | 0.504 | 0.468 | 114.9 | 18.0 |
| ss_hot | 1 | 0.846 | 0.846 | 0.810 | 91.3 | 10.8 |
| ff_cold | 1 | 0.390 | 0.390 | 0.367 | 109.6 | 15.9 |
| ss_bcs_cold | 1 | 0.713 | 0.713 | 0.690 | 88.0 | 10.1 |
| ss_bcs_hot | 1 | 0.846 | 0.846 | 0.806 | 91.8 | 10.6 |
| ff_wcs_cold | 1 | 0.390 | 0.390 | 0.368 | 109.0 | 15.8 |
| ff_wcs_hot | 1 | 0.503 | 0.503 | 0.471 | 114.3 | 18.0 |

Before the change the delay was 0.645, 0.811 and 0.575 ns at tt, slow and fast, and 0.961 ns at both hot ss crossings.

The detector trip spreads from 0.906 to 1.021 V differential over the crossings, against 0.957 to 0.960 V at tt, slow and fast.

### The whole circuit at the crossings on the final design

The same temporary configuration (the project configuration with the six crossing corners added to a copy of its limits, in build/) ran on the final design at commit 58659ba, with the extracted colpitts and taildac: `signoff sim -j 4 CONFIG cal tune tail bias buffer comparator detector --corner ss_hot,ff_cold,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot`. The cal bench also drew its five mismatch samples at each crossing. The run was stopped after 66 minutes, once the nominal cal runs had failed. By then 26 of the 36 cal runs had finished: 16 with figures, and 10 (ss_hot and its five samples, samples 1, 3, 4 and 5 of ss_bcs_hot) whose post found no oscillation at the end. Samples 1 to 4 of ff_wcs_cold were unfinished, and sample 5 of ff_wcs_cold and the samples of ff_wcs_hot had not started. ss_hot was then run alone with `--samples 0`, with the same result, and the block benches with `-j 2`. Startup runs at ss_hot, ss_bcs_hot and ff_cold used the startup bench, and band 1 at code 31 from rest at the two hot ss crossings a copy of it (band 1, vtune = vcc/2, 30 ns).

| Cal, nominal | Code | amp_diff_v (V) | vce_max_v (V) | vbc_max_v (V) | vce_run_v (V) | vbc_run_v (V) | core_ma |
|---|---|---|---|---|---|---|---|
| ss_hot | no figures: fewer than 100 periods in the final window | | | | | | |
| ss_bcs_hot | **31** | **0.0000003** | 1.262 | 0.035 | 1.262 | 0.035 | 2.78 |
| ff_cold | **0** | **1.328** | 1.427 | 0.253 | **1.605** | **0.513** | **4.09** |
| ss_bcs_cold | **0** | 1.030 | 1.366 | 0.206 | **1.511** | **0.335** | 3.74 |
| ff_wcs_cold | **0** | 1.025 | 1.389 | 0.149 | **1.506** | **0.342** | 3.70 |
| ff_wcs_hot | 28 | 0.958 | 1.356 | 0.020 | 1.384 | 0.035 | **4.08** |

Figures in bold miss a limit. The finished mismatch samples agree: ff_cold samples 1 to 5 on code 0 with 1.297 to 1.370 V, vce_run_v up to 1.643 V and vbc_run_v up to 0.548 V; ss_bcs_cold samples 1 to 5 on code 0 with 0.996 to 1.074 V, vce_run_v up to 1.550 V and vbc_run_v up to 0.364 V; ss_bcs_hot sample 2 on code 31 with 0.045 V, and no oscillation in the other ss_bcs_hot and ss_hot samples.

Startup bench: at ss_hot and ss_bcs_hot the tank does not grow in band 3 at code 0 or code 31 (20 nV and 37 nV at 14.5 to 16 ns), and band 1 at code 31 decays too (10 uV at 9 to 10 ns, 10 nV and 1.5 nV at 29 to 30 ns). At ff_cold band 3 at code 0 has a loop gain of 1.79, and code 0 gives 1.454 V in band 3 and 1.330 V in band 1. The note on the tail current range at the crossings gives the cause.

Tune bench: the measurement now requires the swing over the last nanosecond to hold at least 0.9 of the swing after the kick. Read again from the raw files of this run it fails at ss_hot (band 0, vtune = 0: 0.195 V after the kick, 0.165 V at the end) and ss_bcs_hot (band 0, vtune = vcc: 0.070 V, 0.005 V), where the tank rang down. The other four:

| Tune figure | ff_cold | ss_bcs_cold | ff_wcs_cold | ff_wcs_hot |
|---|---|---|---|---|
| f_min_ghz | 12.886 | 12.859 | 11.943 | 11.938 |
| f_max_ghz | 15.262 | 15.056 | 14.208 | 14.127 |
| overlap_min_mhz | 330.8 | 248.5 | 204.9 | 193.5 |
| pushing_mhz_v | 23.8 | 27.2 | 24.4 | 33.0 |

Block benches (schematic):

| Figure | ss_hot | ff_cold | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|
| bias start_ok | 1 | 1 | 1 | 1 | 1 | 1 |
| detector trip (V differential) | 0.984 | 0.941 | 1.000 | 1.016 | 0.907 | 0.925 |
| comparator decisions ok | 1 | 1 | 1 | 1 | 1 | 1 |
| comparator delay (ns) | 0.846 | 0.390 | 0.713 | 0.846 | 0.390 | 0.503 |
| buffer Vce max at 1.1 V in (V) | 1.507 | 1.432 | 1.466 | 1.466 | 1.488 | 1.423 |
| tail kick (mV) | 2.85 | 8.67 | 6.44 | 2.20 | 10.03 | 5.72 |
| tail error at the strobe (mV) | 0.50 | 0.31 | 0.42 | 0.55 | 0.23 | 0.07 |

### Cal and core benches at the four crossings outside the lock, with the reference that tracks temperature

Since the lock took in slow_hot (ss, wcs, 85 C) and fast_cold (ff, bcs, -40 C), four crossings stay outside it: ss devices with bcs passives and ff devices with wcs passives, each at -40 C and 85 C, with the supply of the device corner. `make crossings` writes their configurations with scripts/crossings.py and runs the cal bench (band 1, vtune = vcc/2, no mismatch samples) and the core bench on the extracted core. It was run once on the design of this section (the tail reference of the note on the reference against the process corner, units of 5 um, band steps, tune edges at code 16), four runs at once beside other simulations.

| Cal, band 1 | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot |
|---|---|---|---|---|
| f_ghz | 13.942 | 13.939 | 12.964 | 12.945 |
| code | 10 | 12 | 12 | 20 |
| amp_diff_v (V) | 0.953 | 0.965 | 0.939 | 0.988 |
| vce_max_v (V) | 1.335 | 1.345 | 1.478 | 1.442 |
| vbc_max_v (V) | 0.132 | 0.019 | 0.107 | 0.028 |
| vce_startup_v (V) | 1.492 | 1.459 | 1.479 | **1.521** |
| vbc_startup_v (V) | **0.332** | 0.255 | 0.296 | 0.153 |
| vce_run_v (V) | **1.518** | 1.481 | **1.512** | **1.529** |
| vbc_run_v (V) | **0.362** | 0.276 | **0.302** | 0.172 |
| power_mw | 56.6 | 60.7 | 56.6 | 60.0 |
| core_ma | 3.10 | 3.68 | 3.54 | 4.35 |
| trial_settle_pct | 2.4 | **47.5** | 0.8 | 0.4 |

Figures in bold miss the project's whole-run rows (1.5 V, 0.3 V) or, for trial_settle_pct, show a trial that had not settled at its strobe. Every locked row of the cal bench is met at the four crossings: the codes lie in 10 to 20, the amplitudes in 0.939 to 0.988 V, vce_max_v and vbc_max_v at or under 1.478 V and 0.132 V, seven cycles and 99.98 % settling. The whole-run misses come from the top-code start, as at fast_cold and slow (note on the top-code start). core_ma passes the 4 mA stretch row except at ff_wcs_hot. At ss_bcs_hot the code 8 trial, after the step down from 16, reads 0.426 V at its strobe and 0.810 V at its end (note on trial settling); the decision was still right.

| Core bench (code 31, from rest) | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot |
|---|---|---|---|---|
| start_band3_ns | 4.95 | 9.52 | 5.02 | 10.56 |
| start_band0_ns | 4.69 | 8.16 | 3.98 | 7.84 |
| start_ok | 1 | 1 | 1 | 1 |

The tune bench was not rerun at the crossings on this design.

### Band 2 at code 0 at fast

Copies of the startup deck at fast (band 2, vtune = 0, 16 to 40 ns at 2 ps, run directly in ngspice) on the final design:

| Run | Swing |
|---|---|
| code 0 from rest | 36 uV at 7 to 8 ns, 0.13 mV at 19 to 20 ns, 1.02 mV at 39 to 40 ns |
| code 31 to 8 ns, then code 0 | 0.472 V at 7 to 8 ns, then 0.202, 0.210 and 0.213 V at 20, 30 and 40 ns |

From rest the kick first decays while the bias settles, then the tank grows by 0.10 per ns, a loop gain of about 1.02 with the 4.87 per ns tank decay of the startup bench at fast. A running oscillation holds 0.21 V at code 0.

Attempt 1: the band 3 segment switched on in band 2 as well, by wiring both bank inputs of its NAND to band[1] in a copy of the core netlist. Band 2 at code 0 then starts from rest at fast (0.827 V at 14.5 to 16 ns) and holds 0.823 V after a drop from code 31. The cal bench in band 2 (a copy of the cal deck with band 2, same copy of the core) ended on code 0 at slow, 1.058 V, vbc_run_v 0.312 V, and on code 0 at fast, 0.963 V; five slow samples all ended on code 0, at 1.017 to 1.101 V, with vbc_run_v up to 0.343 V and vce_run_v up to 1.519 V. The segment is too large for band 2, and the attempt was dropped.

## Band points at every corner on the extracted core

CI runs the band points at slow_hot and fast_cold only. The other corners were run once with `signoff sim signoff/revku.toml cal --corner C --at band=B --samples 0` (tt with its band points from `--corner tt`), on the design of the note on trial settling, several runs at once beside other simulations. slow_hot is from `signoff sim ... cal --corner slow_hot --samples 0` on the same design. Band 0 is at vtune = vcc, bands 1 and 2 at vcc/2, band 3 at 0.

| Run | f_ghz | Code | amp_diff_v (V) | vce_max_v (V) | vbc_max_v (V) | vce_run_v (V) | vbc_run_v (V) | trial_settle_pct |
|---|---|---|---|---|---|---|---|---|
| tt, band 0 | 14.486 | 20 | 1.029 | 1.359 | 0.068 | 1.485 | 0.229 | 0.5 |
| tt, band 1 | 13.411 | 12 | 0.972 | 1.339 | 0.063 | 1.497 | 0.292 | 1.3 |
| tt, band 2 | 12.943 | 10 | 0.966 | 1.338 | 0.069 | 1.499 | **0.304** | 0.9 |
| tt, band 3 | 12.295 | 8 | 1.051 | 1.363 | 0.115 | **1.513** | **0.339** | 0.8 |
| slow, band 0 | 13.944 | 20 | 0.973 | 1.368 | 0.210 | 1.485 | **0.318** | 0.7 |
| slow, band 2 | 12.432 | 12 | 0.974 | 1.352 | 0.224 | 1.491 | **0.331** | 0.9 |
| slow, band 3 | 11.849 | 6 | 0.973 | 1.353 | 0.230 | **1.505** | **0.360** | 0.8 |
| fast, band 0 | 15.074 | 17 | 0.946 | 1.332 | 0.012 | 1.470 | 0.209 | 0.7 |
| fast, band 2 | 13.528 | 8 | 0.962 | 1.340 | 0.023 | 1.491 | **0.302** | 1.5 |
| fast, band 3 | 12.788 | 4 | 1.001 | 1.348 | 0.054 | **1.505** | **0.340** | 0.6 |
| slow_hot, band 0 | 13.895 | 26 | 1.009 | 1.426 | 0.107 | 1.477 | 0.149 | **46.7** |
| slow_hot, band 1 | 12.895 | 24 | 1.038 | 1.433 | 0.124 | 1.492 | 0.152 | **10.6** |
| slow_hot, band 2 | 12.447 | 26 | 1.051 | 1.438 | 0.133 | 1.477 | 0.174 | **12.1** |
| slow_hot, band 3 | 11.872 | 24 | 1.036 | 1.434 | 0.143 | 1.481 | 0.196 | **8.0** |

Figures in bold miss the project's whole-run rows (1.5 V and 0.3 V), or show a trial that had not settled at its strobe (note on trial settling). Every run took seven cycles. The rows that the specification's limits hold after calibration (code 1 to 30, amplitude 0.8 to 1.1 V, 1.5 V and 0.3 V) are met in every one, and every code lies in 4 to 26. The whole-run misses all come from the top-code start (note on the top-code start); at fast_cold, in CI, they reach 1.511 V and 0.417 V. The tt values of trial_settle_pct were read again from the tt raw files with measure.py after the figure was added; every other figure is as the runs printed it.

## Start-up and range ends on the extracted core

The startup bench was run with `signoff sim signoff/revku.toml startup --corner slow,fast` on the extracted core, after the tail DAC was recentred (fixed segment 3.07 um, units 11.1 um). At fast the growth measure found no growth at code 0 in band 3, so the remaining figures there come from a copy of the same deck, with that measure taken out, run directly in ngspice. Amplitudes are differential peaks at 14.5 to 16 ns.

| Figure | slow | fast |
|---|---|---|
| band 3, code 0 loop gain | 1.23 | below 1 (90 uV at 16 ns from an 8 mV kick) |
| band 3, code 0 amplitude | 0.600 V | 0.09 mV |
| band 3, code 31 amplitude | 0.931 V | 0.839 V |
| band 1, code 31 amplitude | 1.274 V | 1.282 V |
| band 1, code 0 amplitude | 0.898 V | 0.783 V |

The core bench (`signoff sim signoff/revku_core.toml core`, extracted core) gave start-up times of 15.2 ns in band 3 and 5.8 ns in band 0 at tt, and 17.3 ns and 5.9 ns at fast. The slow figures were 10.1 ns and 5.2 ns before the tail DAC was recentred, whose top code is unchanged.

## Model bench at the three corners

`make model-data` ran `signoff sim -j 3 signoff/revku.toml model --corner tt,slow,fast --out build/model-data` on the extracted core with the band 3 segment, the lower fixed segment and the detector and buffer changes (colpitts and taildac from their layouts, the other blocks schematic), and copied each corner's parameters and transistor points into `doc/data/`. The three runs took about 7 minutes side by side on three cores. An earlier run with the band 3 segment failed at slow on the operating point of the band 3 check transient, which the 1 Tohm node shunt in the configuration's options now lets converge.

| Figure | tt | slow | fast |
|---|---|---|---|
| Loaded Q, R_p | 9.07, 466 ohm | 9.00, 444 ohm | 9.28, 498 ohm |
| Noise factor | 10.90 dB | 11.99 dB | 12.34 dB |
| Varactor bias noise at 1 MHz | 12.66 nV/rtHz | 13.21 nV/rtHz | 11.69 nV/rtHz |
| Model's calibrated code, amplitude | 17, 0.951 V | 13, 0.955 V | 16, 0.945 V |
| pn_dbc_hz | -100.8 | -101.4 | -98.61 |
| f_err_pct | 0.597 | 0.597 | 0.579 |

The resistor check found each of rhigh, rppd and rsil within 0.1 % of 4kTR in .noise at every corner.

## Calibration Monte Carlo on the model

`make mc` (tt, the model's defaults) and the same bench with `MODEL_PARAMS=doc/data/model-slow.svh` and `doc/data/model-fast.svh` each ran 1,000 draws with seed 20261, about 3 minutes each on one core. Every search finished, and no draw fell outside 0.8 to 1.1 V. The figures are in the datasheet.

## Planted fault for the model rows

A circuit slip must move a figure of the model far enough to fail one of its rows. We ran the model bench at tt on copies of the project with five candidate slips in the core's size table or wiring (`layout/core.tcl`, rebuilt with `make layout`), before the band 3 tail segment:

| Slip | pn_dbc_hz | f_err_pct | Outcome |
|---|---|---|---|
| tail degeneration ten times too small (fixed segment and units) | -105.2 | 0.898 | both rows met: the tail current rises to 8.6 mA at code 0, and the larger amplitude lowers the estimate |
| lower base bypass ten times smaller in area | -97.75 | 0.332 | both rows met |
| lower base bypass shorted (both plates on the base) | | | the core does not oscillate and the bench stops, which is no catch |
| lower base bypass a hundred times smaller in area | | | as above; this run led to the bench's check that every transient oscillates |
| C1 and C2 exchanged | -97.42 | 0.299 | met at tt; -98.38 dBc/Hz at slow and -94.32 dBc/Hz at fast, and -94.96 dBc/Hz at fast once the band 3 segment was in |

The tank term of the estimate is insensitive to most slips, because S_i is close to the collector shot noise of the core and the Leeson expression then falls to S_i·X²/A², which depends on the core current and the calibrated amplitude. The exchange of C1 and C2 missed the row at fast by only 0.04 dB in the end, which is no robust catch.

The varactor term moves more. With the vg_var filter resistor R11 of the bias block drawn 3.38 um instead of 338 um, the gate-to-well noise at 1 MHz rises from 12.7 to 46.8 nV/rtHz at tt (tuning block .noise run by hand) and to 60.0 nV/rtHz at fast (model bench). The model bench then gave -93.81 dBc/Hz at tt, -96.9 dBc/Hz at slow and -90.54 dBc/Hz at fast (`signoff sim signoff/revku.toml model` on a patched copy, before the lower fixed segment and the detector and buffer changes), while f_err_pct stayed at 0.56 %. This slip is the planted fault (`tests/faults/bias_filter_short.patch`), and it is caught by the phase_noise row at tt and fast.

## Band 3 tail segment: bands 2 and 3 at slow and fast

After the fixed segment was lowered and the detector and buffer changed, the band 2 run at fast was repeated with the same temporary configuration: code 28, 0.983 V, 13.590 GHz, vce_max_v 1.342 V, vbc_max_v 0.027 V, vce_run_v 1.370 V, vbc_run_v 0.051 V, 7 cycles, 4.22 mA. Band 2 at fast now calibrates near the top of the code range. The rest of this section predates both changes.

These runs were made with the band 3 segment, before the fixed segment was lowered and before the detector and buffer changes. A review of the band 3 tail segment asked whether one switched segment serves both band 2 and band 3 at the fast corner, and whether band 3 still calibrates. Two runs answer it on the extracted core with the segment.

Code 0 at fast, from the model bench's transient deck run by hand in ngspice (100 fC kick, peak of the differential tank voltage over the last nanosecond of 14 ns):

| Band, vtune | Peak at 13 to 14 ns |
|---|---|
| band 2, vtune = 0 | 0.422 V |
| band 2, vtune = vcc/2 | 0.599 V |
| band 3, vtune = 0 | 0.655 V |
| band 3, vtune = vcc/2 | 0.800 V |

Each holds a steady swing, so a trial at code 0 shrinks the oscillation without stopping it in both bands, at the high-capacitance end of vtune too.

The cal bench with band 2 or band 3 in place of band 1 (copies of `benches/cal.sp` with the band sources changed, run with a temporary configuration as `signoff sim -j 2 CONFIG cal_b3 cal_b2 --corner fast,slow`, about 20 minutes on two cores):

| Run | Code | Amplitude (V) | Frequency (GHz) | vce_max_v | vbc_max_v | vce_run_v | vbc_run_v | Cycles | core_ma |
|---|---|---|---|---|---|---|---|---|---|
| band 2, slow | 16 | 0.960 | 12.510 | 1.342 | 0.214 | 1.392 | 0.239 | 7 | 4.35 |
| band 2, fast | 22 | 0.983 | 13.613 | 1.342 | 0.075 | 1.380 | 0.161 | 7 | 4.22 |
| band 3, slow | 8 | 1.004 | 12.097 | 1.349 | 0.220 | 1.425 | 0.249 | 7 | 4.95 |
| band 3, fast | 12 | 0.982 | 13.185 | 1.344 | 0.072 | 1.387 | 0.202 | 7 | 4.63 |

Every row is met in both bands, and the segment's own devices are scanned while they conduct. The core current exceeds the 4 mA of the stretch row in bands 2 and 3, where the tank takes more current for the same amplitude.

## Benches on the shared oscillator subcircuit

The tune, step, tail, startup and inphase benches now instantiate one subcircuit, `oscillator` in spice/oscillator.sp, which holds the bias, core, tuning, buffer, detector and coil and the loads of the buffer outputs, the detector outputs and the comparator bias. Each bench was run at tt before the change (commit 3b3c70e) and after it (commit 28a4372) with `signoff sim signoff/revku.toml BENCH --corner tt --samples 0`, tail and step with `--schematic`, and the others on the extracted core. The tune runs after the change also carry its shorter transients (see the note on bench run time).

| Bench | Figure | Before | After | Time before | Time after |
|---|---|---|---|---|---|
| tune | f_min_ghz | 12.3656 | 12.3656 | 19.5 min | 15.2 min |
| tune | f_max_ghz | 14.5687 | 14.5687 | | |
| tune | overlap_min_mhz | 223.691 | 223.581 | | |
| tune | pushing_mhz_v | 26.1677 | 26.166 | | |
| step | f_2ps_ghz | 13.87 | 13.87 | 105 s | 95 s |
| step | shift_pct | -0.18929 | -0.18929 | | |
| startup | band3_code0_gain | 1.2328 | 1.2328 | 276 s | 313 s |
| startup | band3_code31_amp_v, band1_code31_amp_v | 1.1042, 1.1522 | 1.1042, 1.1522 | | |
| startup | band3_code0_amp_v, band1_code0_amp_v | 0.74134, 0.69593 | 0.74134, 0.69593 | | |
| inphase | cm_gain in bands 0 to 3 | 0.1973, 0.1952, 0.1933, 0.2369 | 0.1973, 0.1952, 0.1933, 0.2369 | 324 s | 342 s |
| inphase | cm_share in bands 0 to 3 | 0.0267, 0.0279, 0.0283, 0.0345 | 0.0267, 0.0279, 0.0283, 0.0345 | | |
| tail | kick_mv | 6.3575 | 6.2643 | 48 s | 48 s |
| tail | strobe_error_mv | 0.0205 | 0.1632 | | |
| tail | step_mv | 0.0555 | 0.0503 | | |

Step, startup and inphase give the same figures, because their netlists differ only in the added level of hierarchy. The tune edges moved by at most 5.3 ppm, and the smallest overlap by 0.11 MHz, because the average now starts at 2 ns instead of 3 ns. The run times differ with the load of other work on the machine.

The tail bench used to end the detector and buffer bias outputs in diodes and leave the detector and buffer out. It now takes the shared subcircuit, so the tank carries its real load. The kick and the final shift agree within 0.1 mV. The error at the strobe rose from 0.02 mV to 0.16 mV, 0.2 % of the 86 mV unit degeneration and near the 0.13 mV recorded in the table at the top, far below the quarter LSB of the error budget.

After the change, tune was also run at slow_hot and fast_cold (`--corner slow_hot`, `--corner fast_cold`, extracted core). At fast_cold it gave f_min_ghz = 12.8864, f_max_ghz = 15.2622, overlap_min_mhz = 330.79 and pushing_mhz_v = 23.7783 in 16.9 minutes, the figures of the ff_cold crossing above. Before the change the same run gave 12.8864, 15.2622, 330.792 and 23.7618 in 17.7 minutes. At slow_hot the measurement fails before and after the change, because the tank rings down in every run (band 0 at vtune = 0 holds 0.204 V after the kick and 0.169 V at the end, the other runs fall to zero), as at the ss_hot crossing. The slow_hot run took 17.2 minutes before and 14.3 minutes after.

## Swing after calibration in every band

`make range JOBS=4` on the tree of commit 45cc400 (extracted core) ran the moved bench in every band at the five corners and the hold bench in every band at slow, fast, slow_hot and fast_cold, four runs at once. The moved runs took 328 to 406 s each and the hold runs 628 to 717 s, wall-clock on one core each with no more simulations than cores, against a speed reference of 7.0 s timed in the same hour. Both signoff sim calls ended with rows missed, which the note on the swing after calibration tabulates and the pending list names.
