Revku band 1 frequency at a 1 ps and a 2 ps step
.include ../spice/oscillator.sp

* CONDITIONS
* band1, band0 and tune are switched between runs; push moves vcc for the pushing pair.
.param band1=0 band0=1 tune=0.5 push=0
vcc vcc 0 {vdd + push}
vddd vddd 0 {vddd}
vband1 band1_source 0 {band1 * vddd}
rband1 band1_source band[1] 50
vband0 band0_source 0 {band0 * vddd}
rband0 band0_source band[0] 50
vtune tune_source 0 {tune * vdd}
rtune tune_source vtune 1k
vref ref_source 0 2.88
rref ref_source vref 1k

* TAIL CODE 9, the calibrated code at tt
von on_source 0 {vddd}
ron on_source on 50
vc4 c4_source 0 0
rc4 c4_source code[4] 50
vc3 c3_source 0 {vddd}
rc3 c3_source code[3] 50
vc2 c2_source 0 0
rc2 c2_source code[2] 50
vc1 c1_source 0 0
rc1 c1_source code[1] 50
vc0 c0_source 0 {vddd}
rc0 c0_source code[0] 50

* CORE, TANK AND THE BLOCKS THAT LOAD IT
xoscillator outp outn vtune vref on code[4] code[3] code[2] code[1] code[0] vcc vddd 0 band[1] band[0] oscillator

* KICK
* A 100 fC differential kick starts the oscillation within 2 ns.
ikick 0 outp pulse(0 5m 50p 10p 10p 20p 1)

.save v(outp) v(outn)

.control
set num_threads=1
alterparam tune=0.5
* The kit's varactor well diode has no temperature level, so ngspice drives its junction
* potential below zero above about 45 C and the run stops. tlevc = 1 keeps the card's own value;
* reset undoes it, so it is set again after every reset.
reset
altermod xoscillator.xtuning.xcv:dsubw tlevc=1
tran 1p 12n 0 1p
let tank = v(outp) - v(outn)
meas tran fine_first when tank=0 rise=40
meas tran fine_last when tank=0 rise=140
let f_1ps_ghz = 100 / (fine_last - fine_first) / 1e9
tran 2p 12n 0 2p
let tank = v(outp) - v(outn)
meas tran coarse_first when tank=0 rise=40
meas tran coarse_last when tank=0 rise=140
let f_2ps_ghz = 100 / (coarse_last - coarse_first) / 1e9
let shift_pct = 100 * (f_2ps_ghz / tran1.f_1ps_ghz - 1)
print tran1.f_1ps_ghz f_2ps_ghz shift_pct
.endc
.end
