// Self-checking testbench of vt_top around the real-number front end vt_analog.
`timescale 1ns/1ps
module vt_top_tb;

  localparam real PERIOD     = 15.625;     // 64 MHz
  localparam int  CONVERSION = 80;         // clocks
  localparam int  FRAME      = 64 * CONVERSION;

  // A start or a trim change runs two reset conversions and discards one frame before the
  // result, and the 64th code of a frame is taken ahead of its RES cycle. A start with a trim
  // word other than 16 adds one conversion, because the converter leaves reset at word 16.
  localparam int  FIRST_RESULT = 2 * CONVERSION + 2 * FRAME - 15;

  localparam logic [2:0] CTRL = 3'd0, STATUS = 3'd1, DATA = 3'd2, TRIM = 3'd3, OFFSET = 3'd4;
  localparam logic [15:0] CONTINUOUS = 16'h0001, START = 16'h0002, IRQ_ENABLE = 16'h0004;

  // I_REF of trim words 16 and 17 and one DAC unit (irefd / 2) of model_ideal.params, so a
  // change from word 16 to 17 raises dout by 64 (I_REF16 - I_REF17) / unit.
  localparam real IREF_16 = 1.487667e-6;
  localparam real IREF_17 = 1.498333e-6;   // a higher word reads lower
  localparam real UNIT    = 146.6667e-9 / 2.0;

  // Tolerance of a decimated word. With first-order error feedback the 64 codes of a frame sum
  // to 64 times the mean code plus the difference of the residues before the first and after
  // the last conversion, each between 0 and one DAC LSB, so the ideal model is within one count
  // of the nominal transfer. The rounding of the parameter file adds under 0.001 count.
  localparam real TOLERANCE = 1.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [2:0]  address = 3'd0;
  logic [15:0] write_data = 16'd0;
  logic        write_enable = 1'b0;
  logic        read_enable = 1'b0;
  logic [15:0] read_data;
  logic        irq;
  logic        cmp;
  logic        pha, phb, phs, ph1, php, phf, ph2;
  logic [3:0]  dac;
  logic [4:0]  trim;

  vt_top dut (
    .clk, .rst_n, .address, .write_data, .write_enable, .read_enable, .read_data, .irq,
    .cmp, .pha, .phb, .phs, .ph1, .php, .phf, .ph2, .dac, .trim
  );

  vt_analog front_end (
    .pha, .phb, .phs, .ph1, .php, .phf, .ph2, .dac, .trim, .cmp
  );

  always #(PERIOD / 2.0) clk = !clk;

  // MONITORS
  int clocks = 0;
  int quiet_conversions = 0;            // RES cycles without phs
  int kept_conversions = 0;

  always @(posedge clk) clocks++;

  always @(negedge ph1) begin
    if (phs) kept_conversions++;
    else     quiet_conversions++;
  end

  // CHECKS
  int checks = 0;
  int failures = 0;

  task automatic check(input bit ok, input string name, input string detail);
    checks++;
    if (ok) $display("check %s pass: %s", name, detail);
    else begin
      failures++;
      $display("check %s FAIL: %s", name, detail);
    end
  endtask

  function automatic real nominal(input real temp);
    return (temp + 50.0) * 960.0 / 165.0;
  endfunction

  function automatic real distance(input int value, input real expected);
    return (value > expected) ? value - expected : expected - value;
  endfunction

  // BUS
  // Inputs change on the falling edge. Read data is registered and is taken a clock later.
  task automatic write_register(input logic [2:0] where, input logic [15:0] value);
    @(negedge clk);
    address = where;
    write_data = value;
    write_enable = 1'b1;
    @(negedge clk);
    write_enable = 1'b0;
  endtask

  task automatic read_register(input logic [2:0] where, output logic [15:0] value);
    @(negedge clk);
    address = where;
    read_enable = 1'b1;
    @(negedge clk);
    read_enable = 1'b0;
    value = read_data;
  endtask

  task automatic idle(input int count);
    repeat (count) @(negedge clk);
  endtask

  // Waits for the interrupt at most limit clocks; gives the clocks taken, or -1.
  task automatic wait_irq(input int limit, output int taken);
    int start;
    start = clocks;
    taken = -1;
    while (clocks - start < limit) begin
      @(negedge clk);
      if (irq) begin
        taken = clocks - start;
        return;
      end
    end
  endtask

  // Reads DATA after an interrupt and checks it against expected.
  task automatic check_result(input string name, input real expected, input bit over_expected);
    logic [15:0] value;
    read_register(DATA, value);
    check(distance(value[9:0], expected) <= TOLERANCE && value[10] == over_expected, name,
          $sformatf("dout %0d over %0d, expected %.3f over %0d", value[9:0], value[10],
                    expected, over_expected));
  endtask

  task automatic set_temperature(input real temp);
    front_end.temperature_c = temp;
  endtask

  // One START from idle at temp; checks the latency, the reset conversions and the word.
  task automatic single_conversion(input real temp);
    int taken;
    int quiet_start;
    int kept_start;
    logic [15:0] status;
    set_temperature(temp);
    quiet_start = quiet_conversions;
    kept_start = kept_conversions;
    write_register(CTRL, START | IRQ_ENABLE);
    wait_irq(FIRST_RESULT + 2 * CONVERSION, taken);
    check(taken >= FIRST_RESULT && taken <= FIRST_RESULT + 4,
          $sformatf("single_latency_%0.0fC", temp), $sformatf("%0d clocks", taken));
    check(quiet_conversions - quiet_start == 2, $sformatf("single_reset_conversions_%0.0fC", temp),
          $sformatf("%0d reset and %0d kept conversions", quiet_conversions - quiet_start,
                    kept_conversions - kept_start));
    check_result($sformatf("single_%0.0fC", temp), nominal(temp), 1'b0);
    idle(4);
    read_register(STATUS, status);
    check(status[2:0] == 3'b000 && !irq, $sformatf("single_stops_%0.0fC", temp),
          $sformatf("status %04h irq %0d", status, irq));
  endtask

  // TESTS
  initial begin
    logic [15:0] value;
    int taken;
    int kept_start;
    int quiet_start;
    real shift;

    // Reset values
    // Reset is asserted ahead of the first clock edge: a clock edge on unknown state would
    // give the front end an unknown trim word.
    #1 rst_n = 1'b0;
    repeat (10) @(negedge clk);
    rst_n = 1'b1;
    idle(4);
    read_register(CTRL, value);
    check(value == 16'h0000, "reset_ctrl", $sformatf("%04h", value));
    read_register(STATUS, value);
    check(value == 16'h0000, "reset_status", $sformatf("%04h", value));
    read_register(DATA, value);
    check(value == 16'h0000, "reset_data", $sformatf("%04h", value));
    read_register(TRIM, value);
    check(value == 16'h0010 && trim == 5'd16, "reset_trim", $sformatf("%04h, pins %0d", value, trim));
    read_register(OFFSET, value);
    check(value == 16'h0000, "reset_offset", $sformatf("%04h", value));
    check({pha, phb, phs, ph1, php, phf, ph2} == 7'b1000001 && dac == 4'b1000 && !irq,
          "reset_pins", $sformatf("phases %07b dac %04b", {pha, phb, phs, ph1, php, phf, ph2}, dac));

    // Idle until started
    kept_start = kept_conversions + quiet_conversions;
    wait_irq(2 * FRAME, taken);
    check(taken < 0 && kept_conversions + quiet_conversions == kept_start, "idle_without_start",
          $sformatf("irq after %0d clocks, %0d conversions", taken,
                    kept_conversions + quiet_conversions - kept_start));

    // Single conversions across the range
    single_conversion(-40.0);
    single_conversion(-10.0);
    single_conversion(25.0);
    single_conversion(60.0);
    single_conversion(85.0);
    single_conversion(105.0);

    // Continuous conversion, one word every frame
    set_temperature(60.0);
    write_register(CTRL, CONTINUOUS | IRQ_ENABLE);
    wait_irq(FIRST_RESULT + 2 * CONVERSION, taken);
    check(taken >= FIRST_RESULT && taken <= FIRST_RESULT + 4, "continuous_latency",
          $sformatf("%0d clocks", taken));
    check_result("continuous_first", nominal(60.0), 1'b0);
    for (int frame = 1; frame <= 2; frame++) begin
      wait_irq(FRAME + CONVERSION, taken);
      check(taken >= FRAME - 4 && taken <= FRAME, $sformatf("continuous_interval_%0d", frame),
            $sformatf("%0d clocks", taken));
      check_result($sformatf("continuous_%0d", frame), nominal(60.0), 1'b0);
    end
    read_register(CTRL, value);
    check(value == 16'h0005, "continuous_ctrl", $sformatf("%04h", value));

    // Overrun: a word left unread is overwritten and flagged
    wait_irq(FRAME + CONVERSION, taken);
    idle(FRAME + 8);
    read_register(STATUS, value);
    check(value[3] && value[0] && value[2], "overrun_set", $sformatf("status %04h", value));
    check_result("overrun_data", nominal(60.0), 1'b0);
    read_register(STATUS, value);
    check(value[3] && !value[0] && !irq, "ready_cleared_by_read", $sformatf("status %04h irq %0d", value, irq));
    write_register(STATUS, 16'h0008);
    read_register(STATUS, value);
    check(!value[3], "overrun_cleared", $sformatf("status %04h", value));

    // Offset subtraction, effective from the next word
    set_temperature(27.0);
    wait_irq(FRAME + CONVERSION, taken);
    read_register(DATA, value);
    wait_irq(FRAME + CONVERSION, taken);
    check_result("offset_zero_27C", nominal(27.0), 1'b0);
    write_register(OFFSET, 16'd100);
    wait_irq(FRAME + CONVERSION, taken);
    check_result("offset_positive", nominal(27.0) - 100.0, 1'b0);
    write_register(OFFSET, 16'h07db);                    // -37
    wait_irq(FRAME + CONVERSION, taken);
    check_result("offset_negative", nominal(27.0) + 37.0, 1'b0);
    write_register(OFFSET, 16'd600);
    wait_irq(FRAME + CONVERSION, taken);
    check_result("offset_clamped_at_zero", 0.0, 1'b0);
    read_register(OFFSET, value);
    check(value == 16'd600, "offset_readback", $sformatf("%04h", value));
    write_register(OFFSET, 16'd0);
    wait_irq(FRAME + CONVERSION, taken);
    read_register(DATA, value);

    // Trim change in mid-frame: two reset conversions, a discarded frame, then the new word
    idle(FRAME / 2);
    quiet_start = quiet_conversions;
    write_register(TRIM, 16'd17);
    wait_irq(FIRST_RESULT + FRAME, taken);
    check(taken >= FIRST_RESULT && taken <= FIRST_RESULT + CONVERSION + 4, "trim_discards_frame",
          $sformatf("first word %0d clocks after the change", taken));
    check(quiet_conversions - quiet_start == 2 && trim == 5'd17, "trim_reset_conversions",
          $sformatf("%0d reset conversions, pins %0d", quiet_conversions - quiet_start, trim));
    shift = 64.0 * (IREF_16 - IREF_17) / UNIT;
    check_result("trim_17", nominal(27.0) + shift, 1'b0);
    write_register(TRIM, 16'd16);
    wait_irq(FIRST_RESULT + FRAME, taken);
    check_result("trim_16_again", nominal(27.0), 1'b0);

    // Stop in mid-frame; a START while running is refused
    idle(FRAME / 2);
    write_register(CTRL, START | IRQ_ENABLE);
    idle(2);
    read_register(STATUS, value);
    check(value[2:0] == 3'b000, "stop_mid_frame", $sformatf("status %04h", value));
    kept_start = kept_conversions + quiet_conversions;
    wait_irq(2 * FRAME, taken);
    check(taken < 0 && kept_conversions + quiet_conversions == kept_start, "stop_no_partial_frame",
          $sformatf("irq after %0d clocks", taken));
    single_conversion(27.0);

    // Reset in mid-frame while converting continuously
    write_register(OFFSET, 16'd50);
    write_register(TRIM, 16'd17);
    write_register(CTRL, CONTINUOUS | IRQ_ENABLE);
    wait_irq(FIRST_RESULT + FRAME, taken);
    check(taken >= FIRST_RESULT + CONVERSION && taken <= FIRST_RESULT + CONVERSION + 4,
          "start_with_trim_17_latency", $sformatf("%0d clocks", taken));
    read_register(DATA, value);
    idle(3000);
    @(negedge clk);
    rst_n = 1'b0;
    idle(1);
    check({pha, phb, phs, ph1, php, phf, ph2} == 7'b1000001 && dac == 4'b1000 && trim == 5'd16 && !irq,
          "reset_mid_frame_pins",
          $sformatf("phases %07b dac %04b trim %0d", {pha, phb, phs, ph1, php, phf, ph2}, dac, trim));
    idle(5);
    rst_n = 1'b1;
    idle(4);
    read_register(CTRL, value);
    check(value == 16'h0000, "reset_mid_frame_ctrl", $sformatf("%04h", value));
    read_register(STATUS, value);
    check(value == 16'h0000, "reset_mid_frame_status", $sformatf("%04h", value));
    read_register(DATA, value);
    check(value == 16'h0000, "reset_mid_frame_data", $sformatf("%04h", value));
    read_register(TRIM, value);
    check(value == 16'h0010, "reset_mid_frame_trim", $sformatf("%04h", value));
    read_register(OFFSET, value);
    check(value == 16'h0000, "reset_mid_frame_offset", $sformatf("%04h", value));
    kept_start = kept_conversions + quiet_conversions;
    wait_irq(2 * FRAME, taken);
    check(taken < 0 && kept_conversions + quiet_conversions == kept_start, "reset_no_stale_frame",
          $sformatf("irq after %0d clocks", taken));
    write_register(CTRL, CONTINUOUS | IRQ_ENABLE);
    wait_irq(FIRST_RESULT + 2 * CONVERSION, taken);
    check(taken >= FIRST_RESULT && taken <= FIRST_RESULT + 4, "reset_then_start_latency",
          $sformatf("%0d clocks", taken));
    check_result("reset_then_start", nominal(27.0), 1'b0);
    write_register(CTRL, 16'h0000);

    // Over range at the top of the transfer, with and without offset
    single_conversion_over(115.0, 0);
    single_conversion_over(115.0, 100);

    $display("logic_bench done checks %0d failures %0d", checks, failures);
    $finish;
  end

  task automatic single_conversion_over(input real temp, input int offset);
    int taken;
    logic [15:0] status;
    set_temperature(temp);
    write_register(OFFSET, offset[15:0]);
    write_register(CTRL, START | IRQ_ENABLE);
    wait_irq(FIRST_RESULT + 2 * CONVERSION, taken);
    read_register(STATUS, status);
    check(status[1], $sformatf("over_status_offset_%0d", offset), $sformatf("status %04h", status));
    check_result($sformatf("over_range_offset_%0d", offset), 960.0 - offset, 1'b1);
  endtask

  // Bound by count: the longest sequence above is under 60 frames.
  initial begin
    repeat (60 * FRAME) @(posedge clk);
    $display("check time_limit FAIL: the sequence did not finish within 60 frames");
    $display("logic_bench done checks %0d failures %0d", checks + 1, failures + 1);
    $finish;
  end

endmodule
