* VTUNE AFTER CALIBRATION
* vtune holds vcc/2 until t_move, then steps to 0 and to vcc, 12 ns a state, through the loop filter's
* output of 500 ohm with 2 pF at the pin.
.param state=12n ramp=1n
vtune tune_source 0 pwl(0 {vdd / 2} {t_move} {vdd / 2} {t_move + ramp} 0 {t_move + state} 0
+ {t_move + state + ramp} {vdd})
rtune tune_source vtune 500
xctune vtune 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
