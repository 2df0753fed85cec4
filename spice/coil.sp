.subckt coil outp outn vcc gnd
* Q = 12 at 13.5 GHz from the series loss; no coupling between the halves
l1 outp tapp 0.3n
r1 tapp tap 2.12
l2 outn tapn 0.3n
r2 tapn tap 2.12

* CENTRE TAP
* The unbypassed 8.4 ohm rsil loads only the in-phase mode, so that mode stays below unity
* loop gain at the top code and the differential mode wins. The kit's rsil has 7 ohm per
* square plus its end resistance, so 8.4 ohm takes 22.7 um at a width of 20 um.
xtap vcc tap gnd rsil w=20e-6 l=22.7e-6 b=0 m=1
.ends coil
