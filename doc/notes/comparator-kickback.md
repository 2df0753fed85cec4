# Comparator kickback, gain and speed

- The latch kicked the preamplifier outputs down by 0.7 V, which reached vpk (on 0.3 pF) and vrp (a low impedance) unequally through the input pair's Cgd, so a +3 mV input was decided wrong. hv NMOS cascodes with their gates at vcc isolate the inputs, and the systematic offset is now below 0.2 mV at tt.
- At slow, rhigh preamplifier loads dropped 1.15 V and pushed the cascodes into triode, so +1 mV was decided wrong. rppd loads and a W/L = 20 input pair give a gain of 7 to 10.
- At slow, cmp first settled 0.91 ns after the strobe, and a later version was not settled after 1 ns. The strobe now comes from the fast-falling side of the level shifter, the shifter devices are wider, and cmp is one node of the hold latch, pulled down directly by an hv NMOS. The delay is 0.81 ns at slow.
