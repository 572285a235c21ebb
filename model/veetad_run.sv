// Runner of the model: conversions from reset at a trim word and offset, at one temperature or a sweep.
`timescale 1ns/1ps
module veetad_run;

  localparam real PERIOD = 15.625;     // 64 MHz

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [10:0] offset;
  logic [4:0]  trim_in;
  logic [3:0]  code;
  logic [9:0]  dout;
  logic        dvalid;
  logic        over;

  int word = 16;
  int offset_dout = 0;
  int conversions = 0;                 // stop after this many conversions, reset ones included
  int frames = 0;                      // and after this many decimated outputs
  int converted = 0;
  int decimated = 0;
  int points = 1;                      // temperatures of a sweep, each from its own reset
  real step = 0.0;
  int point_frames = 0;

  veetad_model model (.clk, .rst_n, .offset, .trim_in, .code, .dout, .dvalid, .over);

  always #(PERIOD / 2.0) clk = !clk;

  // Conversions are numbered from reset, and each code is read when its RES cycle's ph1 falls,
  // as the transistor-level top bench reads them.
  always @(negedge model.ph1) begin
    if (rst_n) begin
      converted++;
      $display("conversion %0d %0d", converted, code);
      if (converted >= conversions && decimated >= frames * points) $finish;
    end
  end

  // SWEEP
  // After each temperature's frames the macro is reset and the next temperature set, as
  // if the part were powered up there.
  always @(posedge clk) begin
    if (dvalid && rst_n) begin
      decimated++;
      point_frames++;
      $display("frame %0d %0d %0d", decimated, dout, over);
      if (converted >= conversions && decimated >= frames * points) $finish;
      if (point_frames == frames && decimated < frames * points) begin
        point_frames = 0;
        rst_n <= 1'b0;
        model.front_end.temperature_c = model.front_end.temperature_c + step;
        repeat (4) @(negedge clk);
        rst_n <= 1'b1;
      end
    end
  end

  initial begin
    void'($value$plusargs("trim=%d", word));
    void'($value$plusargs("offset=%d", offset_dout));
    void'($value$plusargs("conversions=%d", conversions));
    void'($value$plusargs("frames=%d", frames));
    void'($value$plusargs("points=%d", points));
    void'($value$plusargs("step=%f", step));
    if (points < 1 || (points > 1 && frames < 1)) begin
      $display("model: a sweep of %0d points needs frames", points);
      $fatal(1);
    end
    if (word < 0 || word > 31) begin
      $display("model: trim word %0d is not 0 to 31", word);
      $fatal(1);
    end
    if (offset_dout < -1024 || offset_dout > 1023) begin
      $display("model: offset %0d does not fit 11 bits", offset_dout);
      $fatal(1);
    end
    if (conversions <= 0 && frames <= 0) conversions = 20;
    trim_in = word[4:0];
    offset = offset_dout[10:0];
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
  end

endmodule
