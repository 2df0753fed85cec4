// Icarus reset test of revku_cal: no output may be unknown in reset or after its release.
`timescale 1ns / 1ps

module tb_reset;
  // One instance for each pair of en and cmp levels (0, 1, x), so every pair starts from the unknown
  // registers of power-up. Forcing the state back to x between pairs would need a cast to the
  // enum of revku_cal, which Icarus refuses across the hierarchy.
  localparam int CASES = 9;

  logic clk = 1'b0, rst_n = 1'b1;
  logic [CASES-1:0] en, cmp, on, done;
  logic [4:0] code[CASES];

  // Counts instance samples: one for each instance and sample time with any x or z bit on on, code or done
  int unknown_outputs = 0;
  int samples = 0;

  for (genvar i = 0; i < CASES; i++) begin : g_case
    revku_cal u_cal (
        .clk  (clk),
        .rst_n(rst_n),
        .en   (en[i]),
        .cmp  (cmp[i]),
        .on   (on[i]),
        .code (code[i]),
        .done (done[i])
    );
  end

  always #5 clk = ~clk;

  function automatic logic level(input int index);
    return index == 0 ? 1'b0 : index == 1 ? 1'b1 : 1'bx;
  endfunction

  task automatic set_levels();
    for (int i = 0; i < CASES; i++) begin
      en[i]  = level(i / 3);
      cmp[i] = level(i % 3);
    end
  endtask

  // Icarus 13 gives stale results for $isunknown of a concatenation of indexed words, so the
  // outputs are copied into one vector first.
  task automatic sample(input string phase);
    logic [6:0] outputs;
    for (int i = 0; i < CASES; i++) begin
      outputs = {on[i], code[i], done[i]};
      samples++;
      if ($isunknown(outputs)) begin
        unknown_outputs++;
        $display("UNKNOWN at %0.1f ns, %s, en %b, cmp %b: on %b, code %b, done %b",
                 $realtime, phase, en[i], cmp[i], on[i], code[i], done[i]);
      end
    end
  endtask

  // Samples 1 ns after every clock edge.
  task automatic watch(input int cycles, input string phase);
    repeat (2 * cycles) begin
      @(clk);
      #1 sample(phase);
    end
  endtask

  // The levels are set as rst_n falls, because en low at an earlier edge would clear the registers itself.
  task automatic reset_and_release(input string round);
    @(posedge clk);
    #2 rst_n = 1'b0;
    set_levels();
    #0.1 sample({round, ", rst_n asserted"});
    watch(3, {round, ", in reset"});

    @(negedge clk) en = '0;
    #1 rst_n = 1'b1;
    #0.1 sample({round, ", rst_n released"});
    watch(4, {round, ", released with en low"});
  endtask

  initial begin
    // POWER-UP
    // en at x leaves the registers as they are at a clock edge.
    en  = 'x;
    cmp = 'x;
    repeat (2) @(posedge clk);
    reset_and_release("from power-up");

    // MID-SEARCH
    // A search with cmp at x leaves code bits unknown before the second reset.
    en  = '1;
    cmp = 'x;
    repeat (4) @(posedge clk);
    reset_and_release("from a search");

    $display("instance samples: %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

  initial begin
    #10us;
    $fatal(1, "time-out after 10 us");
  end
endmodule
