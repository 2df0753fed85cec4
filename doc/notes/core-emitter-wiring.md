# Core start-up slowed by the tail wiring

The first drawn core started too slowly in band 3 at the slow corner. The core bench on the extracted netlists gave 24.9 ns from on to 90 % of the final swing, against 20 ns, while the schematic took 11.6 ns.

- The emitter nets emp and emn run through every channel of the tail array, and the first layout gave each about 220 fF of wiring in taildac, on top of 1 pF of C2. That lowers the emitter's share of the tank swing and moves the optimum current up, so the loop gain at the top code fell.
- Most of it came from the unit collectors' metal4 drops, which ran down through the whole channel beside the base and emitter drops of the same unit, and from tracks at a 0.6 um pitch.

We put the tank and emitter nets on the tracks nearest the devices, each with an empty track on either side, and widened the pitch to 1.0 um. emp fell to 151 fF in taildac and 34 fF in colpitts.

- The core bench then gave 16.6 ns in band 3 and 8.1 ns in band 0 at the slow corner.
- The tune bench at tt on the extracted core gave 12.17 to 14.03 GHz, against 12.39 to 14.35 GHz on the schematic.

The tail array has since been redrawn as abutted units on shared straps and rails, which took emp to 81.2 fF and emn to 78.5 fF in taildac (see the note on the tail DAC layout).
