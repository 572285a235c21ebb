# Veetad

Veetad is a temperature-to-digital hard macro for a 3.3 V microcontroller in IHP SG13G2.
An npn13G2 PTAT/CTAT core feeds a fully current-mode 4-bit SAR with no op-amp. Each
conversion's residue current is fed back into the next one (first-order error feedback), and
a sinc1 decimator turns 64 four-bit codes into a 10-bit word every 80 us. A one-point trim at
25 C sets the core's V_BE/R resistor by a 5-bit word and stores a digital offset.

```
            trim[4:0]                       dac[3:0]       pha phb phs ph1 php ph2    clk 64 MHz, rst_n
               |                               |                     |                    |
  +------------v-----------+  irefd   +--------v------+   +----------v-----------+   +----v------------+
  | vt_bgcore  npn13G2     |--------->| vt_dac 4-bit  |-->| vt_core              |   | vt_ctrl (SV)    |
  | PTAT/CTAT, trimmed R2  |  iref  ->| PMOS steering |isar| vt_comp: CG buffers, |cmp| vt_seq phases  |
  |                        |-------------------------->|   NMOS latch, EQ sw   |-->| vt_sar register |
  |                        |  iptat ------------------>|ix vt_shaper: samplers,|   | vt_dec sinc1   |--> dout[9:0]
  +------------------------+                           |   PMOS sub., holder   |   +-----------------+
        vt_lsup x15 (1.2 -> 3.3 V), vt_lsdn x1 (3.3 -> 1.2 V) between vt_ctrl and the analog blocks
```

The nominal transfer is a mean code of 15 (T + 50 C) / 165 K, so one code is 11 K and
T = -50 C + dout x 165 K / 960. The design follows "An Area-Efficient Smart Temperature Sensor
Based on a Fully Current Processing Error-Feedback Noise-Shaping SAR ADC in 180-nm CMOS"
(sections II to IV), with the changes listed in `doc/design_review.rst`.

## Results

Every figure below comes from the `signoff run` of both configurations inside `.ci/run`, run in a
fresh clone of commit e8bc887 on 2026-12-23 with an empty HOME, unless the row names another run.
That run passed: `signoff/veetad.toml` ended SIGNOFF OPEN with every failure on the pending
list, `signoff/vt_core.toml` SIGNOFF PASS, and `make test` found no failure.
vt_comp and vt_shaper are drawn as one core, vt_core (`doc/vt_core.png`), which every bench
runs extracted from its layout; vt_bgcore, vt_dac, the level shifters and the kit buffers are
schematics. Rows marked model come from the real-number model, characterised in the same run from
the same netlists. Corners: tt is tt, 3.3 V, 27 C; slow is ss, 3.0 V, -40 C with wcs passives and
bipolars; fast is ff, 3.6 V, 105 C with bcs.

