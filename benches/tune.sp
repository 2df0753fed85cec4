Revku tuning range at the ends of the calibrated code range, and supply pushing
.include ../spice/oscillator.sp

* CONDITIONS
* band1, band0, tune and code are switched between runs; push moves vcc for the pushing pair.
.param band1=0 band0=1 tune=0.5 push=0 code=16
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

* TAIL CODE
von on_source 0 {vddd}
ron on_source on 50
vc4 c4_source 0 {vddd * floor(code / 16)}
rc4 c4_source code[4] 50
vc3 c3_source 0 {vddd * (floor(code / 8) - 2 * floor(code / 16))}
rc3 c3_source code[3] 50
vc2 c2_source 0 {vddd * (floor(code / 4) - 2 * floor(code / 8))}
rc2 c2_source code[2] 50
vc1 c1_source 0 {vddd * (floor(code / 2) - 2 * floor(code / 4))}
rc1 c1_source code[1] 50
vc0 c0_source 0 {vddd * (code - 2 * floor(code / 2))}
rc0 c0_source code[0] 50

* CORE, TANK AND THE BLOCKS THAT LOAD IT
xoscillator outp outn vtune vref on code[4] code[3] code[2] code[1] code[0] vcc vddd 0 band[1] band[0] oscillator

* KICK
* A 100 fC differential kick starts the oscillation within 2 ns.
ikick 0 outp pulse(0 5m 50p 10p 10p 20p 1)

* The default solver, not KLU: under KLU the operating point of the band 1, vtune = 0 run at tt came out
* as NaN in the bias block (clean-clone CI on 9af6002).
.save v(outp) v(outn)

.control
set num_threads=1
set filetype=binary

* Band edges: b<band>_lo at vtune = 0, b<band>_hi at vtune = vcc
* A larger swing raises every edge by about 0.3 % from code 3 to code 28. The lower edges are taken at
* code 28, the top of the calibrated range, which makes them worse. The upper edges are taken at code 16,
* the search's first trial, which the plan requires to hold its oscillation in every band at every
* corner; the lowest codes do not hold in band 0 since the band steps took most of the fixed current
* (note on the tune edges). Where the search ends under 16 the upper edge reads up to about 0.1 % high.
* The frequency is averaged from 2 ns to the end. Each run stops 101 periods after 2 ns at 3 %
* under the lowest frequency that its edge reached at any corner or crossing, so the average
* always spans at least 100 periods. A run that falls short fails in measure.py.
alterparam band1=0
alterparam band0=0
alterparam tune=0
alterparam code=28
* The kit's varactor well diode has no temperature level, so ngspice drives its junction
* potential below zero above about 45 C and the run stops. tlevc = 1 keeps the card's own value;
* reset undoes it, so it is set again after every reset.
reset
altermod xoscillator.xtuning.xcv:dsubw tlevc=1
tran 1p 10n 0 1p
write tune_b0_lo.raw
alterparam tune=1
alterparam code=16
reset
altermod xoscillator.xtuning.xcv:dsubw tlevc=1
tran 1p 9.5n 0 1p
write tune_b0_hi.raw

alterparam band0=1
alterparam tune=0
alterparam code=28
reset
altermod xoscillator.xtuning.xcv:dsubw tlevc=1
tran 1p 10.25n 0 1p
write tune_b1_lo.raw
alterparam tune=1
alterparam code=16
reset
altermod xoscillator.xtuning.xcv:dsubw tlevc=1
tran 1p 10n 0 1p
write tune_b1_hi.raw

alterparam band1=1
alterparam band0=0
alterparam tune=0
alterparam code=28
reset
altermod xoscillator.xtuning.xcv:dsubw tlevc=1
tran 1p 10.75n 0 1p
write tune_b2_lo.raw
alterparam tune=1
alterparam code=16
reset
altermod xoscillator.xtuning.xcv:dsubw tlevc=1
tran 1p 10.25n 0 1p
write tune_b2_hi.raw

alterparam band0=1
alterparam tune=0
alterparam code=28
reset
altermod xoscillator.xtuning.xcv:dsubw tlevc=1
tran 1p 11n 0 1p
write tune_b3_lo.raw
alterparam tune=1
alterparam code=16
reset
altermod xoscillator.xtuning.xcv:dsubw tlevc=1
tran 1p 10.5n 0 1p
write tune_b3_hi.raw

* Pushing: band 1, code 16 (the first trial, which holds at every corner), vtune held at the nominal
* vcc/2, vcc moved by 0.1 V each way
alterparam band1=0
alterparam tune=0.5
alterparam code=16
alterparam push=0.1
reset
altermod xoscillator.xtuning.xcv:dsubw tlevc=1
tran 1p 10.25n 0 1p
write tune_push_hi.raw
alterparam push=-0.1
reset
altermod xoscillator.xtuning.xcv:dsubw tlevc=1
tran 1p 10.25n 0 1p
write tune_push_lo.raw
.endc
.end
