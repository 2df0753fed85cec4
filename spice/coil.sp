.subckt coil outp outn vcc
* Q = 12 at 13.5 GHz from the series loss; no coupling between the halves
l1 outp tapp 0.3n
r1 tapp vcc 2.12
l2 outn tapn 0.3n
r2 tapn vcc 2.12
.ends coil
