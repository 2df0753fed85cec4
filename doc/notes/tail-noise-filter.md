# Tail-current noise and the bias gate filters

The tail DAC copies the current that the bias block puts into vb_dac, about 27 times over at band 1, code 12.
Four PMOS copies feed vb_dac: M7 (gate pc), M21 (gate vgp, about 31 uA), M26 (gate pi, about 7 uA) and M31 (gate pi2, about 100 uA).
Their gates carried the noise of the PTAT core (M1 to M4, R1) and of the two rhigh scaling stages (M22, R15, R16, M25, M27, M30) straight into the tail.
At tt, band 1, code 12 the tail current is 3.69 mA with 0.561 nA/rtHz at 1 MHz, which the pushing of the tail turns into phase noise.

## Fix

Each of M21, M26 and M31 now sees its diode node through a 1 Mohm rhigh resistor, with a MIM capacitor from the gate to vcc.
The gates draw no current, so the DC into vb_dac does not move.
M7 stays on pc, since its path carried almost no noise.

| Device | Between | Size | Reason |
|---|---|---|---|
| R19 | vgp, vgp_filtered | rhigh 0.5 um x 308 um, 1.0 Mohm at tt | for a given corner frequency a larger R adds less noise |
| C5 | vcc, vgp_filtered | cap_cmim 40 um x 40 um, 2.4 pF | 57 kHz with R19 and the M21 gate |
| R20 | pi, pi_filtered | as R19 | as R19 |
| C6 | vcc, pi_filtered | cap_cmim 28 um x 28 um, 1.2 pF | 120 kHz, enough for the 7 uA copy |
| R21 | pi2, pi2_filtered | as R19 | as R19 |
| C7 | vcc, pi2_filtered | cap_cmim 40 um x 40 um, 2.4 pF | 40 kHz with the large M31 gate |

The corner frequencies were read from an AC sweep of each resistor, capacitor and copy transistor at tt, with the gate near its working voltage.

The size is a trade between noise and start-up, since the gates must slew by a whole Vgs through the resistors at power-up.
With 5 pF on the vgp and pi2 gates (32 kHz) the tail noise at fast, band 1 came out at 0.157 nA/rtHz, but the vb_dac current then took 60 us to settle at slow, half of the bias bench's 120 us ramp window.
With 2.4 pF it is 0.163 nA/rtHz and 35 us.

## Noise at 1 MHz

Each run is the tail-noise deck of the model benches (`noise v(tail) vcc lin 1 1meg 1meg`, output at 1 V per A) at tune 0.5, code 12.
"Before" uses the cells of the model run folder, "after" the same cells with the bias subcircuit replaced by the new build.
"Floor" is the same deck with noiseless, ideal filters on all four copy gates.

| Corner | Band | Tail current | Before | After | Reduction | Floor | Reduction at the floor |
|---|---|---|---|---|---|---|---|
| tt | 1 | 3.690 mA | 0.561 nA/rtHz | 0.143 nA/rtHz | 11.9 dB | 0.138 nA/rtHz | 12.2 dB |
| slow | 1 | 3.615 mA | 0.642 nA/rtHz | 0.122 nA/rtHz | 14.4 dB | 0.119 nA/rtHz | 14.6 dB |
| fast | 1 | 3.725 mA | 0.490 nA/rtHz | 0.163 nA/rtHz | 9.5 dB | 0.154 nA/rtHz | 10.0 dB |
| slow_hot | 1 | 3.691 mA | 0.550 nA/rtHz | 0.155 nA/rtHz | 11.0 dB | 0.152 nA/rtHz | 11.2 dB |
| fast_cold | 1 | 3.229 mA | 0.529 nA/rtHz | 0.129 nA/rtHz | 12.3 dB | 0.122 nA/rtHz | 12.7 dB |
| tt | 3 | 5.405 mA | 0.835 nA/rtHz | 0.202 nA/rtHz | 12.3 dB | 0.194 nA/rtHz | 12.7 dB |
| slow | 3 | 5.319 mA | 0.955 nA/rtHz | 0.173 nA/rtHz | 14.8 dB | 0.169 nA/rtHz | 15.0 dB |
| fast | 3 | 5.414 mA | 0.731 nA/rtHz | 0.230 nA/rtHz | 10.0 dB | 0.215 nA/rtHz | 10.6 dB |
| slow_hot | 3 | 5.414 mA | 0.817 nA/rtHz | 0.218 nA/rtHz | 11.5 dB | 0.212 nA/rtHz | 11.7 dB |
| fast_cold | 3 | 4.709 mA | 0.787 nA/rtHz | 0.183 nA/rtHz | 12.7 dB | 0.172 nA/rtHz | 13.2 dB |

The tail current moves by less than 0.002 %.
The smallest reduction is 9.5 dB, at fast in band 1.
Ideal filters would give only 10.0 dB there, because what is left is the tail DAC's own reference stack (QR1, QR2 and RR, 0.050 to 0.071 nA/rtHz each at tt and fast), its PMOS switches, and the drain noise of M31 and M21 (0.045 and 0.037 nA/rtHz at fast).
A further step would have to lower the noise of the vb_dac stack in the tail DAC.

## DC and start-up

The bias block has no enable, so the filters settle once, after the supply ramps, and en must wait for them.

The operating point of the bias bench circuit gives every output within 0.002 % of its value before the change at all five corners: vb_hi, vb_lo, vg_var, the vb_dac current and the det, cmp and buf currents.
The bias bench reports start_ok = 1 at every corner, with the same figures as before to the printed digits.

The time after which the vb_dac current stays within 1 % of its value at 120 us, after the 10 ns supply ramp of the bias bench:

| Corner | Before | After |
|---|---|---|
| tt | 0.9 us | 22.6 us |
| slow | 0.7 us | 34.7 us |
| fast | 1.0 us | 13.9 us |
| slow_hot | 1.2 us | 25.7 us |
| fast_cold | 0.7 us | 19.1 us |

## How the figures were made

All runs are on the work tree on top of fa65e9a, with `make build/xschem/bias.spice` after the edit.

```
signoff sim signoff/revku.toml bias --corner tt,slow,fast,slow_hot,fast_cold --out /work/runs/biasfilter/bias
signoff sim signoff/revku.toml model --corner tt --out /work/runs/biasfilter/model_tt
```

The model runs (one for each corner) were stopped once spec/model/CORNER/tail existed.
In a copy of that folder, with the tail-noise deck, `spice/coil.sp` and a point.spice such as `.param band1=0 band0=1 tune=0.5 code=12` (band 3: `band1=1 band0=1`):

```
SPICE_USERINIT_DIR=/work/runs/biasfilter/model_tt/spice ngspice -b tailnoise.sp
```

Contributions per device came from the same deck with `noise v(tail) vcc lin 1 1meg 1meg 1` and `print all`.
The settling time came from the bias bench deck of each corner with its control block replaced by the fast ramp alone (`tran 1n 120u 0 100n`) and `meas tran` on the last time that the vb_dac current is more than 1 % from its final value.
The DC check came from the same decks with `op` alone.
