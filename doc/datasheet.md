# Revku datasheet

Revku is a 13.5 GHz differential voltage-controlled oscillator for the transmit and receive synthesizers of a Ku-band point-to-point radio, in IHP SG13G2.
Its core is a cascode Colpitts stage of two stacked npn13G2 devices on each side, which share the tank swing so that the tank can swing hard at 3.3 V.
A 0.6 nH coil with a Q of 12, an sg13_hv MOS varactor and a 2-bit cap_cmim bank form the tank.
At enable, a successive-approximation search in the 1.2 V logic sets a 5-bit tail DAC so that a peak detector and a latched comparator find the amplitude that vref asks for.
The tail has a fixed segment, three band steps (on in bands 1 to 3, 2 and 3, and 3 alone) and 31 units of about 41 uA, so each band calibrates near the middle of the code range.
An emitter-follower buffer drives 100 fF per side.

Every figure below names the run that made it and whether it comes from the model, the schematic or the extracted layout.
"Extracted core" means that the core (colpitts and taildac) is simulated from its drawn and extracted layout, with the coil, tuning, bias, detector, comparator and buffer blocks from their schematics with estimated wire loads.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vcc, gnd | supply | 3.135 to 3.465 V | analog supply and substrate |
| vddd | supply | 1.08 to 1.32 V | logic supply |
| bufp, bufn | output | RF | buffered outputs, 100 fF load each |
| vtune | input | 0 to vcc | varactor control, higher vtune gives a higher frequency |
| band[1:0] | input | 1.2 V CMOS | bank select, code 3 is the lowest band |
| vref | input | 2.88 V | calibration reference, the amplitude trips at 2·(1 − 0.833)·vref differential |
| clk | input | 1.2 V CMOS | 100 MHz calibration clock |
| rst_n, en | input | 1.2 V CMOS | asynchronous reset, enable |
| code[4:0], done | output | 1.2 V CMOS | tail code and end of calibration |

## Operating conditions

| Condition | Value |
|---|---|
| Analog supply vcc | 3.135 to 3.465 V, 3.3 V typical |
| Logic supply vddd | 1.08 to 1.32 V, 1.2 V typical |
| Temperature | −40 to 85 C |
| Corners | tt (3.3 V, 27 C), slow (ss, worst-case passives and HBTs, 3.135 V, −40 C), fast (ff, best-case passives and HBTs, 3.465 V, 85 C), slow_hot (as slow at 85 C), fast_cold (as fast at −40 C) |
| Crossings | slow_hot and fast_cold are locked corners; ss with bcs passives and ff with wcs passives, at −40 and 85 C, were run once outside CI with the cal and core benches (`make crossings`, recorded runs) |
| Calibration clock | 100 MHz |
| en after power-up | at least 50 µs after vcc settles, while the tail reference's gate filters settle (35 µs at slow). The varactor gate bias vg_var settles more slowly and is still a few per cent low at 50 µs at slow |
| Output load | 100 fF per side |

## Calibration sequence

While en is low or rst_n is asserted, on and code are 0, so the tail and its fixed segment are off and the core is at rest.
At the first rising clock edge with en high (edge 0) the logic sets on and code 31, and the core starts from its loop gain at the top code.
The MSB trial is applied at edge 2, after 20 ns of start-up, and trials run at edges 2 to 6.
Each trial is applied at a rising edge, the comparator is strobed at the falling edge, and the logic reads cmp at the next rising edge.
At each strobe the logic already switches on the next trial's bit, so that a bit which the comparator clears turns off only after its successor conducts (a tail bit takes about 4 ns to turn on and under 1.5 ns to turn off). Between a strobe and the next rising edge the code is therefore the trial code with the next bit set.
A trial bit is kept when the amplitude reads below the threshold, so the search ends on the largest code below it.
The final code and done are set at edge 7.
vtune must be held at vcc/2 while the search runs, with the synthesizer's loop open, and the loop may take vtune to the channel only after done.
The code then stays as the search left it, so the swing follows vtune, the supply and the temperature (see the swing after calibration below).

## Characteristics

Every figure in these tables comes from the clean-clone CI run of `signoff run signoff/revku.toml` on commit ab253c2 (`.ci/run`), which ended in SIGNOFF OPEN: every failed row is on the pending list, and the circuit is not signed off.

