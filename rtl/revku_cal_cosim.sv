// One input and one inverted output vector around revku_cal, as d_cosim and the kit inverters at its ports need.
`timescale 1ns / 1ps

module revku_cal_cosim (
    input  logic [3:0] in,     // {clk, rst_n, en, cmp}
    output logic [6:0] out_n   // {on, code[4:0], done}, inverted
);
  logic       on;
  logic [4:0] code;
  logic       done;

  revku_cal u_cal (
      .clk  (in[3]),
      .rst_n(in[2]),
      .en   (in[1]),
      .cmp  (in[0]),
      .on   (on),
      .code (code),
      .done (done)
  );

  assign out_n = ~{on, code, done};
endmodule
