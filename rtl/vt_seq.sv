// Phase sequencer: 16 ticks a cycle, 5 cycles a conversion, registered phase outputs.
`timescale 1ns/1ns
module vt_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       restart,       // trim change: next conversion is a reset conversion
  output logic [2:0] cycle,         // 0-3 decide bits 3..0, 4 is RES
  output logic [3:0] tick,
  output logic       quiet,         // this conversion is a reset conversion
  output logic       pha,
  output logic       phb,
  output logic       phs,
  output logic       ph1,
  output logic       php,
  output logic       phf,
  output logic       ph2
);

  localparam logic [2:0] RES = 3'd4;

  logic [2:0] cycle_next;
  logic [3:0] tick_next;
  logic       quiet_next;
  logic       last_tick;

  assign last_tick  = (tick == 4'd15);
  assign tick_next  = tick + 4'd1;
  assign cycle_next = !last_tick ? cycle : (cycle == RES) ? 3'd0 : cycle + 3'd1;

  // QUIET CONVERSION
  // Set by reset or a trim change, cleared at the end of the conversion that it covers.
  always_comb begin
    quiet_next = quiet;
    if (last_tick && cycle == RES) quiet_next = 1'b0;
    if (restart) quiet_next = 1'b1;
  end

  // COUNTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tick  <= 4'd0;
      cycle <= 3'd0;
      quiet <= 1'b1;
    end else begin
      tick  <= tick_next;
      cycle <= cycle_next;
      quiet <= quiet_next;
    end
  end

  // PHASE DECODE
  // Decoded from the next count and registered, so each phase changes on the clock edge
  // that starts its tick, with no decode glitch.
  function automatic logic [6:0] decode(input logic [2:0] c, input logic [3:0] t, input logic q);
    logic a, b, s, one, p, f, two;
    if (c == RES) begin
      a   = 1'b1;
      b   = 1'b0;
      s   = !q && (t <= 4'd8);
      one = (t <= 4'd7);
      p   = (t >= 4'd10) && (t <= 4'd13);
      f   = 1'b0;
      two = (t == 4'd15);
    end else begin
      a   = (t <= 4'd7);
      b   = (t == 4'd12) || (t == 4'd13);
      s   = 1'b0;
      one = 1'b0;
      p   = 1'b0;
      f   = 1'b0;
      two = !((c == 3'd3) && (t == 4'd15));
    end
    return {a, b, s, one, p, f, two};
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      {pha, phb, phs, ph1, php, phf, ph2} <= 7'b1000001;
    end else begin
      {pha, phb, phs, ph1, php, phf, ph2} <= decode(cycle_next, tick_next, quiet_next);
    end
  end

endmodule