| Row | Limit | tt | slow | fast | slow_hot | fast_cold | Status |
|---|---|---|---|---|---|---|---|
| Frequency, band 1, vtune = vcc/2 (function_tt) | 13.2 to 13.8 GHz | 13.414 | | | | | met |
| Calibrated code (function) | 1 to 30 | 12 | 13 | 10 | 22 | 9 | met |
| Lowest frequency (cover_low) | at most 13.2 GHz | 12.332 | 11.884 | 12.834 | 11.896 | 12.831 | met |
| Highest frequency (cover_high) | at least 13.8 GHz | 14.510 | 13.966 | 15.108 | 13.914 | 15.179 | met |
| Smallest band overlap (cover_overlap) | at least 0 MHz | 223 | 135 | 315 | 140 | 334 | met |
| Supply pushing (pushing) | at most 150 MHz/V | 26.5 | 27.2 | 20.7 | 24.2 | 25.5 | met |
| Differential amplitude (amplitude) | 0.8 to 1.1 V | 0.961 | 0.950 | 0.940 | 0.964 | 0.943 | met |
| Amplitude, 5 mismatch samples at tt (amplitude_mismatch) | 0.8 to 1.1 V | 0.888 to 0.970 | | | | | met |
| Highest HBT Vce after calibration (vce_peak) | at most 1.5 V | 1.337 | 1.341 | 1.336 | 1.415 | 1.369 | met |
| Highest HBT Vbc forward after calibration (vbc_forward) | at most 0.3 V | 0.060 | 0.201 | 0.012 | 0.130 | 0.110 | met |
| Cycles to the final code (cal_cycles) | at most 12 | 7 | 7 | 7 | 7 | 7 | met |
| Amplitude 20 ns after the final code (settling) | at least 90 % | 99.97 | 100.00 | 99.99 | 99.99 | 99.99 | met |
| Power (power) | at most 80 mW | 58.3 | | | | | met |
| Core current (core_current, stretch) | at most 4 mA | 3.68 | 3.69 | 3.56 | 4.48 | 3.02 | printed, missed at slow_hot |
| Bias start-up (bias_startup) | 1 | 1 | 1 | 1 | 1 | 1 | met |
| Phase noise at 1 MHz, estimate (phase_noise) | at most -95 dBc/Hz | -100.9 | -101.5 | -100.6 | -100.8 | -101.1 | met |
| Phase noise at 1 MHz (phase_noise_stretch) | at most -100 dBc/Hz | -100.9 | -101.5 | -100.6 | -100.8 | -101.1 | printed, met |
| Model frequency error at three tuning points (model_frequency) | at most 1 % | 0.658 | 0.618 | 0.672 | 0.805 | 0.595 | met |
| Logic bench around the model, failures and checks (logic_bench, logic_checks) | 0, at least 1 | 0, 648 | | | | | met |
| Reset test, unknown outputs (logic_reset) | 0 | 0 | | | | | met |
| Setup and hold slack, slow and fast, 5 % derate (flow_setup, flow_hold, flow_derate) | at least 0 ns, 5 % | 1.786, 0.113, 5 | | | | | met |
| Routing violations (flow_violations) | 0 | 0 | | | | | met |
| Whole-run Vce, band 1 (vce_run) | at most 1.5 V | 1.494 | 1.497 | 1.482 | 1.490 | 1.506 | pending |
| Whole-run Vbc forward, band 1 (vbc_run) | at most 0.3 V | 0.289 | 0.304 | 0.279 | 0.162 | 0.355 | pending |
| Whole-run Vce with en dropped (disable_vce) | at most 1.5 V | | | | 1.490 | 1.506 | pending |
| Whole-run Vbc forward with en dropped (disable_vbc) | at most 0.3 V | | | | 0.162 | 0.355 | pending |

Band points, in CI at slow_hot and fast_cold. Their vtune values are test points that bracket the tank's loss, not the calibration sequence, which holds vtune at vcc/2:

| Band point | slow_hot: code, amplitude, vce_run_v, vbc_run_v | fast_cold: code, amplitude, vce_run_v, vbc_run_v |
|---|---|---|
| band 0, vtune = vcc | 25, 0.955 V, 1.474 V, 0.143 V | 17, 0.939 V, 1.488 V, 0.283 V |
| band 2, vtune = vcc/2 | 24, 0.978 V, 1.474 V, 0.166 V | 6, 0.952 V, **1.507 V**, **0.377 V** |
| band 3, vtune = 0 | 23, 1.002 V, 1.478 V, 0.193 V | **1**, 0.976 V, 1.492 V, **0.415 V** |

