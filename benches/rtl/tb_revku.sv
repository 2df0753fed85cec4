// Self-checking bench of revku_cal with the real-number model of the IP in the loop.
`timescale 1ns / 1ps

module tb_revku;
  localparam real SETTLE_NS = 20.0;
  localparam int MAX_CYCLES = 12;

  logic clk = 1'b0, rst_n = 1'b0, en = 1'b0;
  logic on, cmp, done;
  logic [4:0] code;
  logic [1:0] band = 2'd1;
  real vtune = 1.65, vref = 2.88;
  real amp_v, freq_hz, pn_dbc_hz;
  int checks = 0, failures = 0;

  revku_cal u_cal (
      .clk  (clk),
      .rst_n(rst_n),
      .en   (en),
      .cmp  (cmp),
      .on   (on),
      .code (code),
      .done (done)
  );

  revku_model u_model (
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

  always #5 clk = ~clk;

  // CHECKS
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  task automatic check_off(input string what);
    check(on === 1'b0 && code === 5'd0 && done === 1'b0,
          $sformatf("%s: on %b, code %b, done %b, all must be 0", what, on, code, done));
  endtask

  task automatic check_off_for(input int cycles, input string what);
    repeat (cycles) begin
      @(posedge clk);
      #1 check_off(what);
    end
  endtask

  // TRIP POINTS
  function automatic real amplitude(input int value);
    return u_model.amplitude_target(1'b1, 5'(value), band);
  endfunction

  // Puts the comparator threshold halfway between the amplitudes of value and value + 1.
  function automatic real trip_vref(input int value);
    real upper;
    upper = (value < 31) ? amplitude(value + 1) : 2.0 * amplitude(31) - amplitude(30);
    return (amplitude(value) + upper) / 4.0 / (1.0 - u_model.K_DIV);
  endfunction

  // Largest code whose amplitude stays below the threshold of vref
  function automatic int expected_code(input real reference);
    int found = 0;
    for (int c = 1; c < 32; c++)
      if (amplitude(c) / 2.0 < (1.0 - u_model.K_DIV) * reference) found = c;
    return found;
  endfunction

  // SEARCH
  // The caller starts the search at a falling edge, so the next rising edge is edge 0.
  task automatic follow(input int want, input string label);
    int done_edge = -1;
    bit on_held = 1'b1, result_held = 1'b1;
    logic [4:0] first_code = 'x, final_code = 'x;
    real final_time, settle_amp, final_amp, settle_pct;

    for (int e = 0; e < MAX_CYCLES && done_edge < 0; e++) begin
      @(posedge clk) final_time = $realtime;
      #1;
      if (e == 0) first_code = code;
      if (on !== 1'b1) on_held = 1'b0;
      if (done === 1'b1) begin
        done_edge = e;
        final_code = code;
      end
    end

    check(first_code === 5'd31, $sformatf("%s: code %0d at edge 0, want 31", label, first_code));
    check(done_edge == 7, $sformatf("%s: done rose at edge %0d, want 7", label, done_edge));
    check(done_edge >= 0 && done_edge <= MAX_CYCLES,
          $sformatf("%s: %0d cycles to the final code, limit %0d", label, done_edge, MAX_CYCLES));
    check(final_code === 5'(want), $sformatf("%s: final code %0d, want %0d", label, final_code, want));

    #(final_time + SETTLE_NS - $realtime);
    settle_amp = amp_v;
    if (on !== 1'b1) on_held = 1'b0;
    repeat (4) begin
      @(posedge clk);
      #1;
      if (on !== 1'b1) on_held = 1'b0;
      if (code !== final_code || done !== 1'b1) result_held = 1'b0;
    end
    final_amp = amp_v;

    check(on_held, $sformatf("%s: on fell during or after the search", label));
    check(result_held, $sformatf("%s: code or done moved after the final code", label));
    settle_pct = final_amp > 0.0 ? 100.0 * (1.0 - $abs(settle_amp - final_amp) / final_amp) : 0.0;
    check(settle_pct >= 90.0,
          $sformatf("%s: amplitude %0.4f V at 20 ns against %0.4f V final, %0.1f %%",
                    label, settle_amp, final_amp, settle_pct));
  endtask

  task automatic search(input int want, input string label);
    @(negedge clk) en = 1'b1;
    follow(want, label);
  endtask

  task automatic disable_for(input int cycles);
    @(negedge clk) en = 1'b0;
    #0.1 check_off("en low, at once");
    check_off_for(cycles, "en low");
  endtask

  // INTERRUPTED SEARCHES
  task automatic drop_en(input int at_edge, input int want);
    string label = $sformatf("en dropped after edge %0d", at_edge);
    @(negedge clk) en = 1'b1;
    repeat (at_edge + 1) @(posedge clk);
    #3 en = 1'b0;
    #0.1 check_off({label, ", at once"});
    check_off_for(3, label);
    search(want, {label, ", next search"});
  endtask

  // Even edges release rst_n with en low and enable again, odd edges release it with en held high.
  task automatic assert_reset(input int at_edge, input int want);
    string label = $sformatf("rst_n asserted after edge %0d", at_edge);
    @(negedge clk) en = 1'b1;
    repeat (at_edge + 1) @(posedge clk);
    #7 rst_n = 1'b0;
    #0.1 check_off({label, ", at once"});
    check_off_for(2, {label, ", en high"});
    if (at_edge % 2 == 0) begin
      @(negedge clk) en = 1'b0;
      #1 rst_n = 1'b1;
      check_off_for(2, {label, ", released with en low"});
      search(want, {label, ", next search"});
    end else begin
      @(negedge clk) rst_n = 1'b1;
      follow(want, {label, ", released with en high"});
    end
    disable_for(2);
  endtask

  // BANDS AND TUNING
  real tunes[5] = '{0.0, 0.825, 1.65, 2.475, 3.3};
  real freq[4][5];

  // The band 3 tail segment raises the amplitude, so each band has its own expected code.
  task automatic sweep_bands();
    for (int b = 0; b < 4; b++) begin
      band = 2'(b);
      vtune = 1.65;
      search(expected_code(vref), $sformatf("band %0d", b));
      foreach (tunes[i]) begin
        vtune = tunes[i];
        #2 freq[b][i] = freq_hz;
      end
      disable_for(2);
    end

    foreach (tunes[i])
      for (int b = 1; b < 4; b++)
        check(freq[b][i] < freq[b-1][i],
              $sformatf("vtune %0.3f V: band %0d at %0.4f GHz, band %0d at %0.4f GHz, must fall with band",
                        tunes[i], b - 1, freq[b-1][i] / 1e9, b, freq[b][i] / 1e9));
    for (int b = 0; b < 4; b++)
      for (int i = 1; i < 5; i++)
        check(freq[b][i] > freq[b][i-1],
              $sformatf("band %0d: %0.4f GHz at %0.3f V, %0.4f GHz at %0.3f V, must rise with vtune",
                        b, freq[b][i-1] / 1e9, tunes[i-1], freq[b][i] / 1e9, tunes[i]));
    band = 2'd1;
    vtune = 1.65;
  endtask

  // SEQUENCE
  int nominal;

  initial begin
    check_off_for(2, "rst_n low at start");
    @(negedge clk) rst_n = 1'b1;
    check_off_for(2, "released with en low");

    for (int t = 0; t < 32; t++) begin
      vref = trip_vref(t);
      search(t, $sformatf("trip point of code %0d, vref %0.4f V", t, vref));
      disable_for(2);
    end

    nominal = expected_code(2.88);
    vref = trip_vref(nominal);
    sweep_bands();

    for (int k = 0; k < 9; k++) begin
      vref = trip_vref((7 * k + 3) % 32);
      drop_en(k, (7 * k + 3) % 32);
      disable_for(2);
    end

    for (int k = 0; k < 9; k++) begin
      vref = trip_vref((11 * k + 5) % 32);
      assert_reset(k, (11 * k + 5) % 32);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

  initial begin
    #200us;
    $fatal(1, "time-out after 200 us");
  end
endmodule
