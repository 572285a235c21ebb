// Real-number model of the Veetad macro: analog front end in currents, conversion control from rtl/.
`timescale 1ns/1ps

// ANALOG FRONT END
// Pins as the transistor-level macro veetad has them on the logic side. Currents are in
// amperes and temperatures in C; every figure comes from the parameter file named by
// +params=FILE, and the temperature from +temp=T or a write to temperature_c.
//
//   I_X   = I_PTAT(T) + I_RES                           the ix node, with the held residue
//   I_SAR = I_REF(w, T) + dac_zero(T) + irefd(w, T) / 2 * sum of the set bits' weights
//   cmp   = I_X - I_SAR > comparator offset             taken while phb is high
//   I_RES = d(T) + (1 + g(T)) * (I_X* - I_SAR* + n)     I_X* and I_SAR* sampled in ph1
//
// I_RES is clamped to residue_low and residue_high, n is a Gaussian draw of noise_rms(T)
// a conversion (scaled by +noise=S, 1 unless given), and a reset conversion leaves
// residue_reset(T) in the holder. I_X* is the
// current that the I_X sampler takes, I_PTAT + I_RES + sample_shift(T), where sample_shift
// is what the loop's mean sees beyond the block currents and the held residue.
module vt_analog (
  input  logic       pha,
  input  logic       phb,
  input  logic       phs,
  input  logic       ph1,
  input  logic       php,
  input  logic       phf,
  input  logic       ph2,
  input  logic [3:0] dac,
  input  logic [4:0] trim,
  output logic       cmp
);

  localparam int POINTS = 8192;        // table entries of all kinds together

  // TABLES
  // One entry a parameter line: its kind, its key (trim word or DAC bit), temperature, value.
  localparam int IPTAT = 1, IREF = 2, IREFD = 3, DAC = 4, COMPARATOR = 5, RESIDUE_OFFSET = 6,
                 RESIDUE_GAIN = 7, RESIDUE_HIGH = 8, RESIDUE_LOW = 9, RESIDUE_RESET = 10,
                 NOISE = 11, DAC_ZERO = 12, SAMPLE_SHIFT = 13, KINDS = 14;
  int  entries = 0;
  int  entry_kind [0:POINTS-1];
  int  entry_key  [0:POINTS-1];
  real entry_temp [0:POINTS-1];
  real entry_value[0:POINTS-1];
  bit  given [0:KINDS-1];

  real temperature_c = 25.0;
  real noise_scale = 1.0;
  int  seed = 1;

  // STATE
  real i_res;                          // held residue, summed into the I_X node
  real x_sampled;                      // I_X* and I_SAR* at the end of ph1
  real sar_sampled;
  logic quiet_sample;                  // ph1 came without phs: a reset conversion
  real i_x;                            // kept for probes
  real i_sar;

  // Values at the present temperature and trim word, refreshed when either moves.
  real  now_temp;
  int   now_word = -1;
  real  i_ptat;
  real  i_ref;
  real  i_unit;                        // irefd / 2, one nominal DAC unit
  real  weight [0:3];
  real  zero;                          // DAC output at code 0
  real  offset;
  real  d_res;
  real  g_res;
  real  res_high;
  real  res_low;
  real  res_reset;
  real  noise_rms;
  real  shift;

  function automatic void fail(input string message);
    $display("model: %s", message);
    $fatal(1);
  endfunction

  // PARAMETER FILE
  // Lines 'name [key] temperature value', or 'name value' for a figure that is the same at
  // every temperature; '#' starts a comment. sample_shift may be left out (zero).
  task automatic read_parameters(input string path);
    int fd, fields, line_number;
    reg [8*40:1] name;
    reg [8*400:1] line;
    real a, b, c;
    fd = $fopen(path, "r");
    if (fd == 0) fail($sformatf("cannot open parameter file '%s'", path));
    line_number = 0;
    while ($fgets(line, fd)) begin
      line_number++;
      name = "";
      fields = $sscanf(line, "%s %f %f %f", name, a, b, c);
      if (fields <= 0 || name[8:1] == "#" || name[8*40:8*39+1] == "#") continue;
      if (entries >= POINTS) fail("too many parameter lines");
      if (name == "iptat" && fields == 3)
        add(IPTAT, 0, a, b);
      else if (name == "iref" && fields == 4)
        add(IREF, word_key(a, line_number), b, c);
      else if (name == "irefd" && fields == 4)
        add(IREFD, word_key(a, line_number), b, c);
      else if (name == "dac" && fields == 4 && a >= 0 && a <= 3 && a == $rtoi(a))
        add(DAC, $rtoi(a), b, c);
      else if (name == "comparator_offset" && fields == 3)
        add(COMPARATOR, 0, a, b);
      else if (name == "residue_offset" && fields == 3)
        add(RESIDUE_OFFSET, 0, a, b);
      else if (name == "residue_gain" && fields == 3)
        add(RESIDUE_GAIN, 0, a, b);
      else if (name == "residue_high" && (fields == 2 || fields == 3))
        add_either(RESIDUE_HIGH, fields, a, b);
      else if (name == "residue_low" && (fields == 2 || fields == 3))
        add_either(RESIDUE_LOW, fields, a, b);
      else if (name == "residue_reset" && (fields == 2 || fields == 3))
        add_either(RESIDUE_RESET, fields, a, b);
      else if (name == "noise_rms" && (fields == 2 || fields == 3))
        add_either(NOISE, fields, a, b);
      else if (name == "dac_zero" && fields == 3)
        add(DAC_ZERO, 0, a, b);
      else if (name == "sample_shift" && (fields == 2 || fields == 3))
        add_either(SAMPLE_SHIFT, fields, a, b);
      else
        fail($sformatf("%s line %0d is garbled: %0s", path, line_number, line));
    end
    $fclose(fd);
    for (int kind = IPTAT; kind < SAMPLE_SHIFT; kind++)
      if (!given[kind]) fail($sformatf("%s lacks the %s lines", path, kind_name(kind)));
  endtask

  function automatic string kind_name(input int kind);
    case (kind)
      IPTAT:          return "iptat";
      IREF:           return "iref";
      IREFD:          return "irefd";
      DAC:            return "dac";
      COMPARATOR:     return "comparator_offset";
      RESIDUE_OFFSET: return "residue_offset";
      RESIDUE_GAIN:   return "residue_gain";
      RESIDUE_HIGH:   return "residue_high";
      RESIDUE_LOW:    return "residue_low";
      RESIDUE_RESET:  return "residue_reset";
      NOISE:          return "noise_rms";
      DAC_ZERO:       return "dac_zero";
      default:        return "sample_shift";
    endcase
  endfunction

  function automatic int word_key(input real word, input int line_number);
    if (word < 0 || word > 31 || word != $rtoi(word))
      fail($sformatf("line %0d: trim word %g is not 0 to 31", line_number, word));
    return $rtoi(word);
  endfunction

  function automatic void add(input int kind, input int key, input real temp, input real value);
    entry_kind[entries] = kind;
    entry_key[entries] = key;
    entry_temp[entries] = temp;
    entry_value[entries] = value;
    given[kind] = 1'b1;
    entries++;
  endfunction

  // A figure with one value is entered at both ends of any temperature.
  function automatic void add_either(input int kind, input int fields, input real a, input real b);
    if (fields == 3)
      add(kind, 0, a, b);
    else begin
      add(kind, 0, -1.0e6, a);
      add(kind, 0, 1.0e6, a);
    end
  endfunction

  // Linear in temperature between the two nearest entries of one table; no extrapolation.
  function automatic real lookup(input int kind, input int key, input real temp);
    int below, above;
    below = -1;
    above = -1;
    for (int i = 0; i < entries; i++) begin
      if (entry_kind[i] == kind && entry_key[i] == key) begin
        if (entry_temp[i] <= temp && (below < 0 || entry_temp[i] > entry_temp[below])) below = i;
        if (entry_temp[i] >= temp && (above < 0 || entry_temp[i] < entry_temp[above])) above = i;
      end
    end
    if (below < 0 || above < 0)
      fail($sformatf("no %s table (key %0d) covers %g C", kind_name(kind), key, temp));
    if (above == below || entry_temp[above] == entry_temp[below]) return entry_value[below];
    return entry_value[below] + (entry_value[above] - entry_value[below])
           * (temp - entry_temp[below]) / (entry_temp[above] - entry_temp[below]);
  endfunction

  // OPERATING POINT
  // Edges while the trim word is still unknown, before reset has reached vt_ctrl, are
  // ignored: they carry no conversion. The reduction stands in for $isunknown, which
  // Icarus 13 gets wrong on a concatenation.
  function automatic bit ready();
    return (^{trim, dac, phs}) !== 1'bx;
  endfunction

  function automatic void refresh();
    int word;
    word = trim;
    if (now_word == word && now_temp == temperature_c) return;
    i_ptat = lookup(IPTAT, 0, temperature_c);
    i_ref  = lookup(IREF, word, temperature_c);
    i_unit = lookup(IREFD, word, temperature_c) / 2.0;
    for (int bit_index = 0; bit_index < 4; bit_index++)
      weight[bit_index] = lookup(DAC, bit_index, temperature_c);
    zero      = lookup(DAC_ZERO, 0, temperature_c);
    offset    = lookup(COMPARATOR, 0, temperature_c);
    d_res     = lookup(RESIDUE_OFFSET, 0, temperature_c);
    g_res     = lookup(RESIDUE_GAIN, 0, temperature_c);
    res_high  = lookup(RESIDUE_HIGH, 0, temperature_c);
    res_low   = lookup(RESIDUE_LOW, 0, temperature_c);
    res_reset = lookup(RESIDUE_RESET, 0, temperature_c);
    noise_rms = lookup(NOISE, 0, temperature_c);
    shift     = given[SAMPLE_SHIFT] ? lookup(SAMPLE_SHIFT, 0, temperature_c) : 0.0;
    if (res_low >= res_high) fail("residue_low must lie below residue_high");
    if (noise_rms < 0) fail("noise_rms is negative");
    now_word = word;
    now_temp = temperature_c;
  endfunction

  function automatic real sar_current(input logic [3:0] code);
    real sum;
    sum = i_ref + zero;
    for (int bit_index = 0; bit_index < 4; bit_index++)
      if (code[bit_index]) sum += weight[bit_index] * i_unit;
    return sum;
  endfunction

  // Electronic noise, one Gaussian draw a sampled conversion from the run's seed.
  function automatic real noise();
    return noise_scale * noise_rms * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) fail("no +params=FILE given");
    void'($value$plusargs("temp=%f", temperature_c));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("noise=%f", noise_scale));
    if (noise_scale < 0) fail("+noise must not be negative");
    read_parameters(path);
    i_res = 0.0;
    cmp = 1'b0;
  end

  // DECISIONS
  // The output latch takes the decision while phb is high; vt_sar reads it a tick later.
  always @(posedge phb) begin
    if (ready()) begin
      refresh();
      i_x   = i_ptat + i_res;
      i_sar = sar_current(dac);
      cmp  <= (i_x - i_sar - offset) > 0.0;
    end
  end

  // RESIDUE
  // The samplers take I_X and I_SAR when ph1 falls; phs low means a reset conversion.
  // The holder takes the new residue in ph2 and returns it to the I_X node.
  always @(negedge ph1) begin
    if (ready()) begin
      refresh();
      quiet_sample = !phs;
      x_sampled    = i_ptat + i_res + shift + noise();
      sar_sampled  = sar_current(dac);
    end
  end

  always @(posedge ph2) begin
    real linear;
    if (quiet_sample === 1'b1)
      i_res = res_reset;
    else if (quiet_sample === 1'b0) begin
      linear = d_res + (1.0 + g_res) * (x_sampled - sar_sampled);
      i_res = linear > res_high ? res_high : linear < res_low ? res_low : linear;
    end
  end

endmodule

// MACRO
// The analog front end with the project's conversion control, as on the chip.
module veetad_model (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [10:0] offset,
  input  logic [4:0]  trim_in,
  output logic [3:0]  code,
  output logic [9:0]  dout,
  output logic        dvalid,
  output logic        over
);

  logic pha, phb, phs, ph1, php, phf, ph2, cmp;
  logic [3:0] dac;
  logic [4:0] trim;

  vt_ctrl control (
    .clk, .rst_n, .cmp, .offset, .trim_in,
    .pha, .phb, .phs, .ph1, .php, .phf, .ph2, .dac, .trim, .code, .dout, .dvalid, .over
  );

  vt_analog front_end (
    .pha, .phb, .phs, .ph1, .php, .phf, .ph2, .dac, .trim, .cmp
  );

endmodule
