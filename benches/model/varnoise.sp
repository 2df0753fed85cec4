Revku model: thermal noise of the tuning block at the carrier
.include header.spice
.include cells.spice

* The gates are swept instead of vtune, as in the tuning deck. The block is passive at the carrier, so
* its noise voltage must be 4kT times the real part of its impedance.
.param vgw=0
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
vtune vtune 0 {vdd / 2}
vgate vg_var 0 {vgw + vdd / 2}
vband1 band[1] 0 0
vband0 band[0] 0 0
rfeedp outp vcc 1g
rfeedn outn vcc 1g
iac outn outp dc 0 ac 1
xdut outp outn vtune vg_var band[1] band[0] vcc vddd 0 tuning

.control
set num_threads=1
foreach vgw -2.0 -1.0 -0.2 0.0 1.0
  alterparam vgw = $vgw
  reset
  altermod xdut.xcv:dsubw tlevc=1
  altermod xdut.xcv:sg13_hv_svaricap racnoise=2
  ac lin 1 13.5g 13.5g
  let resistance = real(v(outp) - v(outn))
  noise v(outp, outn) iac lin 1 13.5g 13.5g
  setplot noise1
  let density = onoise_spectrum
  echo "varactor_noise $vgw $&ac1.resistance $&density"
  destroy all
end
.endc
.end
