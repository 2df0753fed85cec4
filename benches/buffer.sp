buffer driving 100 fF per side from a 13.5 GHz tank swing

.param fosc=13.5e9 amp=0.55

* SUPPLY AND BIAS
vsup vsup 0 {vdd}
rsup vsup vcc 0.5
vmeas vcc vcc_buffer 0
ibias vcc ib_buf 100u

* TANK DRIVE
* 1.1 V differential peak around vdd through 100 ohm per side, about the tank's own resistance.
vinp srcp 0 dc {vdd} sin({vdd} {amp} {fosc} 0 0 0) ac 1
vinn srcn 0 dc {vdd} sin({vdd} {amp} {fosc} 0 0 180) ac 1 180
rsrcp srcp outp 100
rsrcn srcn outn 100

xdut outp outn bufp bufn ib_buf vcc_buffer 0 buffer

* LOADS
xloadp bufp 0 cap_cmim w=8.165e-6 l=8.165e-6 m=1
xloadn bufn 0 cap_cmim w=8.165e-6 l=8.165e-6 m=1

.control
set num_threads=1

* INPUT CAPACITANCE
ac lin 1 13.5e9 13.5e9
let admittance = (v(srcp) - v(outp)) / 100 / v(outp)
let cin_ff = imag(admittance) / (2 * pi * 13.5e9) * 1e15
let rin_kohm = 1 / real(admittance) / 1e3
set cin = $&cin_ff
set rin = $&rin_kohm

* LARGE SIGNAL
* Figures come from 13 whole periods after 2 ns, once the tap has found its DC level.
tran 0.5p 3n 0 0.5p
linearize v(outp) v(outn) v(bufp) v(bufn) v(xdut.tapp) v(xdut.tapn) v(vcc_buffer) i(vmeas)
let first = 4000
let final = first + floor(13 / 13.5e9 / 0.5e-12) - 1
let vout = v(bufp)[first,final] - v(bufn)[first,final]
let vin = v(outp)[first,final] - v(outn)[first,final]
let tap = v(xdut.tapp)[first,final]
let supply = v(vcc_buffer)[first,final]
let vce = vector(2)
let vbc = vector(2)
let vce[0] = vecmax(supply - v(bufp)[first,final])
let vce[1] = vecmax(supply - v(bufn)[first,final])
let vbc[0] = vecmax(v(xdut.tapp)[first,final] - supply)
let vbc[1] = vecmax(v(xdut.tapn)[first,final] - supply)

* FIGURES
let out_diff_v = (vecmax(vout) - vecmin(vout)) / 2
let in_diff_v = (vecmax(vin) - vecmin(vin)) / 2
let tap_ratio = (vecmax(tap) - vecmin(tap)) / in_diff_v
let vce_max_v = vecmax(vce)
let vbc_max_v = vecmax(vbc)
let i_ma = mean(i(vmeas)[first,final]) * 1e3
let cin_ff = $cin
let rin_kohm = $rin
print out_diff_v in_diff_v tap_ratio vce_max_v vbc_max_v cin_ff rin_kohm i_ma
.endc

.end
