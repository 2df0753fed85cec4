.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt cal_logic clk rst_n en cmp on code[4] code[3] code[2] code[1] code[0] done vddd gnd
* INPUT BRIDGES
aadc [clk rst_n en cmp] [dclk drst den dcmp] cal_adc
.model cal_adc adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p

* SEARCH LOGIC
* delay stands for the clock-to-output time of the synthesised flip-flops.
acal [dclk drst den dcmp] [don_n dc4_n dc3_n dc2_n dc1_n dc0_n ddone_n] cal_cosim
.model cal_cosim d_cosim simulation="ivlng" delay=150p
+ sim_args=["$ROOT/build/cosim/revku_cal_cosim.vvp"]
adac [don_n dc4_n dc3_n dc2_n dc1_n dc0_n ddone_n] [on_a c4_a c3_a c2_a c1_a c0_a done_a] cal_dac
.model cal_dac dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=50p t_fall=50p

* OUTPUT CELLS
* Kit inverters drive every port, and the wrapper inverts the logic's outputs to match.
xoon on on_a vddd gnd sg13g2_inv_2
xoc4 code[4] c4_a vddd gnd sg13g2_inv_2
xoc3 code[3] c3_a vddd gnd sg13g2_inv_2
xoc2 code[2] c2_a vddd gnd sg13g2_inv_2
xoc1 code[1] c1_a vddd gnd sg13g2_inv_2
xoc0 code[0] c0_a vddd gnd sg13g2_inv_2
xodone done done_a vddd gnd sg13g2_inv_2
.ends cal_logic
