# Tail follower in avalanche

The first tail DAC drew 3.1 mA per side at code 9 instead of 1.6 mA. The base-line followers had their collectors on vcc, so each ran at about 2.4 V collector-emitter, well past the npn13G2's 1.6 V breakdown. Avalanche current flowed out of their bases into the vb_dac reference stack, which then carried 88 uA instead of 50 uA and set every unit high.

We fixed it with a 1.2 kohm rppd from vcc to the follower collectors. The followers now sit near 1.2 V collector-emitter and the reference stack carries the bias current alone (code 9 then gave 1.57 mA per side in an operating-point run of the tail DAC at tt, with the 50 uA units of that time).

In the first whole-circuit run at tt the followers still reached 1.37 V with the oscillator disabled, which leaves no margin at 3.465 V. We raised the resistor to 1.5 kohm, which keeps them near 1 V and their base-collector junction reverse at the slow corner.

Every HBT whose collector is on vcc must have its emitter above vcc - 1.5 V at the fast corner, which the vce_max_v scan of the cal bench checks.
