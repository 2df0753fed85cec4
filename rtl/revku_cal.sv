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

  // en gates the outputs so that they fall with it, not at the next edge.
  assign on   = on_q & en;
  assign code = code_q & {5{en}};
  assign done = done_q & en;
endmodule
