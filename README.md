# Revku

Revku is a 13.5 GHz differential VCO for the transmit and receive synthesizers of a Ku-band point-to-point radio, in IHP SG13G2.
Its core is a cascode Colpitts stage: on each side two stacked npn13G2 devices share the tank swing, because the upper base is driven by a capacitive divider from the tank (about 0.6 of the swing) while the lower base is held at AC ground.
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

RESULTS_TABLE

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
| benches | ngspice testbenches (cal, tune, bias and the block benches) |
| scripts | the measurements of the cal and tune benches, and the probe list writer |
| signoff | the configuration, the locked limits and the pending list |
| tests | tests of the measurements and the logic, their cases, and the planted faults |
| doc | the design review table and the design notes |
