# Bias outputs: impedance and headroom

- vb_hi first had 1.2 kohm of output impedance with a peak near 80 MHz. A wider PMOS follower and 0.6 pF from its gate to vcc took it to 650 ohm, with 840 ohm at most near 40 MHz.
- An npn sink under the vcc-referenced strings would have seen 2.6 V collector-emitter. The strings use hv NMOS sinks, and the vb_lo follower has 2.4 kohm in its collector to keep its collector-emitter voltage under 1.5 V.
