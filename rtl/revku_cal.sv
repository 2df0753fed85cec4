// Successive-approximation search for the Revku amplitude code.
`timescale 1ns / 1ps

module revku_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,
    output logic       on,
    output logic [4:0] code,
    output logic       done
);
  typedef enum logic [2:0] {
    IDLE,
    STARTUP,
    SETTLED,
    SEARCH,
    HOLD
  } state_t;

  state_t     state;
  logic [4:0] trial;
  logic [4:0] code_q;
  logic       on_q;
  logic       done_q;
  logic [4:0] lead;  // next trial bit, made after the strobe

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state  <= IDLE;
      trial  <= '0;
      code_q <= '0;
      on_q   <= 1'b0;
      done_q <= 1'b0;
    end else if (!en) begin
      state  <= IDLE;
      trial  <= '0;
      code_q <= '0;
      on_q   <= 1'b0;
      done_q <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          state  <= STARTUP;
          on_q   <= 1'b1;
          code_q <= '1;
        end
        STARTUP: state <= SETTLED;
        SETTLED: begin
          state  <= SEARCH;
          trial  <= 5'b10000;
          code_q <= 5'b10000;
        end
        SEARCH: begin
          code_q <= (cmp ? code_q & ~trial : code_q) | (trial >> 1);
          trial  <= trial >> 1;
          if (trial[0]) begin
            state  <= HOLD;
            done_q <= 1'b1;
          end
        end
        default: ;
      endcase
    end
  end

  // MAKE BEFORE BREAK
  // A tail bit needs about 4 ns to turn on and under 1.5 ns to turn off. The next trial's bit is
  // therefore switched on at the strobe, half a cycle early, so that a cleared bit never leaves
  // the tail short while its successor comes up.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) lead <= '0;
    else if (en && state == SEARCH) lead <= trial >> 1;
    else lead <= '0;
  end

  // en gates the outputs so that they fall with it, not at the next edge.
  assign on   = on_q & en;
  assign code = (code_q | lead) & {5{en}};
  assign done = done_q & en;
endmodule
