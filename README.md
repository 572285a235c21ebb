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
fresh clone of commit f83e36a on 2026-12-23 with an empty HOME, unless the row names another run.
`signoff/veetad.toml` ended SIGNOFF OPEN (every failure on the pending list) and
`signoff/vt_core.toml` SIGNOFF PASS. The review tables and the pending list quote the CI run of
828d947, which gave the same figures (it failed only because comparator_offset was not yet
pending).
vt_comp and vt_shaper are drawn as one core, vt_core (`doc/vt_core.png`), which every bench
runs extracted from its layout; vt_bgcore, vt_dac, the level shifters and the kit buffers are
schematics. Nothing here comes from the model, which is not built yet.
Corners: tt is tt, 3.3 V, 27 C; slow is ss, 3.0 V, -40 C with wcs passives and bipolars; fast is
ff, 3.6 V, 105 C with bcs.

| figure (bench) | netlist | limit | tt | slow | fast |
|---|---|---|---|---|---|
| VDDA current while converting (top) | extracted core | <= 70 uA | 30.4 uA | | |
| mean of 16 codes against 15 (T + 50 C) / 165 K (top) | extracted core | <= 0.5 LSB at tt, <= 1.0 LSB | 0.00 LSB | 0.22 LSB | 0.35 LSB |
| codes of the 16 kept conversions (top) | extracted core | | all 7 (mean 7.00, nominal 7.00) | 1 0 1 1 1 0 1 1 ... (mean 0.69) | 14 15 14 15 ... (mean 14.44) |
| peak-to-peak of the residue trajectory (top) | extracted core | <= 1.25 LSB | 0.00 LSB | 0.94 LSB | 1.06 LSB |
| largest V_CE of any npn13G2 while converting (top) | extracted core | < 1.5 V | 0.70 V | 0.79 V | 0.62 V |
| decide window after level shifting (top) | extracted core | | 62.1 ns | 62.0 ns | 62.1 ns |
| core start-up to within 1% (startup) | schematic | <= 20 us | 7.7 us | 12.8 us | 6.2 us |
| largest V_CE during start-up, at -40 and 105 C (startup) | schematic | < 1.5 V | 0.79 V | 0.79 V | 0.79 V |
| phase margin of the core loop (stab) | schematic | >= 45 deg | 51.5 deg | 51.1 deg | 52.2 deg |
| full-scale residue error (shaper) | extracted core | <= 0.05 LSB | 0.121 LSB | 0.239 LSB | 0.085 LSB |
| full-scale residue error (shaper, `signoff sim --schematic`, 982db09; the schematic has not changed since) | schematic | <= 0.05 LSB | 0.034 LSB | | |
| full-scale residue error, 20 mismatch samples (shaper) | extracted core | <= 0.05 LSB | worst 0.166 LSB, all 20 outside | | |
| residue error beyond +2.5 and -1.5 LSB (holder) | extracted core | <= 0.05 LSB | 0.054 LSB | no figure | 0.062 LSB |
| residue left by the reset conversions from the VSS rail (holder) | extracted core | <= 0.5 LSB | 0.409 LSB | no figure | 0.318 LSB |
| decision on 1/16 LSB, slow corner at -40 / 105 C (comparator, both configurations) | extracted core | <= 60 ns | | 40.3 / 53.5 ns | |
| comparator offset, 20 mismatch samples (offset) | extracted core | within +-1.5 LSB | -1.55 to +1.32 LSB | | |
| DAC INL, 20 mismatch samples, 3 sigma (dac) | schematic | <= 0.8 K | 0.61 K | | |
| trim word 0 / 31 against word 16 at 27 C (trim) | schematic | beyond +-22.8 K, monotonic | +25.1 / -27.1 K, monotonic | | |

At 27 C the nominal mean code is exactly 7, and all 16 codes came out 7, so the tt trajectory is
flat. The drawn core meets its own configuration: zero KLayout DRC errors, an LVS match, the
comparator row on the extracted core alone (40.3 and 53.5 ns), and the planted layout fault (the
bridge of the X sampler's hold node left out) is caught by LVS.

Open rows, each with its reason in `signoff/pending`:

- The residue rows. On the schematic the shaper gives 0.034 LSB at tt, but in the drawn core
  the fine switch's gate lines couple into the hold nodes, and the extracted error is two to
  five times the limit after four layout attempts (`doc/design-notes.md`, vt_core drawn and
  extracted). The holder bench gives no figure at slow, where its conversion 3 reached only
  +2.48 LSB of the +2.5 LSB that it must pass.
- The comparator offset. Its 20 samples are a new draw since the fourth layout changed the order
  of the extracted devices. The latch pair gives about 0.58 LSB rms, 1.7 LSB at 3 sigma, and the
  three longer latches tried lower it too little for the decision time (design notes, vt_comp).
- The sign-off cost (below).

`make sweep` now finishes at every temperature from -40 to 105 C (review finding F10; the design
notes give the table). The model's rows, the logic bench and the flow wait for the next step.

## Run time

That CI run took 1155 s (19 min 15 s) on 8 cores. Each ngspice run has one thread. The time of
each bench, summed over its runs, is taken from the start and end times of each run folder in that
CI run (the times of `run.sp` and `run.log`), so runs that shared the machine count somewhat high:

| bench | runs | time |
|---|---|---|
| top | 3 corners | 48.1 min (16.0 min a run) |
| shaper | 3 corners and 20 mismatch samples | 38.0 min (1.7 min a run) |
| holder | 3 corners | 10.4 min |
| offset | 20 mismatch samples | 10.2 min |
| comparator (veetad.toml) | slow at -40 and 105 C | 3.8 min |
| comparator (vt_core.toml) | slow at -40 and 105 C | 3.7 min |
| dac | 20 mismatch samples | 6.3 min |
| startup | 3 corners, each also at -40 and 105 C | 3.4 min |
| startup, planted fault (veetad.toml) | 3 corners | 1.0 min |
| stab | 3 corners | 0.4 min |
| trim | tt | 0.7 min |
| all benches | | 126.3 min |

The whole sign-off stays under 25 minutes on 8 cores but uses about 126 CPU-minutes against
review finding F4's 100; the extracted top and shaper runs take two thirds of it, and the top
bench costs a third more than before since the analog breakpoints that let `make sweep` finish
(`signoff_cost` in `signoff/pending`).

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
