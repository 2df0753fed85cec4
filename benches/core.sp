Revku drawn core: start-up from rest at the top code in the lowest and highest band
.include ../spice/core.sp
.include ../spice/coil.sp

* The tuning and bias blocks stay schematic by plan; they load and feed the drawn core here.
.include ../build/xschem/tuning.spice
.include ../build/xschem/bias.spice

* CONDITIONS
* band sets both bank bits, tune is vtune as a share of vcc.
.param band=1 tune=0
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
vband1 band1_source 0 {band * vddd}
rband1 band1_source band[1] 50
vband0 band0_source 0 {band * vddd}
rband0 band0_source band[0] 50
vtune tune_source 0 {tune * vdd}
rtune tune_source vtune 1k

* ENABLE AND CODE 31 AT 2 NS, 100 ps edges through 50 ohm
* The code rises with on because the units conduct from the followers even while on is low.
von on_source 0 pwl(0 0 2n 0 2.1n {vddd})
ron on_source on 50
rc4 on_source code[4] 50
rc3 on_source code[3] 50
rc2 on_source code[2] 50
rc1 on_source code[1] 50
rc0 on_source code[0] 50

* CORE, TANK AND BIAS
xbias vb_hi vb_lo vb_dac vg_var ib_det ib_cmp ib_buf vcc 0 bias
xcore outp outn vb_hi vb_lo on code[4] code[3] code[2] code[1] code[0] vb_dac vcc vddd 0 band[1] band[0] core
xtuning outp outn vtune vg_var band[1] band[0] vcc vddd 0 tuning
xcoil outp outn vcc 0 coil
xloaddet ib_det ib_det 0 0 npn13G2 Nx=1
xloadcmp ib_cmp ib_cmp 0 0 npn13G2 Nx=1
xloadbuf ib_buf ib_buf 0 0 npn13G2 Nx=10

* SEED
* 1 uA for 10 ps into one side leaves about 100 uV, so the start is set by the loop gain.
iseed 0 outp pulse(0 1u 2.5n 1p 1p 10p 1)

.options klu
.save v(outp) v(outn) v(on)

.control
set num_threads=1
set filetype=binary
* The kit's varactor well diode has no temperature level, so ngspice drives its junction
* potential below zero above about 45 C and the run stops. tlevc = 1 keeps the card's own value;
* reset undoes it, so it is set again after every reset.
altermod xtuning.xcv:dsubw tlevc=1
tran 2p 32n 0 2p
write core_band3.raw

alterparam band=0
alterparam tune=1
reset
altermod xtuning.xcv:dsubw tlevc=1
tran 2p 32n 0 2p
write core_band0.raw
.endc
.end
