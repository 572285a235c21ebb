# Veetad temperature sensor

Veetad converts the die temperature to a 10-bit word every 80 us. An npn13G2 PTAT/CTAT core
gives I_PTAT and a temperature-flat reference I_REF. A 4-bit current-mode SAR compares
I_PTAT with I_REF plus a binary PMOS DAC, and the residue current of each conversion is fed
back into the next one (first-order error feedback). A sinc1 decimator sums 64 codes into
dout. A one-point trim at 25 C sets the core's V_BE/R resistor R2 by a 5-bit word, and the
remaining error is stored as a digital offset. The analog supply is 3.3 V, the logic 1.2 V.

The design follows "An Area-Efficient Smart Temperature Sensor Based on a Fully Current
Processing Error-Feedback Noise-Shaping SAR ADC in 180-nm CMOS" (sections II to IV). Every
analog block is hand-written SPICE on the IHP SG13G2 kit, and the comparator and noise shaper
are drawn together as one core, vt_core.

## Pins and supplies

The analog macro `veetad` (`spice/veetad.spice`):

| pin | direction | domain | function |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog supply |
| VDD | supply | 1.08 to 1.32 V | logic supply of the level shifters |
| VSS | supply | 0 V | common ground |
| pha phb phs ph1 php phf ph2 | in | VDD | conversion phases from vt_ctrl |
| d3 d2 d1 d0 | in | VDD | DAC code |
| t4 t3 t2 t1 t0 | in | VDD | trim word of R2 |
| cmp | out | VDD | comparator decision |

The logic `vt_top` (`rtl/vt_top.sv`) wraps the conversion control `vt_ctrl` with a register
port for a microcontroller bus:

| pin | direction | function |
|---|---|---|
| clk | in | 64 MHz conversion clock |
| rst_n | in | asynchronous reset, released on the clock |
| address[2:0] | in | register address |
| write_data[15:0], write_enable | in | register write, taken on the clock edge |
| read_enable, read_data[15:0] | in, out | register read, data valid one clock later |
| irq | out | result ready, when enabled |
| cmp | in | decision from the macro |
| pha phb phs ph1 php phf ph2, dac[3:0], trim[4:0] | out | to the macro |

## Transfer

The mean code of the SAR is 15 (T + 50 C) / 165 K, so one code is 11 K and the range
-40 to 105 C sits 0.9 code inside both ends. dout is the sum of 64 codes minus the stored
offset, so

    T = -50 C + dout x 165 K / 960

dout = 960 (115 C) and above is flagged as over range. By design, at 27 C and typical process the
currents are I_PTAT = 2.0 uA x T / 300 K, I_REF = I_PTAT(-50 C) = 1.488 uA, and one DAC LSB
is 73.3 nA.

## Conversion timing

A conversion is 80 ticks of the 64 MHz clock (1.25 us): cycles 1 to 3 of 16 ticks decide
bits 3 to 1, cycle 4 of 15 ticks decides bit 0, and the RES cycle of 17 ticks samples the
residue. 64 conversions make one frame of 80 us. Phases are registered in `rtl/vt_seq.sv`:

| cycle | pha | phb | phs | ph1 | php | phf | ph2 | cmp taken |
|---|---|---|---|---|---|---|---|---|
| 1 to 3 (ticks 0 to 15) | 0 to 7 | 12, 13 | | | | | high | tick 14 |
| 4 (ticks 0 to 14) | 0 to 6 | 11, 12 | | | | | high except 14 | tick 13 |
| RES (ticks 0 to 16) | high | | 1 to 6 | 1 to 5 | 7 to 9 | 10 to 14 | 16 | |

The DAC takes each trial code at tick 0 of its cycle and the final code at tick 0 of RES.
Reset, and every change of the trim word, start two reset conversions (ph1 without phs), and
the decimator discards its first frame. At tt and fast the reset conversions set the holder to
its bias point (row residue_reset). At slow (ss, 3.0 V, -40 C), just after power-up (supplies
ramped from 0 V, reset held for 20 us), they do not: the holder is left several LSB off, and
the loop settles only by conversion 15, within the discarded frame (our top bench run at slow
with ramp = 1 on 0516ab0, extracted core: kept codes 0 0 0 4 0 0 0 1 1 3, then 0 and 1, at an
input of 0.91 LSB).

