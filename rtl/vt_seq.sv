// Phase sequencer: 80 ticks a conversion in five cycles, registered phase outputs.
`timescale 1ns/1ns
module vt_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       restart,       // trim change: the next two conversions are reset conversions
  output logic [2:0] cycle,         // 0-3 decide bits 3..0, 4 is RES
  output logic [4:0] tick,
  output logic       take,          // the SAR register takes the decision on this tick
  output logic       last,          // last tick of the cycle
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
  logic [4:0] tick_next;
  logic [1:0] resets;            // reset conversions still to run
  logic [1:0] resets_next;
  logic       quiet_next;

  // CYCLE LENGTHS
  // Cycles 1 to 3 take 16 ticks. Cycle 4 decides only the LSB, whose DAC step is one unit,
  // so it gives one tick of settling to RES, which takes 17 for the copier's two steps.
  function automatic logic [4:0] final_tick(input logic [2:0] c);
    case (c)
      3'd3:    return 5'd14;
      RES:     return 5'd16;
      default: return 5'd15;
    endcase
  endfunction

  assign last       = (tick == final_tick(cycle));
  assign take       = (cycle != RES) && (tick == final_tick(cycle) - 5'd1);
  assign tick_next  = last ? 5'd0 : tick + 5'd1;
  assign cycle_next = !last ? cycle : (cycle == RES) ? 3'd0 : cycle + 3'd1;

  // RESET CONVERSIONS
  // Two follow reset or a trim change. From the rails one RES is too short for the
  // samplers, whose gates must charge from VSS, so the second one sets the holder's level.
  always_comb begin
    resets_next = resets;
    if (last && cycle == RES && resets != 2'd0) resets_next = resets - 2'd1;
    if (restart) resets_next = 2'd2;
  end

  assign quiet      = (resets != 2'd0);
  assign quiet_next = (resets_next != 2'd0);

  // COUNTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tick   <= 5'd0;
      cycle  <= 3'd0;
      resets <= 2'd2;
    end else begin
      tick   <= tick_next;
      cycle  <= cycle_next;
      resets <= resets_next;
    end
  end

  // PHASE DECODE
  // Decoded from the next count and registered, so each phase changes on the clock edge
  // that starts its tick, with no decode glitch.
  // RES: tick 0 lets the holder's drain leave sx; ph1 1-5 and phs 1-6 sample, php 7-9
  // copies coarsely, phf 10-14 finely, tick 15 precharges sx, and ph2 rises at 16.
  function automatic logic [6:0] decode(input logic [2:0] c, input logic [4:0] t, input logic q);
    logic a, b, s, one, p, f, two;
    if (c == RES) begin
      a   = 1'b1;
      b   = 1'b0;
      s   = !q && (t >= 5'd1) && (t <= 5'd6);
      one = (t >= 5'd1) && (t <= 5'd5);
      p   = (t >= 5'd7) && (t <= 5'd9);
      f   = (t >= 5'd10) && (t <= 5'd14);
      two = (t == 5'd16);
    end else if (c == 3'd3) begin
      a   = (t <= 5'd6);
      b   = (t == 5'd11) || (t == 5'd12);
      s   = 1'b0;
      one = 1'b0;
      p   = 1'b0;
      f   = 1'b0;
      two = (t != 5'd14);
    end else begin
      a   = (t <= 5'd7);
      b   = (t == 5'd12) || (t == 5'd13);
      s   = 1'b0;
      one = 1'b0;
      p   = 1'b0;
      f   = 1'b0;
      two = 1'b1;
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