Calibrated code and amplitude in every band at every corner at the band points' test values of vtune (band 0 at vtune = vcc, bands 1 and 2 at vcc/2, band 3 at 0). Band 1 and the slow_hot and fast_cold band points are from the CI run above; the tt, slow and fast band points are from `signoff sim` runs outside CI on an earlier design (commit 2a72ee0, recorded runs), before the make before break, the spaced base lines, the bias gate filters and the 12 kohm varactor gate resistors, and were not rerun.

| Band | tt | slow | fast | slow_hot | fast_cold |
|---|---|---|---|---|---|
| band 0 | 20, 1.029 V | 20, 0.973 V | 17, 0.946 V | 25, 0.955 V | 17, 0.939 V |
| band 1 | 12, 0.961 V | 13, 0.950 V | 10, 0.940 V | 22, 0.964 V | 9, 0.943 V |
| band 2 | 10, 0.966 V | 12, 0.974 V | 8, 0.962 V | 24, 0.978 V | 6, 0.952 V |
| band 3 | 8, 1.051 V | 6, 0.973 V | 4, 1.001 V | 23, 1.002 V | **1**, 0.976 V |

Vce and Vbc are the intrinsic junction voltages of the kit's VBIC model, scanned over every HBT of the simulated netlist (97 on the extracted core, with the 46 dummies of the tail array counted apart).

The rtl and flow benches ran in the same CI run. The phase-noise, model and Monte Carlo sections below and the recorded data in `doc/data/` come from `make model-data` and `make mc-table` on the tree of commit 02f1a72, which adds the tail-noise term, the per-band model, the bias gate filters and the 12 kohm varactor gate resistors. The model bench of the CI run above gave the same phase-noise and model figures.
The rtl bench and the flow run no process corner, and the flow times the slow and fast libraries itself.

### Swing after calibration

The code stays as the search left it, so the swing follows vtune, temperature and supply after done. These figures come from `make range` on the tree of commit 45cc400 (extracted core). The `moved` bench calibrates with vtune at vcc/2 and then steps vtune to 0 and to vcc. The `hold` bench holds the code that the search finds at the corner at the other end of the temperature range and at the other supply end, each from its own operating point. Band 1 of both runs in CI, and the rows are pending.

| Band 1, code held | tt | slow | fast | slow_hot | fast_cold |
|---|---|---|---|---|---|
| Calibrated code, swing at vcc/2 | 12, 0.965 V | 13, 0.953 V | 10, 0.943 V | 22, 0.967 V | 9, 0.946 V |
| Swing at vtune = 0 and vcc | 0.853, 1.095 V | 0.875, 1.070 V | **0.794**, 1.076 V | 0.866, **1.101** V | 0.824, 1.061 V |
| Held at the other temperature, vcc/2 | | 0.657 V at 85 C | 0.973 V at −40 C | 1.190 V at −40 C | 0.905 V at 85 C |
| Least and largest swing of the held code | | **0.542**, **1.106** V | **0.738**, 1.090 V | 0.921, **1.360** V | **0.698**, 1.039 V |
| Highest Vce and Vbc forward, moved and held | 1.361, 0.087 V | 1.454, 0.204 V | 1.369, 0.150 V | 1.484, 0.236 V | 1.369, 0.142 V |

Every band and corner is tabulated in the note on the swing after calibration. The swing rises with vtune by 7 % to 17 % each way of its calibrated value in every band, a fixed code at ss loses about a third of its swing from −40 C to 85 C, and a supply that rises across its range adds 5 % to 10 %.

## Phase noise estimate

The phase noise is an estimate from .noise and the tank's loss, not a simulation of the oscillator's noise.
ngspice has no periodic noise analysis, so the estimate ignores cyclostationary noise and flicker upconversion, and it holds only in the 1/f² region around 1 MHz.
We use Leeson's expression with two baseband terms added, the varactor bias noise through the tuning gain and the tail current noise through the tail's own pushing:

L(Δf) = 10·log[(2·F·k·T/Ps)·(f0/(2·Q·Δf))² + K_V²·S_V/(2·Δf²) + K_I²·S_I/(2·Δf²)], with Ps = A²/(2·R_p).

