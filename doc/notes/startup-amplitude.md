# Start-up amplitude at the top code

With 50 uA tail units the top code gave 3.15 mA per side, and the first whole-circuit run at tt reached 1.54 V collector-emitter and 0.52 V base-collector during the 20 ns at code 31 (vce_startup_v and vbc_startup_v, which have no row but must stay small for the fast corner).

We made the units 35 uA (unit degeneration 3.1 kohm), so the top code gives 2.7 mA per side as planned, and the LSB is smaller. The fixed segment stays at 1.6 mA for band 3.
