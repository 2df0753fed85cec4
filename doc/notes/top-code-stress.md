# Stress of the top-code start with the 41 uA LSB

The search applies code 31 at edge 0 for 20 ns before its first trial, so that the core starts at the weakest corner. With the band steps the LSB went from about 20 uA to 41 uA per side, so code 31 now adds about 1.27 mA per side over code 0 where it added 0.6 mA. In band 1 at mid tuning the top-code start now sets the whole-run stress at every corner (clean-clone CI run on commit c88dd50, cal bench, extracted core):

| Corner | Code | vce_startup_v | vbc_startup_v | vce_run_v | vbc_run_v |
|---|---|---|---|---|---|
| tt | 12 | 1.483 V | 0.275 V | 1.497 V | 0.292 V |
| slow | 13 | 1.481 V | 0.290 V | 1.499 V | 0.322 V |
| fast | 10 | 1.474 V | 0.270 V | 1.488 V | 0.286 V |
| slow_hot | 24 | 1.479 V | 0.121 V | 1.492 V | 0.152 V |
| fast_cold | 8 | 1.494 V | 0.339 V | 1.509 V | 0.357 V |

The five mismatch samples at tt reach 1.512 V and 0.331 V over the whole run. The devices after calibration stay at 1.43 V and 0.20 V or less.

Cause. The top code must give band 3 a loop gain near 1.5 at slow_hot, while the reference follows the need over process only from 0.85 to 1.09 (see the note on the reference against the process corner). The wider LSB took up the rest of the band 3 spread, and the top code now overdrives every other corner during the first 20 ns.

Fix (not yet made). Two ways are open: a start code that depends on the band (the top code only where band 3 needs it, a lower one in bands 0 to 2), which changes the calibration logic and the plan's sequence, or a reference that tracks process as well as temperature, so that the LSB can go back toward 20 uA.

## Settling of the trials at slow_hot

At slow_hot the amplitude is still rising at the strobe after each step down from a high code. The cal bench's trial figures in the same CI run change by 23 % to 40 % between 2 ns before the strobe and the strobe (trial_drift_pct), in every band, with band 0 at code 16 reading 0.18 V and then 0.30 V. The decisions were still right, because those trials read well under the trip, but the plan asks every trial to have settled by its strobe, so this is open too. It comes from the same low loop gain at slow_hot that the top code is there for.

Later runs traced most of this to the tail DAC: a bit that switched off pulled the bases of the bits that stayed on down with it through the layout, and the next bit made only after the last one broke. Both are mended, and what remains is in the note on trial settling.
