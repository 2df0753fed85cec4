Revku analog blocks at a held tail code
.include header.spice
.include cells.spice
.include core.sp
.include coil.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include point.spice
.include probes.spice

* ANALOG BLOCKS
* revku without its logic and comparator; the comparator's inputs and bias are loaded by their own
* capacitance and diode.
.subckt held outp outn vcc gnd vddd bufp bufn vtune band[1] band[0] vref on code[4] code[3] code[2] code[1] code[0]
xbias vb_hi vb_lo vb_dac vg_var ib_det ib_cmp ib_buf vcc gnd bias
xcore outp outn vb_hi vb_lo on code[4] code[3] code[2] code[1] code[0] vb_dac vcc vddd gnd band[1] band[0] core
xtuning outp outn vtune vg_var band[1] band[0] vcc vddd gnd tuning
xbuffer outp outn bufp bufn ib_buf vcc gnd buffer
xdetector outp outn vref vpk vrp ib_det vcc gnd detector
xcoil outp outn vcc gnd coil
xloadpk vpk gnd cap_cmim w=2.5e-6 l=2.5e-6 m=1
xloadrp vrp gnd cap_cmim w=2.5e-6 l=2.5e-6 m=1
xloadcmp ib_cmp ib_cmp gnd gnd npn13G2 Nx=1
.ends held

* SUPPLIES AND REFERENCE
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
vref ref_source 0 2.88
rref ref_source vref 1k
.param band_high={floor(band / 2)} band_low={band - 2 * floor(band / 2)}
vband1 band1_source 0 {band_high * vddd}
rband1 band1_source band[1] 50
vband0 band0_source 0 {band_low * vddd}
rband0 band0_source band[0] 50

* TAIL CODE
* Code 31 until t_held, then the held code, each bit through a kit inverter from its inverse.
.param t_held=10n
.param bit4={floor(code / 16)} bit3={floor(code / 8) - 2 * floor(code / 16)}
.param bit2={floor(code / 4) - 2 * floor(code / 8)} bit1={floor(code / 2) - 2 * floor(code / 4)}
.param bit0={code - 2 * floor(code / 2)}
von on_source 0 0
xon on on_source vddd 0 sg13g2_inv_2
vc4 c4_source 0 pwl(0 0 {t_held} 0 {t_held + 50p} {(1 - bit4) * vddd})
xc4 code[4] c4_source vddd 0 sg13g2_inv_2
vc3 c3_source 0 pwl(0 0 {t_held} 0 {t_held + 50p} {(1 - bit3) * vddd})
xc3 code[3] c3_source vddd 0 sg13g2_inv_2
vc2 c2_source 0 pwl(0 0 {t_held} 0 {t_held + 50p} {(1 - bit2) * vddd})
xc2 code[2] c2_source vddd 0 sg13g2_inv_2
vc1 c1_source 0 pwl(0 0 {t_held} 0 {t_held + 50p} {(1 - bit1) * vddd})
xc1 code[1] c1_source vddd 0 sg13g2_inv_2
vc0 c0_source 0 pwl(0 0 {t_held} 0 {t_held + 50p} {(1 - bit0) * vddd})
xc0 code[0] c0_source vddd 0 sg13g2_inv_2

xdut outp outn vcc 0 vddd bufp bufn vtune band[1] band[0] vref on code[4] code[3] code[2] code[1] code[0] held

* VTUNE
* vtune steps from vcc/2 as in the moved bench.
.param t_move=25n
.include moves.sp

* LOADS AND START
xloadp bufp 0 cap_cmim w=8.15e-6 l=8.15e-6 m=1
xloadn bufn 0 cap_cmim w=8.15e-6 l=8.15e-6 m=1
* The operating point already has the tail on, so a 100 fC differential kick starts it at once.
ikick 0 outp pulse(0 5m 50p 10p 10p 20p 1)

.save v(outp) v(outn) v(vcc) v(tune_source) v(code[4]) v(code[3]) v(code[2]) v(code[1]) v(code[0])

.control
set num_threads=1
set filetype=binary
altermod xdut.xtuning.xcv:dsubw tlevc=1
tran 2p 49n 0 2p
write held.raw
.endc
.end
