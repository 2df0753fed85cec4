.include leaf.sp
.subckt top a b gnd
xpair a b gnd pair
xstop a b gnd rppd w=1e-6 l=1e-6 m=1 b=0
xinv a b vdd gnd sg13g2_inv_1
.ends top