- Q and R_p come from an AC run of the tank with every block that loads it (coil, tuning, buffer, detector, bias and the core with its tail off) at each band's calibration point: band 0 at vtune = vcc, bands 1 and 2 at vcc/2, band 3 at 0.
- F = 1 + S_i/(4kT/R_p), where S_i is the noise current that .noise finds at the band's carrier flowing from the biased core, tail and loading blocks into an AC-shorted tank, at the band's calibrated code.
  The loading blocks' own thermal noise is counted in S_i and again in R_p, so the estimate errs high by a little.
- S_V is the .noise density at 1 MHz of the mean gate-to-well voltage of the two varactor halves, with the gate resistors and the bias filter, and K_V is the model's tuning gain.
- S_I is the .noise density at 1 MHz of the tail current (both sides summed) from the tail DAC and bias at each band's calibrated code, with the MOS mirrors' flicker noise. The model scales it with the square of the tail current. K_I is the model's df/dI_tail, which holds the varactor's response to the swing and a rest capacitance that falls with the tail current at a slope fitted to each band's pair of transistor transients.
- The model calibrates itself with `revku_cal` in each band at vtune = 0, vcc/2, vcc and the band's steepest point, 16 points in all, and pn_dbc_hz is the worst of them.
- The bench checks that the kit's rhigh, rppd and rsil resistors, and the tuning block at the carrier, make their thermal noise in .noise (within 5 % of 4kTR and 4kT·Re(Z)). The kit's varactor card overstates the accumulation layer's noise by up to 600 times at 85 C, so the noise decks select the card's own consistent noise equation (see the note on the varactor noise card).

| Figure (model bench) | tt | slow | fast | slow_hot | fast_cold |
|---|---|---|---|---|---|
| Loaded Q, band 1 | 9.00 | 8.94 | 9.17 | 8.74 | 9.45 |
| R_p, band 1 | 461 Ω | 440 Ω | 491 Ω | 431 Ω | 506 Ω |
| Noise factor F, band 1 | 10.7 dB | 12.0 dB | 9.9 dB | 10.8 dB | 11.2 dB |
| Varactor bias noise √S_V at 1 MHz | 9.2 nV/√Hz | 9.5 nV/√Hz | 8.6 nV/√Hz | 10.3 nV/√Hz | 7.7 nV/√Hz |
| Tail current noise √S_I at 1 MHz, band 1 | 140 pA/√Hz | 124 pA/√Hz | 157 pA/√Hz | 189 pA/√Hz | 122 pA/√Hz |
| Pushing K_I, band 1 (transistors, codes 12 to 24) | 20.5 MHz/mA | 21.6 MHz/mA | 17.8 MHz/mA | 17.8 MHz/mA | 19.2 MHz/mA |
| Worst point: band, vtune, code | 0, 1.65 V, 18 | 0, 1.57 V, 20 | 0, 1.73 V, 18 | 0, 1.57 V, 24 | 0, 1.73 V, 17 |
| Amplitude there (model) | 0.929 V | 0.960 V | 0.948 V | 0.914 V | 0.936 V |
| Tuning gain K_V there | 637 MHz/V | 547 MHz/V | 728 MHz/V | 485 MHz/V | 826 MHz/V |
| Pushing K_I there (model) | 28.3 MHz/mA | 31.7 MHz/mA | 21.0 MHz/mA | 28.2 MHz/mA | 22.4 MHz/mA |
| Tank term | −102.4 dBc/Hz | −102.8 dBc/Hz | −102.0 dBc/Hz | −102.0 dBc/Hz | −102.6 dBc/Hz |
| Varactor bias term | −107.7 dBc/Hz | −108.7 dBc/Hz | −107.0 dBc/Hz | −109.0 dBc/Hz | −106.9 dBc/Hz |
| Tail current term | −112.5 dBc/Hz | −112.6 dBc/Hz | −113.9 dBc/Hz | −110.7 dBc/Hz | −115.8 dBc/Hz |
| Estimate at 1 MHz (pn_dbc_hz) | −100.9 dBc/Hz | −101.5 dBc/Hz | −100.6 dBc/Hz | −100.8 dBc/Hz | −101.1 dBc/Hz |