## Specification

Every row of the specification, and the project's own rows, from the clean-clone CI run of
e8bc887 (`signoff run signoff/veetad.toml`) unless the row says otherwise. The worst corner is
given; tt is 3.3 V, 27 C, slow is ss, 3.0 V, -40 C and fast is ff, 3.6 V, 105 C, each with its
passives and bipolars. Rows convert_slow_hot and model_agreement_slow_hot take slow transistors
and passives to 105 C at 3.0 and 3.6 V, started from a supply ramp with reset held until 20 us. Extracted means vt_core extracted from its layout with every other block
as a schematic; model means the real-number model characterised in the same run.

| row | limit | figure | corner | margin | source |
|---|---|---|---|---|---|
| supply_current | <= 70 uA | 30.3 uA | tt | 39.7 uA | extracted |
| convert_typical | <= 0.5 LSB | 0.06 LSB | tt | 0.44 LSB | extracted |
| convert | <= 1.0 LSB | 0.28 LSB | fast | 0.72 LSB | extracted |
| convert_slow_hot | <= 1.0 LSB | 0.09 LSB | slow, 105 C, 3.6 V | 0.91 LSB | extracted |
| convert_unsaturated | >= 1 | 1 | slow, fast | 0 | extracted |
| residue_trajectory | <= 1.25 LSB | 1.19 LSB | slow | 0.06 LSB | extracted; running sum of mean code minus each code, conversions 5 to 20, from the operating point |
| vce_converting | < 1.5 V | 0.79 V | slow | 0.71 V | extracted |
| model_agreement | <= 0.3 LSB | 0.0625 LSB | every corner | 0.24 LSB | model against extracted |
| model_agreement_slow_hot | <= 0.3 LSB | 0.125 LSB | slow, 105 C, 3.0 V | 0.175 LSB | model against extracted |
| energy (stretch) | <= 10 nJ | 8.00 nJ | tt | 2.00 nJ | extracted supply current |
| startup | <= 20 us | 12.8 us | slow | 7.2 us | schematic |
| vce_startup | < 1.5 V | 0.79 V | slow, -40 C | 0.71 V | schematic |
| core_stability | >= 45 deg | 51.1 deg | slow | 6.1 deg | schematic |
| residue | <= 0.05 LSB | 0.285 LSB | slow | missed by 0.235 LSB | extracted |
| residue_mismatch | <= 0.05 LSB | 0.203 LSB | tt, sample 1 of 20 | missed by 0.153 LSB | extracted |
| residue_range | <= 0.05 LSB | 0.088 LSB, no figure at slow | tt | missed by 0.038 LSB | extracted |
| residue_reset | <= 0.5 LSB | failing at slow; 0.369 LSB at tt, 0.289 LSB at fast | slow | missed: from power-up the holder is left several LSB off (conversion timing), and the holder bench gives no figure there | extracted |
| comparator | <= 60 ns | 53.5 ns | slow, 105 C | 6.5 ns | extracted |
| comparator_offset | within +-1.5 LSB | -1.19 LSB | tt, sample 16 of 20 | 0.31 LSB | extracted |
| dac_inl | <= 0.8 K (3 sigma) | 0.61 K | tt, 20 samples | 0.19 K | schematic |
| trim_reach_up | >= 22.8 K | 25.1 K | tt | 2.3 K | schematic |
| trim_reach_down | <= -22.8 K | -27.1 K | tt | 4.3 K | schematic |
| trim_monotonic | every step lowers the reading | yes | tt | | schematic |
| resolution | <= 200 mK rms | 157 mK | slow | 43 mK | model (`.noise` estimate; copier and holder noise left out) |
| inaccuracy_high | within +-4.0 C (3 sigma) | +4.32 C | fast, 12 samples | missed by 0.32 C | model |
| inaccuracy_low | within +-4.0 C (3 sigma) | -5.01 C | tt, 12 samples | missed by 1.01 C | model |
| untrimmed_high (stretch) | within +-8 C (3 sigma) | +22.2 C | fast, 12 samples | missed by 14.2 C | model |
| untrimmed_low (stretch) | within +-8 C (3 sigma) | -18.0 C | slow, 12 samples | missed by 10.0 C | model |
| logic_bench | 0 failed checks | 0 of 71 | | 0 | RTL |
| logic_reset | 0 unknown outputs | 0 | | 0 | RTL |
| flow_violations | 0 | 0 | | 0 | OpenROAD, sg13g2_stdcell |
| flow_setup_slack | >= 0 ns | 4.377 ns | slow and fast, 5% derate | 4.377 ns | OpenROAD |
| flow_hold_slack | >= 0 ns | 0.116 ns | slow and fast, 5% derate | 0.116 ns | OpenROAD |
| flow_derate | >= 5% | 5% | | 0 | OpenROAD |

