# Swing after calibration

The search sets the code once, with vtune at vcc/2, at the supply and temperature of the moment. Afterwards the synthesizer's loop takes vtune anywhere from 0 to vcc, the supply drifts within 3.135 to 3.465 V and the die warms or cools, and the code stays where the search left it. The cal bench kept vtune, supply and temperature where each band calibrated for the whole run, so it never saw the swing move. Two benches now show it.

## Benches

- `moved` (whole circuit, extracted core, 119 ns at 2 ps) calibrates with vtune at vcc/2, holds that state until 95 ns, then steps vtune to 0 and to vcc through 500 ohm with 2 pF at the pin, 12 ns a state. The swing of each state is read from 4 ns after its step to its end, the calibrated one from 10 ns after done.
- `hold` (command bench, `scripts/hold.py`) runs the moved bench's search at the corner up to 90 ns and reads the code. It then holds that code in the analog blocks (bias, extracted core, tuning, buffer, detector, coil and loads, with the code driven through kit inverters) at three points: the other end of the temperature range at the corner's supply, the same at the other supply end, and the corner's temperature at the other supply end. Each point starts from its own operating point at code 31, steps to the code at 10 ns and then moves vtune as the moved bench does, 49 ns in all.
- Both scan every HBT of the simulated netlist for the highest intrinsic Vce and forward Vbc after done (moved) or from the first read window on (hold).

The supply is never stepped inside a run. The gate filters of the tail reference and of vg_var take tens of microseconds to follow the supply, so a step read a few nanoseconds later shows a state that a slow drift never reaches. A first version that stepped vcc from 3.135 V to 3.465 V in 1 ns drove a bias device 0.80 V base-collector forward and a buffer device to 1.533 V during the edge (slow, band 1).

The hold bench's search deck first named the logic for d_cosim by its absolute path. ngspice lowercases a .model line, so in a clone whose path held capitals the logic never loaded, done never rose and the bench failed at slow and slow_hot (clean-clone CI run on 3e5f85b). The deck now reaches the logic through a relative link to the project's build folder, as signoff's own decks do.

A step of vtune to vcc still creeps by about 0.5 % over the read window, so the stepped states read slightly low. At slow_hot, with the code of band 1 held at −40 C and 3.135 V, the stepped state read 1.319 V and a run started at vtune = vcc from its operating point settled at 1.324 V (−0.4 %).

Band 1 runs in CI: `moved` at the five corners and `hold` at slow and slow_hot, with the rows moved_amplitude_low and moved_amplitude_high (0.8 to 1.1 V), moved_swing_drop and moved_swing_rise (the 2 % and 5.5 % that the error budget leaves for the move of vtune), moved_vce and moved_vbc, and hold_amplitude_low, hold_amplitude_high, hold_vce and hold_vbc. `make range` runs every band at every corner, and `hold` at the four corners at an end of the temperature range. A moved run costs about 54 reference units and a hold run about 97 (376 s and 677 s on average in `make range`, wall-clock on one core each with no more simulations than cores, against a speed reference of 7.0 s timed in the same hour), so the band 1 runs add about 460 units to CI.

## vtune moved after calibration

`make range` on the tree of commit 45cc400, extracted core, every band calibrated at vtune = vcc/2. Swings are differential peak values, and figures in bold leave 0.8 to 1.1 V. The change is the fall at vtune = 0 and the rise at vtune = vcc against the calibrated swing.

| Corner | Band | Code | Swing at vcc/2 | vtune = 0 | vtune = vcc | Change | Highest Vce, Vbc forward |
|---|---|---|---|---|---|---|---|
| tt | 0 | 22 | 0.936 V | 0.816 V | 1.088 V | -12.9 %, +16.2 % | 1.361 V, 0.074 V |
| tt | 1 | 12 | 0.965 V | 0.853 V | 1.095 V | -11.5 %, +13.5 % | 1.361 V, 0.087 V |
| tt | 2 | 10 | 0.960 V | 0.854 V | 1.078 V | -11.0 %, +12.3 % | 1.357 V, 0.090 V |
| tt | 3 | 1 | 0.973 V | 0.870 V | 1.080 V | -10.5 %, +11.1 % | 1.360 V, 0.101 V |
| slow | 0 | 24 | 0.956 V | 0.871 V | 1.092 V | -8.9 %, +14.2 % | 1.389 V, 0.227 V |
| slow | 1 | 13 | 0.953 V | 0.875 V | 1.070 V | -8.2 %, +12.2 % | 1.377 V, 0.204 V |
| slow | 2 | 12 | 0.971 V | 0.897 V | 1.076 V | -7.7 %, +10.8 % | 1.375 V, 0.237 V |
| slow | 3 | 3 | 0.978 V | 0.906 V | 1.074 V | -7.4 %, +9.9 % | 1.371 V, 0.216 V |
| fast | 0 | 21 | 0.941 V | **0.778 V** | 1.095 V | -17.3 %, +16.4 % | 1.343 V, 0.033 V |
| fast | 1 | 10 | 0.943 V | **0.794 V** | 1.076 V | -15.9 %, +14.1 % | 1.345 V, 0.036 V |
| fast | 2 | 8 | 0.947 V | 0.805 V | 1.067 V | -15.0 %, +12.6 % | 1.348 V, 0.042 V |
| fast | 3 | 0 | 1.005 V | 0.868 V | **1.114 V** | -13.6 %, +10.8 % | 1.356 V, 0.069 V |
| slow_hot | 0 | 30 | 0.984 V | 0.875 V | **1.138 V** | -11.1 %, +15.6 % | 1.448 V, 0.123 V |
| slow_hot | 1 | 22 | 0.967 V | 0.866 V | **1.101 V** | -10.4 %, +13.9 % | 1.440 V, 0.130 V |
| slow_hot | 2 | 24 | 0.982 V | 0.884 V | **1.106 V** | -10.0 %, +12.6 % | 1.442 V, 0.140 V |
| slow_hot | 3 | 19 | 1.000 V | 0.901 V | **1.119 V** | -9.9 %, +11.9 % | 1.447 V, 0.127 V |
| fast_cold | 0 | 21 | 0.940 V | 0.807 V | 1.074 V | -14.1 %, +14.2 % | 1.369 V, 0.147 V |
| fast_cold | 1 | 9 | 0.946 V | 0.824 V | 1.061 V | -12.9 %, +12.1 % | 1.369 V, 0.142 V |
| fast_cold | 2 | 6 | 0.956 V | 0.841 V | 1.058 V | -12.1 %, +10.6 % | 1.369 V, 0.139 V |
| fast_cold | 3 | 0 | 1.073 V | 0.956 V | **1.169 V** | -10.9 %, +9.0 % | 1.374 V, 0.185 V |

