// Self-checking Icarus testbench for revku_cal with a behavioural comparator.
`timescale 1ns / 1ps

module tb_revku_cal;
  logic clk = 1'b0, rst_n = 1'b1, en = 1'b0, cmp = 1'b0;
  logic on, done;
  logic [4:0] code;
  int threshold = 0;
  int passed = 0, failed = 0, unknowns = 0;
  bit watch_x = 1'b0;

  revku_cal dut (.*);

  always #5 clk = ~clk;

  // The comparator is strobed at the falling edge: 1 when the amplitude of code exceeds the threshold.
  always @(negedge clk) cmp <= code > threshold;

  always @(on or code or done or clk)
    if (watch_x && ($isunknown(on) || $isunknown(code) || $isunknown(done))) begin
      unknowns++;
      $display("FAIL at %0t: unknown output on=%b code=%b done=%b", $time, on, code, done);
    end

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %0t: %s (on=%b code=%0d done=%b)", $time, what, on, code, done);
    end
  endtask

  task automatic check_off(input string what);
    check(on === 1'b0 && code === 5'd0 && done === 1'b0, what);
  endtask

  // Wait for the next rising edge and sample just after it.
  task automatic edge_n();
    @(posedge clk);
    #1;
  endtask

  // Expected outputs after edge e of a search that must end on code t.
  function automatic logic [6:0] expected(input int t, input int e);
    int p;
    if (e <= 1) return {1'b1, 5'd31, 1'b0};
    if (e >= 7) return {1'b1, 5'(t), 1'b1};
    p = 7 - e;
    return {1'b1, 5'((t & (31 << p)) | (1 << (p - 1))), 1'b0};
  endfunction

  // Between the strobe of trial e and the next rising edge the next trial's bit is already on.
  function automatic logic [6:0] expected_after_strobe(input int t, input int e);
    logic [6:0] want = expected(t, e);
    if (e >= 2 && e <= 5) want[5:1] |= 5'(1 << (5 - e));
    return want;
  endfunction

  task automatic raise_en();
    @(negedge clk);
    en = 1'b1;
  endtask

  // Edges 0 to last of a search from en rising; edges past 7 check that the result holds.
  task automatic follow(input int t, input int last);
    logic [6:0] want;
    for (int e = 0; e <= last; e++) begin
      want = expected(t, e);
      edge_n();
      check({on, code, done} === want,
            $sformatf("threshold %0d edge %0d: want code=%0d done=%b", t, e, want[5:1], want[0]));
      if (e < last) begin
        want = expected_after_strobe(t, e);
        @(negedge clk);
        #1;
        check({on, code, done} === want,
              $sformatf("threshold %0d after strobe %0d: want code=%0d done=%b", t, e, want[5:1], want[0]));
      end
    end
  endtask

  task automatic disable_for(input int edges);
    @(negedge clk);
    en = 1'b0;
    #0.1 check_off("en low, at once");
    repeat (edges) begin
      edge_n();
      check_off("en low");
    end
  endtask

  initial begin
    // (c) Registers start unknown with en high; reset must make every output known.
    en = 1'b1;
    repeat (2) @(posedge clk);
    #2 rst_n = 1'b0;
    #0.1 watch_x = 1'b1;
    check_off("reset from unknown state, at once");
    repeat (2) begin
      edge_n();
      check_off("rst_n low, en high");
    end
    @(negedge clk) rst_n = 1'b1;
    threshold = 12;
    follow(12, 9);

    // (a) Every threshold.
    for (int t = 0; t < 32; t++) begin
      threshold = t;
      disable_for(2);
      raise_en();
      follow(t, 10);
    end

    // (b) Reset in the middle of a search, then a full search again.
    threshold = 21;
    disable_for(1);
    raise_en();
    follow(21, 4);
    #2 rst_n = 1'b0;
    #0.1 check_off("reset mid-search, at once");
    repeat (3) begin
      edge_n();
      check_off("rst_n low mid-search");
    end
    @(negedge clk) rst_n = 1'b1;
    follow(21, 9);

    // (b) en low in the middle of a search, then a full search again.
    threshold = 6;
    disable_for(1);
    raise_en();
    follow(6, 5);
    disable_for(3);
    raise_en();
    follow(6, 9);

    // (b) Reset after done, with en held high, restarts the search.
    #2 rst_n = 1'b0;
    #0.1 check_off("reset after done, at once");
    edge_n();
    check_off("rst_n low after done");
    @(negedge clk) rst_n = 1'b1;
    follow(6, 8);

    // (b) rst_n and en both low.
    rst_n = 1'b0;
    en = 1'b0;
    repeat (2) begin
      edge_n();
      check_off("rst_n and en low");
    end

    check(unknowns == 0, "no unknown output after reset");
    $display("checks = %0d", passed + failed);
    $display("failures = %0d", failed);
    $display("unknown_outputs = %0d", unknowns);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $stop(0);
    $finish(0);
  end

  initial begin
    #100us;
    $display("FAIL: time-out");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $stop(0);
  end
endmodule
