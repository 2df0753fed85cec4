// Inverted input and output vectors around revku_cal, as the d_cosim bench of the whole circuit needs.
`timescale 1ns / 1ps

// The kit inverters at the SPICE ports invert every line once more.
module revku_cal_cosim (
    input  logic [3:0] in_n,   // {clk, rst_n, en, cmp}, inverted
    output logic [6:0] out_n   // {on, code[4:0], done}, inverted
);
  logic       on;
  logic [4:0] code;
  logic       done;

  revku_cal u_cal (
      .clk  (~in_n[3]),
      .rst_n(~in_n[2]),
      .en   (~in_n[1]),
      .cmp  (~in_n[0]),
      .on   (on),
      .code (code),
      .done (done)
  );

  assign out_n = ~{on, code, done};
endmodule
