# In-phase start of the two halves

Each Colpitts half has its own tail, its own C2 to ground and half the coil to vcc, so it oscillates on its own. With the coil centre tap tied straight to vcc, a run at tt that enabled both tails together at code 31 ended with 1.2 V of common-mode swing on the tank and no differential swing at all (peak differential 6 pV), because the enable step excites only the in-phase mode.

We put an unbypassed 8.4 ohm rsil (w = 50 um, l = 1.7 um) between vcc and the centre tap. Only the in-phase current flows through it, and it adds 2 x 8.4 ohm to each half's loss in that mode, so the in-phase loop gain falls below one. The same run then gave 1.7 V differential peak and no lasting common-mode swing. The cal bench seeds the differential mode with a 1 uA, 10 ps pulse at one buffer output, which leaves a few microvolts at the tank and cannot hide an in-phase start.

The check that the in-phase loop gain stays below one at code 31 in every band and corner is part of the corner work.

The rsil of that size measured 0.42 ohm, not 8.4 ohm, in an operating-point run. The note on the centre-tap resistor gives its new size and the corner runs.