- The swing rises with vtune in every band at every corner, by 7 % to 17 % each way of its calibrated value, against the 2 % below and 5.5 % above that the error budget leaves. Band 0 moves most and band 3 least.
- The window is left at vtune = 0 in bands 0 and 1 at fast, and at vtune = vcc at slow_hot in every band and in band 3 at fast and fast_cold.
- Every HBT stays inside 1.5 V and 0.3 V forward (1.448 V and 0.237 V at the most).
- With the search at vcc/2, band 3 calibrates on code 0 at fast and fast_cold (1.005 V and 1.073 V, the code 0 swing is already above the trip) and on code 1 at tt, under the 3 to 28 that the plan leaves for mismatch. The band points calibrate band 3 at vtune = 0, where it ends on code 4 at fast on the earlier design and on code 0 at fast_cold.

Most of the move comes from the tank. The coil's series loss makes R_p grow as ω², and band 1 at tt spans about 13.3 to 14.0 GHz between the vtune ends (tune bench, recorded runs), about 11 % of R_p. The varactor's own loss and its large-signal capacitance add the rest (the swing moves by 28 % from end to end in band 1 at tt).

## Code held at the other temperature and supply ends

`make range`, the same tree. Each cell gives the swing at vtune = 0, vcc/2 and vcc. The other temperature is 85 C for slow and fast_cold and −40 C for slow_hot and fast, and the other supply is 3.465 V for slow and slow_hot and 3.135 V for fast and fast_cold.

| Corner | Band | Code | Swing at the search | Other temperature, same supply | Other temperature, other supply | Same temperature, other supply | Highest Vce, Vbc forward |
|---|---|---|---|---|---|---|---|
| slow | 0 | 24 | 0.956 V | **0.631** / **0.747** / 0.910 | **0.681** / 0.825 / 0.965 | 0.895 / 1.007 / **1.128** | 1.454 V, 0.139 V |
| slow | 1 | 13 | 0.953 V | **0.542** / **0.657** / 0.810 | **0.611** / **0.748** / 0.875 | 0.902 / 1.003 / **1.106** | 1.454 V, 0.141 V |
| slow | 2 | 12 | 0.971 V | **0.474** / **0.595** / **0.748** | **0.562** / **0.702** / 0.824 | 0.925 / 1.021 / **1.113** | 1.454 V, 0.153 V |
| slow | 3 | 3 | 0.978 V | **0.369** / **0.505** / **0.673** | **0.486** / **0.636** / **0.763** | 0.936 / 1.028 / **1.112** | 1.454 V, 0.161 V |
| slow_hot | 0 | 30 | 0.983 V | 1.044 / **1.139** / **1.288** | 1.070 / **1.193** / **1.328** | 0.919 / 1.054 / **1.193** | 1.491 V, 0.212 V |
| slow_hot | 1 | 22 | 0.967 V | **1.101** / **1.190** / **1.319** | **1.129** / **1.244** / **1.360** | 0.921 / 1.044 / **1.163** | 1.484 V, 0.236 V |
| slow_hot | 2 | 24 | 0.982 V | **1.170** / **1.258** / **1.375** | **1.202** / **1.313** / **1.418** | 0.949 / 1.068 / **1.175** | 1.488 V, 0.269 V |
| slow_hot | 3 | 19 | 1.000 V | **1.239** / **1.327** / **1.435** | **1.273** / **1.383** / **1.480** | 0.977 / 1.095 / **1.197** | 1.495 V, **0.305 V** |
| fast | 0 | 21 | 0.941 V | 0.807 / 0.939 / 1.072 | **0.778** / 0.877 / 1.029 | **0.728** / 0.859 / 1.036 | 1.369 V, 0.147 V |
| fast | 1 | 10 | 0.943 V | 0.850 / 0.973 / 1.090 | 0.820 / 0.913 / 1.047 | **0.738** / 0.859 / 1.014 | 1.369 V, 0.150 V |
| fast | 2 | 8 | 0.947 V | 0.886 / 1.004 / **1.109** | 0.855 / 0.944 / 1.066 | **0.744** / 0.860 / 1.001 | 1.369 V, 0.154 V |
| fast | 3 | 0 | 1.005 V | 0.956 / 1.072 / **1.169** | 0.923 / 1.012 / **1.125** | 0.804 / 0.915 / 1.045 | 1.374 V, 0.185 V |
| fast_cold | 0 | 21 | 0.940 V | **0.778** / 0.940 / 1.094 | **0.728** / 0.859 / 1.036 | **0.778** / 0.877 / 1.029 | 1.349 V, 0.130 V |
| fast_cold | 1 | 9 | 0.946 V | **0.755** / 0.905 / 1.039 | **0.698** / 0.821 / 0.977 | **0.794** / 0.885 / 1.018 | 1.340 V, 0.125 V |
| fast_cold | 2 | 6 | 0.956 V | **0.738** / 0.882 / 1.003 | **0.675** / **0.793** / 0.937 | 0.809 / 0.896 / 1.016 | 1.339 V, 0.122 V |
| fast_cold | 3 | 0 | 1.073 V | 0.868 / 1.004 / **1.113** | 0.804 / 0.915 / 1.045 | 0.923 / 1.012 / **1.125** | 1.358 V, 0.172 V |

