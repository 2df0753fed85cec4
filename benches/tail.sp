Revku tail DAC: base-line kick when bit 3 switches on
.include ../spice/oscillator.sp

vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
vband1 band1_source 0 0
rband1 band1_source band[1] 50
vband0 band0_source 0 {vddd}
rband0 band0_source band[0] 50
vtune tune_source 0 {vdd/2}
rtune tune_source vtune 1k
vref ref_source 0 2.88
rref ref_source vref 1k

* CODE 16, THEN 24 AT 6 NS
von on_source 0 {vddd}
ron on_source on 50
vc4 c4_source 0 {vddd}
rc4 c4_source code[4] 50
vc3 c3_source 0 pwl(0 0 6n 0 6.1n {vddd})
rc3 c3_source code[3] 50
vc2 c2_source 0 0
rc2 c2_source code[2] 50
vc1 c1_source 0 0
rc1 c1_source code[1] 50
vc0 c0_source 0 0
rc0 c0_source code[0] 50

* CORE, TANK AND THE BLOCKS THAT LOAD IT
xoscillator outp outn vtune vref on code[4] code[3] code[2] code[1] code[0] vcc vddd 0 band[1] band[0] oscillator
ikick 0 outp pulse(0 5m 50p 10p 10p 20p 1)

.control
set num_threads=1
* The kit's varactor well diode has no temperature level, so ngspice drives its junction
* potential below zero above about 45 C and the run stops. tlevc = 1 keeps the card's own value.
altermod xoscillator.xtuning.xcv:dsubw tlevc=1
tran 2p 16n 0 2p
let line = v(xoscillator.xcore.xtaildac.vblp)
meas tran line_before avg line from=5n to=6n
meas tran line_low min line from=6n to=8n
meas tran line_strobe avg line from=10.9n to=11.1n
meas tran line_final avg line from=15n to=16n
let kick_mv = 1000 * (line_before - line_low)
let strobe_error_mv = 1000 * abs(line_strobe - line_final)
let step_mv = 1000 * (line_final - line_before)
print kick_mv strobe_error_mv step_mv
.endc
.end
