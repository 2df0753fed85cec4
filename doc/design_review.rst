Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan.
A second review of the plan added four cases (R2-1 to R2-4), a review of the first whole-circuit landing added six
(R3-1 to R3-6), and a review of the band 3 tail segment, which changed the plan's tail, added four (R4-1 to R4-4).
A review of the whole operating range, with the slow_hot and fast_cold corners added to the lock, added seven
(R8-1 to R8-7), and a review of the phase-noise estimate and the model over that range added three (R9-1 to R9-3).
Each finding below gives the failing case, its severity, the fix or the reason for none, and the test or run
that covers it. Where a run is still missing or a case is still unmet, the item stands in ``signoff/pending``.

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
     - C1 and C2 near 285 fF and 950 fF per side, Q_lo Nx = 8, fixed segment of 1.48 to 1.63 mA over the corners
       from a Vbe/rppd reference. On the schematic band 3 at code 0 reached a loop gain of 1.21 at tt, 1.36 at slow
       and 1.13 at fast. On the extracted core, after the tail DAC was recentred, band 3 at code 0 did not start at
       fast. A fifth fixed device per side now conducts in band 3 only, which gives band 3 at code 0 a loop gain of
       1.15 at fast on the extracted core and leaves the calibration in band 1 unchanged (see the note on band 3
       start-up on the extracted core). The four fixed devices were then lowered and the band 3 device raised, which
       keeps the calibration at slow off the bottom rail under mismatch and gives band 3 at code 0 a loop gain of
       1.16 at fast (see the note on the calibrated code at the bottom rail).
     - ``cal`` code at every corner, the ``core`` bench (code 31 in band 3 and band 0) at every corner in CI, and
       the ``startup`` bench (code 0 and code 31 in band 3) outside CI, recorded with the runs outside CI.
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
       strobe (recorded with the runs outside CI).
   * - DR-6
     - The search ends below the threshold by up to one LSB, and the divider mismatch was not counted.
     - medium
     - Threshold 0.48 V single-ended at the tank, set by a 0.6 capacitive tap and k = 10/11 in a divider of eleven
       equal rhigh units (w = 3 um), to be drawn common-centroid. The detector bench trips at 0.957 to 0.960 V differential at tt, slow and fast.
       The ``trip`` run of 30 mismatch samples at tt puts the comparator's share at 20.5 mV single-ended at the
       tank (3 sigma), over its 10 mV budget, and the detector's at 14 mV (see the note on the comparator offset).
     - ``cal`` amplitude at every corner and the amplitude_mismatch row; the ``trip`` run outside CI. The model's
       calibration Monte Carlo (``make mc``, 1,000 draws at each corner with the measured offset) keeps every
       draw within 0.894 to 1.009 V, recorded in the datasheet.
   * - DR-7
     - The top code approached breakdown at the fast corner.
     - medium
     - Stack at 1.15 V per device. The Vbe/rppd tail reference holds the top code near 2.2 to 2.4 mA per side at
       every corner, which gives 1.18 V differential at fast in band 1 (``startup`` bench).
     - ``cal`` vce_startup_v, vbc_startup_v, vce_run_v and vbc_run_v, printed at every corner.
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
     - An unbypassed 8.4 ohm rsil in the coil centre tap loads only the in-phase mode (first drawn at 0.42 ohm by
       mistake, see the note on the centre-tap resistor). The cal seed is a 1 uA, 10 ps pulse at one buffer output,
       a few microvolts at the tank.
     - ``cal`` amplitude: an in-phase start leaves no differential swing and fails the row. The ``inphase`` bench
       at tt, slow and fast in every band at code 31 (in-phase loop gain 0.15 to 0.18), recorded outside CI.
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
     - The core is drawn, and ``signoff/revku.toml`` gives colpitts and taildac their layouts, so tune and cal
       simulate the extracted core inside the otherwise schematic top. The extracted core moved the tune range at tt
       down by about 2 %.
     - ``tune`` and ``cal`` at every corner in CI, on the extracted core.
   * - R2-4
     - The phase-noise estimate omits noise on the varactor bias, which alone can give -95 dBc/Hz.
     - medium
     - vg_var is filtered by about 0.9 Mohm and 10 pF in the bias. The model's estimate adds K²·Sv/(2·Δf²) from a .noise
       run of the mean gate-to-well voltage of the two varactor halves, gate resistors and filter included
       (12.7 nV/√Hz at 1 MHz at tt, about 30 % of the estimate).
     - ``model`` bench at every corner in CI (phase_noise row).
   * - R3-1
     - Nothing ran at the fast corner. The kit's varactor well diode has no temperature level, so ngspice drove
       its junction potential below zero above about 45 C and every transient stopped at its first time point.
     - high
     - Every deck with the varactor sets tlevc = 1 on that diode with ``altermod`` after each reset. The cal and
       tune figures at tt did not move (code 14, 0.976 V, 13.383 GHz; 12.395 to 14.351 GHz).
     - ``cal`` and ``tune`` at the fast corner in CI.
   * - R3-2
     - The tail DAC's range did not span the corners. The search ended on code 31 at slow (0.817 V) and on code 0 at
       fast (1.114 V, 1.24 V under mismatch), because the PTAT tail reference fell to 0.76 of nominal at -40 C.
     - high
     - Vbe/rppd tail reference, about 20 uA LSB at every corner. On the extracted core the top code gives 1.274 V at
       slow and code 0 gives 0.783 V at fast in band 1, each more than 10 % beyond the 0.96 V trip, and the search
       ends on codes 12, 6 and 10 at tt, slow and fast. Trials settled to 0.03 % by the strobe in the schematic cal
       runs.
     - ``cal`` code at every corner (function row), the ``startup`` and ``tail_current`` benches outside CI.
       The crossings of process and temperature once failed (no start with ss devices at 85 C, code 0 over the
       amplitude limit with ff devices at -40 C). Two of them are now locked corners (slow_hot, fast_cold), and
       ``make crossings`` ran the cal and core benches at the other four on the tracking reference: every locked
       row of the cal bench met, codes 10 to 20, start-up at every one; the whole-run stress of the top-code start
       misses there as at fast_cold (recorded runs).
   * - R3-3
     - Devices were stressed outside the windows that the locked rows read: the tail follower 0.601 V forward at
       slow when the tail turned on, a tail unit at 1.622 V during the search at fast, the detector's Q2 0.572 V
       forward at start-up at fast.
     - high
     - rhigh follower sink with a 700 ohm collector resistor, slower unit pull-downs and code inverters
       (l = 0.5 um), buffer base at vcc - 240 mV, flatter top-code amplitude.
     - ``cal`` vce_run_v and vbc_run_v, the whole run after enable with the worst device named, at every corner
       (1.441 V and 0.272 V in an earlier CI run whose probe list missed most tail devices, see R8-3; 1.509 V and
       0.357 V over all 97 HBTs at fast_cold in the CI run on c88dd50, on the pending list).
   * - R3-4
     - The top of band 0 was 13.765 GHz at slow, under 13.8 GHz.
     - high
     - 40 um bank switches widen the range, and C1 and C2 are five percent smaller to make up for the extracted
       wiring. The tune bench took the upper edges at code 3 and the lower edges at code 28, because every edge
       moves by about 0.3 % between them. On the extracted core the top was 14.085 GHz at slow and the bottom
       12.892 GHz at fast (CI). Since the band steps the upper edges are taken at code 16, the search's first
       trial, which every band must hold (note on the tune edges).
     - ``tune`` at every corner in CI, on the extracted core.
   * - R3-5
     - Mismatch moved the calibrated code from 9 to 23 over five samples at tt (6.4 codes standard deviation).
     - high
     - Larger replica resistor and a mirror at L = 8 um. The base line's two replica diodes and followers still take
       most of the spread (see the note on the calibrated code under mismatch).
     - ``cal`` with five samples at tt in CI. Five samples at slow and fast on the extracted core ended on code 0 in
       two slow samples, and after the fixed segment was lowered on codes 12 to 20 with every row met (recorded
       runs). The design with the later detector and buffer change has not been sampled at slow and fast, and the
       item stays in ``signoff/pending``.
   * - R3-6
     - CI would grow with the fast corner and the extracted core.
     - medium
     - Each bench run's time is printed by ``.ci/run``. Block benches are for designing, have no rows and do not
       run in CI.
     - ``.ci/run`` total and bench times: 1395 s on 8 cores with the model, rtl and flow benches and both
       configurations side by side.
   * - R4-1
     - One switched segment for band 3 alone might leave band 2 at code 0 under unity loop gain at fast, or leave
       band 3 unable to reach the trip at its top code, if the loop gain falls by the same ratio at each bank step.
     - high
     - None needed. At fast, code 0 holds a steady swing in band 2 (0.42 V at vtune = 0) and band 3 (0.66 V at
       vtune = 0), and the cal bench in bands 2 and 3 ends on codes 8 to 22 at slow and fast with every row met.
     - Recorded runs outside CI (band 3 tail segment section).
   * - R4-2
     - The band 3 loop gain at code 0 at fast is 1.152 against the plan's 1.15, measured at one vtune, without the
       high-capacitance end, the hot low-supply crossing or mismatch.
     - medium
     - At vtune = 0 (most capacitance) band 3 at code 0 holds 0.66 V at fast. The crossings and the mismatch
       samples at slow and fast have not been rerun with the segment.
     - Recorded runs outside CI; the crossings and mismatch_corners items of ``signoff/pending``.
   * - R4-3
     - The benches and the model must carry the band into the core, or band 3 runs without its segment and the
       model's tail current is 20 codes off in band 3.
     - medium
     - Every bench drives the core's band ports from its band sources. The model bench's tail run measures the
       segment's current (I_BAND3, 0.83 mA at tt) and the model adds it in band 3.
     - ``tune`` and ``model`` at every corner in CI; ``rtl`` expects each band's own code.
   * - R4-4
     - The core current row reads band 1 only, while band 3 at code 0 already takes more than 4 mA.
     - low
     - None. The row is a stretch row. The band 2 and band 3 cal runs give 4.2 to 5.0 mA, recorded with the
       datasheet.
     - Recorded runs outside CI.
   * - R8-1
     - The tail current did not follow what the tank needs. The Vbe/rppd reference fell with temperature while the
       core's gm per mA falls too, so code 0 spanned 0.94 to 2.04 mA over process and temperature against a DAC
       span of 1.4, and the core did not start at slow_hot while code 0 was over the amplitude limit at fast_cold.
     - high
     - The reference into vb_dac is now the sum of a PTAT copy of the bias core current, that copy scaled once and
       twice by rhigh over rppd, and a small Vbe/rppd share, so it rises with wcs passives and ss devices as the core's
       need does. The need bench (ideal tail currents, schematic) gave the table of need at the five corners; the
       reference follows it within 5 % over temperature and from 0.85 to 1.09 of it over process (see the notes on
       tail reference tracking and on the reference against the process corner). The PTAT pair is split into
       2 x Nx = 4 and 8 x Nx = 8 devices with larger mirrors, to cut its offset with area.
     - ``cal`` code and amplitude at the five corners and the five mismatch samples at tt in CI; ``core``
       start-up at the five corners in CI; the ``need`` and ``tail_current`` benches outside CI. The process share of
       the reference still leaves band 3 unable to meet both its slow_hot and fast_cold points, and the wider LSB makes the
       top-code start overdrive the core at fast_cold and slow (see the note on the top-code start), which stay in
       ``signoff/pending`` with three recorded attempts at the reference. The tune bench's band 0 upper edge at code 3
       no longer held its oscillation at tt, fast and slow_hot, so the upper edges moved to code 16, which holds at
       those corners (see the note on the tune edges).
   * - R8-2
     - Calibration worked in bands 1 and 3 only. At slow, band 0 at vtune = vcc ended on code 0 and reached 1.540 V
       and 0.339 V during the top-code start; in band 2 at fast the search ended on codes 28 and 31.
     - high
     - The band 3 segment is replaced by three thermometer steps per side (step 1 on in bands 1 to 3, step 2 in
       bands 2 and 3, step 3 in band 3), with the unit LSB raised to about 41 uA, so every band calibrates apart from
       the others. The fixed segment was lengthened once more after the first extracted runs, which read band 3
       about five codes lower than the schematic.
     - Project rows band_function (3 to 28), band_amplitude, band_vce_peak, band_vbc_forward, band_vce_run,
       band_vbc_run and band_cal_cycles for band 0 at vtune = vcc, band 2 at vcc/2 and band 3 at 0, run in CI at
       slow_hot and fast_cold, which bind each point; tt, slow and fast were run once outside CI in every band point on
       the extracted core (recorded runs, band points at every corner). The ``cal`` bench prints each search trial's
       amplitude at its strobe, 1 ns and 2 ns before it, and trial_final_drift_pct. On the extracted core each step
       down of the search left the tail short, because a bit broke before the next one made and because the base
       lines of neighbouring bits coupled by 42 to 83 fF. The logic now makes the next trial's bit at the strobe and
       the layout spaces the base lines; the trials are flat to 0.3 % over the last nanosecond at tt, slow, fast
       and fast_cold and in the fast_cold band points (clean-clone CI on 01fd9ad), but not at slow_hot (4.1 % to
       5.0 % in bands 1 to 3, 10.3 % in band 0's first trial) or in code 8 at the ss_bcs_hot crossing (4.7 %,
       ``signoff sim`` outside CI). An earlier break (code inverter PMOS at L = 0.13 um) kicked the tail followers
       to 1.545 V at a crossing and was reverted (note on trial settling, search_settling on the pending list).
       The plan applies each trial whole at its rising edge; the make before break departs from that by design.
   * - R8-3
     - The stress scan read 23 of the 95 HBTs of its probe list on the extracted core, because the probe list came
       from the schematics and the extraction renames the taildac's devices. Zero vectors never won the maximum.
     - high
     - The probe list is written from the netlists that signoff simulates (the extracted core and the other
       schematics), and the scan takes its device list from the run's own deck and fails on a missing, constant or
       stray vector. The extracted core has 81 HBTs and 46 dummies with every terminal on one net (see the note on
       stress scan coverage).
     - ``tests/test_hbt_probes.py`` and ``tests/test_measure.py`` (missing, constant and stray vectors fail); every
       ``cal`` and ``disable`` run prints the count of HBTs it scanned. The stress claims of R3-3 and of the tail follower notes are read again in the README from the CI run
       that it names.
   * - R8-4
     - Band 0 at its top swings most during the top-code start, and the fixed and band 3 segments were pulled down by
       L = 0.13 um devices when on fell. At fast_cold the units' switch-off during the search reached 1.572 V and
       Q_lo 0.404 V forward (schematic).
     - high
     - The pull-downs of the fixed segment and of every band step are L = 0.5 um like the units'. A ``disable``
       bench drops en during the top bit's trial and again 10 ns after done, with every HBT scanned.
     - ``disable`` rows disable_vce and disable_vbc at slow_hot and fast_cold in CI; the band 0 point's
       whole-run rows in ``cal``.
   * - R8-5
     - The taildac routed every pin to its own channel track: 96,328 um2, 2.7 pF of wiring, and 145 fF on emp against
       126 fF on emn.
     - medium
     - The unit array and the segment transistors are drawn as abutted cells on shared metal5 collector straps
       and metal3 rails, each segment transistor with its resistor above it, and every segment size and count is an
       entry of one table in the layout script. The taildac takes 48,012 um2 (49.8 % of before), and emp and emn
       carry 123.8 and 121.6 fF (1.8 % apart) with nine segment devices a side (see the note on the tail DAC
       layout). The unit base lines then got empty slots either side to cut their coupling (note on trial
       settling), which takes the taildac to 58,491 um2 (61 % of before, short of the aim of half), with emp and
       emn at 124.7 and 121.8 fF (2.4 % apart).
     - ``revku_core`` DRC, LVS and extraction in CI, with the planted fault (an unjoined bit 4 unit) caught by
       LVS; ``core`` start-up at the five corners on the extraction.
   * - R8-6
     - Five corners and the band points would take about 345 core-minutes of benches, close to 3 hours on 2 cores.
     - high
     - reltol 3e-4 in place of 1e-4 (the default stops the cal run at slow; 3e-4 gave the 1e-4 figures at slow in
       band 0 to the millivolt), tune transients stopped 101 periods after the kick settles (14 % fewer points), a
       136 ns disable bench, band points at the two corners that bind them, and both configurations run one after
       the other on every core so that each bench's time is its own. The cal, disable, tune and core decks then
       moved to the KLU solver, about 15 % less time with the same figures; the model bench stays on the default
       solver, because under KLU the planted bias filter fault's operating point failed at slow_hot.
     - ``.ci/run`` prints each run's time and the processor time of each sign-off run against the 220
       core-minute budget: 203.7, 208.2, 220.3 and 205.5 core-minutes in four clean-clone CI runs before KLU, and
       160.9 in the clean-clone CI run on 01fd9ad (note on bench run time).
   * - R8-7
     - power_mw and core_ma were plain means over the time points of the final window, which crowd into the current
       pulses (3.858 mA against a time average of 3.724 mA at tt).
     - medium
     - Both are the integral over the window divided by its length.
     - ``tests/test_measure.py``: a current sampled unevenly, densely in its pulses, gives the time average and not
       the plain mean. ``cal`` power and core_current at every corner in CI.
   * - R9-1
     - The estimate left out the tail current's noise, which reaches the frequency through the tail's own pushing.
       At tt, band 1, code 12 the tail current carried 0.561 nA/√Hz at 1 MHz, almost all from the bias block's PTAT
       core and scaling stages through the copies into vb_dac, and with 20.5 MHz/mA of pushing that alone gave
       about −101 dBc/Hz.
     - high
     - The estimate adds K_I²·S_I/(2·Δf²). S_I comes from a .noise run of the tail and bias at each band's
       calibrated code (``tailnoise`` deck), and the model's K_I follows the varactor's swing and a rest capacitance
       whose slope against tail current comes from each band's pair of transistor transients at codes 12 and 24.
       The gates of the three copies that feed vb_dac sit behind 1 Mohm and 1.2 to 2.4 pF filters, which cut the
       tail noise by 9.5 to 14.8 dB at the five corners with no change of the DC (note on the tail noise filter).
     - ``model`` bench at every corner in CI (phase_noise row). In the ``make model-data`` run on 02f1a72 the
       tail term is −110.7 to −115.8 dBc/Hz at each corner's worst point, and the tail noise 0.12 to 0.19 nA/√Hz at
       band 1.
   * - R9-2
     - The estimate was evaluated at band 1, vtune = vcc/2 only, while the varactor term peaks where the tuning
       gain is steepest and the tail term where the pushing is largest.
     - high
     - The model calibrates itself with ``revku_cal`` in every band at vtune = 0, vcc/2, vcc and the band's
       steepest point, and pn_dbc_hz is the worst of these 16 estimates, printed with its band and vtune. The worst
       point is band 0 at mid range in every corner. On the way, two kit-model effects were found and handled:
       the varactor card's accumulation-resistance noise, which did not follow the layer's own loss (note on the
       varactor noise card), and the gate resistors' thermal noise, now halved (note on the varactor gate
       resistors).
     - ``model`` bench at every corner in CI (phase_noise and phase_noise_stretch rows): −100.6 to −101.5 dBc/Hz
       in the ``make model-data`` run on 02f1a72, with the stretch row met at every corner.
   * - R9-3
     - The model's amplitude law was fitted in band 1, so it gave 0.46 V in band 0 and 1.62 V in band 3 at code 12
       and tt, against 0.71 V and 1.15 V on the transistors, and the calibration Monte Carlo covered band 1 only.
     - medium
     - Each band has its own R_p, Q and noise factor from an AC and a .noise run at its calibration point, and
       its own amplitude law from its pair of transistor transients. The Monte Carlo runs 1,000 calibrations in
       every band at every corner with the tail current spread and the comparator trip spread measured on this
       design, and its table is in the datasheet.
     - ``model`` bench at every corner in CI; ``make mc-table`` outside CI, recorded in ``doc/data/mc-table.csv``.
   * - R11-4, R12-6, R12-7
     - With the code held, vtune, temperature and supply move the swing out of 0.8 to 1.1 V (0.794 to 1.360 V).
     - high
     - None yet; three attempts recorded.
     - ``moved``, ``hold`` (band 1 in CI), ``make range``.
