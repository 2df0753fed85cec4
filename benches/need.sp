Revku tail need: current per side for the trip amplitude at a band point, and for a loop gain of 1.5 in band 3
.include ../spice/coil.sp

* CONDITIONS
* point selects the band point: band 0 at vtune = vcc, bands 1 and 2 at vcc/2, band 3 at 0.
.param point=1
.param band1={floor(point / 2)} band0={point - 2 * floor(point / 2)}
.param tune={point == 0 ? 1 : (point == 3 ? 0 : 0.5)}
.param itail=2m kick=12m
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
vband1 band1_source 0 {band1 * vddd}
rband1 band1_source band[1] 50
vband0 band0_source 0 {band0 * vddd}
rband0 band0_source band[0] 50
vtune tune_source 0 {tune * vdd}
rtune tune_source vtune 1k
vref ref_source 0 2.88
vpoint point_source 0 {point}
rpoint point_source 0 1meg
rref ref_source vref 1k

* CORE WITH IDEAL TAIL CURRENTS, TANK AND THE BLOCKS THAT LOAD IT
xbias vb_hi vb_lo vb_dac vg_var ib_det ib_cmp ib_buf vcc 0 bias
xcolpitts outp outn emp emn vb_hi vb_lo vcc 0 colpitts
itailp emp 0 {itail}
itailn emn 0 {itail}
xtuning outp outn vtune vg_var band[1] band[0] vcc vddd 0 tuning
xbuffer outp outn bufp bufn ib_buf vcc 0 buffer
xdetector outp outn vref vpk vrp ib_det vcc 0 detector
xcoil outp outn vcc 0 coil
xloadp bufp 0 cap_cmim w=8.15e-6 l=8.15e-6 m=1
xloadn bufn 0 cap_cmim w=8.15e-6 l=8.15e-6 m=1
xloadpk vpk 0 cap_cmim w=2.5e-6 l=2.5e-6 m=1
xloadrp vrp 0 cap_cmim w=2.5e-6 l=2.5e-6 m=1
xloadcmp ib_cmp ib_cmp 0 0 npn13G2 Nx=1
xloaddac vb_dac vb_dac 0 0 npn13G2 Nx=1

* KICK
* The amplitude runs start from about 0.8 V so that they settle within 8 ns. The loop gain runs
* use a 0.06 fC kick, so the swing stays linear while its growth is read. The gain search
* bisects, because a run that saturates reads low and would mislead an interpolation.
ikick 0 outp pulse(0 {kick} 0.3n 10p 10p 20p 1)

.save v(outp) v(outn)

.control
set num_threads=1
let target = 0.96
let point = @vpoint[dc]

* TRIP AMPLITUDE
* Regula falsi on the amplitude at 8 ns, four runs from a bracket guess. A run under the
* sustaining current decays to nothing, so the bracket starts wide.
compose guess values 1.4e-3 1.8e-3 2.0e-3 2.3e-3
let low = 0.75 * guess[point]
let high = 1.35 * guess[point]
let runs = 0
let amp_low = 0
let amp_high = 0
let current = low
repeat 4
  alterparam itail = $&current
  reset
  altermod xtuning.xcv:dsubw tlevc=1
  tran 2p 8n 0 2p
  let tank = abs(v(outp) - v(outn))
  meas tran amp_end max tank from=6.5n to=8n
  meas tran amp_mid max tank from=5n to=6.5n
  set amp_text = "$&amp_end"
  set mid_text = "$&amp_mid"
  destroy all
  let amp = $amp_text
  let amp_mid_now = $mid_text
  let runs = runs + 1
  if runs = 1
    let amp_low = amp
    let current = high
  else
    if runs = 2
      let amp_high = amp
    else
      if amp < target
        let low = current
        let amp_low = amp
      else
        let high = current
        let amp_high = amp
      end
    end
    if amp_low > target
      let high = low
      let amp_high = amp_low
      let low = 0.75 * low
      let current = low
      let amp_low = 0
    else
      if amp_high < target
        let low = high
        let amp_low = amp_high
        let high = 1.35 * high
        let current = high
      else
        let current = low + (high - low) * (target - amp_low) / (amp_high - amp_low)
      end
    end
  end
  let last_amp = amp
  let last_settle = amp_mid_now / amp
end
let trip_ma = 1000 * current
let bracket_low_ma = 1000 * low
let bracket_high_ma = 1000 * high
let bracket_low_amp_v = amp_low
let bracket_high_amp_v = amp_high
let settle_ratio = last_settle
print trip_ma bracket_low_ma bracket_high_ma bracket_low_amp_v bracket_high_amp_v settle_ratio

* LOOP GAIN IN BAND 3
* 1 + growth/decay, as in the startup bench. The decay is read with the tail off.
if point > 2.5
  alterparam itail = 1u
  alterparam kick = 2m
  reset
  altermod xtuning.xcv:dsubw tlevc=1
  tran 2p 2.4n 0 2p
  let tank = abs(v(outp) - v(outn))
  meas tran decay_first max tank from=0.6n to=1.1n
  meas tran decay_second max tank from=1.6n to=2.1n
  set first_text = "$&decay_first"
  set second_text = "$&decay_second"
  destroy all
  let decay_per_ns = ln($first_text / $second_text)

  alterparam kick = 2u
  let low = 0.8e-3
  let gain_low = 0
  let gain_high = 0
  let high = 4.0e-3
  repeat 6
    let current = (low + high) / 2
    alterparam itail = $&current
    reset
    altermod xtuning.xcv:dsubw tlevc=1
    tran 2p 2.4n 0 2p
    let tank = abs(v(outp) - v(outn))
    meas tran grow_first max tank from=0.6n to=1.1n
    meas tran grow_second max tank from=1.6n to=2.1n
    set first_text = "$&grow_first"
    set second_text = "$&grow_second"
    destroy all
    let gain = 1 + ln($second_text / $first_text) / decay_per_ns
    if gain < 1.5
      let low = current
      let gain_low = gain
    else
      let high = current
      let gain_high = gain
    end
  end
  let current = (low + high) / 2
  let gain15_ma = 1000 * current
  let gain_at_low = gain_low
  let gain_at_high = gain_high
  let gain_low_ma = 1000 * low
  let gain_high_ma = 1000 * high
  let tank_decay_per_ns = decay_per_ns
  print gain15_ma gain_low_ma gain_high_ma gain_at_low gain_at_high tank_decay_per_ns
end
.endc
.end
