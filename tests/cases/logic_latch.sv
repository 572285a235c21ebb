// Enable latch: a hold of q in a combinational block.
module logic_latch (
  input  logic enable,
  input  logic d,
  output logic q
);

  always_comb begin
    if (enable) q = d;
  end

endmodule
