Revku analog blocks at a held tail code with the amplitude leveller's integrator forced
.include header.spice
.include cells.spice
.include core.sp
.include coil.sp
.include point.spice
.include probes.spice

* ANALOG BLOCKS
* revku without its logic and comparator; the comparator's inputs and bias are loaded by their own
* capacitance and diode.
.subckt trimmed outp outn vcc gnd vddd bufp bufn vtune band[1] band[0] vref on code[4] code[3] code[2] code[1] code[0] vpk vrp pi2
xbias vb_hi vb_lo vb_dac vg_var ib_det ib_cmp ib_buf vcc gnd pi2 bias
xcore outp outn vb_hi vb_lo on code[4] code[3] code[2] code[1] code[0] vb_dac vcc vddd gnd band[1] band[0] core
xtuning outp outn vtune vg_var band[1] band[0] vcc vddd gnd tuning
xbuffer outp outn bufp bufn ib_buf vcc gnd buffer
xdetector outp outn vref vpk vrp ib_det vcc gnd detector
xcoil outp outn vcc gnd coil
xloadpk vpk gnd cap_cmim w=2.5e-6 l=2.5e-6 m=1
xloadrp vrp gnd cap_cmim w=2.5e-6 l=2.5e-6 m=1
xloadcmp ib_cmp ib_cmp gnd gnd npn13G2 Nx=1
.ends trimmed

* SUPPLIES, REFERENCE AND CODE
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
vref ref_source 0 2.88
rref ref_source vref 1k
.param band_high={floor(band / 2)} band_low={band - 2 * floor(band / 2)}
.param bit4={floor(code / 16)} bit3={floor(code / 8) - 2 * floor(code / 16)}
.param bit2={floor(code / 4) - 2 * floor(code / 8)} bit1={floor(code / 2) - 2 * floor(code / 4)}
.param bit0={code - 2 * floor(code / 2)}
vband1 band[1] 0 {band_high * vddd}
vband0 band[0] 0 {band_low * vddd}
von on 0 {vddd}
vc4 code[4] 0 {bit4 * vddd}
vc3 code[3] 0 {bit3 * vddd}
vc2 code[2] 0 {bit2 * vddd}
vc1 code[1] 0 {bit1 * vddd}
vc0 code[0] 0 {bit0 * vddd}
vtune tune_source 0 {tune * vdd}
rtune tune_source vtune 500
xctune vtune 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1

xdut outp outn vcc 0 vddd bufp bufn vtune band[1] band[0] vref on code[4] code[3] code[2] code[1] code[0] vpk vrp pi2 trimmed

* LEVELLER
* The loop settles in tens of microseconds, beyond any transient of the tank, so the integrator is forced
* to zero plus delta by a source that does not load zero. The loop's steady state is the delta at which the
* mean of vpk - vrp equals the integrator's DC offset. With track low, delta must be 0.
xlev vpk vrp track pi2 vcc vddd 0 leveller
vtrack track 0 {track * vddd}
eforce forced 0 xlev.zero 0 1
vdelta xlev.integrator forced {delta}

* LOADS AND START
xloadp bufp 0 cap_cmim w=8.15e-6 l=8.15e-6 m=1
xloadn bufn 0 cap_cmim w=8.15e-6 l=8.15e-6 m=1
ikick 0 outp pulse(0 5m 50p 10p 10p 20p 1)

.save v(outp) v(outn) v(vpk) v(vrp) v(pi2) i(vcc) i(vdelta) v(xlev.zero)

.control
set num_threads=1
set filetype=binary
altermod xdut.xtuning.xcv:dsubw tlevc=1
tran 2p 25n 0 2p
write trimmed.raw
.endc
.end
