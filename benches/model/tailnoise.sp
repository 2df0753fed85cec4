Revku model: noise of the tail current at 1 MHz
.include header.spice
.include cells.spice
.include spice/coil.sp
.include point.spice

vcc vcc 0 {vdd} ac 1
vddd vddd 0 {vddd}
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
vband1 band1_source 0 {band1 * vddd}
rband1 band1_source band[1] 50
vband0 band0_source 0 {band0 * vddd}
rband0 band0_source band[0] 50

* The core's two cells with a 0 V probe in each emitter line
xbias vb_hi vb_lo vb_dac vg_var ib_det ib_cmp ib_buf vcc 0 bias
xcolpitts outp outn emp emn vb_hi vb_lo vcc 0 colpitts
vprobep emp tailp 0
vproben emn tailn 0
xtaildac tailp tailn on code[4] code[3] code[2] code[1] code[0] vb_dac vcc vddd 0 band[1] band[0] taildac
xcoil outp outn vcc 0 coil
xloaddet ib_det ib_det 0 0 npn13G2 Nx=1
xloadcmp ib_cmp ib_cmp 0 0 npn13G2 Nx=1
xloadbuf ib_buf ib_buf 0 0 npn13G2 Nx=10

* Sum of both sides at 1 V per A: only the common part pushes the frequency.
hsidep sidep 0 vprobep 1
hsiden tail sidep vproben 1

.control
set num_threads=1
op
let current = i(vprobep) + i(vproben)
echo "tail_current $&current"
noise v(tail) vcc lin 1 1meg 1meg
setplot noise1
let density = onoise_spectrum
echo "tail_noise $&density"
.endc
.end
