Revku tail DAC: fixed segment, top code and reference at the operating point
* Inner nets of taildac are probed by their schematic names, so this bench runs with --schematic.
.include ../spice/coil.sp

* CODE 0 AND CODE 31 IN BAND 0, THEN CODE 0 IN BANDS 1 TO 3
.param top=0 band=0
.param band_high={floor(band / 2)} band_low={band - 2 * floor(band / 2)}
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
von on 0 {vddd}
vc4 code[4] 0 {top * vddd}
vc3 code[3] 0 {top * vddd}
vc2 code[2] 0 {top * vddd}
vc1 code[1] 0 {top * vddd}
vc0 code[0] 0 {top * vddd}
vband1 band[1] 0 {band_high * vddd}
vband0 band[0] 0 {band_low * vddd}

* BIAS, CORE AND TANK
xbias vb_hi vb_lo vb_bias vg_var ib_det ib_cmp ib_buf vcc 0 bias
vref vb_bias vb_dac 0
xcolpitts outp outn emp_core emn_core vb_hi vb_lo vcc 0 colpitts
vtailp emp_core emp 0
vtailn emn_core emn 0
xtaildac emp emn on code[4] code[3] code[2] code[1] code[0] vb_dac vcc vddd 0 band[1] band[0] taildac
xcoil outp outn vcc 0 coil
xloaddet ib_det ib_det 0 0 npn13G2 Nx=1
xloadcmp ib_cmp ib_cmp 0 0 npn13G2 Nx=1
xloadbuf ib_buf ib_buf 0 0 npn13G2 Nx=1

.control
set num_threads=1
op
let fixed_ma = 1000 * i(vtailp)
let fixed_n_ma = 1000 * i(vtailn)
let iref_ua = 1e6 * i(vref)
let vref_mv = 1000 * v(xtaildac.ref2)
let vline_v = v(xtaildac.vblp)
let vdegen_mv = 1000 * v(xtaildac.xep0)
alterparam top=1
reset
op
let top_ma = 1000 * i(vtailp)
let top_n_ma = 1000 * i(vtailn)
alterparam top=0
alterparam band=1
reset
op
let band1_code0_ma = 1000 * i(vtailp)
alterparam band=2
reset
op
let band2_code0_ma = 1000 * i(vtailp)
alterparam band=3
reset
op
let band3_code0_ma = 1000 * i(vtailp)
let band3_code0_n_ma = 1000 * i(vtailn)
let band1_code0_ma = op3.band1_code0_ma
let band2_code0_ma = op4.band2_code0_ma
let top_ma = op2.top_ma
let top_n_ma = op2.top_n_ma
let lsb_ua = 1000 * (top_ma - op1.fixed_ma) / 31
let code0_ma = op1.fixed_ma
let code0_n_ma = op1.fixed_n_ma
let reference_ua = op1.iref_ua
let replica_mv = op1.vref_mv
let line_v = op1.vline_v
let degeneration_mv = op1.vdegen_mv
print code0_ma code0_n_ma top_ma top_n_ma band1_code0_ma band2_code0_ma band3_code0_ma band3_code0_n_ma lsb_ua reference_ua replica_mv line_v degeneration_mv
.endc
.end
