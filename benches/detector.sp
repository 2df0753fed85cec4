detector: trip amplitude, droop, ripple and HBT headroom at 13.5 GHz

* SUPPLIES AND REFERENCES
vcc vcc 0 {vdd}
* The detector's own vcc pin, without the 20 uA that ib_det brings.
vsense vcc vcc_det 0
vlogic vddd 0 {vddd}
vref vref_source 0 2.88
rref vref_source vref 1k
ibias_det vcc ib_det 20u
ibias_cmp vcc ib_cmp 20u

* TANK DRIVE
* Differential amplitude: none, a slow ramp through the trip point, the start-up level,
* then a 0.4 V single-ended step down at a rising clock edge.
vamp amp 0 pwl(0 0 3n 0 3.2n 0.85 4n 0.85 24n 1.1 24.2n 1.6 30n 1.6 30.2n 0.8 40n 0.8)
bdrivep drivep 0 v={vdd}+v(amp)/2*sin(2*pi*13.5e9*time)
bdriven driven 0 v={vdd}-v(amp)/2*sin(2*pi*13.5e9*time)
rdrivep drivep outp 100
rdriven driven outn 100

* STROBE CLOCK
* Rising edges at 0, 10, 20 and 30 ns, falling edges (strobes) at 5, 15, 25 and 35 ns.
vclk clk_source 0 pulse(0 {vddd} 0 100p 100p 4.9n 10n)
rclk clk_source clk 50

xdut outp outn vref vpk vrp ib_det vcc_det 0 detector
xcmp vpk vrp clk cmp ib_cmp vcc vddd 0 comparator
xload cmp 0 cparasitic C=10f

* Probe only: vpk - vrp smoothed over 0.2 ns, so the strobe kicks give no false crossing.
eprobe probe 0 vpk vrp 1
rprobe probe probe_filtered 1k
cprobe probe_filtered 0 0.2p

.control
set num_threads=1
option method=gear maxord=2
save v(outp) v(outn) v(drivep) v(vpk) v(vrp) v(probe_filtered) v(vref) v(vcc) i(vsense)
+ v(xdut.vcf) v(xdut.vcf_low) v(xdut.bp) v(xdut.bn) v(xdut.vr) v(xdut.replica_collector) v(xdut.supply_collector)
tran 1p 40n 0 1p

let vdiff = v(outp)-v(outn)
let vce_follower = v(xdut.vcf)-v(vpk)
let vbc_followerp = v(xdut.bp)-v(xdut.vcf)
let vbc_followern = v(xdut.bn)-v(xdut.vcf)
let vce_replica = v(xdut.replica_collector)-v(vrp)
let vce_supply = v(xdut.supply_collector)-v(xdut.vcf_low)
let vce_diode = v(xdut.vcf)-v(xdut.vcf_low)
let vbc_replica = v(xdut.vr)-v(xdut.replica_collector)
let vbc_supply = v(vref)-v(xdut.supply_collector)

* IDLE, NO SWING
meas tran vpk_idle avg v(vpk) from=1n to=3n
meas tran vrp_idle avg v(vrp) from=1n to=3n
meas tran vcf_idle avg v(xdut.vcf) from=1n to=3n
meas tran icc_idle avg i(vsense) from=1n to=3n
meas tran idle_vce1 max vce_follower from=0.5n to=3n
meas tran idle_vce2 max vce_replica from=0.5n to=3n
meas tran idle_vce3 max vce_supply from=0.5n to=3n
meas tran idle_vce4 max vce_diode from=0.5n to=3n
meas tran idle_vbc1 max vbc_followerp from=0.5n to=3n
meas tran idle_vbc2 max vbc_followern from=0.5n to=3n
meas tran idle_vbc3 max vbc_replica from=0.5n to=3n
meas tran idle_vbc4 max vbc_supply from=0.5n to=3n

* TRIP POINT ON THE RAMP
meas tran trip_time when v(probe_filtered)=0 rise=1 from=4n to=24n
let trip_early = trip_time-75p
let trip_late = trip_time+75p
meas tran trip_top max vdiff from=trip_early to=trip_late
meas tran trip_bottom min vdiff from=trip_early to=trip_late

* SWING UP TO THE START-UP LEVEL
meas tran swing_vce1 max vce_follower from=3n to=40n
meas tran swing_vce2 max vce_replica from=3n to=40n
meas tran swing_vce3 max vce_supply from=3n to=40n
meas tran swing_vce4 max vce_diode from=3n to=40n
meas tran swing_vbc1 max vbc_followerp from=3n to=40n
meas tran swing_vbc2 max vbc_followern from=3n to=40n
meas tran swing_vbc3 max vbc_replica from=3n to=40n
meas tran swing_vbc4 max vbc_supply from=3n to=40n
meas tran vcf_min min v(xdut.vcf) from=3n to=40n

* DROOP AFTER THE STEP AT 30 NS, STROBE AT 35 NS
* Averages over whole periods, so the ripple drops out of the error at the strobe.
meas tran vpk_settled avg v(vpk) from=36.5n to=39.46296n
meas tran vpk_at_strobe avg v(vpk) from=34.01111n to=34.9n
meas tran ripple_top max v(vpk) from=36.5n to=39.5n
meas tran ripple_bottom min v(vpk) from=36.5n to=39.5n
let droop_level = vpk_settled+3m
meas tran droop_end when v(vpk)=droop_level fall=1 from=30n

* INPUT CAPACITANCE OVER 40 PERIODS
let phase = 2*pi*13.5e9*time
let iin = (v(drivep)-v(outp))/100
let vin_sin = (v(outp)-v(vcc))*sin(phase)
let vin_cos = (v(outp)-v(vcc))*cos(phase)
let iin_sin = iin*sin(phase)
let iin_cos = iin*cos(phase)
meas tran vin_s integ vin_sin from=36.5n to=39.46296n
meas tran vin_c integ vin_cos from=36.5n to=39.46296n
meas tran iin_s integ iin_sin from=36.5n to=39.46296n
meas tran iin_c integ iin_cos from=36.5n to=39.46296n

* FIGURES
* Q6 is diode-connected, so its Vbc of zero joins the maxima.
let trip_diff_v = (trip_top-trip_bottom)/2
let vce_idle_v = max(max(idle_vce1, idle_vce2), max(idle_vce3, idle_vce4))
let vbc_idle_v = max(max(max(idle_vbc1, idle_vbc2), max(idle_vbc3, idle_vbc4)), 0)
let vce_max_v = max(vce_idle_v, max(max(swing_vce1, swing_vce2), max(swing_vce3, swing_vce4)))
let vbc_max_v = max(vbc_idle_v, max(max(swing_vbc1, swing_vbc2), max(swing_vbc3, swing_vbc4)))
let droop_ns = 1e9*(droop_end-30n)
let droop_ok = droop_ns lt 4
let strobe_error_mv = 1000*(vpk_at_strobe-vpk_settled)
let ripple_mv = 1000*(ripple_top-ripple_bottom)
let icc_ua = 1e6*icc_idle
let cin_ff = 1e15*(iin_c*vin_s-iin_s*vin_c)/(vin_s*vin_s+vin_c*vin_c)/(2*pi*13.5e9)
print trip_diff_v droop_ns droop_ok strobe_error_mv ripple_mv
print vce_max_v vbc_max_v vce_idle_v vbc_idle_v icc_ua cin_ff
.endc
.end
