// Monte Carlo of the calibrated amplitude under tail DAC and comparator mismatch, on the model.
`timescale 1ns / 1ps

module tb_mc;
  localparam real VREF = 2.88;
  localparam real WINDOW_LOW = 0.8;
  localparam real WINDOW_HIGH = 1.1;

  // TAIL CURRENT SPREAD
  // Relative standard deviation of the tail current (both sides) at code 0 and code 31 in band 0 and
  // at code 0 in band 3, from the 20 samples of
  //   signoff sim -j 2 signoff/revku.toml tail_current --corner CORNER --schematic --samples 20 --seed 1
  // on the work tree on top of fa65e9a. The independent unit sigma is per unit: it is the part of the
  // LSB error that does not follow code 0 (correlation 0.97 to 0.985), all given to the units, although
  // the fixed segment's own devices may hold some of it.
  real tail_code0, tail_code31, tail_band3, tail_unit_independent;
  real trip_mean_v, trip_sigma_v;

  task automatic tail_spread(input string corner);
    if (corner == "tt") begin
      tail_code0 = 0.0297;
      tail_code31 = 0.0342;
      tail_band3 = 0.0336;
      tail_unit_independent = 0.0430;
    end else if (corner == "slow") begin
      tail_code0 = 0.0278;
      tail_code31 = 0.0310;
      tail_band3 = 0.0303;
      tail_unit_independent = 0.0319;
    end else if (corner == "fast") begin
      tail_code0 = 0.0317;
      tail_code31 = 0.0382;
      tail_band3 = 0.0378;
      tail_unit_independent = 0.0577;
    end else if (corner == "slow_hot") begin
      tail_code0 = 0.0312;
      tail_code31 = 0.0358;
      tail_band3 = 0.0351;
      tail_unit_independent = 0.0445;
    end else if (corner == "fast_cold") begin
      tail_code0 = 0.0291;
      tail_code31 = 0.0342;
      tail_band3 = 0.0336;
      tail_unit_independent = 0.0445;
    end else $fatal(1, "tb_mc: no tail current spread for corner '%s'", corner);
  endtask

  // COMPARATOR AND DETECTOR TRIP
  // Trip amplitude, differential at the tank, mean and standard deviation of the fixed-seed samples of
  //   signoff sim -j 2 signoff/revku.toml trip --corner CORNER --samples N --seed 1
  // on the work tree on top of fa65e9a, 10 samples at tt and 5 at slow_hot and fast_cold.
  // slow and fast were not sampled and take the tt figures, whose sigma is the largest of the three.
  task automatic trip_spread(input string corner);
    if (corner == "tt" || corner == "slow" || corner == "fast") begin
      trip_mean_v = 0.9697;
      trip_sigma_v = 19.5e-3;
    end else if (corner == "slow_hot") begin
      trip_mean_v = 0.9855;
      trip_sigma_v = 12.8e-3;
    end else if (corner == "fast_cold") begin
      trip_mean_v = 0.9438;
      trip_sigma_v = 12.9e-3;
    end else $fatal(1, "tb_mc: no trip spread for corner '%s'", corner);
  endtask

  logic clk = 1'b0, rst_n = 1'b0, en = 1'b0;
  logic on, cmp, done;
  logic [4:0] code;
  logic [1:0] band = 2'd1;
  real vtune = 1.65, vref = VREF;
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
  int band_number = 1;
  real vdd = 3.3;
  string corner = "", spread_corner;
  logic corner_given = 1'b0;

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
  real i_fixed, i_band, i_top, i_band3, fixed_gain;
  real band_sigma, unit_sigma, offset_mean, offset_sigma;
  real common, amp, error;
  real error_sum = 0.0, error_square = 0.0, amp_min = 1e9, amp_max = -1e9;
  real code_sum = 0.0, code_square = 0.0;
  real error_mean, error_sigma, code_mean, code_sigma;
  int nominal_code, final_code, outside = 0, unfinished = 0, completed = 0;

  initial begin
    void'($value$plusargs("draws=%d", draws));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("band=%d", band_number));
    void'($value$plusargs("vdd=%f", vdd));
    corner_given = $value$plusargs("corner=%s", corner);
    first_seed = seed;
    if (band_number < 0 || band_number > 3) $fatal(1, "tb_mc: band %0d is not 0 to 3", band_number);
    if (draws < 2) $fatal(1, "tb_mc: %0d draws give no spread", draws);

    // CALIBRATION POINT
    band = band_number[1:0];
    case (band_number)
      0: vtune = vdd;
      3: vtune = 0.0;
      default: vtune = vdd / 2.0;
    endcase
    spread_corner = "tt";
    if (corner_given) spread_corner = corner;
    tail_spread(spread_corner);
    trip_spread(spread_corner);
    $display("band %0d, vdd %0.3f V, vtune %0.4f V, spreads of corner %s", band_number, vdd, vtune,
             spread_corner);

    repeat (2) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;

    // NOMINAL
    threshold_v = (1.0 - dut.K_DIV) * VREF;
    trip_v = 2.0 * threshold_v;
    calibrate(nominal_code, nominal_amp);
    $display("nominal: code %0d, amplitude %0.4f V, nominal trip amplitude %0.4f V", nominal_code,
             nominal_amp, trip_v);

    // TAIL DAC MISMATCH
    // One standard normal draw z moves every segment, I(n) = I_FIXED (1 + s_fixed z)
    // + I_BAND (1 + s_band z) + sum of I_LSB (1 + s_unit z + unit_independent x_u) over the units on.
    // s_fixed is the code 0 spread. s_band and s_unit take the rest of the band 3 and code 31 spreads,
    // each at the model's own currents; the independent unit part is taken out of code 31 first.
    i_fixed = dut.tail_current(5'd0, 2'd0);
    i_band = dut.tail_current(5'd0, band) - i_fixed;
    i_band3 = dut.tail_current(5'd0, 2'd3);
    i_top = dut.tail_current(5'd31, 2'd0);
    band_sigma = (i_band3 * tail_band3 - i_fixed * tail_code0) / (i_band3 - i_fixed);
    unit_sigma = ($sqrt((i_top * tail_code31) ** 2 - 31.0 * (dut.I_LSB * tail_unit_independent) ** 2)
                  - i_fixed * tail_code0) / (i_top - i_fixed);

    // fixed_error carries the band segment too: its gain on the code 0 current is read off the model.
    dut.fixed_error = 1.0;
    fixed_gain = dut.tail_current(5'd0, band) - i_fixed - i_band;
    dut.fixed_error = 0.0;
    if (fixed_gain <= 0.0) $fatal(1, "tb_mc: fixed_error does not move the model's tail current");
    $display("tail spread: fixed %0.2f %%, band %0.2f %%, unit common %0.2f %%, unit independent %0.2f %%",
             100.0 * tail_code0, band_sigma * 100.0, unit_sigma * 100.0, 100.0 * tail_unit_independent);
    $display("tail current at code 0: %0.4f mA, of which band segments %0.4f mA",
             (i_fixed + i_band) * 1e3, i_band * 1e3);

    // COMPARATOR AND DETECTOR
    // The model trips where amp_v / 2 + offset_v = (1 - K_DIV) vref, so the mean offset that puts
    // the trip at the measured mean is (1 - K_DIV) vref - mean / 2. offset_v is single-ended,
    // so it takes half of the measured differential sigma.
    offset_mean = threshold_v - trip_mean_v / 2.0;
    offset_sigma = trip_sigma_v / 2.0;
    $display("trip: mean %0.4f V, sigma %0.2f mV; comparator offset mean %0.2f mV, sigma %0.2f mV, single-ended",
             trip_mean_v, trip_sigma_v * 1e3, offset_mean * 1e3, offset_sigma * 1e3);

    // DRAWS
    for (int d = 0; d < draws; d++) begin
      common = normal();
      dut.fixed_error = (i_fixed * tail_code0 + i_band * band_sigma) * common / fixed_gain;
      for (int u = 0; u < 31; u++)
        dut.unit_error[u] = unit_sigma * common + tail_unit_independent * normal();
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
    if (completed < 2) $fatal(1, "tb_mc: %0d of %0d draws finished, no spread", completed, draws);
    error_mean = error_sum / completed;
    error_sigma = $sqrt((error_square - completed * error_mean ** 2) / (completed - 1));
    code_mean = code_sum / completed;
    code_sigma = $sqrt((code_square - completed * code_mean ** 2) / (completed - 1));

    $display("band = %0d", band_number);
    if (corner_given) $display("corner = %s", corner);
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
