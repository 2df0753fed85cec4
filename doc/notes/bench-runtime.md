# Run time of the transistor benches

The whole-circuit run is dominated by the evaluation of the MOS models. A profile of 3 ns of the core at tt spent 7.7 s of 11.2 s loading the matrix, and removing the 24 MOS of the tail DAC alone cut the run from 12 s to 5.3 s. The PSP models cost roughly four times an npn13G2 and the r3_cmc resistors about as much as an npn13G2 each.

We took these steps, each checked in a short run at tt:
- one degeneration resistor for each bit of the tail DAC instead of one per unit (62 resistors became 10);
- kit inverters rather than buffers at the output ports of the calibration logic, with the inversion taken back in its d_cosim wrapper, and no cells at its input ports, where the bridges read the nets directly (44 MOS became 14);
- a resistor-loaded level shifter for each bank bit instead of a cross-coupled one (12 MOS became 6);
- edge 0 of the cal bench at 5 ns, and the run ended 30 ns after the final code (116 ns became 106 ns);
- the tune bench runs each of its ten transients at 1 ps, with a 100 fC kick, and averages from 2 ns on;
- each tune transient ends 101 periods after 2 ns at 3 % under the lowest frequency that its edge reached at any corner or crossing (9.5 to 11 ns, 102.75 ns in all instead of 120 ns).

One tune transient takes about 60 s alone on a core. With every core busy, as in CI, the runs take longer:

| Bench | Run at tt | Time of one run |
|---|---|---|
| cal | whole circuit, 106 ns at 2 ps | about 16 minutes beside seven other runs |
| tune | ten transients of 9.5 to 11 ns at 1 ps | about 16 minutes beside seven other runs with 12 ns transients |
| bias | two supply ramps | about 5 s |
| logic | calibration logic alone | about 18 s |
| detector, comparator, buffer | block benches | about 80 s, 32 s and 3 s |
| tail, step | recorded runs | about 1 minute and 2.3 minutes |

The comparator (37 MOS) and the bias (20 MOS) are now the largest remaining costs of the cal run.

## Five corners and the band points

Five corners and three more band points of the cal bench would take about 345 core-minutes, against 220 for a CI run on a small machine. The review ran cal at tt with the default reltol and with 1e-4: 255 s against 433 s, with the same code, 0.1 % in amplitude and -0.09 % in frequency. We tried three settings of the cal bench at slow, where convergence is hardest:

| reltol | Result at slow (extracted core) |
|---|---|
| default (1e-3) | band 1 stops at 30 ns, time step too small on the vddd branch |
| 3e-4 | every band converges; band 0 gives code 0, 1.055 V, vce_run_v 1.540 V and vbc_run_v 0.340 V, the review's figures at 1e-4 to the millivolt |
| 1e-4 | the review's runs |

Both configurations now run at reltol = 3e-4. The 3e-4 runs were `signoff sim` of the cal bench at slow in all four band points, four at once beside seven other simulations on 8 cores, 18 to 21 minutes each.

## Shorter tune transients

At tt the swing of every tune transient has settled to within 0.3 % by 2 ns, so the average now starts there instead of at 3 ns. That moved each edge by at most 5.3 ppm in the tt runs below. A run that ends too soon fails in measure.py with fewer than 100 periods, and is never read short. The stop times must be lengthened if an edge falls below its floor by more than 3 %.

| Edge | Floor (GHz) | Stop (ns) |
|---|---|---|
| band 0, vtune = vcc | 13.944 | 9.5 |
| band 0, vtune = 0 | 13.196 | 10 |
| band 1, vtune = vcc | 13.341 | 10 |
| band 1, vtune = 0 | 12.687 | 10.25 |
| band 2, vtune = vcc | 12.809 | 10.25 |
| band 2, vtune = 0 | 12.229 | 10.75 |
| band 3, vtune = vcc | 12.370 | 10.5 |
| band 3, vtune = 0 | 11.857 | 11 |
| pushing pair, band 1, vtune = vcc/2 | 12.880 | 10.25 |

The floors are the slow_hot tune run at commit 3b3c70e, where the tank rings down but still shows its frequency, and the ss_hot crossing for band 3 at vtune = 0 (11.857 GHz).

`signoff sim signoff/revku.toml tune --corner tt --samples 0` on the extracted core took 19.5 minutes with 12 ns transients and 15.2 minutes with the shorter ones, each beside the runs of other work on the same machine. The transients hold 102 950 time points in all instead of 120 200 (14 % fewer).

## Processor time against wall-clock time

