// Monte Carlo of the calibrated amplitude under tail DAC and comparator mismatch, on the model.
`timescale 1ns / 1ps

module tb_mc;
  localparam real VREF = 2.88;
  localparam real VTUNE = 1.65;
  localparam real WINDOW_LOW = 0.8;
  localparam real WINDOW_HIGH = 1.1;

  // Tail current mismatch run, tt: standard deviation of the calibrated code
  localparam real CODE_SIGMA_COMMON = 4.6;
  localparam real CODE_SIGMA_UNITS = 0.02;

  // Trip run, tt, 30 samples: trip amplitude, differential at the tank
  localparam real TRIP_MEAN_V = 0.9561;
  localparam real TRIP_SIGMA_V = 16.6e-3;

  logic clk = 1'b0, rst_n = 1'b0, en = 1'b0;
  logic on, cmp, done;
  logic [4:0] code;
  logic [1:0] band = 2'd1;
  real vtune = VTUNE, vref = VREF;
  real amp_v, freq_hz, pn_dbc_hz;

  revku_cal u_cal (
      .clk  (clk),
      .rst_n(rst_n),
      .en   (en),
      .cmp  (cmp),
      .on   (on),
      .code (code),
      .done (done)
  );

  revku_model dut (
      .vtune    (vtune),
      .band     (band),
      .on       (on),
      .code     (code),
      .vref     (vref),
      .clk      (clk),
      .amp_v    (amp_v),
      .freq_hz  (freq_hz),
      .pn_dbc_hz(pn_dbc_hz),
      .cmp      (cmp)
  );

  // Parameters of one corner, as defparam lines on dut
`ifdef MODEL_PARAMS
  `include `MODEL_PARAMS
`endif

  always #5 clk = ~clk;

  int draws = 1000;
  int seed = 20261, first_seed;

  // Standard normal draw with a resolution of 1e-6
  function automatic real normal();
    return $dist_normal(seed, 0, 1_000_000) / 1.0e6;
  endfunction

  // CALIBRATION
  // Returns the final code, or -1 when done does not rise within 12 cycles.
  task automatic calibrate(output int final_code, output real final_amp);
    @(negedge clk) en = 1'b1;
    final_code = -1;
    repeat (12) begin
      @(posedge clk);
      #1 if (done === 1'b1 && final_code < 0) final_code = code;
    end
    #20 final_amp = amp_v;
    @(negedge clk) en = 1'b0;
    repeat (3) @(posedge clk);
  endtask

  real trip_v, nominal_amp, threshold_v;
  real common_sigma, unit_sigma, offset_mean, offset_sigma;
  real i_nominal, common, amp, error;
  real error_sum = 0.0, error_square = 0.0, amp_min = 1e9, amp_max = -1e9;
  real code_sum = 0.0, code_square = 0.0;
  real error_mean, error_sigma, code_mean, code_sigma;
  int nominal_code, final_code, outside = 0, unfinished = 0, completed = 0;

  initial begin
    void'($value$plusargs("draws=%d", draws));
    void'($value$plusargs("seed=%d", seed));
    first_seed = seed;

    repeat (2) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;

    // NOMINAL
    threshold_v = (1.0 - dut.K_DIV) * VREF;
    trip_v = 2.0 * threshold_v;
    calibrate(nominal_code, nominal_amp);
    $display("nominal: code %0d, amplitude %0.4f V, nominal trip amplitude %0.4f V", nominal_code,
             nominal_amp, trip_v);

    // TAIL DAC MISMATCH
    // One common relative error e of the fixed segment and every unit scales the tail current,
    // I(n) = (I_FIXED + n I_LSB)(1 + e). The code that meets a given current then moves by
    // dn = -e (I_FIXED + n0 I_LSB) / I_LSB at the nominal code n0, so
    //   sigma_e = 4.6 I_LSB / (I_FIXED + n0 I_LSB).
    // Independent unit errors move the code by the sum of the errors of the n0 units switched on, so
    //   sigma_unit = 0.02 / sqrt(n0).
    i_nominal = dut.I_FIXED + nominal_code * dut.I_LSB;
    common_sigma = CODE_SIGMA_COMMON * dut.I_LSB / i_nominal;
    unit_sigma = CODE_SIGMA_UNITS / $sqrt(nominal_code > 0 ? nominal_code : 1);
    $display("common DAC error: 4.6 x %0.2f uA / (%0.4f mA + %0d x %0.2f uA) = %0.3f %%",
             dut.I_LSB * 1e6, dut.I_FIXED * 1e3, nominal_code, dut.I_LSB * 1e6,
             100.0 * common_sigma);
    $display("unit error: 0.02 / sqrt(%0d) = %0.4f %%", nominal_code > 0 ? nominal_code : 1,
             100.0 * unit_sigma);

    // COMPARATOR AND DETECTOR
    // The model trips where amp_v / 2 + offset_v = (1 - K_DIV) vref, so the mean offset that puts
    // the trip at the measured mean is (1 - K_DIV) vref - 0.9561 / 2. offset_v is single-ended,
    // so it takes half of the measured differential sigma.
    offset_mean = threshold_v - TRIP_MEAN_V / 2.0;
    offset_sigma = TRIP_SIGMA_V / 2.0;
    $display("comparator offset: mean %0.2f mV, sigma %0.2f mV, single-ended", offset_mean * 1e3,
             offset_sigma * 1e3);

    // DRAWS
    for (int d = 0; d < draws; d++) begin
      common = common_sigma * normal();
      dut.fixed_error = common;
      for (int u = 0; u < 31; u++) dut.unit_error[u] = common + unit_sigma * normal();
      dut.offset_v = offset_mean + offset_sigma * normal();

      calibrate(final_code, amp);
      if (final_code < 0) begin
        unfinished++;
        $display("draw %0d: done did not rise within 12 cycles", d);
        continue;
      end

      completed++;
      error = amp - trip_v;
      error_sum += error;
      error_square += error ** 2;
      code_sum += final_code;
      code_square += final_code ** 2;
      if (amp < amp_min) amp_min = amp;
      if (amp > amp_max) amp_max = amp;
      if (amp < WINDOW_LOW || amp > WINDOW_HIGH) outside++;
    end

    // RESULTS
    error_mean = error_sum / completed;
    error_sigma = $sqrt((error_square - completed * error_mean ** 2) / (completed - 1));
    code_mean = code_sum / completed;
    code_sigma = $sqrt((code_square - completed * code_mean ** 2) / (completed - 1));

    $display("draws = %0d", draws);
    $display("seed = %0d", first_seed);
    $display("unfinished = %0d", unfinished);
    $display("code_mean = %0.2f", code_mean);
    $display("code_sigma = %0.2f", code_sigma);
    $display("amp_error_mean_mv = %0.1f", error_mean * 1e3);
    $display("amp_error_3sigma_mv = %0.1f", 3.0 * error_sigma * 1e3);
    $display("amp_min_v = %0.4f", amp_min);
    $display("amp_max_v = %0.4f", amp_max);
    $display("outside_0v8_1v1 = %0d", outside);
    $finish(0);
  end
endmodule
