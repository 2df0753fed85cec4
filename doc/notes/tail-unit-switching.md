# Tail unit switching during the search

Two faults showed up at the trial edges, both on the small bits of the DAC.

- At fast, a unit that was switched off reached 1.58 to 1.62 V collector-emitter (QUp0_0 in the cal run, at the MSB trial). The base was pulled to ground in a few tens of picoseconds, its base-emitter capacitance pushed the emitter node of the bit about 0.3 V below ground, and the collector sits on the core emitter at 1.2 V plus its swing.
- At slow, once the pull-downs were slowed, the base of bit 0 jumped about 0.2 V above the base line as the switch gates rose, and the unit reached 0.34 V base-collector forward bias at a trough of the core emitter.

We gave the unit pull-down NMOS a length of 0.5 um and the code inverters inside the DAC a length of 0.5 um. The base then falls over a few hundred picoseconds, the emitter follows it, and the gate edges are slow enough for the pull-down to take the charge that they couple in.
Short runs stepping 31, 16, 8 and 12 (fast) and 31, 16, 24 and 20 (slow) then gave 1.44 to 1.47 V collector-emitter at fast and 0.25 V forward bias at slow.
Over the whole cal run after enable (schematic) the worst junctions are now 1.443 V collector-emitter (QUn0_0 at fast, at the MSB trial) and 0.252 V base-collector (QUp0_0 at slow, at the same edge).
The trials still settle before the strobe: in the same cal runs the tank envelope changes by less than 0.03 % over the last nanosecond before each strobe.

Later the PMOS of the code inverters were tried at L = 0.13 um again, to turn a bit off sooner after its code edge (note on trial settling). At the ff_wcs_cold crossing the fast gate edges kicked the tail followers to 1.545 V collector-emitter, so they went back to 0.5 um.
