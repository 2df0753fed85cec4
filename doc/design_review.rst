Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan.
A second review of the plan added four cases (R2-1 to R2-4).
Each finding below gives the failing case, its severity, the fix or the reason for none, and the test or run
that covers it. "Pending" means the part that covers it is not built yet, and the item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Tail unit HBTs forward-biased past 0.3 V at the slow corner after calibration (base near 0.99 V,
       collector near 0.7 V).
     - high
     - Stack vcc - e held at 2.30 V by the bias, 0.1 V on the unit degeneration, every HBT scanned.
     - ``cal`` vbc_max_v over every HBT of the IP, with the worst device named, at tt now and at every corner in CI.
   * - DR-2
     - Colpitts negative conductance is bounded by Q·Cs/(2·C_tank), so the loop gains and the code range of the plan
       were optimistic.
     - high
     - C1 250 fF and C2 1 pF per side, Q_lo Nx = 8, fixed segment raised to 1.6 mA so that band 3 starts at code 0
       at tt (see the note on band 3).
     - ``cal`` code at every corner. The code-0 and top-code start-up runs in band 3 at slow and fast are pending
       with the corner work.
   * - DR-3
     - Band 1 at mid tuning landed at 13.8 to 14.0 GHz because the varactor gates sat at 0 V.
     - high
     - Varactor gates AC-coupled and biased at vg_var = 1.5 V from ground.
     - ``cal`` f_ghz at tt (function_tt), and the ``tune`` band edges.
   * - DR-4
     - The buffer could not drive 100 fF at 4 mA or meet both HBT rows at slow.
     - high
     - Followers fed from a capacitive tap of about 0.48, biased near vcc - 0.15 V, about 5 mA per side into rppd.
     - ``cal`` vce_max_v and vbc_max_v including the buffer devices, with 100 fF on each output.
   * - DR-5
     - Base charge kicked the shared vb_dac and moved the search 1 to 2 LSB high.
     - medium
     - Each side's base line is driven by its own follower of about 26 ohm.
     - ``cal`` with the real bias block, and the ``tail`` run that steps 8 units and records the base line at the
       strobe (recorded in the notes, outside CI).
   * - DR-6
     - The search ends below the threshold by up to one LSB, and the divider mismatch was not counted.
     - medium
     - Threshold 0.48 V single-ended at the tank, set by a 0.6 capacitive tap and k = 10/11 in a divider of eleven
       equal rhigh units (w = 3 um), to be drawn common-centroid. The detector bench trips at 0.957 to 0.960 V differential at tt, slow and fast.
     - ``cal`` amplitude at every corner and the amplitude_mismatch row. The model's calibration Monte Carlo with the
       comparator offset is pending with the model.
   * - DR-7
     - The top code approached breakdown at the fast corner.
     - medium
     - Stack at 1.15 V per device, tail units of 35 uA so that the top code gives 2.7 mA per side. The top-code
       amplitude at fast is not bounded yet, and the fast corner does not run yet (kit varactor model above 45 C).
     - ``cal`` vce_startup_v and vbc_startup_v, printed at every corner.
   * - DR-8
     - The core could not be switched off, and en named two nets.
     - medium
     - on gates the fixed segment and grounds every tail base while en is low or reset is asserted. Emitter nets are
       emp and emn.
     - ``cal`` starts from rest with en low and prints idle_amp_v, the tank swing before edge 0. The Icarus reset test
       in ``make test``.
   * - DR-9
     - A 2 ps step shifts frequency by up to 0.9 %, and the CI budget left faults out.
     - medium
     - Frequency benches use 1 ps with trapezoidal integration and average at least 100 periods. The planted fault
       aims at the short ``bias`` bench.
     - A band 1 transient at 1 ps and 2 ps, run once outside CI and recorded in the notes. CI time is printed by
       ``.ci/run``.
   * - R2-1
     - Nothing stops the two halves oscillating in phase. With no centre-tap resistance the in-phase mode won at
       code 31 (1.2 V of common-mode swing, no differential output) in a run at tt.
     - high
     - An unbypassed 8.4 ohm rsil in the coil centre tap loads only the in-phase mode. The cal seed is a 1 uA,
       10 ps pulse at one buffer output, a few microvolts at the tank.
     - ``cal`` amplitude: an in-phase start leaves no differential swing and fails the row.
   * - R2-2
     - With the oscillator disabled, the detector and tail HBTs sat at or above breakdown, and no row looked at
       that state.
     - high
     - Detector followers fed from a ground-referenced collector node, a 24 kohm bleed at each core emitter.
     - ``cal`` vce_max_v and vbc_max_v take their highest value over the disabled state before enable and the
       calibrated state, over every HBT including the comparator's. vce_idle_v is printed on its own.
   * - R2-3
     - Tune and cal never use the extracted core, so a 15 fF layout load could take the top frequency below
       13.8 GHz unseen.
     - high
     - Not built yet: tune and cal will take the extracted core inside the otherwise schematic top once the core is
       drawn.
     - Pending (the coverage, amplitude and HBT rows stay pending until then).
   * - R2-4
     - The phase-noise estimate omits noise on the varactor bias, which alone can give -95 dBc/Hz.
     - medium
     - vg_var is filtered by about 0.9 Mohm and 10 pF in the bias. The model's estimate must add K²·Sv/(2·Δf²) from a .noise
       run of the varactor gate-to-well voltage, gate resistors included.
     - Pending with the model.