At tt, slow and fast the trimmed inaccuracy reads +4.31 / -5.01 C, +3.13 / -3.81 C and
+4.32 / -4.26 C (3 sigma). At slow transistors and 105 C the whole circuit converts, and the
model agrees with it to 0.125 LSB (rows convert_slow_hot and model_agreement_slow_hot). The
comparator offset row is met in this run's draw of 20 samples (0.70 LSB rms), but the latch pair
is the one whose offset missed the row in an earlier draw, so its margin is small. The missed
rows stand in `signoff/pending` with their causes. The untrimmed rows are stretch rows and are
missed by design, because the PTAT gain scatter that the trim is sized for is 7.6 K (1 sigma).

![Reading error after the trim](error_trimmed.png)

![Reading error untrimmed](error_untrimmed.png)

![Residue trajectory](residue.png)

The plots come from `tclsh doc/plots.tcl build/signoff/veetad doc` on that CI run's folder: the
model bench's sweep of each mismatch sample (one frame every 5 K, no electronic noise), and the
16 kept codes of the top bench and of the model at each corner.

After the trim every sample reads true at 25 C and its error grows almost linearly towards both
ends. The slope comes from the extracted core's residue error and the sampling shift, which both
change with temperature. Two tt samples (3 and 4) read up to 3.2 K low at single temperatures
between 50 and 105 C. Their characterised comparator offset reaches +1.7 and +2.0 LSB at 105 C,
the largest of the 12, which can take the residue out of the holder's linear range, where the
model clamps it; we have not traced those readings further.

Over the 16 kept conversions the model's residue trajectory spans 0, 0.88 and 1.06 LSB at tt,
slow and fast, against 0.94, 1.19 and 1.0 LSB for the transistors. At tt the inputs sit on
code 7 to within the loop's 1/16 LSB, so the model's codes are all 7 and the transistors' step
to 8 once. At slow transistors and 105 C, started from a supply ramp, the transistors' first six
kept codes still move between 13 and 15 while the shaper's bias settles, and then stay at 14.

## Registers

| address | name | bits | reset | function |
|---|---|---|---|---|
| 0 | CTRL | 0 CONT, 1 START, 2 IE | 0 | CONT converts frame after frame; START requests one frame while idle; IE enables irq |
| 1 | STATUS | 0 READY, 1 OVER, 2 BUSY, 3 OVERRUN | 0 | READY is cleared by a read of DATA; writing 1 to bit 3 clears OVERRUN |
| 2 | DATA | 9:0 dout, 10 over | 0 | last result |
| 3 | TRIM | 4:0 | 16 | R2 trim word |
| 4 | OFFSET | 10:0 | 0 | offset subtracted from the sum of 64 codes, two's complement |

The converter is held in reset while neither CONT nor START is set, so each start runs the
two reset conversions and discards its first frame, so the first result comes about two
frames (160 us) after the start. A result that is not read before the next one sets OVERRUN.

## Trim procedure

