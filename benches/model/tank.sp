Revku model: loss of the loaded tank
.include header.spice
.include cells.spice
.include spice/core.sp
.include spice/coil.sp
.include point.spice

* The band point of point.spice with the core disabled. A 1 A differential test current gives the
* tank impedance in ohm.
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
vtune vtune 0 {tune * vdd}
vband1 band1_source 0 {band1 * vddd}
rband1 band1_source band[1] 50
vband0 band0_source 0 {band0 * vddd}
rband0 band0_source band[0] 50
vref ref_source 0 2.88
rref ref_source vref 1k
von on 0 0
vcode code 0 0
iac outn outp dc 0 ac 1

xbias vb_hi vb_lo vb_dac vg_var ib_det ib_cmp ib_buf vcc 0 bias
xcore outp outn vb_hi vb_lo on code code code code code vb_dac vcc vddd 0 band[1] band[0] core
xtuning outp outn vtune vg_var band[1] band[0] vcc vddd 0 tuning
xbuffer outp outn bufp bufn ib_buf vcc 0 buffer
xdetector outp outn vref vpk vrp ib_det vcc 0 detector
xcoil outp outn vcc 0 coil
xloadp bufp 0 cap_cmim w=8.15e-6 l=8.15e-6 m=1
xloadn bufn 0 cap_cmim w=8.15e-6 l=8.15e-6 m=1
xloadpk vpk 0 cap_cmim w=2.5e-6 l=2.5e-6 m=1
xloadrp vrp 0 cap_cmim w=2.5e-6 l=2.5e-6 m=1
xloadcmp ib_cmp ib_cmp 0 0 npn13G2 Nx=1

.control
set num_threads=1
altermod xtuning.xcv:dsubw tlevc=1
op
let gate = v(vg_var)
echo "gate_bias $&gate"
ac lin 1201 10g 18g
wrdata tank_impedance.txt v(outp)-v(outn)
.endc
.end
