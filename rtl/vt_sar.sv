// Successive-approximation register: trial codes to the DAC, one bit decided a cycle.
`timescale 1ns/1ns
module vt_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [2:0] cycle,
  input  logic       take,          // take the decision on this tick
  input  logic       last,          // last tick of the cycle
  input  logic       cmp,           // high when I_X > I_SAR
  output logic [3:0] dac,
  output logic [3:0] code,
  output logic       done           // one clock, when code takes a new value
);

  localparam logic [2:0] RES = 3'd4;

  logic [3:0] result;

  // The decision is taken one tick after the output latch has closed, and each transition
  // on the edge that ends the cycle's last tick, so dac and phases change together.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      result <= 4'd0;
      dac    <= 4'b1000;
      code   <= 4'd0;
      done   <= 1'b0;
    end else begin
      done <= 1'b0;
      if (take) begin
        result[3 - cycle[1:0]] <= cmp;
      end
      if (last) begin
        case (cycle)
          3'd0: dac <= {result[3], 3'b100};
          3'd1: dac <= {result[3:2], 2'b10};
          3'd2: dac <= {result[3:1], 1'b1};
          3'd3: begin
            dac  <= result;
            code <= result;
            done <= 1'b1;
          end
          default: begin
            dac    <= 4'b1000;
            result <= 4'd0;
          end
        endcase
      end
    end
  end

endmodule
