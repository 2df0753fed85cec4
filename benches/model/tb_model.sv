// Model bench: calibrates the model with revku_cal, then reads it at the check points or along its curves.
`timescale 1ns / 1ps

module tb_model;
  logic clk = 1'b0, rst_n = 1'b0, en = 1'b0;
  logic [1:0] band = 2'd1;
  real vtune, vref, vdd;
  logic cmp, on, done, manual = 1'b0;
  logic [4:0] code, manual_code = '0;
  real amp_v, freq_hz, pn_dbc_hz;

  revku_cal cal (.clk, .rst_n, .en, .cmp, .on, .code, .done);

  revku_model dut (
      .vtune, .band, .on(manual | on), .code(manual ? manual_code : code), .vref, .clk,
      .amp_v, .freq_hz, .pn_dbc_hz, .cmp
  );

  `include "params.svh"

  always #5 clk = ~clk;

  int point_band, point_code;
  real point_tune;
  string name;
  logic [4:0] calibrated;
  real offsets[] = '{1e4, 2e4, 5e4, 1e5, 2e5, 5e5, 1e6, 2e6, 5e6, 1e7};

  initial begin
    if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("vref=%f", vref)) $fatal(1, "no +vdd or +vref");

    // CALIBRATION at band 1, vtune = vcc/2
    vtune = vdd / 2.0;
    #12 rst_n = 1'b1;
    @(posedge clk) #1 en = 1'b1;
    wait (done);
    #50;
    $display("cal_code = %0d", code);
    $display("cal_amp_v = %.6g", amp_v);
    $display("cal_freq_hz = %.9g", freq_hz);
    $display("cal_gain_hz_v = %.6g", dut.tuning_gain(vtune, band, amp_v));
    $display("pn_dbc_hz = %.6g", pn_dbc_hz);

    manual = 1'b1;
    if ($test$plusargs("curves")) begin
      calibrated = code;

      // PHASE NOISE against offset
      foreach (offsets[k])
        $display("noise %.6g %.6g", offsets[k],
                 dut.phase_noise(freq_hz, amp_v, dut.tuning_gain(vtune, band, amp_v), offsets[k]));

      // AMPLITUDE AGAINST CODE
      for (int value = 0; value < 32; value++) begin
        manual_code = value[4:0];
        #50;
        $display("amplitude %0d %.6g", value, amp_v);
      end

      // FREQUENCY AGAINST VTUNE at the calibrated code
      manual_code = calibrated;
      for (int bits = 0; bits < 4; bits++)
        for (int step = 0; step <= 20; step++) begin
          band = bits[1:0];
          vtune = step * vdd / 20.0;
          #50;
          $display("frequency %0d %.6g %.9g", bits, vtune, freq_hz);
        end
      $finish;
    end

    // CHECK POINTS at fixed codes
    for (int index = 0; index < 3; index++) begin
      name.itoa(index);
      if (!$value$plusargs({"band", name, "=%d"}, point_band) || !$value$plusargs({"tune", name, "=%f"}, point_tune)
          || !$value$plusargs({"code", name, "=%d"}, point_code))
        $fatal(1, "check point %0d is not given", index);
      band = point_band[1:0];
      vtune = point_tune * vdd;
      manual_code = point_code[4:0];
      #50;
      $display("point%0d_freq_hz = %.9g", index, freq_hz);
      $display("point%0d_amp_v = %.6g", index, amp_v);
    end
    $finish;
  end
endmodule
