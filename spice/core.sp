.subckt core outp outn vb_hi vb_lo on code[4] code[3] code[2] code[1] code[0] vb_dac vcc vddd gnd band[1] band[0]
xcolpitts outp outn emp emn vb_hi vb_lo vcc gnd colpitts
xtaildac emp emn on code[4] code[3] code[2] code[1] code[0] vb_dac vcc vddd gnd band[1] band[0] taildac
.ends core
