// Register port of the temperature converter for a microcontroller bus.
`timescale 1ns/1ns
module vt_top (
  input  logic        clk,
  input  logic        rst_n,

  input  logic [2:0]  address,
  input  logic [15:0] write_data,
  input  logic        write_enable,
  input  logic        read_enable,
  output logic [15:0] read_data,
  output logic        irq,

  input  logic        cmp,
  output logic        pha,
  output logic        phb,
  output logic        phs,
  output logic        ph1,
  output logic        php,
  output logic        phf,
  output logic        ph2,
  output logic [3:0]  dac,
  output logic [4:0]  trim
);

  localparam logic [2:0] CTRL = 3'd0, STATUS = 3'd1, DATA = 3'd2, TRIM = 3'd3, OFFSET = 3'd4;

  logic        reset_n;
  logic [1:0]  reset_sync;
  logic        continuous;
  logic        single;           // one result requested and not yet delivered
  logic        irq_enable;
  logic        running;          // the converter is out of reset
  logic        ready;
  logic        overrun;
  logic [9:0]  result;
  logic        result_over;
  logic [4:0]  trim_word;
  logic [10:0] offset;
  logic [9:0]  dout;
  logic        dvalid;
  logic        over;
  logic [3:0]  code;
  logic        write_ctrl;
  logic        write_status;
  logic        read_result;

  // RESET SYNCHRONISER
  // rst_n is asserted asynchronously and released on the clock, so no register of the block
  // leaves reset in a different cycle from another.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  assign write_ctrl   = write_enable && (address == CTRL);
  assign write_status = write_enable && (address == STATUS);
  assign read_result  = read_enable && (address == DATA);

  // CONTROL
  // START is taken only while the converter is idle, so every result it delivers comes from
  // a frame that began after the write.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      continuous <= 1'b0;
      irq_enable <= 1'b0;
      single     <= 1'b0;
      trim_word  <= 5'd16;
      offset     <= 11'd0;
    end else begin
      if (write_ctrl) begin
        continuous <= write_data[0];
        irq_enable <= write_data[2];
      end
      if (write_ctrl && write_data[1] && !running)
        single <= 1'b1;
      else if (dvalid)
        single <= 1'b0;
      if (write_enable && address == TRIM)   trim_word <= write_data[4:0];
      if (write_enable && address == OFFSET) offset    <= write_data[10:0];
    end
  end

  // The converter is held in reset while idle, which drops a partial frame and makes the
  // next start run the reset conversions and discard its first frame.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) running <= 1'b0;
    else          running <= continuous || single;
  end

  vt_ctrl converter (
    .clk, .rst_n(running), .cmp, .offset, .trim_in(trim_word),
    .pha, .phb, .phs, .ph1, .php, .phf, .ph2, .dac, .trim, .code, .dout, .dvalid, .over
  );

  // RESULT
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      result      <= 10'd0;
      result_over <= 1'b0;
      ready       <= 1'b0;
      overrun     <= 1'b0;
    end else begin
      if (dvalid) begin
        result      <= dout;
        result_over <= over;
        ready       <= 1'b1;
      end else if (read_result) begin
        ready <= 1'b0;
      end
      if (dvalid && ready && !read_result)
        overrun <= 1'b1;
      else if (write_status && write_data[3])
        overrun <= 1'b0;
    end
  end

  assign irq = irq_enable && ready;

  // READ PORT
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      read_data <= 16'd0;
    end else if (read_enable) begin
      case (address)
        CTRL:    read_data <= {13'd0, irq_enable, single, continuous};
        STATUS:  read_data <= {12'd0, overrun, running, result_over, ready};
        DATA:    read_data <= {5'd0, result_over, result};
        TRIM:    read_data <= {11'd0, trim_word};
        OFFSET:  read_data <= {5'd0, offset};
        default: read_data <= 16'd0;
      endcase
    end
  end

endmodule
