# Base-collector forward bias at start-up under mismatch

The cal bench prints vbc_run_v, the highest base-collector forward voltage of any HBT over the whole run after enable. It has no row of its own but must stay under the same 0.3 V. In the mismatch samples at slow and fast on the extracted core, five of ten samples went over it, each at the top code during start-up, before the search begins.

| Run (cal, extracted core) | vbc_run_v (V) | Device | Time |
|---|---|---|---|
| slow, nominal | 0.272 | detector Q1 | start-up |
| slow, sample 1 | 0.337 | buffer follower QP | 13.4 ns, code 31 |
| slow, sample 2 | 0.304 | detector Q1 | 12.5 ns, code 31 |
| slow, sample 3 | 0.304 | detector Q2 | 12.4 ns, code 31 |
| fast, nominal | 0.248 | detector Q1 | start-up |
| fast, sample 2 | 0.306 | detector Q1 | 13.4 ns, code 31 |
| fast, sample 3 | 0.301 | detector Q2 | 14.3 ns, code 31 |

- The locked vbc_forward row reads the idle and calibrated windows only, and it was met in every sample (at most 0.262 V).
- The nominal runs leave only 28 mV (slow) and 52 mV (fast) at start-up, so the mismatch of one device is enough to cross 0.3 V. The buffer follower at slow had already needed its base level lowered for the top-code swing.

The design was not changed. A lower top-code amplitude, or more base-collector headroom on the detector pair and the buffer followers, would restore the margin.
