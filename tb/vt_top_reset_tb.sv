// Reset test of vt_top: unknown and random inputs, no unknown output once reset is asserted.
`timescale 1ns/1ps
module vt_top_reset_tb;

  localparam real PERIOD = 15.625;
  localparam int  FRAME  = 64 * 80;
  localparam int  OUTPUT_BITS = 33;

  logic        clk = 1'bx;
  logic        rst_n = 1'bx;
  logic [2:0]  address = 'x;
  logic [15:0] write_data = 'x;
  logic        write_enable = 1'bx;
  logic        read_enable = 1'bx;
  logic        cmp = 1'bx;
  logic [15:0] read_data;
  logic        irq;
  logic        pha, phb, phs, ph1, php, phf, ph2;
  logic [3:0]  dac;
  logic [4:0]  trim;

  vt_top dut (
    .clk, .rst_n, .address, .write_data, .write_enable, .read_enable, .read_data, .irq,
    .cmp, .pha, .phb, .phs, .ph1, .php, .phf, .ph2, .dac, .trim
  );

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] seen_unknown = '0;
  int samples = 0;
  int seed = 7;
  bit clock_running = 0;
  bit writes_allowed = 1;
  int words = 0;                        // interrupts after reset, one a decimated word

  assign outputs = {read_data, irq, pha, phb, phs, ph1, php, phf, ph2, dac, trim};

  always #(PERIOD / 2.0) if (clock_running) clk = !clk;

  always @(posedge irq) if (rst_n === 1'b1) words++;

  // Every output bit that is ever unknown is counted once, and named when first seen.
  task automatic sample(input string phase);
    samples++;
    for (int i = 0; i < OUTPUT_BITS; i++) begin
      if ($isunknown(outputs[i]) && !seen_unknown[i]) begin
        seen_unknown[i] = 1'b1;
        $display("unknown output bit %0d (%s) at %0t ns in %s", i, name(i), $realtime / 1000.0, phase);
      end
    end
  endtask

  function automatic string name(input int i);
    if (i >= 17) return $sformatf("read_data[%0d]", i - 17);
    if (i == 16) return "irq";
    if (i >= 9)  return $sformatf("phase %0d", 15 - i);
    if (i >= 5)  return $sformatf("dac[%0d]", i - 5);
    return $sformatf("trim[%0d]", i);
  endfunction

  task automatic unknown_inputs();
    address = 'x;
    write_data = 'x;
    write_enable = 1'bx;
    read_enable = 1'bx;
    cmp = 1'bx;
  endtask

  // A write, where allowed, comes one clock in 16 on average.
  task automatic random_inputs();
    address = $random(seed);
    write_data = $random(seed);
    write_enable = writes_allowed && (($random(seed) & 15) == 0);
    read_enable = $random(seed);
    cmp = $random(seed);
  endtask

  initial begin
    // Reset with the clock stopped and unknown
    #3 rst_n = 1'b0;
    #2 sample("reset, clock unknown");

    // Reset with the clock running and the inputs unknown, then random
    clk = 1'b0;
    clock_running = 1;
    repeat (8) begin
      @(negedge clk);
      sample("reset, inputs unknown");
    end
    repeat (8) begin
      @(negedge clk);
      random_inputs();
      sample("reset, inputs random");
    end

    // Random bus traffic and decisions after reset
    rst_n = 1'b1;
    repeat (3000) begin
      @(negedge clk);
      random_inputs();
      sample("after reset, random writes");
    end

    // Continuous conversion long enough for words to come out, with random reads
    @(negedge clk);
    address = 3'd0;
    write_data = 16'h0005;
    write_enable = 1'b1;
    writes_allowed = 0;
    repeat (4 * FRAME) begin
      @(negedge clk);
      random_inputs();
      sample("after reset, converting");
    end

    // Reset again in mid-frame with every input unknown
    unknown_inputs();
    @(negedge clk);
    #3 rst_n = 1'b0;
    #2 sample("second reset");
    repeat (8) begin
      @(negedge clk);
      sample("second reset, inputs unknown");
    end

    $display("logic_reset done samples %0d words %0d unknown_outputs %0d", samples, words,
             $countones(seen_unknown));
    $finish;
  end

endmodule
