// Enable latch written with always @*.
module logic_latch_star (
  input  logic enable,
  input  logic d,
  output logic q
);

  always @* begin
    if (enable) q = d;
  end

endmodule
