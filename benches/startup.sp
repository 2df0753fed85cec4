Revku start-up: band 3 at code 0 and 31, band 1 range ends
.include ../spice/oscillator.sp

* CONDITIONS
* Each transient sets band, tuning and code. on_at moves the enable past the end for the decay run.
.param band1=1 band0=1 tune=0 top=0 on_at=1n kick=0.2m
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
vband1 band1_source 0 {band1 * vddd}
rband1 band1_source band[1] 50
vband0 band0_source 0 {band0 * vddd}
rband0 band0_source band[0] 50
vtune tune_source 0 {tune * vdd}
rtune tune_source vtune 1k
vref ref_source 0 2.88
rref ref_source vref 1k
von on_source 0 pwl(0 0 {on_at} 0 {on_at + 30p} {vddd})
ron on_source on 50
vc4 c4_source 0 {top * vddd}
rc4 c4_source code[4] 50
vc3 c3_source 0 {top * vddd}
rc3 c3_source code[3] 50
vc2 c2_source 0 {top * vddd}
rc2 c2_source code[2] 50
vc1 c1_source 0 {top * vddd}
rc1 c1_source code[1] 50
vc0 c0_source 0 {top * vddd}
rc0 c0_source code[0] 50

* CORE, TANK AND THE BLOCKS THAT LOAD IT
xoscillator outp outn vtune vref on code[4] code[3] code[2] code[1] code[0] vcc vddd 0 band[1] band[0] oscillator

* KICK
* 4 fC at 2 ns leaves about 8 mV on the tank, so the growth from 20 mV to 80 mV is read
* while the oscillation is still linear. The decay run uses 40 fC with the tail off.
ikick 0 outp pulse(0 {kick} 2n 10p 10p 20p 1)

.save v(outp) v(outn)

.control
set num_threads=1

* BAND 3, TANK LOSS WITH THE TAIL OFF
alterparam on_at=100n
alterparam kick=2m
reset
altermod xoscillator.xtuning.xcv:dsubw tlevc=1
tran 2p 4n 0 2p
let tank = abs(v(outp) - v(outn))
meas tran decay_first max tank from=2.2n to=2.7n
meas tran decay_second max tank from=3.2n to=3.7n
let decay_per_ns = ln(decay_first / decay_second)

* BAND 3, CODE 0
alterparam on_at=1n
alterparam kick=0.2m
reset
altermod xoscillator.xtuning.xcv:dsubw tlevc=1
tran 2p 16n 0 2p
let tank = abs(v(outp) - v(outn))
meas tran grow_small when tank=0.02 rise=1
meas tran grow_large when tank=0.08 rise=1
meas tran band3_code0_amp_v max tank from=14.5n to=16n
let grow_per_ns = 1e-9 * ln(4) / (grow_large - grow_small)
let band3_code0_loop_gain = 1 + grow_per_ns / tran1.decay_per_ns

* BAND 3, CODE 31
alterparam top=1
reset
altermod xoscillator.xtuning.xcv:dsubw tlevc=1
tran 2p 16n 0 2p
let tank = abs(v(outp) - v(outn))
meas tran band3_code31_amp_v max tank from=14.5n to=16n

* BAND 1, CODE 31 AND CODE 0
alterparam band1=0
alterparam tune=0.5
reset
altermod xoscillator.xtuning.xcv:dsubw tlevc=1
tran 2p 16n 0 2p
let tank = abs(v(outp) - v(outn))
meas tran band1_code31_amp_v max tank from=14.5n to=16n
alterparam top=0
reset
altermod xoscillator.xtuning.xcv:dsubw tlevc=1
tran 2p 16n 0 2p
let tank = abs(v(outp) - v(outn))
meas tran band1_code0_amp_v max tank from=14.5n to=16n

let tank_decay_per_ns = tran1.decay_per_ns
let band3_grow_per_ns = tran2.grow_per_ns
let band3_code0_gain = tran2.band3_code0_loop_gain
print tank_decay_per_ns band3_grow_per_ns band3_code0_gain
.endc
.end
