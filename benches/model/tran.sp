Revku model: oscillation of the core, tank and loading blocks at one tuning point
.include header.spice
.include cells.spice
.include spice/core.sp
.include spice/coil.sp
.include point.spice

vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
vtune tune_source 0 {tune * vdd}
rtune tune_source vtune 1k
vband1 band1_source 0 {band1 * vddd}
rband1 band1_source band[1] 50
vband0 band0_source 0 {band0 * vddd}
rband0 band0_source band[0] 50
vref ref_source 0 2.88
rref ref_source vref 1k

* TAIL CODE
von on_source 0 {vddd}
ron on_source on 50
vc4 c4_source 0 {vddd * floor(code / 16)}
rc4 c4_source code[4] 50
vc3 c3_source 0 {vddd * (floor(code / 8) - 2 * floor(code / 16))}
rc3 c3_source code[3] 50
vc2 c2_source 0 {vddd * (floor(code / 4) - 2 * floor(code / 8))}
rc2 c2_source code[2] 50
vc1 c1_source 0 {vddd * (floor(code / 2) - 2 * floor(code / 4))}
rc1 c1_source code[1] 50
vc0 c0_source 0 {vddd * (code - 2 * floor(code / 2))}
rc0 c0_source code[0] 50

xbias vb_hi vb_lo vb_dac vg_var ib_det ib_cmp ib_buf vcc 0 bias
xcore outp outn vb_hi vb_lo on code[4] code[3] code[2] code[1] code[0] vb_dac vcc vddd 0 band[1] band[0] core
xtuning outp outn vtune vg_var band[1] band[0] vcc vddd 0 tuning
xbuffer outp outn bufp bufn ib_buf vcc 0 buffer
xdetector outp outn vref vpk vrp ib_det vcc 0 detector
xcoil outp outn vcc 0 coil
xloadp bufp 0 cap_cmim w=8.15e-6 l=8.15e-6 m=1
xloadn bufn 0 cap_cmim w=8.15e-6 l=8.15e-6 m=1
xloadpk vpk 0 cap_cmim w=2.5e-6 l=2.5e-6 m=1
xloadrp vrp 0 cap_cmim w=2.5e-6 l=2.5e-6 m=1
xloadcmp ib_cmp ib_cmp 0 0 npn13G2 Nx=1

* A 100 fC differential kick starts the oscillation within 2 ns.
ikick 0 outp pulse(0 5m 50p 10p 10p 20p 1)

.save v(outp) v(outn)

.control
set num_threads=1
set filetype=binary
altermod xtuning.xcv:dsubw tlevc=1
* 1 ps trapezoidal steps keep the frequency error of the integration well under 0.1 %. The stop time
* comes from point.spice.
tran 1p $&stop 0 1p
write tran.raw
.endc
.end
