// Conversion control: phase sequencer, SAR register and sinc1 decimator.
`timescale 1ns/1ns
module vt_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cmp,
  input  logic [10:0] offset,
  input  logic [4:0]  trim_in,
  output logic        pha,
  output logic        phb,
  output logic        phs,
  output logic        ph1,
  output logic        php,
  output logic        phf,
  output logic        ph2,
  output logic [3:0]  dac,
  output logic [4:0]  trim,
  output logic [3:0]  code,
  output logic [9:0]  dout,
  output logic        dvalid,
  output logic        over
);

  logic [2:0] cycle;
  logic [4:0] tick;
  logic       take;
  logic       last;
  logic       quiet;
  logic       done;
  logic       restart;

  // TRIM WORD
  // A new word is taken only between conversions, and restarts the holder and decimator.
  // Reset gives the nominal word, so a different trim_in restarts at the first boundary.
  assign restart = (trim_in != trim) && (cycle == 3'd4) && last;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)       trim <= 5'b10000;
    else if (restart) trim <= trim_in;
  end

  vt_seq sequencer (
    .clk, .rst_n, .restart, .cycle, .tick, .take, .last, .quiet,
    .pha, .phb, .phs, .ph1, .php, .phf, .ph2
  );

  vt_sar approximation (
    .clk, .rst_n, .cycle, .take, .last, .cmp, .dac, .code, .done
  );

  vt_dec decimator (
    .clk, .rst_n, .restart, .done, .quiet, .code,
    .offset($signed(offset)), .dout, .dvalid, .over
  );

endmodule
