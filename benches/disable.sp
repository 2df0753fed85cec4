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
* en falls at 47.5 ns, between the bit 2 trial and its strobe, and rises again at 75 ns. The search
* then starts over at the rising edge of 85 ns, ends at 155 ns, and en falls for good at 185 ns.
ven en_source 0 pwl(0 0 2.5n 0 2.6n {vddd} 47.5n {vddd} 47.6n 0 75n 0 75.1n {vddd} 185n {vddd} 185.1n 0)
ren en_source en 50

.save v(xdut.outp) v(xdut.outn) v(en) v(done) v(code[4]) v(code[3]) v(code[2]) v(code[1]) v(code[0])

.control
set num_threads=1
set filetype=binary
altermod xdut.xtuning.xcv:dsubw tlevc=1
tran 2p 197n 0 2p
write disable.raw
.endc
.end
