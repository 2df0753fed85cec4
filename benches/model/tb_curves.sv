// Datasheet curves of the model: frequency against vtune, amplitude against code, phase noise.
`timescale 1ns / 1ps

module tb_curves;
  logic clk = 1'b0, rst_n = 1'b0, en = 1'b0;
  logic [1:0] band = 2'd1;
  real vtune, vdd, vref = 2.88;
  logic cmp, on, done, manual = 1'b0;
  logic [4:0] code, manual_code = '0;
  logic [4:0] calibrated;
  real amp_v, freq_hz, pn_dbc_hz;

  revku_cal cal (.clk, .rst_n, .en, .cmp, .on, .code, .done);

  revku_model dut (
      .vtune, .band, .on(manual | on), .code(manual ? manual_code : code), .vref, .clk,
      .amp_v, .freq_hz, .pn_dbc_hz, .cmp
  );

  `include "params.svh"

  always #5 clk = ~clk;

  real offsets[] = '{1e4, 2e4, 5e4, 1e5, 2e5, 5e5, 1e6, 2e6, 5e6, 1e7};

  initial begin
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "no +vdd");

    // CALIBRATION at band 1, vtune = vcc/2
    vtune = vdd / 2.0;
    #12 rst_n = 1'b1;
    @(posedge clk) #1 en = 1'b1;
    wait (done);
    #50;
    calibrated = code;
    $display("calibrated %0d %.6g %.9g", calibrated, amp_v, freq_hz);

    // PHASE NOISE at the calibrated point
    foreach (offsets[k])
      $display("noise %.6g %.6g", offsets[k],
               dut.phase_noise(freq_hz, amp_v, dut.tuning_gain(vtune, band, amp_v), offsets[k]));

    // AMPLITUDE AGAINST CODE
    manual = 1'b1;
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
endmodule