The tester holds the part at a reference temperature between 15 and 35 C (nominally 25 C)
and runs `trim.trim()` of `trim/trim.py` through a small converter interface: `read(word)`
writes TRIM, waits for a fresh frame and returns dout with OFFSET at 0, and `store(word,
offset)` writes both registers to the part's non-volatile store.

1. Words 0 and 31 are read first; the target dout must lie between their readings.
2. The word is found by binary search on the mean of 16 readings a word (about 1.3 ms), and
   the closer of the last two words to the target is kept.
3. Every reading must be an integer from 0 to 1023, and a higher word must not read above a
   lower one by more than five sigma of the reading noise; otherwise the trim fails.
4. The offset is the rounded difference between the chosen word's mean and the target, in
   11 bits.

A failed trim raises `TrimError` with the reason and stores nothing.

## Model

`model/veetad_model.sv` is a real-number model of the analog front end around the project's
own `vt_ctrl`, for chip simulation. Per conversion it computes

    I_X   = I_PTAT(T) + I_RES
    I_SAR = I_REF(w, T) + irefd(w, T) / 2 x (sum of the set bits' weights) + dac_zero(T)
    cmp   = (I_X - I_SAR > comparator offset), taken while phb is high
    I_RES = d(T) + (1 + g(T)) x (I_X* - I_SAR* + n), clamped to the holder's range

where I_X* and I_SAR* are the sampled currents, which include the in-loop sampling shift
`sample_shift(T)`, and n is a seeded Gaussian draw of the electronic noise a conversion.
Every parameter comes from `model/characterise.tcl`, which simulates vt_bgcore and vt_dac
(a `.dc temp` sweep from -40 to 105 C at words 0, 16 and 31, the DAC bits loaded by the
comparator's input buffers), the extracted vt_core in the conversion loop at -40 and 105 C,
and one `.noise` run, at the run's own corner and mismatch sample.

- The electronic noise is a `.noise` estimate: the noise of the two sampler gates in the
  sampling phase, referred to the input current and integrated to an rms value a conversion.
  ngspice has no periodic noise analysis, so the noise of the switching itself is not in it.
  The copiers and the holder do not act in that deck, so the estimate leaves their noise out,
  although their sampled noise adds to the fed residue every conversion and passes the error
  feedback unshaped, as the samplers' noise does; row resolution's figure lacks their share,
  which we have not estimated.
- The noise of the shaping comes from the model's own loop. Its residue trajectory over the
  16 kept conversions must agree in size with the top bench's (plot below).
- The core terms are linear between -40 and 105 C. At tt, 27 C the interpolated residue offset
  was -0.074 LSB against -0.044 LSB measured (our run on 72400d7), so the interpolation costs
  about 0.35 K there.
- The residue gain is characterised only in the top bench's run, at the corner's own
  temperature (+0.013 at tt, -0.019 at slow, +0.068 at fast in our runs of the model's top
  entry on 72400d7). A sampled run of the model
  bench leaves it at zero, which moves a reading by at most about 0.07 LSB (0.8 K).
- The comparator offset is known to +-0.5 LSB, because the characterisation forces codes;
  within the loop it moves the mean by at most 1/16 LSB. The holder's clamps are the design's
  +2.5 and -1.5 LSB, not characterised.
- The inaccuracy rows read the model without electronic noise, one frame a temperature every
  5 K, after the trim procedure has run on noisy readings; row resolution judges the noise.

## Layout

vt_comp and vt_shaper are drawn together as vt_core by `layout/vt_core.tcl` (Magic, the kit's
device generators), 134.3 um by 500.5 um (bounding box of the GDS that `make layout` builds at
e8bc887). The two samplers and their hold capacitors form one common-centroid group at the
centre, with the copiers and the holder beside it. The comparator is mirrored about its
axis, with its latch pair drawn as a cross quad. `signoff/vt_core.toml` checks DRC and LVS and runs the
comparator row on the extracted core; every bench of `signoff/veetad.toml` runs the core
extracted. vt_bgcore, vt_dac and the level shifters are not drawn yet.

![vt_core](vt_core.png)
