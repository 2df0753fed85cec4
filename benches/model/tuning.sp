Revku model: differential capacitance of the tuning block against varactor bias and band
.include header.spice
.include cells.spice

* The gates are swept instead of vtune, so that the well never forward-biases; only the
* gate-to-well voltage vg_var - vtune sets the varactor.
.param vgw=0 band1=0 band0=0
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
vtune vtune 0 {vdd / 2}
vgate vg_var 0 {vgw + vdd / 2}
vband1 band[1] 0 {band1 * vddd}
vband0 band[0] 0 {band0 * vddd}
rfeedp outp vcc 1g
rfeedn outn vcc 1g
iac outn outp dc 0 ac 1
xdut outp outn vtune vg_var band[1] band[0] vcc vddd 0 tuning

.control
set num_threads=1

* VARACTOR SWEEP, band 0
foreach vgw -2.8 -2.7 -2.6 -2.5 -2.4 -2.3 -2.2 -2.1 -2.0 -1.9 -1.8 -1.7 -1.6 -1.5 -1.4 -1.3 -1.2 -1.1 -1.0 -0.9 -0.8 -0.7 -0.6 -0.5 -0.4 -0.3 -0.2 -0.1 0.0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.1 2.2 2.3 2.4
  alterparam vgw = $vgw
  reset
  altermod xdut.xcv:dsubw tlevc=1
  ac lin 1 13.5g 13.5g
  let cap = imag(1 / (v(outp) - v(outn))) / (2 * pi * 13.5e9)
  echo "sweep $vgw $&cap"
  destroy all
end

* BANK AND GATE SWING at zero gate-to-well voltage
alterparam vgw = 0
foreach code 0 1 2 3
  if $code = 1 or $code = 3
    alterparam band0 = 1
  else
    alterparam band0 = 0
  end
  if $code > 1
    alterparam band1 = 1
  else
    alterparam band1 = 0
  end
  reset
  altermod xdut.xcv:dsubw tlevc=1
  ac lin 1 13.5g 13.5g
  let cap = imag(1 / (v(outp) - v(outn))) / (2 * pi * 13.5e9)
  let ratio = abs((v(xdut.gatep) - v(xdut.gaten)) / (v(outp) - v(outn)))
  echo "bank $code $&cap $&ratio"
  destroy all
end
.endc
.end