These are the model bench's figures from `make model-data` on the tree of commit 02f1a72, and its 16 estimates at each corner are recorded in `doc/data/model-CORNER-estimate.txt`. The worst point lies in band 0 at mid range in every corner, where the tuning gain is steepest and the model's pushing is largest. There the model's K_I is its own, since the transistor pairs sit at the band points (19.6 MHz/mA in band 0 at vtune = vcc, 10.3 MHz/mA in band 3 at vtune = 0, at tt).

With the tail term and the 16 points added, the estimate first gave −97.8 dBc/Hz at tt, and with the tail filters −93.6 dBc/Hz at fast, where the varactor card's noise dominated band 0. Three changes brought it here. The gates of the bias copies that feed vb_dac are filtered, which cut the tail current noise by 9.5 to 14.8 dB. The tank noise decks use the varactor card's consistent noise equation. The varactor gate resistors are 12 kohm instead of 24 kohm, which cut the varactor bias noise by 2.6 to 2.9 dB. The notes on the tail noise filter, the varactor noise card and the varactor gate resistors give the runs.

A per-device listing of one tank noise run at tt (band 1, code 11, outside the bench) puts most of S_i in the lower colpitts devices, with their base resistances the largest part.

![Phase noise estimate against offset at each corner's worst point, with its three terms](phase_noise.png)

## Model

`revku_model` (`rtl/revku_model.sv`) is a timed real-number SystemVerilog model of the tank, detector and comparator, driven by the IP's ports (vtune as a real, band, on, code, vref and clk).
It gives the tank's differential amplitude and frequency, the phase-noise estimate above and the comparator output, so that the real `revku_cal` can calibrate it.

- Frequency: f = 1/(2π·√(L·C)), with C the sum of a rest capacitance, the bank bits and the varactor's capacitance under the swing.
  The varactor's capacitance against gate-to-well voltage is a floor and two tanh steps fitted to an AC sweep of the tuning block, and its first-harmonic value under a swing a is (2/π)∫C(v + a·cos θ)·sin²θ dθ.
  The rest capacitance falls as the tail current rises (the core's own pushing), at a slope C_PUSH of each band.
- Amplitude: A = K_FUND·R_p·(I_tail − I_KNEE) with K_FUND, R_p and I_KNEE of each band, and I_tail from a DC run of the core against code and each band's segment.
  After a code change the amplitude settles with the envelope time constant 2Q/ω0. Growth from rest is not modelled.
- Detector and comparator: the hold capacitor follows the peak at once and droops at 0.1 V/ns, and the comparator is strobed at the falling clock edge against (1 − 0.833)·vref single-ended.

The model bench (`scripts/model.py`, one command bench at each corner) sets every parameter from its own block runs at that corner: the coil's inductance, the tuning block's capacitance against bias and bank, each band's loaded tank, the tail current against code, the noise runs, and a pair of transistor transients at each band's calibration point, at codes 12 and 24.
The band 1 pair fixes the rest capacitance. Each pair fixes its band's amplitude law and pushing slope. Against the band 1 slope, a band's own slope moves its frequency at code 12 by under 0.05 % (tt), so the check below still tests the model's frequency.
The model's frequency is then compared with the code 12 transients of bands 0, 2 and 3.
The transients use a 1 ps trapezoidal step. The code 12 runs average over 100 periods or more, and the code 24 runs over 50 or more, which agrees with a full-length run within 2 ppm (tt, band 0).

| Check point (model bench) | tt model / transistors (GHz) | slow | fast | slow_hot | fast_cold |
|---|---|---|---|---|---|
| band 0, vtune = vcc | 14.546 / 14.503 | 14.006 / 13.958 | 15.156 / 15.101 | 13.959 / 13.910 | 15.213 / 15.169 |
| band 2, vtune = vcc/2 | 12.942 / 12.971 | 12.427 / 12.455 | 13.533 / 13.562 | 12.416 / 12.454 | 13.548 / 13.571 |
| band 3, vtune = 0 | 12.239 / 12.320 | 11.800 / 11.873 | 12.733 / 12.820 | 11.792 / 11.888 | 12.740 / 12.816 |
| Largest error | 0.66 % | 0.62 % | 0.67 % | 0.81 % | 0.59 % |

The transistor amplitudes of the pairs, from which each band's law is fitted, are the circles of the amplitude plot below. The recorded parameters of each corner are in `doc/data/model-CORNER.svh`, written by the model bench, with the transistor points and the 16 estimates beside them.

![Frequency against vtune for the four bands at each band's calibrated code; lines are the model, circles the transistor transients of the model bench](frequency_vtune.png)

![Amplitude against tail code in each band at the five corners; lines are the model, circles the transistor transients of the model bench](amplitude_code.png)

`make model-data` reruns the model bench at the five corners and records its parameters, points and estimates in `doc/data/`, and `make curves` draws these plots from them (it needs matplotlib). Both were run on the tree of commit 02f1a72.

## Amplitude after calibration under mismatch

`make mc-table DRAWS=1000` runs 1,000 calibrations of the model with `revku_cal` in each band at its calibration point (band 0 at vtune = vcc, bands 1 and 2 at vcc/2, band 3 at 0) at each corner, with that corner's recorded parameters and spreads and a fixed seed (20261), and `scripts/mc_table.py` tabulates them in `doc/data/mc-table.csv`.
Each draw sets one common error of the tail (fixed segment, band segments and units) and an independent error of each unit, from 20 fixed-seed operating-point samples of the tail current at each corner (`signoff sim signoff/revku.toml tail_current --corner CORNER --schematic --samples 20 --seed 1`): 2.8 to 3.2 % at code 0 and 3.1 to 3.8 % at code 31.
It also draws a comparator and detector offset from the trip bench's own samples (`signoff sim signoff/revku.toml trip --corner CORNER --samples N --seed 1`): 0.970 V mean and 19.5 mV sigma over 10 samples at tt, 0.986 V and 12.8 mV over 5 at slow_hot, and 0.944 V and 12.9 mV over 5 at fast_cold, differential at the tank. slow and fast were not sampled and take the tt figures.
The amplitude error is the final amplitude less the nominal trip amplitude of 0.9619 V. The tail samples were taken before the bias gate filters, which leave the DC unchanged. The parameters are those of `make model-data` on the tree of commit 02f1a72.

| Amplitude error, mean / 3 sigma (mV) | tt | slow | fast | slow_hot | fast_cold |
|---|---|---|---|---|---|
| band 0 | −11.5 / 70.2 | −8.6 / 67.3 | −13.7 / 69.9 | −2.6 / 59.1 | −34.3 / 49.5 |
| band 1 | −7.0 / 65.3 | −5.0 / 63.5 | −7.7 / 66.7 | 6.2 / 49.5 | −31.5 / 46.5 |
| band 2 | −5.7 / 64.1 | −3.9 / 63.0 | −7.1 / 65.8 | 8.3 / 48.8 | −30.1 / 44.9 |
| band 3 | −2.3 / 62.0 | −1.7 / 61.5 | 1.9 / 70.9 | 10.3 / 46.0 | 8.3 / 92.1 |

| Calibrated code (mean ± sigma) and amplitude range (V) | tt | slow | fast | slow_hot | fast_cold |
|---|---|---|---|---|---|
| band 0 | 18.6 ± 1.4, 0.880 to 1.022 | 19.8 ± 1.3, 0.885 to 1.030 | 18.0 ± 1.5, 0.868 to 1.012 | 24.9 ± 1.6, 0.898 to 1.012 | 16.8 ± 1.3, 0.876 to 0.973 |
| band 1 | 11.8 ± 1.7, 0.896 to 1.023 | 13.4 ± 1.6, 0.890 to 1.024 | 10.3 ± 1.8, 0.889 to 1.017 | 22.4 ± 2.0, 0.925 to 1.013 | 8.4 ± 1.5, 0.884 to 0.985 |
| band 2 | 9.9 ± 1.9, 0.891 to 1.022 | 11.6 ± 1.8, 0.890 to 1.035 | 8.0 ± 2.0, 0.888 to 1.031 | 23.8 ± 2.3, 0.921 to 1.013 | 5.0 ± 1.6, 0.885 to 0.977 |
| band 3 | 4.0 ± 2.1, 0.895 to 1.019 | 5.4 ± 2.1, 0.900 to 1.021 | 2.3 ± 2.1, 0.897 to 1.068 | 22.2 ± 2.8, 0.927 to 1.018 | 0.2 ± 0.7, 0.904 to 1.081 |

Every draw finished within 12 cycles, and none of the 20,000 left 0.8 to 1.1 V.
In band 3 at fast_cold the calibrated code sits at the bottom of the range (mean 0.2), where the amplitude at code 0 already lies above the trip, and the 3 sigma error grows to 92.1 mV.
At slow_hot the codes are highest (22 to 25), and the trip bench's higher mean there shifts the error up. At fast_cold its lower mean shifts the error down by about 30 mV in bands 0 to 2.

## Logic

`revku_cal` is 89 cells (20 flip-flops) after synthesis and 114 after placement and repair, in a core of 5240 um² (flow bench of the CI run above).
It goes through the kit's stock OpenROAD flow by `flow/run.sh` at a 10 ns clock, and the routed block is timed at the slow (1.08 V, 125 C) and fast (1.32 V, −40 C) libraries with a 5 % derate early and late.
Both corners use the platform's single set of extraction rules.

| Flow bench | slow | fast |
|---|---|---|
| Worst setup slack | 1.786 ns | 2.374 ns |
| Worst hold slack | 0.192 ns | 0.113 ns |

## Core layout

The core's two cells are drawn by `layout/core.tcl`, with the tail units as a 4 by 16 common-centroid array inside a ring of dummies, the segment devices as a second array on shared straps, and the Colpitts halves mirrored.
Both pass the kit's DRC deck and LVS in `signoff run signoff/revku_core.toml` (CI run above). The areas and wiring capacitance come from that layout and `signoff extract` of it. Every unit base line keeps an empty slot either side, which cost 10479 um² of the taildac (see the notes on the tail DAC layout and on trial settling).

| Cell | Area | Wiring capacitance |
|---|---|---|
| colpitts | 12492 um² | 216 fF |
| taildac | 58491 um² | 2981 fF (emp 124.7 fF, emn 121.8 fF) |

![Core layout](layout_core.png)

## Known limits

- The top-code start overdrives the core with the 41 uA LSB: at fast_cold the whole run reaches 1.506 V collector-emitter and 0.355 V base-collector forward in band 1, and 1.507 V and 0.415 V in bands 2 and 3, and at slow 0.304 V forward (CI run on ab253c2); the mismatch samples at tt reach 1.540 V and 0.335 V, which no row judges; on the earlier design, at tt band 3 reached 1.513 V and 0.339 V, and the crossings outside the lock up to 1.529 V and 0.362 V (runs outside CI). The tail reference follows the core's need over temperature but only 0.85 to 1.09 of it over process. Open, on the pending list.
- The swing after calibration is not held. With the code kept, vtune at either end, the other end of the temperature range or the other supply end take it out of 0.8 to 1.1 V (0.369 V to 1.480 V over every band and corner, `make range`), and band 3 at slow_hot held at −40 C and 3.465 V goes 0.305 V base-collector forward. Three attempts at the cause are recorded in the note on the swing after calibration. Open, on the pending list.
- Band 3 at fast_cold calibrates on code 1, while slow_hot ends on code 23 there.
- The tuning range is taken with the upper edges at code 16, the search's first trial, which reads them up to about 0.1 % high where the search ends under code 16 (bands 1 and 2 at fast and fast_cold).
- Trials are still moving at their strobes at slow_hot: 3.9 % to 4.7 % over the last nanosecond in bands 1 to 3, and 10.5 % in band 0, where the first trial regrows slowly after the step down from the top code (CI run on ab253c2), and 4.7 % at the ss_bcs_hot crossing (outside CI). At the other locked corners and band points the trials are flat to 0.33 %. The decisions were right in every run. The logic makes the next trial's bit at the strobe and the tail DAC layout spaces the unit base lines, which removed the dips that a bit switching off caused on the extracted core (see the note on trial settling). Open, on the pending list.
- The core current exceeds the 4 mA stretch row at slow_hot (4.48 mA).
- The phase-noise estimate is a Leeson estimate with baseband terms. It holds no cyclostationary noise and no flicker upconversion, and its tank noise factor counts the loading blocks' loss noise twice.
- The model's pushing between the band points is its own: transistor pairs exist only at the four band points, and the worst estimate lies at mid range in band 0, where the model's K_I (21 to 32 MHz/mA) lies above most of the transistor pairs' 6 to 27 MHz/mA at the band points.
- The Monte Carlo's tail spreads come from 20 operating-point samples of the tail at each corner, taken before the bias gate filters, which do not move the DC. Its trip spread was sampled at tt, slow_hot and fast_cold only, and slow and fast take the tt figures.
