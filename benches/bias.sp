bias start-up
vcc vcc 0 {vdd}
xb vb_hi vb_lo vb_dac vg_var ib_det ib_cmp ib_buf vcc 0 bias
.control
tran 1n 10n
print 1
.endc
.end
