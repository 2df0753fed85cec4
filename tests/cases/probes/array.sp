* extracted names: devices renumbered, one dummy tied to gnd
.subckt array c b gnd
X3 c b e gnd npn13g2 nx=1
X5 e gnd gnd rppd l=11.1u w=1u b=0
X7 gnd gnd gnd gnd npn13g2 nx=1
C0 c gnd 1.5f
.ends array
