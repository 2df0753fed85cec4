# Runs outside CI

These runs are made once by hand with `signoff sim signoff/revku.toml BENCH --corner tt` on the schematic, and are not part of CI. Each is rerun when its blocks change.

| Bench | Purpose | Figures at tt | CPU time |
|---|---|---|---|
| tail | base-line kick when bit 3 (8 units) switches on at code 16, design review DR-5 | dip 11.0 mV, error at the strobe 5 ns later 0.17 mV, final shift 0.19 mV | 1 min |
| step | band 1 at vtune = vcc/2 and code 9 at a 1 ps and a 2 ps step, trapezoidal, 100 periods, DR-9 | 13.388 GHz at 1 ps, 13.365 GHz at 2 ps, shift -0.17 % | 2.3 min |

The strobe error of the tail run is 0.17 % of the 0.1 V unit degeneration, far below the quarter LSB that the error budget allows.
The step run shows why the tune bench keeps a 1 ps step: 2 ps would take a sixth of the 1 % that the model's frequency row allows.
