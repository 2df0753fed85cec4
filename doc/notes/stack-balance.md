# Stack swing balance

In the first whole-circuit run at tt the lower device of the cascode reached 1.43 V collector-emitter while the upper one reached only 1.24 V. The upper base took more than the planned 0.6 of the tank swing, because the Cbc of the upper device adds to the top capacitor of the divider, and C1 had grown to 300 fF, which raised the emitter share to 0.23.

We changed the divider from 80 fF over 50 fF to 50 fF over 70 fF. In a fixed-code run at tt (code 13, band 1, 0.95 V differential) the lower device then peaked at 1.35 V and the upper at 1.31 V.
