// Model bench: calibrates the model with revku_cal, then reads it at tuning points or along its curves.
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

  localparam int SCAN_STEPS = 40;
  real offsets[] = '{1e4, 2e4, 5e4, 1e5, 2e5, 5e5, 1e6, 2e6, 5e6, 1e7};

  // CALIBRATION at the present band and vtune
  task automatic calibrate(output int final_code);
    manual = 1'b0;
    @(negedge clk) en = 1'b0;
    repeat (3) @(posedge clk);
    @(negedge clk) en = 1'b1;
    final_code = -1;
    repeat (14) begin
      @(posedge clk);
      #1 if (done === 1'b1 && final_code < 0) final_code = code;
    end
    if (final_code < 0) $fatal(1, "no final code in band %0d at vtune %0.3f V", band, vtune);
    #50;
  endtask

  // Band 0 calibrates at the top of the tuning range, bands 1 and 2 at mid range, band 3 at the bottom.
  function automatic real calibration_tune(input int bits);
    return bits == 0 ? vdd : (bits == 3 ? 0.0 : vdd / 2.0);
  endfunction

  function automatic real current();
    return dut.tail_current(manual ? manual_code : code, band);
  endfunction

  // The varactor's steepest point at the present swing and current
  function automatic real steepest_tune();
    real gain, best = -1.0, best_tune = 0.0;
    for (int step = 0; step <= SCAN_STEPS; step++) begin
      gain = dut.tuning_gain(step * vdd / SCAN_STEPS, band, amp_v, current());
      if (gain > best) begin
        best = gain;
        best_tune = step * vdd / SCAN_STEPS;
      end
    end
    return best_tune;
  endfunction

  int point_band, point_code, final_code, worst_band, worst_code;
  real point_tune, worst_tune, worst_pn = -1e9, tunes[4], estimate;
  string name;
  int band_codes[4];

  initial begin
    if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("vref=%f", vref)) $fatal(1, "no +vdd or +vref");
    #12 rst_n = 1'b1;

    // REFERENCE CALIBRATION at band 1, vtune = vcc/2
    vtune = vdd / 2.0;
    calibrate(final_code);
    $display("cal_code = %0d", final_code);
    $display("cal_amp_v = %.6g", amp_v);
    $display("cal_freq_hz = %.9g", freq_hz);
    $display("cal_gain_hz_v = %.6g", dut.tuning_gain(vtune, band, amp_v, current()));

    // BAND POINTS
    for (int bits = 0; bits < 4; bits++) begin
      band = bits[1:0];
      vtune = calibration_tune(bits);
      calibrate(band_codes[bits]);
      $display("band_code %0d %0d", bits, band_codes[bits]);
    end

    // ESTIMATE at both vtune ends, mid range and the steepest point of every band
    for (int bits = 0; bits < 4; bits++) begin
      band = bits[1:0];
      vtune = vdd / 2.0;
      calibrate(final_code);
      tunes = '{0.0, vdd / 2.0, vdd, steepest_tune()};
      foreach (tunes[k]) begin
        vtune = tunes[k];
        calibrate(final_code);
        estimate = dut.phase_noise(vtune, band, amp_v, current(), 1e6);
        $display("estimate %0d %.4f %0d %.6g %.9g %.6g %.6g %.6g %.6g %.6g %.6g", bits, vtune, code, amp_v, freq_hz,
                 dut.tuning_gain(vtune, band, amp_v, current()), dut.pushing_gain(vtune, band, current()),
                 10.0 * $log10(dut.noise_term(0, vtune, band, amp_v, current(), 1e6)),
                 10.0 * $log10(dut.noise_term(1, vtune, band, amp_v, current(), 1e6)),
                 10.0 * $log10(dut.noise_term(2, vtune, band, amp_v, current(), 1e6)), estimate);
        if (estimate > worst_pn) begin
          worst_pn = estimate;
          worst_band = bits;
          worst_tune = vtune;
          worst_code = code;
        end
      end
    end
    $display("pn_dbc_hz = %.6g", worst_pn);
    $display("pn_band = %0d", worst_band);
    $display("pn_vtune_v = %.4f", worst_tune);
    $display("pn_code = %0d", worst_code);

    if ($test$plusargs("curves")) begin
      manual = 1'b1;

      // PHASE NOISE AGAINST OFFSET at the worst point, with its three terms
      band = worst_band[1:0];
      vtune = worst_tune;
      manual_code = worst_code[4:0];
      #50;
      foreach (offsets[k])
        $display("noise %.6g %.6g %.6g %.6g %.6g", offsets[k],
                 10.0 * $log10(dut.noise_term(0, vtune, band, amp_v, current(), offsets[k])),
                 10.0 * $log10(dut.noise_term(1, vtune, band, amp_v, current(), offsets[k])),
                 10.0 * $log10(dut.noise_term(2, vtune, band, amp_v, current(), offsets[k])),
                 dut.phase_noise(vtune, band, amp_v, current(), offsets[k]));

      // AMPLITUDE AGAINST CODE in every band
      for (int bits = 0; bits < 4; bits++)
        for (int value = 0; value < 32; value++) begin
          band = bits[1:0];
          manual_code = value[4:0];
          #50;
          $display("amplitude %0d %0d %.6g", bits, value, amp_v);
        end

      // FREQUENCY AGAINST VTUNE at each band's calibrated code
      for (int bits = 0; bits < 4; bits++)
        for (int step = 0; step <= 20; step++) begin
          band = bits[1:0];
          manual_code = band_codes[bits][4:0];
          vtune = step * vdd / 20.0;
          #50;
          $display("frequency %0d %.6g %.9g", bits, vtune, freq_hz);
        end
      $finish;
    end

    // CHECK POINTS at fixed codes, as many as are given
    manual = 1'b1;
    for (int index = 0; index < 8; index++) begin
      name.itoa(index);
      if (!$value$plusargs({"band", name, "=%d"}, point_band)) break;
      if (!$value$plusargs({"tune", name, "=%f"}, point_tune) || !$value$plusargs({"code", name, "=%d"}, point_code))
        $fatal(1, "check point %0d is given only in part", index);
      band = point_band[1:0];
      vtune = point_tune * vdd;
      manual_code = point_code[4:0];
      #50;
      $display("point%0d_freq_hz = %.9g", index, freq_hz);
      $display("point%0d_amp_v = %.6g", index, amp_v);
      $display("point%0d_push_hz_a = %.6g", index, dut.pushing_gain(vtune, band, current()));
    end
    $finish;
  end
endmodule
