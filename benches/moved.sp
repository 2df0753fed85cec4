Revku whole circuit: calibrate at mid tuning, then move vtune with the code held
.include ../spice/revku.sp
.include ../build/probes/revku_hbt.sp
.include whole_circuit.sp

* BAND
.param band=1
.param band_high={floor(band / 2)} band_low={band - 2 * floor(band / 2)}
vband1 band1_source 0 {band_high * vddd}
rband1 band1_source band[1] 50
vband0 band0_source 0 {band_low * vddd}
rband0 band0_source band[0] 50

* VTUNE
* The search runs at vtune = vcc/2 and ends at 75 ns; vtune moves at 95 ns.
.param t_move=95n
.include moves.sp

* ENABLE
ven en_source 0 pwl(0 0 2.5n 0 2.6n {vddd})
ren en_source en 50

.options klu
.save v(xdut.outp) v(xdut.outn) v(xdut.on) v(clk) v(en) v(done) v(code[4]) v(code[3]) v(code[2]) v(code[1]) v(code[0])
.save v(vcc) v(tune_source)

.control
set num_threads=1
set filetype=binary
altermod xdut.xtuning.xcv:dsubw tlevc=1
tran 2p 119n 0 2p
write moved.raw
.endc
.end
