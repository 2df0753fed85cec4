# Buffer base level at the top code

With the flatter tail reference the top code gives about 1.16 V differential at slow, and a short start-up run at slow showed the buffer followers at 0.295 V base-collector forward bias.
The base level vbb is an rppd drop of the PTAT bias current, so it was smallest at slow (vcc - 120 mV).
We lengthened R1 from 5.6 um to 9.1 um, which sets vbb to vcc - 240 mV at tt and about vcc - 200 mV at slow. The followers trade that forward bias for collector-emitter voltage, which had room: in the cal runs their collector-emitter voltage stays under 1.39 V.
