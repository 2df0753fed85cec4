Revku calibration logic: successive-approximation search against a stand-in comparator
.include ../spice/cal_logic.sp
.param vddd=1.2

vvddd vddd 0 {vddd}
* 100 MHz clock, rising edges at 5 ns + k 10 ns; en rises mid-cycle at 32 ns, so edge 0 is at 35 ns.
vclk clk_s 0 pulse(0 {vddd} 5n 100p 100p 4.9n 10n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 12n 0 12.1n {vddd})
rrst rst_s rst_n 50
ven en_s 0 pwl(0 0 32n 0 32.1n {vddd} 152n {vddd} 152.1n 0)
ren en_s en 50

xdut clk rst_n en cmp on c4 c3 c2 c1 c0 done vddd 0 cal_logic

* Bench stimulus, not part of the IP: cmp = 1 while the code exceeds 9, so the search must end on 9.
bcmp cmp_s 0 v={vddd}*(0.5+0.5*tanh(20*(16*bit(v(c4))+8*bit(v(c3))+4*bit(v(c2))+2*bit(v(c1))+bit(v(c0))-9.5)))
rcmp cmp_s cmp 50
.func bit(x)={0.5+0.5*tanh(50*(x-vddd/2))}

* Each output carries 100 fF of MIM capacitor and four inverter inputs (eight lv-MOS gates).
.subckt load8 a vddd
xc a 0 cap_cmim w=8.165u l=8.165u
xi1 y1 a vddd 0 sg13g2_inv_1
xi2 y2 a vddd 0 sg13g2_inv_1
xi3 y3 a vddd 0 sg13g2_inv_1
xi4 y4 a vddd 0 sg13g2_inv_1
.ends load8
xlon on vddd load8
xlc4 c4 vddd load8
xlc3 c3 vddd load8
xlc2 c2 vddd load8
xlc1 c1 vddd load8
xlc0 c0 vddd load8
xldone done vddd load8

.control
tran 50p 170n
meas tran vd find v(vddd) at=1n
let half = vd / 2
let lo = 0.1 * vd
let hi = 0.9 * vd
let codev = 16*(v(c4) gt half) + 8*(v(c3) gt half) + 4*(v(c2) gt half) + 2*(v(c1) gt half) + (v(c0) gt half)
meas tran t_edge0 when v(clk)=$&half rise=4
meas tran t_done when v(done)=$&half rise=1
meas tran code_before_en find codev at=30n
meas tran on_before_en find v(on) at=30n
meas tran code_at_edge0 find codev at=40n
meas tran on_at_edge0 find v(on) at=40n
meas tran code_at_edge1 find codev at=50n
meas tran code_at_edge2 find codev at=60n
meas tran final_code find codev at=110n
meas tran code_held find codev at=150n
meas tran code_after_en_low find codev at=160n
meas tran done_after_en_low find v(done) at=160n
meas tran done_high_v find v(done) at=150n
meas tran done_rise trig v(done) val=$&lo rise=1 targ v(done) val=$&hi rise=1
let done_edge = floor((t_done - t_edge0) / 10n)
let done_rise_ps = done_rise / 1p
let ok = (code_before_en eq 0) and (on_before_en lt lo) and (code_at_edge0 eq 31) and (on_at_edge0 gt hi)
let ok = ok and (code_at_edge1 eq 31) and (code_at_edge2 eq 16) and (final_code eq 9) and (code_held eq 9)
let ok = ok and (done_edge eq 7) and (code_after_en_low eq 0) and (done_after_en_low lt lo) and (done_high_v gt hi)
print final_code done_edge code_at_edge0 code_at_edge1 code_at_edge2 code_held code_before_en code_after_en_low
print done_high_v done_rise_ps ok
.endc
.end
