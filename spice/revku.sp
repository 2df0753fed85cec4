.include core.sp
.include coil.sp
.include cal_logic.sp

.subckt revku vcc gnd vddd bufp bufn vtune band[1] band[0] vref clk rst_n en code[4] code[3] code[2] code[1] code[0] done
xbias vb_hi vb_lo vb_dac vg_var ib_det ib_cmp ib_buf vcc gnd bias
xcore outp outn vb_hi vb_lo on code[4] code[3] code[2] code[1] code[0] vb_dac vcc vddd gnd band[1] band[0] core
xtuning outp outn vtune vg_var band[1] band[0] vcc vddd gnd tuning
xbuffer outp outn bufp bufn ib_buf vcc gnd buffer
xdetector outp outn vref vpk vrp ib_det vcc gnd detector
xcomparator vpk vrp clk cmp ib_cmp vcc vddd gnd comparator
xlogic clk rst_n en cmp on code[4] code[3] code[2] code[1] code[0] done vddd gnd cal_logic

* COIL
xcoil outp outn vcc gnd coil
.ends revku
