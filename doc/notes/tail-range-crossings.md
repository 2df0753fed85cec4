# Tail current range at the crossings of process and temperature

The cal bench at the six crossings (recorded runs, crossings on the final design) fails at four of them. With ss devices at 85 C the core does not oscillate at all: the search ends on code 31 with 0.3 uV (ss_bcs_hot), or the post finds fewer than 100 periods at the end (ss_hot). With ff devices at -40 C and bcs passives (ff_cold) code 0 already gives 1.30 to 1.37 V, over the 1.1 V limit, with vce_run_v up to 1.64 V on the core upper device. ss_bcs_cold and ff_wcs_cold also end on code 0, with 1.00 to 1.07 V. ff_wcs_hot meets every row on code 28.

Cause. The tail_current bench (schematic taildac, `signoff sim --schematic` with the crossing configuration) gives per side:

| Corner | Code 0 (mA) | Code 31 (mA) | LSB (uA) | Base line (V) | Degeneration (mV) |
|---|---|---|---|---|---|
| slow (ss, -40 C) | 1.625 | 2.247 | 20.1 | 0.954 | 106.5 |
| fast (ff, 85 C) | 1.479 | 2.091 | 19.7 | 0.777 | 78.3 |
| ss_hot | 0.955 | 1.396 | 14.2 | 0.772 | 62.3 |
| ss_bcs_hot | 0.943 | 1.397 | 14.6 | 0.759 | 49.8 |
| ff_cold | 2.044 | 2.807 | 24.6 | 0.948 | 109.8 |
| ff_wcs_cold | 1.791 | 2.453 | 21.3 | 0.952 | 116.8 |
| ss_bcs_cold | 1.828 | 2.539 | 22.9 | 0.949 | 98.9 |
| ff_wcs_hot | 1.440 | 2.022 | 18.8 | 0.792 | 116.6 |

The tail current falls with temperature (the base line drops from 0.95 V to 0.76 to 0.79 V) and is lower with ss than with ff devices. The locked corners pair ss with -40 C and ff with 85 C, so the two shifts cancel there and code 0 sits at 1.48 to 1.63 mA. At the crossings they add: code 0 spans 0.94 to 2.04 mA, a factor of 2.2, while the DAC spans only 1.4 to 1.5 times from code 0 to code 31. The core needs about 1.8 to 1.9 mA for the trip amplitude at the locked corners. At ss_hot even code 31 gives 1.40 mA, under the start-up current, and at ff_cold code 0 gives 2.04 mA, above what the trip amplitude needs.

The tune bench read a frequency at ss_hot and ss_bcs_hot from the ringing of the kicked tank, which decays there. Its measurement now requires the swing to hold over the run, so the tune figures at those crossings are no longer reported. The tune bench at the locked slow_hot corner (ss devices, wcs passives, 85 C) fails in the same way: every run rings down (recorded runs, benches on the shared oscillator subcircuit).

Fix (not yet attempted). The tail reference must hold the current against the device corner and follow the core's need over temperature, for example a reference voltage over rppd in place of the Vbe of the tail follower chain, with the temperature slope that the startup runs at -40 C and 85 C ask for; or the DAC range must grow to about 2.5 times, which doubles the LSB and the amplitude step. Either changes the drawn tail DAC and needs its layout redone.

The tail_current bench reads an internal node of the tail DAC (the emitter of the fixed segment), which the extracted netlist does not keep, so it runs only with `--schematic`.