| row (bench) | source | limit | tt | slow | fast |
|---|---|---|---|---|---|
| supply_current: VDDA current while converting (top) | extracted core | <= 70 uA | 30.3 uA | | |
| convert_typical, convert: mean of 16 codes against 15 (T + 50 C) / 165 K (top) | extracted core | <= 0.5 LSB at tt, <= 1.0 LSB | 0.06 LSB | 0.22 LSB | 0.28 LSB |
| convert_slow_hot: the same at slow transistors, 105 C, 3.0 / 3.6 V, from a supply ramp (top) | extracted core | <= 1.0 LSB | | 0.03 / 0.09 LSB | |
| convert_unsaturated: codes that differ in 16 conversions (top) | extracted core | >= 1 | | 1 | 1 |
| residue_trajectory: peak-to-peak of the running sum of the mean code minus each code, conversions 5 to 20 after reset, started from the operating point, not the sampled residue after power-up (top) | extracted core | <= 1.25 LSB | 0.94 LSB | 1.19 LSB | 1.00 LSB |
| vce_converting: largest V_CE of any npn13G2 while converting (top) | extracted core | < 1.5 V | 0.70 V | 0.79 V | 0.62 V |
| model_agreement: model mean code against the transistors' (top) | model and extracted core | <= 0.3 LSB | 0.0625 LSB | 0.0625 LSB | 0.0625 LSB |
| model_agreement_slow_hot: the same at slow transistors, 105 C, 3.0 / 3.6 V (top) | model and extracted core | <= 0.3 LSB | | 0.125 / 0 LSB | |
| energy (stretch): VDDA x mean VDDA current x 80 us (top) | extracted core | <= 10 nJ | 8.00 nJ | | |
| startup: core start-up to within 1% (startup) | schematic | <= 20 us | 7.7 us | 12.8 us | 6.2 us |
| vce_startup: largest V_CE during start-up, -40 and 105 C (startup) | schematic | < 1.5 V | 0.79 V | 0.79 V | 0.79 V |
| core_stability: phase margin of the core loop (stab) | schematic | >= 45 deg | 51.5 deg | 51.1 deg | 52.2 deg |
| residue: full-scale residue error (shaper) | extracted core | <= 0.05 LSB | 0.156 LSB | 0.285 LSB | 0.112 LSB |
| residue_mismatch: 20 mismatch samples (shaper) | extracted core | <= 0.05 LSB | worst 0.203 LSB, all 20 outside | | |
| residue_range: error beyond +2.5 and -1.5 LSB (holder) | extracted core | <= 0.05 LSB | 0.088 LSB | no figure | 0.076 LSB |
| residue_reset: residue left by the reset conversions (holder) | extracted core | <= 0.5 LSB | 0.369 LSB | failing: from power-up the holder is left several LSB off (our top run with ramp = 1 on 0516ab0, extracted core), and the holder bench gives no figure | 0.289 LSB |
| comparator: decision on 1/16 LSB at -40 / 105 C (comparator, both configurations) | extracted core | <= 60 ns | | 40.3 / 53.5 ns | |
| comparator_offset: 20 mismatch samples (offset) | extracted core | within +-1.5 LSB | -1.19 to +1.05 LSB | | |
| dac_inl: 20 mismatch samples, 3 sigma (dac) | schematic | <= 0.8 K | 0.61 K | | |
| trim_reach_up, trim_reach_down, trim_monotonic: word 0 / 31 against 16 at 27 C (trim) | schematic | beyond +-22.8 K, monotonic | +25.1 / -27.1 K, monotonic | | |
| resolution: rms of 64 frames at 25 C, `.noise` estimate of the sampler gates alone, copier and holder noise left out (model) | model | <= 200 mK | 146 mK | 157 mK | 139 mK |
| inaccuracy_high, inaccuracy_low: after the trim at 25 C, mean +- 3 sigma of 12 samples (model) | model | within +-4.0 C | +4.31 / -5.01 C | +3.13 / -3.81 C | +4.32 / -4.26 C |
| untrimmed_high, untrimmed_low (stretch): word 16, no offset, 12 samples (model) | model | within +-8 C | +20.6 / -15.8 C | +17.1 / -18.0 C | +22.2 / -14.0 C |
| logic_bench, logic_reset: failed checks and unknown outputs (logic, Icarus) | RTL | 0, 0 | 0, 0 | | |
| flow_violations, flow_setup_slack, flow_hold_slack, flow_derate (flow) | OpenROAD | 0, >= 0, >= 0, >= 5% | 0, 4.377 ns, 0.116 ns, 5% | | |

At 27 C the nominal mean code is exactly 7, and 15 of the 16 codes came out 7. At slow
transistors and 105 C the whole circuit converts from a supply ramp at both ends of the supply
range; before the latch H fix of e8bc887 it read 3 LSB low there (design notes, slow
transistors at 105 C). The drawn core meets its own configuration: zero KLayout DRC errors, an
LVS match, the comparator row on the extracted core alone (40.3 and 53.5 ns), and the planted
layout fault is caught by LVS. The planted circuit faults are caught: the grounded start-up kick
by row startup, sampler devices of a tenth of their length, in the schematic and the layout
alike, by row resolution through the model, and the decimator's dropped code by row
logic_bench. `make trimmed` (review case R1, design notes) gave 0.125 and 0.0625 LSB between the
model and the transistors at slow and fast with the corners' trim words, on 72400d7.

