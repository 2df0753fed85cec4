# Detector headroom

With the replica and the vcf follower collectors tied straight to vcc, their collector-emitter voltage reached 1.443 V at the slow process, -40 C and 3.465 V, close to the 1.5 V row. About 2.7 kohm of rppd in each collector brings it to 1.336 V.

The signal followers take their collectors from vcf, about 2.86 V made from vref by a follower and a diode, so their collector-emitter voltage stays near 1.1 V also with the oscillator disabled (second review R2-2). A PMOS shunt could not make that node, because the hv PMOS threshold is about 1.1 V.
