# Top of band 0 under 13.8 GHz at the slow corner

The tune bench on the schematic at code 9 gave 13.765 GHz at band 0 with vtune = vcc at the slow corner, under the specification's 13.8 GHz. At the fast corner the bottom of band 3 sat at 12.936 GHz, only 1 % under 13.068 GHz, so the range could not simply be moved up. It had to widen.

- In an AC run of the loaded tank at tt, the core, buffer, detector and wiring estimates make 151 fF differential. The varactor adds 22 to 49 fF. The bank adds 24 fF with every switch off and 15 fF per step. Each 80 um switch left 8.3 fF differential off with its 48 fF capacitors, against 24 fF on.
- A 1.2 pF coupling capacitor for the varactor widened the range mostly at the bottom (band 0 top 14.60 GHz, band 3 bottom 12.43 GHz in AC at tt, against 14.63 and 12.53 GHz). Switches of 60 um gave 14.78 GHz, and switches of 40 um gave 14.97 GHz with band 3 unchanged at 12.54 GHz.
- We took the 40 um switches (ng = 8). A unit now gives 5.2 fF off and 23.8 fF on, and its on-state Q at 13.5 GHz falls from 28 to 14. The tank loss in band 3 at vtune = 0 rises by 7 % (5.16 to 5.51 mS, AC at tt with the tails off).
- The tank frequency rises with swing by about 0.3 % from code 3 to code 28 at every band edge (transients at tt). The tune bench therefore takes each upper edge at code 3 and each lower edge at code 28, the ends of the calibrated range that make each edge worse.

With that change the tune bench gives 14.062 GHz at the top at slow and 13.017 GHz at the bottom at fast (schematic). Band 3 still oscillates at code 0 at fast (0.70 V differential at vtune = 0) and at code 3 at slow (0.26 V differential at vtune = vcc), both in 12 to 20 ns transients.

The drawn core will replace the 10 fF wiring estimate at each tank node with extracted capacitance. In slow transients at code 3 with extra cparasitic at both tank nodes, the top edge falls by 17.5 MHz per fF, so it reaches 13.938 GHz, 1 % above 13.8 GHz, with 7.1 fF more per tank node, and 14.008 GHz with 3.1 fF more.
