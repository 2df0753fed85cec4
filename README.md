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

Every figure below comes from the clean-clone CI run (`.ci/run`, 1395 s on 8 cores) of `signoff run signoff/revku.toml` and `signoff run signoff/revku_core.toml` on commit 72b2a52, 2026-12-22. Both ended in SIGNOFF PASS.
The core (colpitts and taildac) is simulated from its extracted layout with wiring capacitance, and the other blocks (bias, tuning, buffer, detector, comparator, calibration logic) from their schematics, as the plan keeps them.
Phase noise and the model's frequency error come from the model bench, the logic rows from the rtl and flow benches, all in the same CI run.
The datasheet, `doc/datasheet.md`, gives every row with its source and run, the phase-noise estimate, the model, the calibration Monte Carlo and the main curves.

| Row | Limit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| Frequency, band 1, vtune = vcc/2 (function_tt) | 13.2 to 13.8 GHz | 13.472 | | | extracted core | met |
| Calibrated code (function) | 1 to 30 | 18 | 14 | 16 | extracted core | met |
| Lowest frequency (cover_low) | at most 13.2 GHz | 12.366 | 11.922 | 12.863 | extracted core | met |
| Highest frequency (cover_high) | at least 13.8 GHz | 14.569 | 14.029 | 15.164 | extracted core | met |
| Smallest band overlap (cover_overlap) | at least 0 MHz | 224 | 137 | 315 | extracted core | met |
| Supply pushing (pushing) | at most 150 MHz/V | 26.2 | 23.6 | 25.8 | extracted core | met |
| Differential amplitude (amplitude) | 0.8 to 1.1 V | 0.967 | 0.970 | 0.949 | extracted core | met |
| Amplitude, 5 mismatch samples at tt (amplitude_mismatch) | 0.8 to 1.1 V | 0.938 to 1.011 | | | extracted core | met |
| Highest HBT Vce after calibration (vce_peak) | at most 1.5 V | 1.335 | 1.350 | 1.336 | extracted core | met |
| Highest HBT Vbc forward after calibration (vbc_forward) | at most 0.3 V | 0.058 | 0.209 | 0.005 | extracted core | met |
| Cycles to the final code (cal_cycles) | at most 12 | 7 | 7 | 7 | extracted core | met |
| Amplitude 20 ns after the final code (settling) | at least 90 % | 99.98 | 99.96 | 99.99 | extracted core | met |
| Power (power) | at most 80 mW | 57.0 | | | extracted core | met |
| Core current (core_current, stretch) | at most 4 mA | 3.86 | 3.91 | 3.73 | extracted core | printed |
| Bias start-up (bias_startup) | 1 | 1 | 1 | 1 | schematic | met |
| Drawn core start-up (core_startup) | 1 | 1 | 1 | 1 | extracted core | met |
| Phase noise at 1 MHz, estimate (phase_noise) | at most -95 dBc/Hz | -100.8 | -101.4 | -98.6 | model | met |
| Phase noise at 1 MHz (phase_noise_stretch) | at most -100 dBc/Hz | -100.8 | -101.4 | -98.6 | model | printed, missed at fast |
| Model frequency error at three tuning points (model_frequency) | at most 1 % | 0.597 | 0.597 | 0.579 | model | met |
| Logic bench around the model, failures and checks (logic_bench, logic_checks) | 0, at least 1 | 0, 648 | | | model | met |
| Reset test, unknown outputs (logic_reset) | 0 | 0 | | | RTL | met |
| Setup and hold slack, slow and fast, 5 % derate (flow_setup, flow_hold, flow_derate) | at least 0 ns, 5 % | 2.810, 0.118, 5 | | | routed logic | met |
| Routing violations (flow_violations) | 0 | 0 | | | routed logic | met |

Vce and Vbc are the intrinsic junction voltages that the kit's VBIC model reports for every HBT of the IP (vbe - vbc, and vbc), scanned over the disabled state before enable and the calibrated state after the final code.
The same scan over the whole run after enable, which has no row of its own but must meet the same limits, gave these figures.

| Whole run after enable | tt | slow | fast |
|---|---|---|---|
| Highest Vce (vce_run_v) | 1.385 V | 1.413 V | 1.391 V |
| Highest Vbc forward (vbc_run_v) | 0.135 V | 0.237 V | 0.102 V |

