# Enable dropped while running

When on falls, every tail base is pulled to ground and the core's current stops within a fraction of a nanosecond while the tank still swings. The same edge comes with every disable and every band change while running. The units' pull-downs already had to move to L = 0.5 um for this reason (see the note on tail unit switching), while the fixed segment and the band 3 segment were still pulled down by L = 0.13 um devices.

The disable bench drops en twice: at 27.5 ns, in the top bit's trial just after the step down from code 31, and again 10 ns after done of the search that starts over when en rises at 37.5 ns. It prints the whole-run stress over every HBT of the simulated netlist, the stress in the 10 ns after each drop, the amplitude before each drop and the tank swing at the end. Its rows hold the same 1.5 V and 0.3 V as the cal bench, at slow_hot and fast_cold.

## First run

The first version of the bench (en low from 47.5 ns to 75 ns and again at 185 ns, 197 ns in all) ran on the design before the band segments and the new tail reference, at fast_cold on the extracted core (`signoff sim` of the disable bench, reltol 3e-4):

| Figure | Value |
|---|---|
| Whole-run Vce (vce_run_v) | 1.609 V |
| Whole-run Vbc forward (vbc_run_v) | 0.515 V |
| Vce in 10 ns after a drop (vce_drop_v) | 1.459 V |
| Vbc in 10 ns after a drop (vbc_drop_v) | 0.295 V |
| Calibrated code, amplitude after | 0, 1.327 V |

The drops stay inside the limits. The whole-run figures fail on the top-code start, where this design gives too much current at fast_cold (see the note on tail reference tracking). The run took 31 minutes on one core beside seven other simulations, so the bench was shortened to 136 ns by dropping en earlier in the search and 10 ns after done.

## Final design

With the band steps, the new reference, every segment pull-down at L = 0.5 um and the fixed segment at 12 um, the shortened bench at fast_cold on the extracted core (`signoff sim signoff/revku.toml disable --corner fast_cold --samples 0`) gave:

| Figure | Value |
|---|---|
| Whole-run Vce (vce_run_v) | 1.509 V |
| Whole-run Vbc forward (vbc_run_v) | 0.357 V |
| Vce in 10 ns after a drop (vce_drop_v) | 1.381 V |
| Vbc in 10 ns after a drop (vbc_drop_v) | 0.178 V |
| Amplitude before the first drop, after the restarted search | 1.184 V, 0.924 V |
| Calibrated code after the restart | 8 |
| Tank swing at the end | 2 nV |

The drops themselves now keep 119 mV and 122 mV of margin. The whole-run figures miss both limits on the top-code start at fast_cold, exactly as the cal bench does in band 1 (1.509 V and 0.357 V), so the disable rows stay on the pending list with the cal rows.
