# Band 3 did not start at code 9

With 50 um bank switches and a 1.2 mA fixed tail segment, band 3 at vtune = 0 decayed at code 9 (7.6 mV differential after 20 ns at tt) while band 1 oscillated. The three switched bank units and the varactor at its largest capacitance take about 20% of the tank Q, and band 3 has the lowest Cs/C_tank, so the bound on the loop gain is lowest there.

We widened the bank switches to 80 um (Q near 27 instead of 17, 8 fF instead of 6 fF off) and raised the fixed segment to 4 x Nx = 8 (32 units' worth, about 1.6 mA per side). Band 3 then oscillated at code 9 with 0.59 V differential peak and band 1 with 0.96 V, in 16 ns runs at tt with stand-ins for the buffer and detector taps.

The code-0 margin in band 3 at the fast corner still has to be shown.
