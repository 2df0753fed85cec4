bias start-up from a fast and a slow supply ramp

.param trise=10n

* SUPPLY
vsup vin 0 dc {vdd} pwl(0 0 {trise} {vdd}) ac 1
rsup vin vcc 0.5
vmeas vcc vcc_bias 0
xdut vb_hi vb_lo vb_dac vg_var ib_det ib_cmp ib_buf vcc_bias 0 bias

* CORE STAND-IN, BOTH HALVES
* Each half is the DC stack of the core, with its emitter on rppd for about 1.65 mA.
xrbase1 vb_hi base1 0 rhigh w=0.5e-6 l=1.7e-6 m=1 b=0
xqhi1 vcc base1 mid1 0 npn13G2 Nx=8
xqlo1 mid1 vb_lo emit1 0 npn13G2 Nx=8
xremit1 emit1 0 0 rppd w=4e-6 l=9e-6 m=1 b=0
xrbase2 vb_hi base2 0 rhigh w=0.5e-6 l=1.7e-6 m=1 b=0
xqhi2 vcc base2 mid2 0 npn13G2 Nx=8
xqlo2 mid2 vb_lo emit2 0 npn13G2 Nx=8
xremit2 emit2 0 0 rppd w=4e-6 l=9e-6 m=1 b=0
xchi vb_hi 0 cap_cmim w=36e-6 l=36e-6 m=1
xclo vb_lo 0 cap_cmim w=36e-6 l=36e-6 m=1
xcvar vg_var 0 cap_cmim w=10e-6 l=10e-6 m=1

* CURRENT LOADS
* Diodes with rppd put the outputs at about 1.8 V (dac), 2.0 V (det), 0.75 V (cmp) and 1.7 V (buf).
vdac vb_dac dac1 0
xqdac1 dac1 dac1 dac2 0 npn13G2 Nx=1
xqdac2 dac2 dac2 dac3 0 npn13G2 Nx=1
xrdac dac3 0 0 rppd w=1e-6 l=19e-6 m=1 b=0
vdet ib_det det1 0
xrdet det1 det2 0 rppd w=1e-6 l=240e-6 m=1 b=0
xqdet det2 det2 0 0 npn13G2 Nx=1
vcmp ib_cmp cmp1 0
xqcmp cmp1 cmp1 0 0 npn13G2 Nx=1
vbuf ib_buf buf1 0
xrbuf buf1 buf2 0 rppd w=1e-6 l=37e-6 m=1 b=0
xqbuf buf2 buf2 0 0 npn13G2 Nx=1

.control
set num_threads=1
option method=gear

* VG_VAR NOISE
* .noise starts from its own operating point, so it counts only if that point is the one
* that both ramps reach later.
op
set op_var = $&v(vg_var)
set op_dac = $&i(vdac)
noise v(vg_var) vsup lin 1 1e6 1e6
setplot noise1
set noise_nv = $&onoise_spectrum

* FAST RAMP
* A 1 ns output step sets ngspice's first time step: with 10 ns the ramp of a bias that starts late
* stopped on a time step too small at slow_hot, and a run that stops gives no figure at all.
tran 1n 120u 0 100n
let last = length(time) - 1
let drop_hi = v(vcc)[last] - v(vb_hi)[last]
let drop_lo = v(vcc)[last] - v(vb_lo)[last]
let var = v(vg_var)[last]
let dac = i(vdac)[last]
let det = i(vdet)[last]
let cmp = i(vcmp)[last]
let buf = i(vbuf)[last]
set fast = ( $&drop_hi $&drop_lo $&var $&dac $&det $&cmp $&buf )

* SLOW RAMP
alterparam trise=10u
reset
tran 1n 120u 0 100n
let last = length(time) - 1
let hi = v(vb_hi)[last]
let lo = v(vb_lo)[last]
let var = v(vg_var)[last]
let dac = i(vdac)[last]
let det = i(vdet)[last]
let cmp = i(vcmp)[last]
let buf = i(vbuf)[last]
let sup = i(vmeas)[last]
let vcc = v(vcc)[last]
let emit = v(emit1)[last]
let mid = v(mid1)[last]

* WINDOWS
* Order: vcc - vb_hi, vcc - vb_lo, vg_var, then the dac, det, cmp and buf currents.
* Each must land inside its window after both ramps, and the two ramps must agree
* within 5 mV and 1%, which rules out a second operating point.
let low = vector(7)
let high = vector(7)
compose low values 0.22 1.35 1.45 90e-6 13e-6 13e-6 65e-6
compose high values 0.42 1.60 1.55 190e-6 27e-6 27e-6 135e-6
compose slow values vcc-hi vcc-lo var dac det cmp buf
compose fast values $fast
let start_ok = 1
let index = 0
while index lt 7
  if slow[index] lt low[index] or slow[index] gt high[index]
    let start_ok = 0
  end
  if fast[index] lt low[index] or fast[index] gt high[index]
    let start_ok = 0
  end
  if abs(fast[index] - slow[index]) gt 5e-3 * (index lt 3) + 0.01 * slow[index] * (index ge 3)
    let start_ok = 0
  end
  let index = index + 1
end

* FIGURES
let vb_hi_v = hi
let vb_lo_v = lo
let vg_var_v = var
let i_dac_ua = dac * 1e6
let i_det_ua = det * 1e6
let i_cmp_ua = cmp * 1e6
let i_buf_ua = buf * 1e6
let i_bias_ua = sup * 1e6
let stack_v = vcc - emit
let vce_hi_v = vcc - mid
let vce_lo_v = mid - emit
let noise_op_ok = abs($op_var - var) lt 5e-3 and abs($op_dac - dac) lt 0.01 * dac
let vg_var_nv = $noise_nv * 1e9
print start_ok vb_hi_v vb_lo_v vg_var_v i_dac_ua i_det_ua i_cmp_ua i_buf_ua i_bias_ua stack_v vce_hi_v vce_lo_v
print noise_op_ok vg_var_nv
.endc

.end
