.subckt pair a b gnd
XQ1 a b e gnd npn13G2 Nx=8
XQ2 b a e gnd npn13G2
+ Nx=4
XR1 e gnd gnd rppd w=1e-6 l=1e-6 m=1 b=0
.ends pair
