Revku detector and comparator trip amplitude, found by the comparator's own decisions

* SUPPLIES AND REFERENCES
vcc vcc 0 {vdd}
vlogic vddd 0 {vddd}
vref vref_source 0 2.88
rref vref_source vref 1k
ibias_det vcc ib_det 20u
ibias_cmp vcc ib_cmp 20u

* TANK DRIVE
* level is the differential amplitude of the sources, reached at 1 ns and then held.
.param level=0.96
vamp amp 0 pwl(0 0 1n {level})
bdrivep drivep 0 v={vdd}+v(amp)/2*sin(2*pi*13.5e9*time)
bdriven driven 0 v={vdd}-v(amp)/2*sin(2*pi*13.5e9*time)
rdrivep drivep outp 100
rdriven driven outn 100

* STROBE CLOCK
* Falling edges (strobes) at 5 and 15 ns; the decision of the second is read at 16.5 ns.
vclk clk_source 0 pulse(0 {vddd} 0 100p 100p 4.9n 10n)
rclk clk_source clk 50

xdut outp outn vref vpk vrp ib_det vcc 0 detector
xcmp vpk vrp clk cmp ib_cmp vcc vddd 0 comparator
xload cmp 0 cparasitic C=10f

.control
set num_threads=1
option method=gear maxord=2
save v(outp) v(outn) v(cmp) v(vddd)

* BISECTION ON THE AMPLITUDE
* cmp goes high when vpk is above vrp, so a high decision means the trip lies below the level.
set below = 0.90
set above = 1.02
repeat 7
  let middle = ($below + $above)/2
  set trial = $&middle
  alterparam level=$trial
  reset
  tran 1p 17n 0 1p
  meas tran decision find v(cmp) at=16.5n
  meas tran half find v(vddd) at=16.5n
  let half = half/2
  if decision > half
    set above = $trial
  else
    set below = $trial
  end
end

* TANK AMPLITUDE OF THE LAST TRIAL
let differential = v(outp)-v(outn)
meas tran tank_top max differential from=13n to=15n
meas tran tank_bottom min differential from=13n to=15n
let tank_share = (tank_top-tank_bottom)/2/$trial
let trip_diff_v = tank_share*($below + $above)/2
let step_mv = 1000*($above - $below)
print trip_diff_v step_mv tank_share
.endc
.end