The comparator offset row is met in this run's draw of 20 samples (0.70 LSB rms, -1.19 to +1.05
LSB). The latch pair is unchanged, and the draw on the netlist before this change missed the row
at -1.54 LSB (0.58 LSB rms), so the row's margin is small (design notes, vt_comp).

Open rows, each with its reason in `signoff/pending`:

- The residue rows. On the schematic the shaper gives 0.031 LSB at tt, but in the drawn core
  the fine switch's gate lines couple into the hold nodes, and the extracted error is two to
  six times the limit (`doc/design-notes.md`, vt_core drawn and extracted). The holder bench
  gives no figure at slow, where its conversion 3 reaches only +2.41 LSB of the +2.5 LSB that it
  must pass. Row residue_reset fails at slow: from power-up the reset conversions leave the
  holder several LSB off and the loop settles only by conversion 15 (datasheet, conversion
  timing).
- The trimmed inaccuracy. The extracted core's residue error and the in-loop sampling shift
  change with temperature and leave a slope through 25 C that the one-point trim cannot remove,
  and two tt samples, whose characterised comparator offset is the largest (+1.7 and +2.0 LSB
  at 105 C), read up to 3.2 K low at single hot temperatures (design notes, model and agreement).

The untrimmed stretch rows are missed by design: the PTAT gain scatter that the trim is sized
for (7.6 K, 1 sigma) puts 3 sigma near 20 K. Stretch rows gate nothing.

## Run time

The final clean-clone CI run, of 173d045 on 2026-12-24, took 2852 s (47 min 32 s) on 8 cores and
gave every figure of the results table unchanged. Each ngspice run has one thread. The time of
each bench, summed over its runs, is taken from the start and end times of each run folder in that
CI run (the times of `run.sp` or `command.log.cmd` and of `run.log` or `command.log`), so runs that
shared the machine count somewhat high. The flow runs OpenROAD on every core, so its CPU time is
higher than its wall time (5.9 CPU-minutes on 2 cores in our run of 905087f).

