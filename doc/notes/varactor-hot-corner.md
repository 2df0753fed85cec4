# Varactor model above about 45 C

The cal and tune benches stop at the fast corner (85 C) with "Timestep too small" at the first time point of the transient. A bisection of the tune deck at 85 C found:

- the deck runs with the varactor removed, or with vtune = 0, and stops with vtune at vcc/2 or vcc, also with the core removed;
- with tt models at 85 C it stops, with ff models at 27 C it runs, and at 60 C it still stops;
- ramping vtune from 0 after the operating point moves the stop to the moment the well rises, with ngspice naming the node xtuning.xcv.w1, the anode of the well-to-substrate diode inside the kit's sg13_hv_svaricap.

That diode's card has vj = 0.1 V and no temperature level set, so ngspice scales vj with its standard formula. At 85 C the formula gives about -0.13 V, and near 45 C it crosses zero, after which the junction capacitance is undefined. The card's cta = 1e-6 would only be read with tlevc = 1, which the card does not set.

The kit's model is not ours to change. Until the varactor question is settled, every row of the cal and tune benches stays pending at the fast corner, with this reason. The next step is a varactor from the kit's hv MOS devices whose junction model scales with temperature, checked against the svaricap at tt.
