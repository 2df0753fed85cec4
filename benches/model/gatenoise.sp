Revku model: noise of the varactor bias at 1 MHz
.include header.spice
.include cells.spice
.include spice/coil.sp

* Band 1 at vtune = vcc/2. The core is left out, because it does not reach the gates at 1 MHz.
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
vtune vtune 0 {vdd / 2} ac 1
vband1 band1_source 0 0
rband1 band1_source band[1] 50
vband0 band0_source 0 {vddd}
rband0 band0_source band[0] 50
vref ref_source 0 2.88
rref ref_source vref 1k

xbias vb_hi vb_lo vb_dac vg_var ib_det ib_cmp ib_buf vcc 0 bias
xtuning outp outn vtune vg_var band[1] band[0] vcc vddd 0 tuning
xbuffer outp outn bufp bufn ib_buf vcc 0 buffer
xdetector outp outn vref vpk vrp ib_det vcc 0 detector
xcoil outp outn vcc 0 coil
xloadp bufp 0 cap_cmim w=8.15e-6 l=8.15e-6 m=1
xloadn bufn 0 cap_cmim w=8.15e-6 l=8.15e-6 m=1
xloadpk vpk 0 cap_cmim w=2.5e-6 l=2.5e-6 m=1
xloadrp vrp 0 cap_cmim w=2.5e-6 l=2.5e-6 m=1
xloadcmp ib_cmp ib_cmp 0 0 npn13G2 Nx=1

* Mean gate-to-well voltage of the two halves; only this part moves the frequency.
egatep halfp 0 xtuning.gatep vtune 0.5
egaten gate_well halfp xtuning.gaten vtune 0.5

.control
set num_threads=1
altermod xtuning.xcv:dsubw tlevc=1
* The kit's varactor card takes the accumulation-resistance noise from its zero-bias conductance, up to
* 600 times the thermal noise of the layer's real loss at 85 C. racnoise = 2 takes it from the same
* conductance that the branch has, which the tuning noise deck checks against 4kT Re(Z).
altermod xtuning.xcv:sg13_hv_svaricap racnoise=2
noise v(gate_well) vtune lin 1 1meg 1meg
setplot noise1
let density = onoise_spectrum
echo "gate_noise $&density"
.endc
.end
