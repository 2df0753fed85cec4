Revku model: differential inductance of the coil
.include header.spice
.include spice/coil.sp

vcc vcc 0 {vdd}
iac outn outp dc 0 ac 1
xcoil outp outn vcc 0 coil

.control
set num_threads=1
ac lin 1 13.5g 13.5g
let inductance = -1 / (2 * pi * 13.5e9 * imag(1 / (v(outp) - v(outn))))
echo "coil $&inductance"
.endc
.end
