# Bias reference: supply and temperature

Three faults were found in the first reference, each in the bias bench or a short sweep of it.

- The reference current moved 5 %/V with the supply, because one NMOS of the matched pair had its drain on vcc. An npn cascode whose base sits on the other side's node brought it to about 1 %/V.
- With a pure PTAT current the core stack vcc - e drifted by +0.54 mV/K, since two Vbe plus a PTAT drop are flat near 2.19 V, below the 2.30 V target. A 20 % CTAT share makes the stack flat to about 4 mV from -40 to 85 C.
- A resistor pull-down on the vb_lo follower moved vcc - vb_lo by 14 mV/V. A 100 uA hv NMOS sink replaced it.