Frequency and amplitude are taken from the tank's differential voltage over the last 10 ns of the cal run.
The five mismatch samples at tt ended on codes 24, 12, 24, 20 and 20.
The core bench started band 3 at vtune = 0 in 10.4, 7.2 and 12.2 ns and band 0 at vtune = vcc in 6.4, 6.0 and 6.5 ns at tt, slow and fast, against 20 ns.
In that CI run each cal run took 6.5 to 9.5 minutes, each tune run 9 to 9.5 minutes, each model run 3.5 to 4 minutes and each core run 3.5 to 5 minutes, with both configurations side by side on 8 cores.
Designing runs outside CI, and the crossings of the ranges, are recorded in `doc/recorded-runs.md`.
At the crossings of process and temperature the whole circuit fails: with ss devices at 85 C the core does not start, and with ff devices at −40 C calibration ends on code 0 above the amplitude limit. The tail current moves by a factor of 2.2 there, against a DAC range of 1.4 times; the fault is open and on the pending list.

## Core layout

The core's two leaf cells, colpitts and taildac, are drawn by one Magic script, `layout/core.tcl`, which `make layout` runs.
The script first has KLayout write every device from the kit's PCells into `build/layout/devices.gds`, reads them into Magic unchanged, places them in rows and wires every pin down to its own track in the channel under its row.
The tank and emitter nets run on metal5 tracks next to the devices, two empty tracks away from every other net, and their spines sit at the side where no other track crosses them.
The other nets run on metal3 tracks, and nets that reach several channels, and the ports, run on metal4 spines at the sides, where the ports are labelled.
colpitts is drawn as one half placed outward from the centre line and its mirror image.
The tail units sit in a common-centroid array of 4 by 16 with the emp and emn units interleaved like a chequerboard and a ring of dummies tied to gnd.
Device sizes are kept in one table at the top of the script.
`signoff run signoff/revku_core.toml` checks both cells against the kit's KLayout deck and their schematics, and runs the core start-up row on the extracted netlists.
`make picture` draws `doc/layout_core.png` from the built GDS.

![Core layout](doc/layout_core.png)

These figures come from the same CI run of `signoff run signoff/revku_core.toml`.

| Cell | DRC | LVS | Area | Wiring capacitance |
|---|---|---|---|---|
| colpitts | clean | match | 12492 um² | 216 fF |
| taildac | clean | match | 96328 um² | 2708 fF |

The core bench holds the drawn core with the coil, the tuning block and the bias block, and the last two come from their schematics.
The planted layout fault (one tail unit's degeneration left unjoined) is caught by LVS.

## Model

`revku_model` (`rtl/revku_model.sv`) is a timed real-number SystemVerilog model of the tank, detector and comparator, driven by the IP's own ports.
The model bench (`scripts/model.py` with the decks in `benches/model/`) sets its parameters at each corner from block runs on the same netlists that CI signs off: the coil, an AC sweep of the tuning block, the loaded tank's AC loss, the tail current against code, a .noise run of the core into an AC-shorted tank, a .noise run of the varactor bias, and two transistor transients in band 1.
It then calibrates the model with the real `revku_cal` in Icarus, prints the Leeson estimate of the phase noise at 1 MHz, and compares the model's frequency with transistor transients at three tuning points in bands 0, 2 and 3 that no parameter came from.
The estimate ignores cyclostationary noise and flicker upconversion.
The planted circuit fault for the model (`tests/faults/bias_filter_short.patch`, the vg_var filter resistor drawn a hundred times too short) raises the varactor bias noise at 1 MHz from 12 to 60 nV/rtHz at fast, and the estimate then misses the phase-noise row there (-90.5 dBc/Hz in a run outside CI).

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
| `make mc` | 1,000 calibrations of the model under tail DAC mismatch and comparator offset (`MODEL_PARAMS=doc/data/model-slow.svh` for another corner) |
| `make model-data` | the model bench at the three corners, recording its parameters and transistor points in `doc/data/` |
| `make curves` | the datasheet's plots from `doc/data/`, with matplotlib |
| `make picture` | the picture of the core layout |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells: colpitts, taildac, bias, tuning, detector, comparator, buffer |
| spice | core, coil, calibration logic wrapper and the top cell `revku` |
| rtl | `revku_cal`, its d_cosim wrapper and the model `revku_model` |
| benches | ngspice testbenches (cal, tune, bias, core and the block benches), the model bench's decks and Icarus bench (`model/`), and the logic benches and Monte Carlo (`rtl/`) |
| flow | the OpenROAD flow script, its configuration, constraints and timing scripts |
| scripts | the measurements of the cal, tune, core and model benches, the probe list writer and the curve plotter |
| signoff | the configurations, the locked limits and the pending list |
| layout | the Magic script of the core and the picture generator |
| tests | tests of the measurements and the logic, their cases, and the planted faults |
| doc | the datasheet, its plots and recorded model data, the design review table and the design notes |
