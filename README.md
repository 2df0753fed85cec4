# Revku

Revku is a 13.5 GHz differential VCO for the transmit and receive synthesizers of a Ku-band point-to-point radio, in IHP SG13G2.
Its core is a cascode Colpitts stage: on each side two stacked npn13G2 devices share the tank swing, because the upper base is driven by a capacitive divider from the tank (about half of the swing, with the upper device's own Cbc) while the lower base is held at AC ground.
The tank is a lumped 0.6 nH coil with a Q of 12, tuned by a back-to-back sg13_hv MOS varactor and a 2-bit cap_cmim bank.
At enable, a SystemVerilog successive-approximation search sets a 5-bit tail DAC so that a peak detector and a latched comparator find the amplitude that the reference asks for.

```
 vtune band[1:0]          vcc (3.3 V)
     |     |                 |            8.4 ohm centre tap
  +--v-----v--+     +--------+--------+      +--------+
  |  tuning   |-----| tank  coil (Q12)|------| buffer |--> bufp/bufn (100 fF each)
  +-----------+     +--------+--------+      +--------+
                             |
  +--------+  vb_hi,vb_lo +--+------------------+
  |  bias  |------------->| core: colpitts     |
  +--------+  vb_dac      |       + taildac    |<---- on, code[4:0] (1.2 V)
       |                  +--------------------+              ^
       |                             |                        |
       |   vref -->+----------+ vpk  +------------+ cmp +-----+-----+
       +---------->| detector |----->| comparator |---->| revku_cal |<-- clk en rst_n
                   +----------+ vrp  +------------+     +-----------+--> done
```

## Results

Every figure below comes from the clean-clone CI run (`.ci/run`) of `signoff run signoff/revku.toml` on commit ab253c2, 2026-12-24, at the five locked corners. Its model bench gave the same phase-noise and model figures as `make model-data` on the tree of commit 02f1a72, which the datasheet's model sections record.

The run took 3228 s on 8 cores and used 255.5 core-minutes of processor time against the 220 that `.ci/run` prints, about 2,290 reference units with the speed reference at 6.7 s in the same hour (see ci_bench_time on the pending list).
It ended in SIGNOFF OPEN: every check passed but spec, and every row that spec failed is on the pending list, so the whole circuit is not signed off.
The pending misses in the table below come from the top-code start, which overdrives the core at fast_cold and slow, and from band 3 at fast_cold, which calibrates on code 1 (see the note on the top-code start). The misses of the swing after calibration follow in their own section.
The core (colpitts and taildac) is simulated from its extracted layout with wiring capacitance, and the other blocks (bias, tuning, buffer, detector, comparator, calibration logic) from their schematics.
Phase noise and the model's frequency error come from the model bench, the logic rows from the rtl and flow benches, all in the same CI run.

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
| Phase noise at 1 MHz, estimate at the worst of 16 tuning points (phase_noise) | at most -95 dBc/Hz | -100.9 | -101.5 | -100.6 | -100.8 | -101.1 | met |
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

Vce and Vbc are the intrinsic junction voltages that the kit's VBIC model reports for every HBT of the simulated netlist (vbe - vbc, and vbc): 97 HBTs on the extracted core, with the 46 dummies of the tail array counted apart.
The rows after calibration read the disabled state before enable and the calibrated state after the final code. The whole-run rows read everything after enable, the top-code start and the search included.
The tune bench takes each band's upper edge at code 16, the search's first trial, and its lower edge at code 28 (see the note on the tune edges).
In the disable bench the drops themselves reached 1.382 V and 0.181 V at fast_cold and 1.415 V and 0.128 V at slow_hot; its whole-run figures come from the top-code starts.

The band points calibrate band 0 at vtune = vcc, band 2 at vcc/2 and band 3 at 0, and run in CI at slow_hot and fast_cold, the corners that bind them. These vtune values are test points that bracket the tank's loss. In use the search runs with vtune held at vcc/2 and the synthesizer's loop open, and the loop moves vtune only after done.

| Band point | slow_hot: code, amplitude, vce_run_v, vbc_run_v | fast_cold: code, amplitude, vce_run_v, vbc_run_v |
|---|---|---|
| band 0, vtune = vcc | 25, 0.955 V, 1.474 V, 0.143 V | 17, 0.939 V, 1.488 V, 0.283 V |
| band 2, vtune = vcc/2 | 24, 0.978 V, 1.474 V, 0.166 V | 6, 0.952 V, **1.507 V**, **0.377 V** |
| band 3, vtune = 0 | 23, 1.002 V, 1.478 V, 0.193 V | **1**, 0.976 V, 1.492 V, **0.415 V** |

Every band point took 7 cycles. Frequency and amplitude are taken from the tank's differential voltage over the last 10 ns of the cal run.
The five mismatch samples at tt ended on codes 14, 7, 13, 12 and 14. Their whole-run figures, which no row judges, reached 1.540 V and 0.335 V (both in sample 2, which ends on code 7), from the same top-code start.
### Swing after calibration

The swing is not yet held after calibration. The search runs with vtune at vcc/2, and with the code kept, vtune, temperature and supply then move the swing out of 0.8 to 1.1 V.
The `moved` bench calibrates the whole circuit at vtune = vcc/2 and then steps vtune to 0 and to vcc. The `hold` bench takes the code that the search finds at the corner and holds it in the analog blocks at the other end of the temperature range at both supply ends, and at the other supply end, each from its own operating point, with vtune at 0, vcc/2 and vcc.
Band 1 runs in CI, and `make range` runs every band at every corner (note on the swing after calibration).
The figures come from `make range` on the tree of commit 45cc400, with colpitts and taildac extracted and the other blocks from their schematics, and the clean-clone CI run on 8b5ab85 gave the same figures in band 1.

| Row | Limit | tt | slow | fast | slow_hot | fast_cold | Status |
|---|---|---|---|---|---|---|---|
| Least amplitude with vtune at 0 and vcc (moved_amplitude_low) | at least 0.8 V | 0.853 | 0.875 | 0.794 | 0.866 | 0.824 | pending |
| Largest amplitude with vtune at 0 and vcc (moved_amplitude_high) | at most 1.1 V | 1.095 | 1.070 | 1.076 | 1.101 | 1.061 | pending |
| Fall from the calibrated amplitude (moved_swing_drop) | at most 2 % | 11.5 | 8.2 | 15.9 | 10.4 | 12.9 | pending |
| Rise from the calibrated amplitude (moved_swing_rise) | at most 5.5 % | 13.5 | 12.2 | 14.1 | 13.9 | 12.1 | pending |
| Highest HBT Vce with vtune moved (moved_vce) | at most 1.5 V | 1.361 | 1.377 | 1.345 | 1.440 | 1.369 | met |
| Highest HBT Vbc forward with vtune moved (moved_vbc) | at most 0.3 V | 0.087 | 0.204 | 0.036 | 0.130 | 0.142 | met |
| Least amplitude of the code held at the other ends (hold_amplitude_low) | at least 0.8 V | | 0.542 | | 0.921 | | pending |
| Largest amplitude of the code held at the other ends (hold_amplitude_high) | at most 1.1 V | | 1.106 | | 1.360 | | pending |
| Highest HBT Vce of the held code (hold_vce) | at most 1.5 V | | 1.454 | | 1.484 | | met |
| Highest HBT Vbc forward of the held code (hold_vbc) | at most 0.3 V | | 0.141 | | 0.236 | | met |

In every band at every corner the swing rises with vtune by 7 % to 17 % each way of its calibrated value. At ss a fixed code loses 31 % of its swing in band 1 from −40 C to 85 C and gains 23 % the other way, and a supply that rises across its range adds 5 % to 10 %.
In `make range` band 3 at slow_hot goes 0.305 V base-collector forward held at −40 C and 3.465 V, where its swing reaches 1.48 V, and band 3 calibrates on code 0 at fast and fast_cold with vtune at vcc/2.
Three attempts at the cause are recorded in the notes, and none holds the swing yet.

Designing runs outside CI are recorded in `doc/recorded-runs.md` and in the notes under `doc/notes/`.
The band points at tt, slow and fast, and the four crossings outside the lock (ss devices with bcs passives and ff devices with wcs passives, `make crossings`), were run once outside CI on the earlier design (before the make before break and the spaced base lines) and are recorded there: every row that the specification's limits hold after calibration is met at each of them, and the whole-run stress misses there come from the same top-code start.
Each search trial's swing is printed at its strobe, 1 ns and 2 ns before it. Over the last nanosecond before each strobe the swing moves by at most 0.33 % at tt, slow, fast and fast_cold, in the band points at fast_cold and in the mismatch samples, but by 3.9 % to 4.7 % at slow_hot in bands 1 to 3 and 10.5 % in band 0 (trial_final_drift_pct), and by 4.7 % at the ss_bcs_hot crossing outside CI. Those trials have not settled by the strobe (see the note on trial settling), which stays on the pending list.

## Core layout

The core's two leaf cells, colpitts and taildac, are drawn by one Magic script, `layout/core.tcl`, which `make layout` runs.
The script first has KLayout write every device from the kit's PCells into `build/layout/devices.gds` and reads them into Magic unchanged.
colpitts is drawn as one half placed outward from the centre line and its mirror image, with its devices in rows and every pin wired down to its own track in the channel under its row.
Its tank and emitter nets run on metal5 tracks next to the devices, two empty tracks away from every other net.
In taildac the 62 units stand in a common-centroid array of 4 by 16, emp and emn interleaved, inside a ring of dummies tied to gnd, and the nine Nx = 8 segment devices of each side (fixed segment and three band steps) stand in a second array, each with its resistor above it.
Both arrays are abutted cells on shared metal5 collector straps and metal3 base and emitter rails, so emp and emn never enter a channel. The switches, followers and reference below them are placed in rows with channels.
Nets that reach several rows, and the ports, run on metal4 spines at the sides, where the ports are labelled.
Device sizes, and the device count of every segment, are kept in one table at the top of the script.
`signoff run signoff/revku_core.toml` checks both cells against the kit's KLayout deck and their schematics, and runs the core start-up row on the extracted netlists.
`make picture` draws `doc/layout_core.png` from the built GDS.

![Core layout](doc/layout_core.png)

The figures come from the clean-clone CI run on ab253c2, whose revku_core sign-off passed DRC, LVS, core start-up at the five corners and the planted fault, and the wiring capacitance from `signoff extract` of the same layout, summed over every extracted capacitor. The unit base lines of the taildac keep an empty slot either side, which takes the cell from 48012 um² to 58491 um² (see the notes on the tail DAC layout and on trial settling).

| Cell | DRC | LVS | Area | Wiring capacitance |
|---|---|---|---|---|
| colpitts | clean | match | 12492 um² | 216 fF |
| taildac | clean | match | 58491 um² | 2981 fF |

The core bench holds the drawn core with the coil, the tuning block and the bias block, and the last two come from their schematics.
The planted layout fault (one tail unit's degeneration left unjoined) is caught by LVS.

## Model

`revku_model` (`rtl/revku_model.sv`) is a timed real-number SystemVerilog model of the tank, detector and comparator, driven by the IP's own ports.
The model bench (`scripts/model.py` with the decks in `benches/model/`) sets its parameters at each corner from block runs on the same netlists that CI signs off: the coil, an AC sweep of the tuning block, each band's loaded tank, the tail current against code, .noise runs of the core into an AC-shorted tank, of the varactor bias and of the tail current, and a pair of transistor transients at each band's calibration point.
It then calibrates the model with the real `revku_cal` in Icarus in every band at vtune = 0, vcc/2, vcc and the band's steepest point, prints the worst Leeson estimate of the phase noise at 1 MHz with its tank, varactor bias and tail current terms, and compares the model's frequency with the code 12 transients of bands 0, 2 and 3.
The estimate ignores cyclostationary noise and flicker upconversion.
The planted circuit fault for the model (`tests/faults/bias_filter_short.patch`, the vg_var filter resistor drawn a hundred times too short) raises the varactor bias noise at 1 MHz, and the estimate then misses the phase-noise row. The clean-clone CI run on ab253c2 caught it.

## Logic benches and flow

The `rtl` bench (`benches/rtl/run.sh`) runs two Icarus testbenches.
`tb_revku.sv` closes the loop from `revku_cal` through the model and checks every trip point (final codes 0 to 31), a search in each band, and en dropped or rst_n asserted after each of edges 0 to 8, with the 12-cycle and settling rows on every search.
`tb_reset.sv` holds `revku_cal` in reset with en and cmp at 0, 1 and x, releases it with en low, and counts every sample with an unknown output.
The planted logic fault (`tests/faults/cal_trial_kept.patch`, the LSB trial kept whatever the comparator says) is caught by the bench's final-code checks.

The `flow` bench (`flow/run.sh`, `make flow`) takes `revku_cal` through the kit's stock OpenROAD flow (`flow/config.mk`, `flow/revku_cal.sdc`) at a 10 ns clock, with repair at the slow and fast corners together, clock-tree clusters of at most 8 sinks and the routing tracks on the cells' grid.
It then reads the routed block with the flow's own parasitics once with the slow and once with the fast library, each with a 5 % derate early and late, and prints the worst slack over both, the derate and the count of routing, antenna and open-net violations.
The platform has one set of extraction rules, so both corners take the same parasitics.
The flow's `6_final.gds` is not checked by the kit's DRC deck or by LVS, and the flow's own `make lvs` fails as installed and is not used.

## Use

Set up and run the whole circuit at the typical corner, then the project's tests:

```
make sim
make test
```

`make` builds every netlist, the core layout, the calibration logic for ngspice's d_cosim and the probe list of the whole-circuit bench.
The sign-off of the project is `signoff run` on each configuration in `signoff/` (`revku.toml` for the whole circuit, `revku_core.toml` for the drawn core), which `.ci/run` calls on every landing after `make`.
The project needs the `signoff` command installed on the machine, next to ngspice 45 with its Icarus adapter, Icarus Verilog, xschem, Magic, Netgen, KLayout, Yosys, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, and the IHP SG13G2 kit under `PDK_ROOT`.
Only a run whose last line is SIGNOFF PASS is signed off.
Rows that are not met yet, and parts that are not built yet, are listed with their reasons in `signoff/pending`.

Other targets, outside CI, whose results are recorded in the datasheet and in `doc/recorded-runs.md`:

| Target | Does |
|---|---|
| `make rtl-bench` | the logic benches around the model |
| `make flow` | the OpenROAD flow of `revku_cal` and its timing |
| `make mc` | 1,000 calibrations of the model under tail DAC mismatch and comparator offset (`MODEL_PARAMS=doc/data/model-slow.svh CORNER=slow VDD=3.135 BAND=0` for another corner and band) |
| `make -j 6 mc-table DRAWS=1000` | the Monte Carlo in four bands at five corners, tabulated in `doc/data/mc-table.csv` by `scripts/mc_table.py` |
| `make model-data` | the model bench at the five corners, recording its parameters, transistor points and estimates in `doc/data/` |
| `make range` | the moved and hold benches in every band at every corner, with `JOBS` runs at once (about 5 core-hours with the speed reference at 7 s) |
| `make crossings` | the cal and core benches at the four crossings of process and passives outside the lock (`scripts/crossings.py` writes their configurations) |
| `make curves` | the datasheet's plots from `doc/data/`, with matplotlib |
| `make picture` | the picture of the core layout |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells: colpitts, taildac, bias, tuning, detector, comparator, buffer |
| spice | core, coil, calibration logic wrapper and the top cell `revku` |
| rtl | `revku_cal`, its d_cosim wrapper and the model `revku_model` |
| benches | ngspice testbenches (cal, moved, tune, bias, core and the block benches), the hold bench's deck (`hold/`), the model bench's decks and Icarus bench (`model/`), and the logic benches and Monte Carlo (`rtl/`) |
| flow | the OpenROAD flow script, its configuration, constraints and timing scripts |
| scripts | the measurements of the cal, moved, tune, core and model benches, the hold bench, the probe list writer and the curve plotter |
| signoff | the configurations, the locked limits and the pending list |
| layout | the Magic script of the core and the picture generator |
| tests | tests of the measurements and the logic, their cases, and the planted faults |
| doc | the datasheet, its plots and recorded model data, the design review table and the design notes |
