comparator: decisions, strobe-to-output delay and supply currents

* SUPPLIES
vcc vcc 0 {vdd}
* The comparator's own vcc pin, without the 20 uA that ib_cmp brings.
vsense vcc vcc_cmp 0
vlogic vddd_source 0 {vddd}
vsense_logic vddd_source vddd 0
ibias_cmp vcc ib_cmp 20u

* CLOCK
* Starts high, falling edges (strobes) at 5, 15, ... 55 ns, rising edges at 10, 20, ... 50 ns.
vclk clk_source 0 pulse({vddd} 0 5n 100p 100p 4.9n 10n)
rclk clk_source clk 50

* INPUTS
* vpk - vrp is +5, -5, +1, -1, +0.5 and -0.5 mV around 2.0 V, changed at each rising edge.
* vpk comes from a 0.3 pF hold capacitor and vrp from an emitter of about 240 ohm, as in the detector.
vrp_source vrp_source 0 2.0
rrp vrp_source vrp 240
vpk_source vpk_source 0 pwl(0 2.005 10n 2.005 10.1n 1.995 20n 1.995 20.1n 2.001 30n 2.001 30.1n 1.999
+ 40n 1.999 40.1n 2.0005 50n 2.0005 50.1n 1.9995 60n 1.9995)
rpk vpk_source vpk 1k
xhold vpk 0 cap_cmim w=14e-6 l=14e-6 m=1

xdut vpk vrp clk cmp ib_cmp vcc_cmp vddd 0 comparator
xload cmp 0 cparasitic C=10f

.control
set num_threads=1
option method=gear maxord=2
save v(clk) v(cmp) v(vddd) i(vsense) i(vsense_logic)
tran 1p 60n 0 2p

let half = mean(v(vddd))/2
let high = 1.8*half
let low = 0.2*half

* DECISIONS, HELD FROM 1 NS AFTER EACH STROBE TO THE NEXT STROBE
meas tran floor1 min v(cmp) from=6n to=15n
meas tran ceiling2 max v(cmp) from=16n to=25n
meas tran floor3 min v(cmp) from=26n to=35n
meas tran ceiling4 max v(cmp) from=36n to=45n
meas tran floor5 min v(cmp) from=46n to=55n
meas tran ceiling6 max v(cmp) from=56n to=60n
let decisions_ok = (floor1 gt high) & (ceiling2 lt low) & (floor3 gt high) & (ceiling4 lt low) & (floor5 gt high) & (ceiling6 lt low)

* DELAY FROM THE FALLING CLOCK EDGE TO CMP AT HALF SUPPLY
meas tran strobe2 when v(clk)=$&half fall=2
meas tran strobe3 when v(clk)=$&half fall=3
meas tran strobe4 when v(clk)=$&half fall=4
meas tran strobe5 when v(clk)=$&half fall=5
meas tran strobe6 when v(clk)=$&half fall=6
meas tran output2 when v(cmp)=$&half fall=1 from=15n
meas tran output3 when v(cmp)=$&half rise=1 from=25n
meas tran output4 when v(cmp)=$&half fall=1 from=35n
meas tran output5 when v(cmp)=$&half rise=1 from=45n
meas tran output6 when v(cmp)=$&half fall=1 from=55n

* SUPPLY CURRENTS
meas tran icc avg i(vsense) from=5n to=55n
meas tran iddd avg i(vsense_logic) from=5n to=55n

* FIGURES
let ok = decisions_ok
let delay_rise_ns = 1e9*max(output3-strobe3, output5-strobe5)
let delay_fall_ns = 1e9*max(max(output2-strobe2, output4-strobe4), output6-strobe6)
let delay_ns = max(delay_rise_ns, delay_fall_ns)
let icc_ua = 1e6*icc
let iddd_ua = 1e6*iddd
print ok delay_ns delay_rise_ns delay_fall_ns icc_ua iddd_ua
.endc
.end
