Revku leveller step response on a plant fitted to the trimmed bench
.include header.spice
.include cells.spice
.include point.spice

vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
vtrack track 0 pwl(0 0 5u 0 5.01u {vddd})
xbias vb_hi vb_lo vb_dac vg_var ib_det ib_cmp ib_buf vcc 0 pi2 bias
vtrim pi2 trim 0
xlev vpk vrp track trim vcc vddd 0 leveller

* TAIL INPUT
* The bias bench's stand-in for the tail DAC input, with a 0 V probe.
vdac vb_dac dac1 0
xqdac1 dac1 dac1 dac2 0 npn13G2 Nx=1
xqdac2 dac2 dac2 dac3 0 npn13G2 Nx=1
xrdac dac3 0 0 rppd w=1e-6 l=19e-6 m=1 b=0

* PLANT
* vpk - vrp moves with the vb_dac current along the secant of the trimmed runs, from error0 at the
* untrimmed current0 to the steady state. The 1 ns lag stands in for the amplitude's own settling, which
* is four orders faster than the loop. A step of the error at 250 us gives the small-signal response.
vrp vrp 0 1.967
vdisturb disturbance 0 pwl(0 0 250u 0 250.01u {disturb})
bpk vpk_raw 0 v = v(vrp) + error0 + slope * (i(vdac) - current0) + v(disturbance)
rpk vpk_raw vpk 1k
cpk vpk 0 1p

.control
set num_threads=1
tran 5n 400u 0 50n
wrdata step.txt v(vpk) v(vrp) i(vdac) v(xlev.integrator) v(xlev.zero) i(vtrim)
.endc
.end
