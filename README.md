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

Every figure below is from the schematic (no block is drawn yet), from the `signoff run
signoff/veetad.toml` inside `.ci/run`, run in a fresh clone of this repository on 2026-12-21
(verdict SIGNOFF OPEN, every failure on the pending list).
Corners: tt is tt, 3.3 V, 27 C; slow is ss, 3.0 V, -40 C with wcs passives and bipolars; fast is
ff, 3.6 V, 105 C with bcs. Nothing here comes from the model, which is not built yet.

| figure | limit | tt | slow | fast |
|---|---|---|---|---|
| VDDA current while converting (top) | <= 70 uA at tt | 23.1 uA | 20.0 uA | 28.0 uA |
| mean of 16 codes against 15 (T + 50 C) / 165 K (top) | <= 0.5 LSB at tt, <= 1.0 LSB | 0.063 LSB | 0.097 LSB | 0.028 LSB |
| codes of the 16 kept conversions (top) | | 8 5 8 8 5 ... (mean 7.06) | 1 1 0 1 ... (mean 0.81) | 15 14 14 ... (mean 14.06) |
| largest V_CE of any npn13G2 while converting (top) | < 1.5 V | 0.70 V | 0.79 V | 0.62 V |
| decide window after level shifting (top) | | 61.9 ns | 61.9 ns | 62.1 ns |
| core start-up to within 1% (startup) | <= 20 us | 3.8 us | 8.6 us | 2.9 us |
| largest V_CE during start-up, at -40 and 105 C (startup) | < 1.5 V | 0.79 V | 0.79 V | 0.79 V |
| phase margin of the core loop (stab) | >= 45 deg | 51.5 deg | 51.1 deg | 52.2 deg |
| full-scale residue error (shaper) | <= 0.05 LSB | 0.051 LSB | 0.067 LSB | 0.213 LSB |
| full-scale residue error, 20 mismatch samples (shaper) | <= 0.05 LSB | worst 0.166 LSB, 16 outside | | |
| decision on 1/16 LSB, slow corner at -40 / 105 C (comparator) | <= 60 ns | | 31.8 / 41.6 ns | |
| trim word 0 / 31 against word 16 at 27 C (trim) | beyond +-22.8 K, monotonic | +25.1 / -27.1 K, monotonic, steps 1.47 to 1.92 K | | |

The residue rows, the model's rows (resolution, inaccuracy, model agreement), the logic bench
and the flow are open, each with its reason in `signoff/pending`. The residue error is limited by
charge injection in the shaper's dynamic PMOS copier. The codes at 27 C run 8, 8, 5 rather than
mostly 7, although their mean is right, because the holder's output jumps at the start of each
tracking phase and has not settled at cycle 1's decision. Both are traced in
`doc/design-notes.md`.

## Run time

That CI run took 1043 s (17 min 23 s) on 8 cores, and its `signoff run` used
130 CPU-minutes, against the plan's 120. A second CI run, after changes to comments and documents
only, gave the same figures in 1244 s. Each ngspice run has one thread. The CPU time of each
bench, summed over its runs, is taken from the start and end times of each run in that CI run:

| bench | runs | CPU time |
|---|---|---|
| top | 3 corners | 27.8 min (about 9 min a corner) |
| shaper | 3 corners and 20 mismatch samples | 96.0 min (4 to 5 min a run) |
| comparator | slow at -40 and 105 C | 4.4 min |
| startup | 3 corners, each also at -40 and 105 C | 1.7 min |
| stab | 3 corners | 0.2 min |
| trim | tt | 0.4 min |

The 20-sample mismatch run of the shaper bench takes three quarters of the time, and is the
first place to shorten.

## Commands

One whole-circuit conversion run at 27 C, typical, which prints the kept codes and the
temperature that their mean stands for:

    make convert

The drawn core (vt_comp and vt_shaper as vt_core), from `layout/vt_core.tcl` into
`build/layout/`, and its picture `doc/vt_core.png` (KLayout's Python module, `PYTHON_EXE`):

    make layout
    make picture PYTHON_EXE=$PYTHON_EXE

The top bench at tt from -40 to 105 C, and each block's shortest bench at the corner crossings of
`benches/crossings.toml` (both print a table and fail if a run gives no figure):

    make sweep
    make crossings

The tests, as CI runs them (RTL and layout build, `signoff run` on every configuration, the
pending list, and the tests of the bench figure scripts):

    bash .ci/run

## Tools

The project needs `signoff`, the sign-off command installed on this machine, and runs it on
`signoff/veetad.toml` (the macro) and `signoff/vt_core.toml` (the drawn core). Only a run whose
last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure stands in
`signoff/pending`. The benches also need ngspice 45 with its Icarus co-simulation library
(d_cosim), Icarus Verilog 13, Tcl 8.6 and the ihp-sg13g2 kit under `$PDK_ROOT`. The layout needs
Magic with the kit's device generators, netgen and KLayout.

## Layout of the repository

| path | holds |
|---|---|
| `spice/` | one subcircuit a file; `veetad.spice` is the analog top |
| `benches/` | ngspice decks, `figures.tcl` (the top, comparator, shaper, offset, DAC and trim figures from each deck's raw lines), and the sweep and crossings scripts |
| `rtl/` | conversion control: `vt_seq`, `vt_sar`, `vt_dec` in `vt_ctrl` |
| `layout/` | `vt_core.tcl`, the Magic script that draws vt_core, and `picture.py` |
| `signoff/` | `veetad.toml`, `vt_core.toml`, the copies of the specification's limits, `pending` |
| `tests/` | tests of `benches/figures.tcl` (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `doc/` | `design_review.rst`, `design-notes.md`, `vt_core.png` |
