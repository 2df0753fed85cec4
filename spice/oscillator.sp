.include core.sp
.include coil.sp

.subckt oscillator outp outn vtune vref on code[4] code[3] code[2] code[1] code[0] vcc vddd gnd band[1] band[0]
xbias vb_hi vb_lo vb_dac vg_var ib_det ib_cmp ib_buf vcc gnd bias
xcore outp outn vb_hi vb_lo on code[4] code[3] code[2] code[1] code[0] vb_dac vcc vddd gnd band[1] band[0] core
xtuning outp outn vtune vg_var band[1] band[0] vcc vddd gnd tuning
xbuffer outp outn bufp bufn ib_buf vcc gnd buffer
xdetector outp outn vref vpk vrp ib_det vcc gnd detector
xcoil outp outn vcc gnd coil

* LOADS
* The comparator is left out, so a diode takes its bias current.
xloadp bufp gnd cap_cmim w=8.15e-6 l=8.15e-6 m=1
xloadn bufn gnd cap_cmim w=8.15e-6 l=8.15e-6 m=1
xloadpk vpk gnd cap_cmim w=2.5e-6 l=2.5e-6 m=1
xloadrp vrp gnd cap_cmim w=2.5e-6 l=2.5e-6 m=1
xloadcmp ib_cmp ib_cmp gnd gnd npn13G2 Nx=1
.ends oscillator