| bench | runs | time |
|---|---|---|
| top | 3 corners and slow at 105 C, 3.0 and 3.6 V, with the model at each | 87.2 min (17.4 min a run) |
| model | 3 corners, each with 12 mismatch samples | 72.9 min (1.87 min a run, 2.17 at most) |
| shaper | 3 corners and 20 mismatch samples | 31.8 min (1.38 min a run) |
| holder | 3 corners | 9.8 min |
| offset | 20 mismatch samples | 9.2 min |
| dac | 20 mismatch samples | 8.2 min |
| comparator (vt_core.toml) | slow at -40 and 105 C | 6.1 min |
| comparator (veetad.toml) | slow at -40 and 105 C | 5.8 min |
| startup | 3 corners, each also at -40 and 105 C | 4.3 min |
| flow | once | 2.8 min wall |
| trim | tt | 0.8 min |
| stab | 3 corners | 0.5 min |
| logic | once | 0.1 min |
| DRC, LVS, extraction and the layout fault (vt_core.toml) | once | under 0.5 min (the checks' own times) |
| planted faults: sampler length (model), start-up kick, decimator | 3 + 3 + 1 | 7.0 + 1.3 + 0.1 min |
| all benches | | 247.9 min |

This is over the 180 CPU-minute cap and over the 30 minutes that CI aims at, and it stands in
`signoff/pending` as signoff_cost. The CI runs of e8bc887 and e05b1eb, with the same circuit and
benches, took 213.8 and 239.7 minutes by the same count (2315 and 2596 s on 8 cores), so the count
moves by up to 16% from run to run on this machine. The two runs at slow transistors and 105 C
add 36.6 minutes, and the shaper bench at trtol 50 took 1.38 minutes a run against 0.83 at trtol
100 in the CI run of 905087f. The top and model benches took 17.4 and 1.87 minutes a run against
10.6 and 1.36 in that run, and not because of issue 18's change: on this machine the model bench's
nominal tt run took 119 s on both 79a09d4 and e8bc887, run side by side, and the top bench at tt
took 15.7 minutes on 79a09d4 beside three top runs of e8bc887 that took 16.6 minutes together
with their model (our `signoff sim` runs of 2026-12-23).

## Commands

One whole-circuit conversion run at 27 C, typical, which prints the kept codes and the
temperature that their mean stands for:

    make convert

The drawn core (vt_comp and vt_shaper as vt_core), from `layout/vt_core.tcl` into
`build/layout/`, and its picture `doc/vt_core.png` (KLayout's Python module, `PYTHON_EXE`):

    make layout
    make picture PYTHON_EXE=$PYTHON_EXE

The top bench at tt from -40 to 105 C, and each block's shortest bench at the corner crossings of
`benches/crossings.toml` (both print a table and fail if a run gives no figure; the sweep fails
as well when `signoff sim` finds a row missed at any temperature):

    make sweep
    make crossings

The top bench at slow and fast with the trim word that the model bench's search finds at that
corner, against the model at the same word within 0.3 LSB (review case R1):

    make trimmed

The logic bench and reset test around the model's ideal front end, the latch check of the
logic, and the stock OpenROAD flow on vt_top with its sign-off timing:

    make logic
    make latches
    make flow

The datasheet's plots, from a sign-off run's folder (gnuplot):

    tclsh doc/plots.tcl build/signoff/veetad doc

The tests (`tests/run.tcl` for the figure scripts, the Python tests of the trim procedure and
the model bench, `tests/logic_flow.tcl` for the logic and flow figures):

    make test

CI runs all of it in order (RTL and layout build, `signoff run` on every configuration, the
pending list, `make test`):

    bash .ci/run

## Tools

The project needs `signoff`, the sign-off command installed on this machine, and runs it on
`signoff/veetad.toml` (the macro) and `signoff/vt_core.toml` (the drawn core). Only a run whose
last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure stands in
`signoff/pending`. The benches also need ngspice 45 with its Icarus co-simulation library
(d_cosim), Icarus Verilog 13, Tcl 8.6, Python 3 and the ihp-sg13g2 kit under `$PDK_ROOT`. The
layout needs Magic with the kit's device generators, netgen and KLayout; the logic needs Yosys
with read_slang, and the flow OpenROAD-flow-scripts under `$FLOW_HOME`. The plots need Debian's
gnuplot, which CI does not run.

## Layout of the repository

| path | holds |
|---|---|
| `spice/` | one subcircuit a file; `veetad.spice` is the analog top |
| `benches/` | ngspice decks, the top bench's command (`top.tcl`), `figures.tcl` (the top, comparator, shaper, offset, DAC and trim figures from each deck's raw lines), `ngspice.tcl` (batch runs and their verdict for command benches), and the sweep, trimmed and crossings scripts |
| `rtl/` | conversion control (`vt_seq`, `vt_sar`, `vt_dec` in `vt_ctrl`) and the register port `vt_top` |
| `tb/` | the self-checking logic bench and the reset test, and their command bench |
| `model/` | the real-number model `veetad_model.sv`, its runner, its characterisation `characterise.tcl` and the model bench `bench.py` |
| `trim/` | the production trim search `trim.py` |
| `flow/` | the OpenROAD flow configuration, constraints and the flow's command bench |
| `layout/` | `vt_core.tcl`, the Magic script that draws vt_core, and `picture.py` |
| `signoff/` | `veetad.toml`, `vt_core.toml`, the copies of the specification's limits, `pending` |
| `tests/` | tests of the figure scripts, the trim procedure, the model bench and the logic and flow figures (inputs in `tests/cases/`), and the planted faults (`tests/faults/`) |
| `doc/` | `datasheet.md` and its plots (`plots.tcl`), `design_review.rst`, `design-notes.md`, `vt_core.png` |