The clean-clone CI run on c88dd50 summed 532 minutes over the wall-clock times of its runs, with eight runs at once on eight cores. With every core busy each ngspice run gets about 70 to 90 % of a core (top, during this session's runs), and memory traffic slows each one further, so the summed wall-clock times overstate the cores used. The core bench at tt took 241 s of wall clock beside seven other simulations and 176 s of processor time (GNU time around `signoff sim`, which counts the ngspice runs that signoff waits for). `.ci/run` now measures each sign-off run's processor time the same way and compares the sum with the 220 core-minute budget; it still prints each run's wall-clock time and their sum.

Two more levers were measured on one tune transient (band 1, vtune = vcc, code 16, 10 ns at 1 ps, 10 020 time points and 31 844 iterations, run beside seven other simulations):

| Deck | Analysis time | Matrix load | Matrix solve |
|---|---|---|---|
| as signoff writes it | 80.2 s | 51.0 s | 5.0 s |
| `.options sparse` | 79.6 s | 50.7 s | 4.8 s |
| `.options klu` | 54.9 s | 39.5 s | 2.3 s |
| the 46 dummy HBTs of the extracted taildac removed | 62.6 s, against 64.7 s for the same deck with them, run side by side | | |

The solve takes 5 s of 80 s, so the solver cannot save much. The model evaluation does not depend on the solver, so the 12 s lower load time of the KLU run most likely came from the changing load of the other runs on the machine; KLU was not taken on the evidence of one run. The dummies cost about 3 %. The time goes into evaluating the MOS and HBT models three times a time point, as the profile above found.

The clean-clone CI run on commit 2a72ee0 (tune edges at code 16, so every tune run held) took 2513 s on eight cores. Its sign-off runs used 203.7 core-minutes of processor time against the 220 budget, and their wall-clock times summed to 217.1 minutes, of which 13.4 minutes were the model fault's own folder counted a second time over its five model runs; `.ci/run` now prints such a folder's span without adding it. Per run, beside seven others: cal 285 to 390 s, disable 372 and 466 s, tune 446 to 476 s, model 255 to 298 s and the model fault's model runs 249 to 280 s, core 169 to 236 s, flow 120 s, rtl 11 s, bias 2 s.

Two more clean-clone CI runs followed, with the same benches: 208.2 core-minutes on a80d821 and 220.3 on 31321c4 (2698 s), against 203.7 on 2a72ee0. The cal run at tt took 313 s, 341 s and 350 s of wall clock in the three. The sum is at the budget, with no margin for the spread between runs, so ci_bench_time is back on the pending list.
A fourth run, on ef14257 (2498 s), used 205.5 core-minutes.

## KLU on the transient benches

The cal, disable, tune and core decks select ngspice's KLU solver with `.options klu`. The Newton iterations and time points stay the same (31 344 iterations over 10 020 points in the band 0 tune transient with either solver), and the matrix factor and solve take a third to 40 % less time. ngspice runs no .noise analysis under KLU, so the option is kept out of [spice] options and the model bench's resistor, noise and gate noise decks and the bias bench stay on Sparse.

Each pair below ran side by side, with GNU time around `signoff sim`:

| Run | Sparse | KLU | Figures |
|---|---|---|---|
| cal at tt, band 1 | 341.7 s | 287.9 s | code, f_ghz and amp_diff_v unchanged, vce_run_v 0.7 mV and vbc_run_v 0.4 mV lower |
| tune at tt | 404.8 s | 335.3 s | edges within 30 Hz, pushing_mhz_v 0.006 higher |
| model at slow | 271.1 s | 229.3 s | every printed figure unchanged |

At slow (cal) and slow_hot (tune) the KLU runs took 274.1 s and 328.0 s against 354.2 s and 434.0 s for Sparse runs made earlier under a heavier load, with the same figures (vce_run_v 0.5 mV higher at slow, pushing 0.003 MHz/V higher at slow_hot).

The model bench's transient deck was on KLU too, until the clean-clone CI run on 86c7b57. There the planted bias filter fault's model run at slow_hot stopped at the operating point (time step too small at the bias device xbias.xq5), so phase_noise gave no value and the faults check failed, while the same bench without the fault converged at every corner. The model bench went back to the default solver (e1017c8), as in the CI runs where that fault was caught. The model runs at slow in the table above were made on KLU before this was seen.

The clean-clone CI run on 01fd9ad, with KLU on the cal, disable, tune and core decks and the model bench on the default solver, used 160.9 core-minutes of processor time (2102 s on eight cores), so ci_bench_time is off the pending list.

## Tolerance per bench

We ran tune at tt and slow_hot and model at tt and slow with the default reltol of 1e-3 beside runs at 3e-4. The tune runs took 404.0 s and 434.4 s against 411.9 s and 434.0 s, and the model runs 249.5 s and 336.9 s against 255.0 s and 342.5 s. Every figure held (edges within 5 kHz, pushing within 0.003 MHz/V, model figures as printed). With the time step held at 1 ps the Newton iterations drop by only 2.4 %, so a looser tolerance buys about 2 % on these benches, and all benches stay at 3e-4.

## The cal stop at the default reltol

At slow with the default reltol the cal run in band 1 stops at 30.000 ns with a time step of 2.5e-24 s (trouble at the varactor well xdut.xtuning.xcv.w1), and band 0 stops at the same moment on vddd#branch. Band 2 converges. 30 ns is a breakpoint of the clock source, the start of its falling edge. With that edge moved 1 ps earlier the run stops at 25.000 ns instead, at the start of the rising edge, again on vddd#branch. The Newton iteration fails at the first step after a clock breakpoint and never recovers as the step shrinks, most likely because the branch current of the ideal vddd source picks up the capacitive currents of every device on that rail.

A 0.5 ohm source resistance on vddd (the value that the bias bench puts in series with vcc) lets band 1 at slow run through at the default reltol. The cal run then took 335.0 s against 354.2 s at slow and 312.8 s against 341.7 s at tt, with the same codes, amp_diff_v within 0.3 mV, every trial amplitude within 1.7 mV and every stress peak within 1.9 mV. The frequency at tt moved by -1.12 MHz, however, so we kept the ideal vddd source and 3e-4.
