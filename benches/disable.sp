Revku whole circuit: enable dropped in mid-search and again after done
.include ../spice/revku.sp
.include ../build/probes/revku_hbt.sp
.include whole_circuit.sp

* BAND 1, MID TUNING
vband1 band1_source 0 0
rband1 band1_source band[1] 50
vband0 band0_source 0 {vddd}
rband0 band0_source band[0] 50
vtune tune_source 0 {vdd/2}
rtune tune_source vtune 1k

* ENABLE
* en falls at 27.5 ns, in the top bit's trial just after the step down from code 31, and rises again
* at 37.5 ns. The search then starts over at the rising edge of 45 ns, ends at 115 ns, and en falls for
* good at 125 ns.
ven en_source 0 pwl(0 0 2.5n 0 2.6n {vddd} 27.5n {vddd} 27.6n 0 37.5n 0 37.6n {vddd} 125n {vddd} 125.1n 0)
ren en_source en 50

.options klu
.save v(xdut.outp) v(xdut.outn) v(en) v(done) v(code[4]) v(code[3]) v(code[2]) v(code[1]) v(code[0])

.control
set num_threads=1
set filetype=binary
altermod xdut.xtuning.xcv:dsubw tlevc=1
tran 2p 136n 0 2p
write disable.raw
.endc
.end
