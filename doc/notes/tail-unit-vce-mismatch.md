# Tail unit collector-emitter voltage during the search under mismatch

In the cal bench at fast on the extracted core, mismatch sample 5 reached 1.514 V collector-emitter on the bit-0 tail unit QUP0_0 at 25.9 ns, while the search tried code 16. The vce_run_v figure covers the whole run after enable and must stay under the 1.5 V of the vce_peak row, which reads only the idle and calibrated windows.

| Run (cal, extracted core, fast) | Code | vce_max_v (V) | vce_run_v (V) |
|---|---|---|---|
| nominal | 10 | 1.340 | 1.410 |
| sample 1 | 8 | 1.371 | 1.449 |
| sample 2 | 4 | 1.360 | 1.446 |
| sample 3 | 4 | 1.361 | 1.449 |
| sample 4 | 12 | 1.376 | 1.418 |
| sample 5 | 16 | 1.449 | 1.514 |

- The same sample gave the highest vce_max_v (1.449 V, also on QUP0_0) and the highest idle figure (1.431 V) of the ten samples.
- The slow samples reached at most 1.482 V (sample 2, core upper device).

The design was not changed. The bit-0 units need more collector-emitter headroom at fast, where the supply is 3.465 V.

After the fixed segment was lowered to 3.5 um and the detector and buffer changed, the same five samples were rerun at slow and fast (recorded runs, mismatch at slow and fast with those changes). Fast sample 5 now ends on code 20 with vce_run_v 1.497 V, again on a bit-0 unit (QUN0_0), 3 mV under the limit; every other run stays at or under 1.446 V. The limit is met, but by a thin margin: the bit-0 units still have the least collector-emitter headroom at fast.
