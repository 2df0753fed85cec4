* SUPPLIES
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}

* CLOCK, RESET AND REFERENCE, 100 ps edges through 50 ohm
vclk clk_source 0 pulse(0 {vddd} 5n 100p 100p 4.9n 10n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 1n 0 1.1n {vddd})
rrst rst_source rst_n 50
vref ref_source 0 2.88
rref ref_source vref 1k

xdut vcc 0 vddd bufp bufn vtune band[1] band[0] vref clk rst_n en code[4] code[3] code[2] code[1] code[0] done revku

* LOADS
xloadp bufp 0 cap_cmim w=8.15e-6 l=8.15e-6 m=1
xloadn bufn 0 cap_cmim w=8.15e-6 l=8.15e-6 m=1
xload4 code[4] 0 cap_cmim w=2.5e-6 l=2.5e-6 m=1
xload3 code[3] 0 cap_cmim w=2.5e-6 l=2.5e-6 m=1
xload2 code[2] 0 cap_cmim w=2.5e-6 l=2.5e-6 m=1
xload1 code[1] 0 cap_cmim w=2.5e-6 l=2.5e-6 m=1
xload0 code[0] 0 cap_cmim w=2.5e-6 l=2.5e-6 m=1
xloaddone done 0 cap_cmim w=2.5e-6 l=2.5e-6 m=1

* SEED
* Matched halves need a differential start, which noise gives a real part.
* A 1 uA, 10 ps pulse into one output leaves about 100 uV there and a few uV
* across the tank, so it cannot hide an in-phase start.
iseed 0 bufp pulse(0 1u 5.5n 1p 1p 10p 1)
