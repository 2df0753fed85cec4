Revku whole circuit: start from rest, calibrate, settle
.include ../spice/revku.sp
.include ../build/probes/revku_hbt.sp
.include whole_circuit.sp

* BAND POINT
* band 0 at the top of the tuning range, bands 1 and 2 at mid range, band 3 at the bottom
.param band=1
.param band_high={floor(band / 2)} band_low={band - 2 * floor(band / 2)}
.param tune={band == 0 ? vdd : (band == 3 ? 0 : vdd / 2)}
vband1 band1_source 0 {band_high * vddd}
rband1 band1_source band[1] 50
vband0 band0_source 0 {band_low * vddd}
rband0 band0_source band[0] 50
vtune tune_source 0 {tune}
rtune tune_source vtune 1k

* ENABLE
* The enable edge falls between clock edges, so edge 0 is the rising edge at 5 ns.
ven en_source 0 pwl(0 0 2.5n 0 2.6n {vddd})
ren en_source en 50

.options klu
.save v(xdut.outp) v(xdut.outn) v(xdut.on) v(clk) v(en) v(done) v(code[4]) v(code[3]) v(code[2]) v(code[1]) v(code[0])
.save v(vcc) v(vddd) i(vcc) i(vddd)
.save @q.xdut.xcore.xcolpitts.xqhp.qnpn13g2[ic] @q.xdut.xcore.xcolpitts.xqhn.qnpn13g2[ic]

.control
set num_threads=1
set filetype=binary
* The kit's varactor well diode has no temperature level, so ngspice drives its junction
* potential below zero above about 45 C and the run stops. tlevc = 1 keeps the card's own value.
altermod xdut.xtuning.xcv:dsubw tlevc=1
tran 2p 106n 0 2p
write cal.raw
.endc
.end