- At ss a fixed code loses 31 % of its swing in band 1 from −40 C to 85 C and gains 23 % the other way, at mid tuning and the same supply. Band 3 loses 48 % and gains 33 %. With vtune at an end the swing reaches 0.369 V (slow, band 3, 85 C, vtune = 0) and 1.480 V (slow_hot, band 3, −40 C, 3.465 V, vtune = vcc).
- At ff the temperature moves a fixed code by under 8 % at mid tuning (fast_cold band 1 at 85 C: −4.3 %), and the misses come from vtune and the supply.
- A supply that rises across its range adds 5 % to 10 % at mid tuning at ss, and one that falls takes 6 % to 9 % at ff.
- Every HBT stays inside 1.5 V collector-emitter (1.495 V at the most, a buffer device at slow_hot, band 3, 85 C and 3.465 V). The upper core device QHp goes 0.305 V base-collector forward in band 3 at slow_hot held at −40 C and 3.465 V, where the swing reaches 1.48 V at vtune = vcc.

The temperature term at ss is the tail reference's: its slope over temperature falls 16 % short of the core's need at ss and 2 % at ff, and no share of the reference has a slope that differs between ss and ff the way the need does (note on the tail reference over temperature and supply). The supply term comes from the tail's headroom: the stack follows vcc, so the tail devices take the supply step as Vce.

## Attempts at the cause

Three attempts were made on branches and run with held codes. None is in the design yet, and every row above stays on the pending list.

1. A share of the tail reference that falls as vtune rises (note on the tail share that follows vtune, not kept). At eight held codes over tt, fast, fast_cold and slow_hot the swing then stays within −1.9 % and +5.4 % of its value at vcc/2, against −16 % and +21 % before, with 0.1 % to 0.3 % of margin at three of them. It raises the tail current of the top-code start at vtune = 0 by about 10 %, which takes band 3 at fast_cold to 1.542 V whole-run collector-emitter, ends band 3 at tt on code 0 and band 0 at slow_hot on code 28, and it leaves the temperature term as it was.
2. A steeper tail reference, the PTAT copy made half of vb_dac (note on the tail reference over temperature and supply, not kept). At ss the loss of swing from −40 C to 85 C falls from 31 % to 15 % in band 1, but ff moves by −7 % and +10 %, against +3 % and −4 % before, and the top-code start at fast rises past 1.5 V and 0.3 V (1.532 V and 0.352 V in band 1). The reference's slope moves together at ss and ff whatever share is changed, so no fixed reference separates them.
3. A slow loop, the amplitude leveller, that integrates the detector's vpk against vrp after done and trims the tail reference (note on the amplitude leveller). The leaf is kept on the branch `level` (commit 354c039) and is not in the design. With the integrator at its settled level the swing of six held cases lies within 0.957 to 0.993 V, against 0.659 to 1.244 V without it. Its negative trim takes a tail follower to 1.511 V at slow_hot held at −40 C and 3.465 V, its range ends at +20 % at slow and −21 % at slow_hot, and it settles in 28 to 192 µs, which the transient benches of this note cannot show.

The leveller is the only one of the three that follows all three terms. What it still needs is a trim range that follows the reference, a negative trim that stops near −16 %, a place in revku with track taken from done, and a bench that reads its settled state. It replaces the plan's digital tracking with a quarter-LSB fine segment, so the plan must be reviewed before it is placed.
