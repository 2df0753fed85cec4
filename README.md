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

Every figure below is from the transistor-level schematic (no layout is extracted yet) and comes from the CI run of `signoff run signoff/revku.toml` on 2026-12-21.
Phase noise and the model's frequency error come from the model, which is not built yet.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Frequency, band 1, vtune = vcc/2 (function_tt) | 13.2 to 13.8 GHz | 13.38 | | | met |
| Calibrated code (function) | 1 to 30 | 14 | 31 | stopped | pending |
| Lowest frequency (cover_low) | at most 13.2 GHz | 12.39 | 11.92 | stopped | pending |
| Highest frequency (cover_high) | at least 13.8 GHz | 14.35 | 13.77 | stopped | pending |
| Smallest band overlap (cover_overlap) | at least 0 MHz | 283 | 192 | stopped | pending |
| Supply pushing (pushing) | at most 150 MHz/V | 28.4 | 26.6 | stopped | pending |
| Differential amplitude (amplitude) | 0.8 to 1.1 V | 0.976 | 0.817 | stopped | pending |
| Amplitude, 5 mismatch samples (amplitude_mismatch) | 0.8 to 1.1 V | 0.960 to 1.007 | | | met |
| Highest HBT Vce (vce_peak) | at most 1.5 V | 1.357 | 1.317 | stopped | pending |
| Highest HBT Vbc forward (vbc_forward) | at most 0.3 V | 0.210 | 0.193 | stopped | pending |
| Cycles to the final code (cal_cycles) | at most 12 | 7 | 7 | stopped | pending |
| Amplitude 20 ns after the final code (settling) | at least 90 % | 99.998 | 99.9996 | stopped | pending |
| Power (power) | at most 80 mW | 53.7 | | | met |
| Core current (core_current, stretch) | at most 4 mA | 3.997 | 3.67 | stopped | printed |
| Bias start-up (bias_startup) | 1 | 1 | 1 | 1 | met |
| Phase noise at 1 MHz (phase_noise) | at most -95 dBc/Hz | | | | pending, model |
| Model frequency error (model_frequency) | at most 1 % | | | | pending, model |

Vce and Vbc are the intrinsic junction voltages that the kit's VBIC model reports for every HBT of the IP (vbe - vbc, and vbc), scanned over the disabled state before enable and the calibrated state after the final code.
Frequency and amplitude are taken from the tank's differential voltage over the last 10 ns of the run.
"stopped" means the transient stops at its first time point at 85 C, because of the kit's varactor model (see the design note on the varactor model above 45 C).
At the slow corner the search ends on the top code, so the calibrated amplitude there is set by the tail DAC's range, not by the search.
That CI run took 1368 s on 8 cores, of which the cal runs (tt, slow and five mismatch samples at tt) and the tune runs took about 22 minutes side by side.
The start-up peaks at the top code, which have no row, were 1.417 V Vce and 0.311 V Vbc at tt, and 1.322 V and 0.601 V at slow.

## Core layout

The core's two leaf cells, colpitts and taildac, are drawn by one Magic script, `layout/core.tcl`, which `make layout` runs.
The script first has KLayout write every device from the kit's PCells into `build/layout/devices.gds`, reads them into Magic unchanged, places them in rows and wires every pin on metal4 down to its own metal3 track in the channel under its row.
Nets that reach several channels, and the ports, run on metal4 spines at the sides, where the ports are labelled.
The tank and emitter nets take the tracks nearest the devices, with an empty track on each side.
colpitts is drawn as one half placed outward from the centre line and its mirror image.
The tail units sit in a common-centroid array of 4 by 16 with the emp and emn units interleaved like a chequerboard and a ring of dummies tied to gnd.
Device sizes are kept in one table at the top of the script.
`signoff run signoff/revku_core.toml` checks both cells against the kit's KLayout deck and their schematics, and runs the core start-up row on the extracted netlists.
`make picture` draws `doc/layout_core.png` from the built GDS.

![Core layout](doc/layout_core.png)

These figures come from `signoff run signoff/revku_core.toml` and from `signoff sim signoff/revku.toml tune --corner tt`, both on the extracted core with the other blocks from their schematics.

| Cell or bench | Figure | tt | slow | fast |
|---|---|---|---|---|
| colpitts | DRC, LVS | clean, match | | |
| colpitts | area, wiring capacitance | 11292 um², 216 fF | | |
| taildac | DRC, LVS | clean, match | | |
| taildac | area, wiring capacitance | 68834 um², 2274 fF | | |
| core | start-up in band 3 at vtune = 0 | 10.8 ns | 16.6 ns | 7.3 ns |
| core | start-up in band 0 at vtune = vcc | 5.9 ns | 8.1 ns | 4.3 ns |
| tune | lowest and highest frequency | 12.17 and 14.03 GHz | | |

The schematic tune run at tt gave 12.39 and 14.35 GHz, so the extracted wiring moves the range down by 1.8 to 2.2 %.

## Use

Set up and run the whole circuit at the typical corner, then the project's tests:

```
make sim
make test
```

`make` builds every netlist, the calibration logic for ngspice's d_cosim and the probe list of the whole-circuit bench.
The sign-off of the project is `signoff run signoff/revku.toml`, which `.ci/run` calls on every landing after `make`.
The project needs the `signoff` command installed on the machine, next to ngspice 45 with its Icarus adapter, Icarus Verilog, xschem, and the IHP SG13G2 kit under `PDK_ROOT`.
Only a run whose last line is SIGNOFF PASS is signed off.
Rows that are not met yet, and parts that are not built yet, are listed with their reasons in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells: colpitts, taildac, bias, tuning, detector, comparator, buffer |
| spice | core, coil, calibration logic wrapper and the top cell `revku` |
| rtl | `revku_cal` and its d_cosim wrapper |
| benches | ngspice testbenches (cal, tune, bias, core and the block benches) |
| scripts | the measurements of the cal and tune benches, and the probe list writer |
| signoff | the configurations, the locked limits and the pending list |
| layout | the Magic script of the core and the picture generator |
| tests | tests of the measurements and the logic, their cases, and the planted faults |
| doc | the design review table and the design notes |
