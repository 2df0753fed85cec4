Revku in-phase mode at the top tail code in every band, both tails enabled together with no seed
.include ../spice/oscillator.sp

* CONDITIONS
* band1 and band0 are switched between runs; held = 1 keeps the tails on from the operating point.
.param band1=0 band0=0 held=0
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
vband1 band1_source 0 {band1 * vddd}
rband1 band1_source band[1] 50
vband0 band0_source 0 {band0 * vddd}
rband0 band0_source band[0] 50
vtune tune_source 0 {vdd / 2}
rtune tune_source vtune 1k
vref ref_source 0 2.88
rref ref_source vref 1k

* ENABLE AT 1 NS, CODE 31
von on_source 0 pulse({held * vddd} {vddd} 1n 100p 100p 1 2)
ron on_source on 50
vcode code_source 0 {vddd}
rc4 code_source code[4] 50
rc3 code_source code[3] 50
rc2 code_source code[2] 50
rc1 code_source code[1] 50
rc0 code_source code[0] 50

* CORE, TANK AND THE BLOCKS THAT LOAD IT
xoscillator outp outn vtune vref on code[4] code[3] code[2] code[1] code[0] vcc vddd 0 band[1] band[0] oscillator

* IN-PHASE PROBE
* Equal currents into both tank nodes, for the AC runs only.
iprobep 0 outp dc 0 ac 0.5
iproben 0 outn dc 0 ac 0.5

.save v(outp) v(outn)

.control
set num_threads=1

foreach band 0 1 2 3
  if $band = 0
    alterparam band1=0
    alterparam band0=0
  end
  if $band = 1
    alterparam band0=1
  end
  if $band = 2
    alterparam band1=1
    alterparam band0=0
  end
  if $band = 3
    alterparam band0=1
  end

* In-phase admittance with the tails on at code 31, then off. The tails' share of the loss
* at the in-phase resonance estimates that mode's loop gain.
  alterparam held=1
  reset
  altermod xoscillator.xtuning.xcv:dsubw tlevc=1
  ac lin 701 5e9 40e9
  let admittance = 1/((v(outp)+v(outn))/2)
  let susceptance = imag(admittance)
  let conductance = real(admittance)
  meas ac f_cm when susceptance=0 rise=1
  meas ac g_on find conductance at=f_cm
  set resonance = $&f_cm
  set tails_on = $&g_on
  alterparam held=0
  reset
  altermod xoscillator.xtuning.xcv:dsubw tlevc=1
  ac lin 701 5e9 40e9
  let conductance = real(1/((v(outp)+v(outn))/2))
  meas ac g_off find conductance at=$resonance
  let cm_gain = (g_off-$tails_on)/g_off
  let cm_f_ghz = $resonance/1e9
  let cm_g_ms = 1000*$tails_on
  set gain = $&cm_gain
  set resonance_ghz = $&cm_f_ghz
  set conductance_ms = $&cm_g_ms

* Transient from enable with no seed. The enable step drives only the in-phase mode.
  reset
  altermod xoscillator.xtuning.xcv:dsubw tlevc=1
  tran 2p 16n 0 2p
  let common = (v(outp)+v(outn))/2
  let differential = v(outp)-v(outn)
  meas tran early_top max common from=2n to=3n
  meas tran early_bottom min common from=2n to=3n
  meas tran late_top max common from=15n to=16n
  meas tran late_bottom min common from=15n to=16n
  meas tran diff_top max differential from=15n to=16n
  meas tran diff_bottom min differential from=15n to=16n
  let cm_early_mv = 500*(early_top-early_bottom)
  let cm_late_mv = 500*(late_top-late_bottom)
  let diff_late_mv = 500*(diff_top-diff_bottom)
  let cm_share = cm_late_mv/diff_late_mv

  echo "cm_gain_b$band = $gain"
  echo "cm_f_ghz_b$band = $resonance_ghz"
  echo "cm_g_ms_b$band = $conductance_ms"
  echo "cm_early_mv_b$band = $&cm_early_mv"
  echo "cm_late_mv_b$band = $&cm_late_mv"
  echo "diff_late_mv_b$band = $&diff_late_mv"
  echo "cm_share_b$band = $&cm_share"
end
.endc
.end
