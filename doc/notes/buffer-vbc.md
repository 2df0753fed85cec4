# Buffer base-collector forward bias

The first whole-circuit run at tt calibrated to 0.975 V differential, but the buffer followers reached 0.338 V base-collector forward bias, over the 0.3 V row. The buffer bench had shown 0.158 V with a 100 ohm source. In the whole circuit the internal junction of the Nx = 3 follower also carries the drop of 5 mA on its collector resistance, and the tap of 0.56 passed more swing to the base.

We reduced the tap capacitor from 18 fF to 13 fF (a tap near 0.48, and less tank load) and moved the base level from vcc - 80 mV to vcc - 150 mV. A fixed-code run at tt (code 13, band 1, 0.95 V differential) then gave 0.198 V base-collector and 1.20 V collector-emitter on the followers.
