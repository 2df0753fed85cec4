* run deck as simulated: the cells file, then the levels above it and the bench
.include leaf.sp
.include array.sp
.subckt both a b gnd
xpair a b gnd pair
xarray a b gnd array
.ends both
xdut out in 0 both
vin in 0 0.8
.end
