# Design notes

Failures met while designing, each with its cause and fix. Figures are from the schematic
unless they say that they come from the extracted core (vt_core, extracted by signoff from the
GDS that `make layout` builds). Figures with a bench and corner come from `signoff sim` of that
bench; the others come from our own ngspice runs of copies of those decks, which are not kept in
the repository.

## Benches and ngspice

- **Measure thresholds were empty in the level-shifter bench.** The `.control` block cannot
  read `.param` values, so `{vdd}/2` evaluated to nothing and every `meas` failed. The
  thresholds are now taken from the supply nodes after the transient (`v(vdda)[0] / 2`).
- **Code sums came out as zero.** In a `let` expression `>` is taken as output redirection, so
  `(b3 > vl)` wrote a file instead of comparing. The top bench uses `gt`.
- **Codes could not be stored by index.** `let codes[k] = ...` is not accepted by ngspice 45.
  The top bench now prints one raw line for each conversion and `benches/figures.tcl` makes the
  figures from them, which also gives the measurement its own tests.
- **The top bench took 9.5 CPU-minutes for 6.5 us.** The 64 MHz clock came from an analog
  pulse source, which put a breakpoint on each of its edges although it reaches only the logic.
  A digital oscillator (`d_osc`) now clocks the co-simulated logic, and `reltol = 1e-3` (codes
  changed by less than 1e-4 of a code) brought the same run to 1.5 minutes.
- **A supply resistor of 65 um by 0.5 um rppd stopped the operating point.** The kit's
  resistor model warned of its internal voltage limit and returned NaN. Supplies now come
  through 10 um by 0.5 um (13 ohm).
- **Whole-circuit runs were voided by "time reversal in Icarus Shim VPI".** When ngspice
  rejects a time step that ended on a clock edge, it steps back by up to 0.6 ns, but Icarus has
  already run to that edge. The shim reports an error only for a step back of more than one
  Verilog tick, so the RTL now has a 1 ns time precision. The RTL has no delays, and a repeated
  clock level after the step back is no new edge, so nothing in the logic changes.
- **The whole circuit found no operating point.** With every phase low, the shaper's sampler
  drains and switch nodes float (they went to 3.29 V through PMOS leakage in a solved case).
  The top bench sets `rshunt = 1e12` and an initial state for the output latch.
  The comparator bench, once it held the whole vt_core, failed in the same way and has the same
  setting.
- **The shaper bench's operating point at slow converged only through ngspice's transient
  fallback**, and some versions of the shaper then lost their bias from conversion 2 on. The bench
  now sets `rshunt = 1e14` (10 fA at 1 V, so the floating hold nodes have a path) and starts the
  hold nodes and latches from `.ic` values; gmin stepping then finds the operating point at tt,
  slow and fast and in every mismatch sample, and no log shows the fallback.
- **Hold voltages moved with the solver's settings.** In our own runs of the shaper the residue
  moved with `reltol` and with the maximum step at `reltol = 1e-4`, while `chgtol` made no
  difference. The shaper and holder benches use `reltol = 2e-5`, where the residue had stopped
  moving in those runs, and KLU, which halves their run time. The shaper bench also sets
  `trtol = 100` (below, sign-off cost).
- **The top bench stopped at 2.78 us at 27 C** with "timestep too small" reported in Q1 of
  vt_bgcore, although every node of vt_bgcore was still. One Newton step failed for good on a
  digital edge with the default sparse solver; with KLU (`.option klu`) the run passes that
  point and takes about the same time (600 CPU-s at tt).

- **The codes at 27 C ran 8, 8, 5 rather than mostly 7 (review finding F1).** Their mean is right (7.06
  against 7.00), but the residue swings between -1.4 and +0.7 LSB. A private copy of the top
  bench at tt, with ammeters on ires, iptat, iref and the DAC output, traced it to the start of
  each holder tracking phase. When ph2 rises, the holder's gate is joined to its drain, which
  sat at the ix level (about 1.7 V) while it drove ires and must sit at the diode level (about
  2.3 V) while it tracks. The charge sharing turns the holder on hard, I_RES jumps to the
  limiter's +5.1 to +5.4 LSB, and it decays with a time constant of roughly 100 ns, so the MSB
  decision at tick 8 of cycle 1 sees I_RES 1.3 to 2.5 LSB high. A parking load for the tracking
  copy (so that its sink stays saturated in the hold phase) was tried and changed nothing in the
  codes, and it raised the tt residue error from 0.051 to 0.061 LSB, so it was taken out. The
  fix is in the holder's switching order (see vt_shaper below): its drain is precharged to its
  own tracking level before the gate switch closes, and it stays there while it holds.

- **Completion guards (review finding F8).** No deck compares with `<` or `>` in `let`, `if` or
  `dowhile` any more (checked with grep over benches/). Each measure is preset to an impossible
  value and tested before a figure is printed. Run once by hand from signoff's run folders at tt
  (2026-12-22): the shaper bench with its transient cut from 3.11 to 2.5 us, and the holder bench
  cut from 5.16 to 4.5 us (its transient was 5.16 us then and is 6.41 us now), each printed only its failure line and no figure.
- **The rppd "V(i1,c) voltage is greater than specified by vmax" warnings (review finding F10)**
  name vt_bgcore's R1 (e2 to VSS). In the start-up bench's logs at fast (27, -40 and 105 C, from
  `signoff sim`) they all come before "Starting dynamic gmin stepping",
  from the Newton iterates of the first operating-point attempt. The solved e2 is 0.04 to
  0.06 V, and no log read shows the warning after "Initial Transient Solution".

- **The comparator bench found no operating point at ss, wcs, 105 C.** Its step calibration
  ran a bare `op`, in which gmin stepping, source stepping and the transient operating point all
  ended in NaN ("trouble with node vdda"), while the transients, which start from the `.ic`
  values, converged. It failed in some runs and not in others as the core changed (the
  clean-clone run of 33ec456, and `make crossings` on 60c4e50). The calibration now reads the step
  current at the end of a 20 ns transient, and fails the run when no current in the expected
  range was read. Before, a failed `op` left the step undefined and the guard passed.

- **Ideal capacitors in the holder and shaper benches.** Cw1 and Cw2 (20 fF on the ix and isar
  wires) are the same wire-load estimates that `spice/veetad.spice` puts on the wiring between
  vt_bgcore, vt_dac and vt_core, which has no layout yet. They stand for wire, not for a
  capacitor that will be drawn, so they stay ideal until the macro is drawn and extracted. The
  5 fF on cmp in the top and levels benches is the estimate of the wire to the logic.

- **The comparator bench spent half its time on a 0.05 ns step (review finding F4).** ngspice
  takes the print step as the largest time step when no other is given, so every 500 ns
  transient took at least 10,000 steps of the whole core. The decision runs now give 0.2 ns as
  the largest step. Our `signoff sim` of the bench at tt (-40 and 105 C, vt_core extracted,
  ba9a799 with that change) took 4.4 instead of 9.8 CPU-minutes, and the decision times moved
  from 37.35 and 51.49 ns to 37.30 and 51.47 ns.

- **The sign-off costs more than 100 CPU-minutes (review finding F4).** The extracted top and
  shaper benches take most of it. What we tried, each in our own `signoff sim` runs at tt on
  ba9a799 with vt_core extracted:
  1. The comparator benches' largest step (above): 9.8 to 4.4 CPU-minutes for two runs. Kept.
  2. Trapezoidal integration in the shaper bench: 1.37 instead of 1.84 CPU-minutes, but the
     extracted error moved from 0.2321 to 0.2375 LSB, and at reltol 1e-5, where it came back to
     0.2340 LSB, the run took as long as with gear. On the schematic both methods gave 0.0344 LSB.
     Not kept.
  3. A largest step of 10 ns in the shaper bench (1.79 CPU-minutes, 0.2466 LSB) and of 0.5 and
     1 ns in the offset bench (2 samples, 1.33 against 1.38 CPU-minutes). Neither saved time.
  The breakpoints that let the top bench finish every temperature (temperature sweep, below) cost
  it about a third more, so the budget stays open (`signoff_cost` in `signoff/pending`): in the
  clean-clone CI run of 828d947 the top bench took 47.6 CPU-minutes for three runs against 34.5
  in that of 0f1a09b, and all benches about 125.
- **The shaper bench took 1.6 to 1.7 CPU-minutes a run, 38 of the sign-off's minutes in 23
  runs.** A profile of one tt run (ngspice `rusage`, 96.8 CPU-s, extracted core) put 80% of the
  time in device evaluation. Each phase edge cost 110 to 260 time steps of 5 to 100 ps, the
  edges made up about 80% of the 9,516 accepted steps, and 26% of all steps were rejected by the
  truncation-error test (itl4 = 30 changed nothing, so Newton was not the cause). CPU times moved
  10 to 30% with the load of other runs, so each pair below ran side by side. Our `signoff sim`
  runs of the shaper bench on f776302, extracted:
  1. `trtol = 50`: 67.3 instead of 105.5 CPU-s at tt, residue 0.1213 against 0.1209 LSB. Close to
     the target only on a quiet machine, so it gave way to attempt 3.
  2. `trtol = 50` and no 32-tick warm-up conversion: 51.5 CPU-s, but the residue moved to 0.1223,
     0.2757 and 0.0492 LSB at tt, slow and fast (+0.037 and -0.036 LSB at slow and fast). The
     warm-up's held residue is part of conversion 1's input (-0.12 LSB at tt, -0.49 LSB at slow),
     and no fixed `.ic` value sets the holder's gate to the 0.3 mV that this takes at every
     corner. Not kept.
  3. `trtol = 100`: 57.6, 53.4 and 53.8 CPU-s at tt, slow and fast against 104.2, 98.4 and
     98.2, and residues of 0.1209, 0.2416 and 0.0819 LSB against 0.1209, 0.2389 and 0.0849 (tt
     samples 1 and 2: 0.1281 and 0.1428 against 0.1281 and 0.1433). Direct runs at tt with trtol
     14 to 100 scattered by about 0.0025 LSB with no trend. The time-step tolerance (trtol times
     reltol, 2e-3) stays below ngspice's default of 7e-3, and Newton still works to reltol 2e-5.
     Kept. A copy cut to 2.5 us still printed only its failure line.
  A largest step of 4 ns saved 5% more, `noopiter` 0.2 s, and `gminsteps = 5` lost the operating
  point; `maxord = 3` and `newtrunc` changed nothing in this build.
- **The holder, offset and comparator benches, the same lever.** Paired runs on f776302 with
  vt_core extracted, `signoff sim` of the changed deck beside a direct run of the same `run.sp`:
  1. Holder, `trtol = 30`: 138.6, 139.5 and 140.0 CPU-s at tt, slow and fast against 196.5,
     198.6 and 197.6. reset_lsb 0.4112 against 0.4090 at tt and 0.3171 against 0.3185 at fast,
     range_err_lsb 0.0525 against 0.0535 and 0.0620 against 0.0620. At slow the bench still
     refuses (conversion 3 reaches +2.4805 LSB, +2.4768 before). Unlike the shaper's, the reset
     residue rose steadily with trtol (0.4090, 0.4112, 0.4121 and 0.4146 LSB at 7, 30, 50 and
     100), so we went no looser than 30. Kept.
  2. Offset, `trtol = 100` and a largest step of 1 ns in the two 100 ns trials: 24.3 against
     31.4 CPU-s a sample, offsets of -1.5435, 0.6406 and -0.3529 LSB against -1.5455, 0.6415
     and -0.3532 in samples 1 to 3. What is left is the six operating points and reloads of a
     sample (about 18 of 30 CPU-s). Kept. With trtol 100 the 1 ns step does save time, which it
     did not alone (attempt 3 above).
  3. Comparator, `trtol = 20`: 204.9 against 216.5 CPU-s at slow (inside the load scatter), with
     decision times of 40.279 and 53.500 ns against 40.267 and 53.460. Its 0.2 ns largest step
     holds each 500 ns decision run to 2,500 steps whatever trtol is. Not kept.
  Cut-short copies of the holder (4.5 us) and offset (trials of 90 ns) decks printed only their
  failure lines.

## Model and agreement (review findings F12, F19, F20, F21)

- **What moves the loop's mean (F20).** A copy of the top deck with ammeters on ix, isar and
  ires, schematic core, at slow (-40 C) and fast (105 C) on 70dac52, gave loop means of 0.8125
  and 14.375. Held static at the same operating point in the loop, I_X - I_SAR gave 0.818 and
  14.352, and the mean residue error was -0.009 and -0.031 LSB. So the shaper does not move the
  mean. At fast the shift is the front end's own transfer where it works in the loop: I_PTAT
  and I_REF both drop by about 4.4 nA there (which cancels), and the DAC gives about 79.6 nA a
  code against irefd / 2 = 80.25 nA (-0.8%, +0.11 LSB at code 14), because its output sits at
  the core's sampling level (1.5 V at fast, 1.8 V at slow), not where the trim and DAC benches
  hold it. The characterisation therefore loads vt_bgcore and vt_dac with the comparator's
  input buffers, and takes the rest in the loop itself.
- **The term as characterised.** `sample_shift(T)` is I_X - I_SAR in the loop at the instant
  the samplers open, less what the block deck predicts. It is +0.034 LSB at -40 C and +0.145 to
  +0.18 LSB at 105 C at every corner. Part of it is the DAC's final code, which arrives at tick 0
  of RES and has not fully settled when ph1 falls. The -1.0 nA that the ammeters read at code 0
  is dynamic too: the block deck's static code-0 current (`dac_zero`) is a few fA at every corner.
- **One sample's cost (F19).** In our runs of the characterisation on the circuit of f776302,
  vt_core extracted, the core deck at tt, one temperature, every conversion deciding,
  took 125 CPU-s at the header's reltol 1e-4 and 59 CPU-s at 1e-3, which moved the residue
  offset by 0.003 LSB. chgtol 1e-13 (48 CPU-s) moved the slow residue offset by 0.04 LSB and stopped
  a fast run with "timestep too small"; trtol 20 (51 CPU-s) also moved it by 0.04 LSB; a largest
  step of 20 ns stopped with "timestep too small" in Q1 of vt_bgcore. None was kept. The bench
  takes the core at -40 and 105 C, linear between, in one ngspice process, starting settled at
  tick 1 of a reset conversion with `.ic` only on the holder's gate and the latches.
  Interpolating the core terms costs at most 0.03 LSB at tt, 27 C (-0.074 against -0.044 LSB
  measured). A third temperature would cost about 110 CPU-s a sample.
- **Quiet decision cycles read low** (our runs of the core deck on f776302, extracted).
  Conversions whose codes were forced without a decision read
  the sample 0.02 to 0.05 LSB low and moved the residue by about 0.03 LSB. The conversion whose
  residue and shift are measured now decides in cycles 3 and 4, which matches deciding in all
  four to 0.001 LSB at tt.
- **The model stopped before reset** with "no table 2 key 0": phase edges reached it while the
  trim word was still unknown. It ignores edges until the trim word, the code and phs are known.
  `$isunknown` of a concatenation returned 1 in Icarus 13 for known values, so the model tests
  the reduction XOR against x instead.
- **The noise deck fell back to a transient operating point** (our runs on f776302, extracted)
  at tt, -40 and 105 C with rshunt
  1e14, because the holder's gate floats while ph2 is low. rshunt 1e10 and a nodeset on that gate
  define it; the noise at -40 C stayed at 5.169 nA either way.
- **Test expectations.** Three known answers in the first model tests were wrong (a reading of
  58 at -40 C is -0.031 K, not +0.088 K) and the ideal parameter set had words 15 and 17 the wrong
  way round for a trim that lowers the reading as the word rises. Both were fixed before any
  figure was taken from them.

- **Review case R1, `make trimmed`.** On 72400d7 (our run, vt_core extracted) the model bench's
  search chose word 12 at slow and 17 at fast. With those words the top bench gave mean codes of
  1.3125 at slow (-40 C) and 14.3125 at fast (105 C), and the model at the same words 1.1875 and
  14.375: 0.125 and 0.0625 LSB apart, against 0.3 LSB. Both met.
- **The trimmed inaccuracy misses by about 0.7 K.** In our `signoff sim` runs of the model bench
  on 72400d7 (12 samples at tt and fast) the mean plus 3 sigma of the largest error is 4.53 C at tt
  and 4.62 C at fast, and the mean minus 3 sigma of the smallest is -4.75 and -4.26 C, against
  +-4.0 C. The nominal runs read +1.75 / -1.41 C at tt and +1.75 / -1.23 C at fast, and the
  samples scatter by about 1 K (1 sigma) at both ends. The errors are mostly a slope through the
  trim point (datasheet plot). The extracted core's residue error is 0.09 to 0.17 LSB a sample
  (1 to 2 K) and changes with temperature, and the sampling shift grows from +0.03 LSB at -40 C to
  +0.15 to +0.18 LSB at 105 C (1.4 K of slope), neither of which the one-point trim of R2 can take
  out. Reading the sweep without electronic noise changed the 3 sigma figures by less than 0.1 K.
  The rows stay in `signoff/pending`; the core is mended next.
- **At slow the holder failed at 105 C.** The model bench's characterisation of the extracted core
  at ss, 3.0 V, 105 C found the holder returning -0.88 to -1.0 LSB whatever its input, five
  conversions in a row, with h and gh at 2.31 V and hs at 3.0 V (our run of the characterisation's core deck at
  that point, on the circuit of 72400d7). Latch H was never set there; the cause and the fix
  are under "Slow transistors at 105 C" below.
- **Two tt samples read low at single hot temperatures** (clean-clone CI run of e8bc887). Samples
  3 and 4 read up to 3.2 K low at single temperatures from 50 to 105 C, where their neighbours
  read within 1 K. Their characterised comparator offset is +1.7 and +2.0 LSB at 105 C, the
  largest of the 12 tt runs (the others reach +0.4 LSB at most), and such an offset can take the
  residue out of the holder's linear range, which the model clamps. We have not traced those
  readings further. They set row inaccuracy_low at tt (-5.01 C).
- **The untrimmed stretch rows are out of reach by design.** 12 samples scatter the untrimmed
  error by about 6 K (1 sigma), close to the 7.6 K PTAT gain scatter that the trim range was sized
  for, so 3 sigma is 14 to 23 K against +-8 C. The rows gate nothing and are printed as missed.

- **The logic bench failed one check in the CI run of 0a8735c** (`trim_17`: dout 439 against 457.3
  expected). The ideal parameter set had been corrected so that a higher trim word reads lower,
  as vt_bgcore does, but the bench still took I_REF of word 17 from the old set. It now uses
  1.498333 uA, and `make logic` gives 0 failures of 71 checks. The same run showed that the
  logic fault could not be judged while the clean bench failed.
- **`make sweep` found no runs once the top bench became a command bench.** It looked for the
  temperature in each run folder's `run.sp`, which a command bench does not have. It now reads
  `.temp` from the `header.spice` that signoff writes and the codes from the bench's `top.log`;
  its test in `tests/run.tcl` builds the same folders.

- **The top bench's transistor run cost 16 CPU-minutes a corner.** ngspice sets trtol to 1 as
  soon as a deck holds XSPICE devices (the co-simulated logic and its bridges). With `xtrtol = 7`
  a 2.7 us copy of the top deck at tt, vt_core extracted, took 154 instead of 227 CPU-s with the
  same codes and 28.62 against 28.65 uA of supply (our runs on 70dac52); largest steps of 2, 8
  and 15.6 ns made no difference. In the clean-clone CI run of 905087f the whole top bench took
  10.6 minutes a corner with its model.
- **The first planted circuit fault was not caught.** Sampler hold capacitors at a quarter of
  their area, in schematic and layout alike, raised the model's resolution at tt only from 143 to
  183 mK rms (our run of the model bench on a patched copy of 72400d7), under the 200 mK row,
  because the noise referred to the input grows only as the square root of 1/C. Sampler devices
  of a tenth of their length triple their gm and gave 460 mK rms, so that slip is the planted
  fault (`tests/faults/sampler_length_tenth.patch`).
- **`make trimmed` found no trim word** in its first run: it looked for a figure line, while the
  model bench prints the word in a sentence ("model bench: trim word 12, offset -2 dout"). It now
  reads that line and fails when it is missing.

## Slow transistors at 105 C

The slow corner's own runs are at -40 C, so the whole circuit had not converted at ss and
105 C until the top bench could start there from a supply ramp (`ramp = 1`: both supplies
from 0 V in 1 us, reset held until 20 us). Rows convert_slow_hot and model_agreement_slow_hot
run it at 3.0 and 3.6 V.

- **The converter read 3 LSB low at ss, 3.0 V, 105 C.** On 79a09d4, with vt_core extracted,
  all 16 kept codes were 11 against the nominal 14.09 (`signoff sim ... top --corner slow --at
  temp=105 --at vdd=3.0 --at ramp=1`), and the model's characterisation refused the core
  (residue gain -0.998, offset -0.961 LSB).
- **Cause: latch H was never set.** In a copy of the shaper deck with probes at the slow, hot
  crossing (ss, 3.0 V, 105 C, wcs), with every bias settled, qh stayed low in every RES, so h
  stayed on the hold cascode, sx stayed near VSS through ph2 and the holder tracked no residue
  (I_RES about -1 LSB throughout). The set input prs followed pren through two slow inverters,
  and pren itself waited for pfe, two more slow inverters behind pfn. pren was low for only
  about 5 ns before ph2 cleared latch F, and prs dipped to 1.5 V, while the clear (hrn =
  NAND(pha, ph2n)) was held until ph2 rose. At tt the same chain left pren low for about 8 ns
  and set the latch 3 ns before ph2 rose, so the margin was thin at every corner.
- **vph and vpre were low only while the bias started.** In the whole-circuit run from the
  ramp (79a09d4, a copy of the top deck with probes) the shaper's bias lines were still
  charging when reset was released: vbn was 0.70 of its 0.74 V at 19.9 us, vph 0.49 V below
  VDDA and vpre 4 mV. By 26 us vph was 1.03 V below VDDA and vpre 2.31 V, and they stayed there
  while qh stayed low. The two reset and two settling conversions cover that start.
- **Attempt 1: hrn = NAND(pha, ph2n, qfn).** qfn rises at the rise of ph2, before the level
  shifter's ph2n falls, so hrn pulsed low and cleared the latch in every conversion, and the
  holder returned -0.82 LSB whatever its input (shaper deck copy at tt, schematic).
- **Attempt 2, kept: the clear ends at phf.** hrn = NAND(pha, hx) with hx = NOR(qf, ph2), which
  is high from the fall of ph2 until phf sets latch F, and the latch is set by pren directly;
  the four slow inverters are gone. hx cannot pulse at the rise of ph2, because ph2 itself
  clears latch F. Shaper deck copy on the schematic: 0.020 LSB at the slow, hot crossing and
  0.031 LSB at tt (0.034 before).
- **The shaper bench stopped at ff, 3.6 V, -40 C** with "timestep too small" at the start of a
  phase edge (0.27 us on the schematic, 0.67 us extracted) once the latch changed; reltol 1e-5
  or trtol 50 or 30 passed, and at trtol 100 four variants of the new gate (stack order, wider
  devices) failed. The bench now runs at trtol 50. On the schematic at that crossing the core
  before the change took 101 CPU-s at trtol 50 as at 100, and the new core 108 CPU-s (our runs).
- **Top bench after the fix** (`signoff sim`, e8bc887's core): mean codes 14.06 and 14.00 at 3.0
  and 3.6 V against 14.09, and the model 0.125 and 0 LSB from them. The run from the ramp costs
  about as much as a corner's run from the operating point: the 20 us before reset is released
  took 1.8 CPU-minutes, because the clock-edge breakpoints start only just before the release.
- **How the listed figures moved** (clean-clone CI run of e8bc887 against that of 0a8735c, both
  with vt_core extracted). Residue 0.156 / 0.285 / 0.112 LSB at tt / slow / fast against 0.121 /
  0.242 / 0.082, and 0.203 LSB worst of 20 samples against 0.165: the logic rows of the shaper
  were drawn again, and the extracted couplings moved with them. Holder range error 0.088 and
  0.076 LSB at tt and fast against 0.052 and 0.062, and still no figure at slow (conversion 3
  reaches +2.41 LSB). Trimmed inaccuracy +4.31 / -5.01 C at tt, +3.13 / -3.81 C at slow and
  +4.32 / -4.26 C at fast (3 sigma of 12 samples) against +4.53 / -4.75, +7.83 / -10.12 and
  +4.62 / -4.26 C: slow, where the holder had stopped at 105 C, now meets both rows.
- **After power-up at slow, 105 C the first kept codes still move.** In that CI run the 16 kept
  codes at 3.0 V were 13 14 14 14 15 15 and then 14 throughout, and at 3.6 V 15 14 15 13 14 13
  and then 14, while the shaper's bias lines settle (above); the residue trajectory over them is
  1.9 and 2.0 LSB. Row residue_trajectory is judged at the corners' own runs, which start from
  the operating point, and the decimator discards the first frame after reset.

The holder's cascode XMHC, the precharge replica's cascode XMRC and the holder XMH stay
saturated. Copies of the shaper deck with probes on e8bc887's core, extracted, over the
transient from 1 us on:

| corner | VDDA - vph | vpre | VSG of XMHC | VSD of XMH |
|---|---|---|---|---|
| tt, 3.3 V, 27 C | 1.04 V | 2.52 to 2.57 V | 0.80 to 0.85 V | 0.18 to 0.23 V |
| ss, 3.0 V, -40 C (slow) | 1.07 V | 2.13 to 2.17 V | 0.87 to 0.93 V | 0.14 to 0.19 V |
| ff, 3.6 V, 105 C (fast) | 1.01 V | 2.92 to 2.99 V | 0.72 to 0.77 V | 0.23 to 0.28 V |
| ss, 3.0 V, 105 C | 1.02 V | 2.29 to 2.32 V | 0.76 to 0.82 V | 0.19 to 0.24 V |
| ss, 3.6 V, 105 C | 1.07 V | 2.85 to 2.90 V | 0.79 to 0.85 V | 0.21 to 0.27 V |
| ff, 3.0 V, 105 C | 0.95 V | 2.36 to 2.41 V | 0.68 to 0.73 V | 0.21 to 0.26 V |

A static study of our own (the bias lines, the replica and the holder as a diode at 6 LSB, with
an ideal 4 LSB sink on ibias) gave the margin of VSD over the model's saturation voltage vdss
at tt, ss and ff, 3.0 and 3.6 V, -40 and 105 C: 62 to 79 mV for XMH, 187 to 563 mV for XMHC
and 172 to 552 mV for XMRC. XMH has the least, because its cascode gate vph is a diode at a
fixed current density.

## Corner crossings (review finding F7)

`make crossings` runs each block's shortest bench at five crossings of process, supply,
temperature and passives (`benches/crossings.toml`), through `signoff sim` with `--samples 0`.
vlogic is 1.08 V at 3.0 V and 1.32 V at 3.6 V. The startup and comparator rows add -40 and 105 C
at each crossing.

| crossing | process | VDDA | temperature | res, cap, hbt |
|---|---|---|---|---|
| slow_hot | ss | 3.0 V | 105 C | wcs |
| fast_cold | ff | 3.6 V | -40 C | bcs |
| fast_hot_low | ff | 3.0 V | 105 C | bcs |
| slow_bcs | ss | 3.0 V | -40 C | bcs |
| fast_wcs | ff | 3.6 V | 105 C | wcs |

The startup, stab, dac and levels benches ran on 60c4e50 (schematic; these blocks have not
changed since), and the comparator and shaper benches ran on 982db09 and again on 828d947 (the
fourth core layout, our `make crossings CROSSINGS_BENCHES="comparator shaper"`), with vt_core
extracted.

- **Start-up.** 6.2 to 11.7 us at the crossings and 12.8 us at worst over the added temperatures
  (slow_hot at -40 C), against 20 us. The largest V_CE is 0.79 V, against 1.5 V.
- **Core stability.** 50.4 deg at slow_hot, 50.9 deg at fast_wcs and 52.3 to 53.2 deg elsewhere,
  against 45 deg.
- **DAC.** The LSB is 66.2 nA with wcs resistors and 79.6 to 80.1 nA with bcs, and the INL
  without mismatch stays below 2e-4 LSB. No row judges the DAC at a corner.
- **Level shifters.** The up shifter takes 0.64 to 2.10 ns (slow_hot) with up to 1.12 ns of skew,
  the down shifter at most 0.52 ns. No row judges them.
- **Comparator (extracted).** 34.4 to 55.5 ns against 60 ns on 982db09 and 34.3 to 55.5 ns on
  828d947, worst at fast_wcs, 105 C, in both. On 60c4e50 slow_hot at 105 C gave no value because
  the calibration's operating point failed (see Benches and ngspice); on 982db09 and 828d947 it
  gives 53.5 ns.
- **Shaper (extracted).** On 982db09 0.88 (slow_hot), 0.37 (fast_cold), 0.13 (fast_hot_low),
  0.25 (slow_bcs) and 0.09 LSB (fast_wcs); on 828d947 0.90, 0.08, 0.12, 0.22 and 0.13 LSB. Against
  0.05 LSB every crossing fails, as the signoff corners do (row residue, pending). On 60c4e50 they
  were 0.91 to 1.76 LSB. The slow, hot crossing stays the worst, and the fourth layout did not
  move it; the next layout of the fine switch must be checked against it.
- **After the latch H change** (our `make crossings CROSSINGS_BENCHES="comparator shaper"` on
  e8bc887, shaper bench at trtol 50). Comparator 34.3 to 55.4 ns, worst at fast_wcs, 105 C, and
  53.5 ns at slow_hot, 105 C. Shaper 0.32 (slow_hot), 0.12 (fast_cold), 0.15 (fast_hot_low),
  0.27 (slow_bcs) and 0.15 LSB (fast_wcs): the slow, hot crossing fell from 0.90 LSB, because the
  holder now tracks there, and the others moved by 0.02 to 0.05 LSB with the redrawn logic rows.

## Temperature sweep (review finding F10)

`make sweep` runs the top bench at tt from -40 to 95 C in 15 K steps and at 105 C, with vt_core
extracted from its layout and the other blocks as schematics; a temperature that gives no figures
fails the target, and so does a row that `signoff sim` finds missed at any temperature. Since
1799b27 every temperature finishes. Each cell gives the mean of the 16 kept codes and, in
brackets, its distance from the nominal 15 (T + 50 C) / 165 K in LSB. The
first two columns are the sweeps of 60c4e50 (a helper's, KLU) and c6e2d1a (ours, sparse solver);
the third is our sweep of ba9a799 with an analog breakpoint on both clock edges; the last is
`make sweep` on 1799b27 (breakpoints on the rising edges), the bench as it stands.

| temperature | KLU, 60c4e50 | sparse solver, c6e2d1a | both edges, ba9a799 | rising edges, 1799b27 |
|---|---|---|---|---|
| -40 C | mean 2.375 (+1.47 LSB) | stopped at 3.52 us | 1.1875 (+0.28) | 0.8125 (-0.10) |
| -25 C | 3.8125 (+1.54) | stopped at 2.27 us | 2.6250 (+0.35) | 2.3125 (+0.04) |
| -10 C | 5.000 (+1.36) | 4.0625 (+0.43) | 4.0000 (+0.36) | 3.6875 (+0.05) |
| 5 C | 6.4375 (+1.44) | 5.3125 (+0.31) | 5.3125 (+0.31) | 5.0000 (+0.00) |
| 20 C | stopped at 2.49 us | stopped at 3.74 us | 6.6875 (+0.32) | 6.4375 (+0.07) |
| 35 C | 9.0625 (+1.34) | 8.125 (+0.40) | 8.0625 (+0.34) | 7.8125 (+0.09) |
| 50 C | 10.4375 (+1.35) | 9.500 (+0.41) | 9.4375 (+0.35) | 9.1875 (+0.10) |
| 65 C | 11.8125 (+1.36) | not finished, stopped by us | 10.7500 (+0.30) | 10.6250 (+0.17) |
| 80 C | operating point failed | operating point failed | 12.1875 (+0.37) | 12.0000 (+0.18) |
| 95 C | 14.5625 (+1.38) | not finished, stopped by us | 13.5625 (+0.38) | 13.3125 (+0.13) |
| 105 C | 15.000 (+0.91) | stopped at 2.09 us | 14.4375 (+0.35) | 14.2500 (+0.16) |

- **The runs stopped just after a rising clock edge.** Every stop was "timestep too small"
  reported in Q1 of vt_bgcore (xq1_1), 1 to 1.6 ns after a rising edge of the 64 MHz clock,
  where the co-simulated logic runs. In a saved stop at -25 C no logic line and no vt_bgcore
  node moved in the last accepted steps, and the last accepted analog step spanned the clock
  edge. We did not find a circuit cause: the stop follows a step across the logic's edge.
- **Solver settings did not cure it.** Each of these stopped somewhere in a sweep of the 11
  temperatures: gear at reltol 1e-3 with KLU (60c4e50: 20 C, and the 80 C operating point), the
  sparse solver (c6e2d1a: -40, -25, 20 and 105 C, and 80 C), and on ba9a799 gear with a largest
  step of 1 ns (-40 C at 0.28 us), trapezoidal integration (65 C at 3.69 us) and gear at
  reltol 1e-4 (-40 C at 2.27 us, -25 C at 0.28 us). In copies of one stopping run itl4 = 100 and
  maxord = 2 stopped as well (20 C), and chgtol 1e-16 stopped a -40 C copy earlier; abstol,
  gmin, rshunt 1e10 and reltol 5e-4 each passed the one stop that they were tried on, but were
  not swept. A retry inside the deck after a stop is no way out: the resumed run keeps the
  co-simulated logic's phases frozen.
- **The fix: an analog breakpoint on the clock edges.** Vbkpt in the top bench drives nothing;
  it is a pulse whose edges fall on the rising clock edges, so no analog step spans one. With
  breakpoints on both clock edges (ba9a799) every temperature finished at 1.8 times the run time;
  on the rising edges alone every temperature finishes too (last column), at about 1.35 times
  (2.2 instead of 1.7 CPU-minutes in our runs of a 3 us copy of the top bench at 20 C on ba9a799).
- **The 80 C operating point** failed on 60c4e50 and c6e2d1a after gmin stepping, source
  stepping and the transient operating point, with vt_bgcore half started. It converged in every
  sweep of ba9a799 and 1799b27, with the same bench options; we did not find what changed it.
- **Offsets.** On 60c4e50 every temperature read 1.3 to 1.5 LSB high, the residue error of the
  first drawn core; on c6e2d1a the finished temperatures read 0.31 to 0.43 LSB high and on
  ba9a799 0.28 to 0.38 LSB high. With the fine switch drive row of 1d032eb (attempt 4 under
  vt_core drawn and extracted) the sweep of 1799b27 reads from -0.10 LSB at -40 C to +0.18 LSB at 80 C.
- **Rows missed between the corners.** `make sweep` on 1799b27 still exits with an error: every
  run finished, but `signoff sim` reports two rows missed at temperatures where the
  specification does not judge them. convert_unsaturated misses at 5 and 80 C, where all 16
  codes are equal: 5 at 5 C, whose nominal mean is exactly 5, and 12 at 80 C, where the nominal
  11.82 plus the +0.18 LSB offset comes to 12.0. residue_trajectory gives 1.31 LSB at 35 C and
  1.50 LSB at 65 C (codes 11 11 10 11 10 11 11 10 11 10 11 10 11 10 11 11) against its 1.25 LSB;
  an ideal first-order loop keeps the trajectory under 1 LSB. We take the excess for the
  extracted core's residue error (rows residue and residue_mismatch, open), but no run has
  shown that yet; it is noted under `residue` in `signoff/pending`.
- **The rppd vmax warnings** all come from the operating-point iterates before "Initial Transient
  Solution". They name XRN, XRCC, XRCP and XR1 of vt_bgcore, the supply resistor XRdda and X273 of the
  extracted vt_core, and none appears in a transient.
- **A cut-off run printed a figure.** The top bench printed vce_max_v from a transient that had
  stopped (0.71 V at 20 C). It now prints it only when the transient reached its end.

## vt_bgcore

- **The core never started.** The first start-up inverter had a 0.5/100 um PMOS gated by the
  cascode gate `g`; the supply ramp coupled `g` up through that gate, so the sensor tripped
  before the core ran. The pull-up is now gated from VSS and the sensing is a copy of the
  P rail current.
- **Self-heating stalled the solver.** The npn13G2 thermal node gave NaN and "timestep too small"
  in Q3 during start-up. Every instance has `selft=0`.
- **Loop probes disagreed in sign.** With the probe between the follower sources and the bases,
  voltage and current injection gave opposite signs, because the split followers force
  I_C1 = I_C2 and leave a marginal inner loop there. The probe now sits on the wire from d1 to
  the follower gates, where the DC loop gain is about 370.
- **Start-up overshoot lifted Q3's collector to 1.17 V.** The core overshot to 3.7 times its
  final current and `g` followed. A 150 fF MIM capacitor on `g` and the kick moved to d1 fixed
  it. With 600 fF the sensor released the kick before `g` rose and the core stayed dead.
- **Start-up leakage was 0.03% of I_PTAT at fast, 105 C** with a 1x sense transistor. The sense
  device is back at 16x (below 0.01%).
- **Phase margin fell from 62 to 51 degrees** when the wire-load estimates were added. A base-node
  sink had raised it; a capacitor on d1 made it worse. 51 degrees stands against the 45 degree
  limit, and the fast corner's phase dips to 37 degrees of margin at 14 MHz while the gain is
  still above one.

## vt_comp

- **The winning latch node ran away.** At ss, -40 C it charged ix to 2.5 V, because the buffer
  went into triode and I_X had nowhere to go. A PMOS clamp on each latch node, gated by the
  buffer bias, holds it. The first clamp (2u/0.45u against a 4u/0.5u buffer) engaged only after
  the buffer had left saturation, so the clamp is now 4u/0.45u and the buffer 2u/1u.
- **The latch was slow and the clamps leaked when hot** (84 ns at ff, 105 C). The buffer gate,
  set by a short diode, fell with temperature while the latch level did not. A long bias diode
  at about a quarter of the latch current density now makes the gate track the latch level.
- **Offset against speed.** A 1u/3u latch decided in 19 ns with about 3.7 LSB of offset
  (3 sigma); 1u/10u was too slow at 105 C. The latch is 1u/5u, with an estimated offset of
  1.3 to 1.7 LSB (3 sigma) against a budget of 1 LSB. This is the trade of review finding O1.
- **Row comparator_offset missed after the fourth core layout.** The clean-clone CI run of
  828d947 gave -1.55 LSB in sample 1 of 20 (values -1.55 to +1.32 LSB, on the extracted core)
  against +-1.5 LSB; the CI run of 0f1a09b had -0.77 to +0.65. No device of vt_comp changed:
  the mismatch draws follow the order of the devices in the extracted netlist, which the new
  layout changed, so the 20 samples are a new draw. `signoff sim ... offset --samples 2` of
  1c82baf (the old core) and of 828d947 gave -0.77 and +0.02 against -1.55 and +0.64 LSB for
  samples 1 and 2. Without mismatch the extracted core's offset is -0.12 LSB (our `signoff sim
  ... offset --samples 0` of 828d947).
- **Row comparator_offset met after the latch H change of e8bc887.** Its clean-clone CI run
  gave -1.19 to +1.05 LSB in 20 samples (0.70 LSB rms). No device of vt_comp changed; the redrawn
  logic rows of the shaper renumbered the extracted devices, so this is another draw of the same
  latch, and the row keeps a small margin.
- **The latch pair is the whole offset.** In our ngspice runs of copies of the offset deck
  (schematic of 828d947, tt, 8 seeds), with mismatch left on one group of devices at a time
  (mm_ok = 0 on the rest), the latch pair gave 0.578 LSB rms, every device of vt_comp together
  0.586, and the equalising switches, clamps, buffers, steering switches, absorbing diodes,
  output and hold latches, bias and the whole shaper each less than 0.01 LSB. That is about
  1.7 LSB at 3 sigma, which the review's estimate (1.3 to 1.7 LSB) had at its top end, so the
  first draw of 20 samples (-0.77 to +0.65 LSB) was a lucky one.
- **Three latch sizes tried** (schematic of 828d947 with XMA and XMB changed; offset from the
  latch-only runs above, decision from `signoff sim ... comparator --corner slow --schematic`,
  whose 1u/5u baseline gives 29.3 and 38.2 ns at -40 and 105 C against 40.3 and 53.5 ns
  extracted):
  1. 1u/6u: 0.507 LSB rms (1.52 at 3 sigma), 34.7 and 46.4 ns.
  2. 1u/7u: 0.456 LSB rms (1.37 at 3 sigma), 40.3 and 57.3 ns.
  3. 0.7u/6.5u: 0.523 LSB rms, 34.6 and 86.1 ns.
  The offset falls more slowly than 1/L because the latch is near moderate inversion, while
  the decision slows with the gate capacitance. The extracted core adds 11.6 fF of wiring to
  each latch node (8.1 fF of it to VSS), which took the baseline from 38.2 to 53.5 ns. Scaling
  each schematic figure by its latch node capacitance with and without that wiring (our
  estimate, not a run), 1u/6u would decide in about 63 ns and 1u/7u in about 75 ns, against
  60 ns. A smaller W/L, which lowers gm/I, raises the latch level, and ix already reaches 1.95 V on the
  schematic and 1.98 V extracted at slow, -40 C, against VDDA - 1.0 V = 2.0 V. So the latch
  stays 1u/5u and row comparator_offset stays in `signoff/pending` with its figure. A fix needs
  another comparator (a preamplifier, or a latch that stores its offset) or a wider linear
  range of the shaper, with the next layout of the core.

## vt_shaper

- **The bench's operating point was NaN.** The hold nodes float while their switches are
  open. The benches give the hold nodes and the drain latches an initial state (`.ic`).
- **The holder gate could not leave the 0 V rail.** A PMOS-only diode switch lost its drive to
  the body effect. The holder's diode switch is a transmission gate.
- **Bias and cascode lines swung by up to 1 V**, coupled through the overlap capacitance of
  drains that swing 2 to 3 V. Each line has 1 pF of decoupling, the lines are separate (vbo,
  vbq, vbl), and they are fed from a filtered copy of vbp because vt_comp shares vbp.
- **The copier's cascode was in triode during php**, so its drain moved 0.19 V between phases
  (about 0.4 LSB). vpc now sits near VDDA - 1.7 V.
- **A gate switch and its drain steering opened on the same edge.** The drain rose at about
  75 mV/ns while the gate switch was still closing, which put 12 mV (about 2 LSB) on the copier
  gate. Two set-reset latches, driven only by the six phases, keep each drain in place until one
  tick after its gate switch has opened.
- **A reset conversion left 0.7 to 1.4 LSB.** With no input the cells decayed in subthreshold
  and did not match. Permanent offset sources (8 LSB into each sampler node, 12 LSB out of the
  copier drain) keep every cell biased, and cancel in I_RES.
- **The holder took over 1 us to come back from a rail.** A smaller hold capacitor and holder
  device and a larger limiter fixed it at tt and fast; at slow the reset still leaves 0.13 to
  0.28 LSB.
- **Copier charge injection is not solved.** With settled cells, the copier's error times its
  time constant equals the switch's leftover charge, and php allows a time constant of about
  5 ns, so 0.1 fC of leftover charge costs 0.3 LSB. A slow, asymmetric turn-off edge and a
  trimmed dummy bring it near zero at tt and code 0, but 0.06 LSB remains between code 0 and
  code 15, and the corners move it (+0.05 LSB at slow, up to -0.2 LSB at fast). A 120 fF copier
  capacitor no longer settled within php. A longer php or a second, fine copy step (S2I) are
  the candidates.
- **Sampler common-mode injection** (about 1.2 LSB in each sampler) cancels between the two,
  except for a gain error of about 3% of the residue.

- **A second, fine copy step took up the copier's charge (review finding F2).** A fine PMOS
  copier (2u/1u with 100 fF) is diode-connected beside the coarse copier (14u/1u with 280 fF) in
  php and alone in phf, so it takes up the coarse copier's switch charge from its own level, and
  its own switch (0.3u with a 0.15u dummy) is four times smaller. To
  make room, RES has 17 ticks and cycle 4 has 15, so a conversion stays 80 ticks: ph1 ticks 1 to
  5, php 7 to 9, phf 10 to 14, ph2 from 16. Shaper bench, schematic, `signoff sim` at each corner:
  0.017, 0.022 and 0.020 LSB at tt, slow and fast.
- **The fine copier drifted from conversion to conversion** while only phf made it a diode: its
  gate carried its own error forward. It is now a diode in parallel with the coarse copier as
  well, so each conversion starts it from the coarse level.
- **The holder's tracking start (review finding F1)** is fixed at its cause. In the tick between
  phf and ph2, latch F pulls sx, and h with it, to vpre, a replica of the holder's diode at its
  bias current. Latch H keeps h on sx from that tick until RES begins, then moves h and the
  holder's bias device together onto the hold cascode XHC, whose gate sits two memory-cell diodes
  below VDDA, so h stays at its tracking level whatever the residue.
- **Latch H sometimes ended reset.** vt_lsup's output rises before its complement falls, so at
  the rise of ph2 the latch saw its set (pren) and its reset (ph2n) together. It is now
  set-dominant, and its set input follows pren through two slow inverters, so the reset is
  released first.
- **The memory devices went into triode** with vpc near VDDA - 1.7 V once the holder ran at
  6 LSB. vpc now sits about 1.3 times a memory cell's VSG below VDDA, and the holder's cascodes
  have their own line (vph), because the copier's drain swings on vpc.
- **The sampler offset sources drifted.** The 8 LSB sources into each sampler node ran in weak
  inversion and their current moved between conversions. They are gone: drain steering now starts
  both samplers from near VSS, so they settle alike without them. The copier keeps its 18 LSB.
- **The holder's limiter slowed its tracking.** In strong inversion it degenerated the holder.
  Its units (20 of 4u/2u on the line vbl) now run in weak inversion and clamp I_RES near +14 LSB.
- **A bench biased the residue by +0.012 LSB.** Its dump for the holder's output let the drain of
  the holder's bias device collapse, which kicked vbn. The holder bench dumps into two NMOS diodes
  and I_REF, and the tracking output's sink has its own line (vbo).
- **A residue gain error remains**: about -0.008 LSB for each LSB of residue at tt and -0.012 at
  slow, from a long steady-state run of our own. Over the +-2 LSB range it stays inside the row.

- **The top bench at slow left the loop 3 LSB off after reset** (`signoff sim ... top --corner
  slow`, schematic, 2026-12-22: codes 0 0 0 0 0 0 1 1 0 1 1 1 1 1 0 1, residue_span 3 LSB). The
  operating point starts both copier gates at VSS, fully on. In the reset conversion the fine
  copier was not yet a diode before php, so the coarse copier stored 0.31 uA too much, which the
  fine copier cannot take back, and I_RES started near -5.5 LSB. Three fixes, checked with the
  holder bench from the VSS rail:
  1. The fine copier is a diode from ph1 to the end of php beside the coarse one (its switch
     drive is NOR(cg, phf)), so both settle together.
  2. In a reset conversion (ph1 without phs) each sampler takes 8 LSB from its own units on vbpf,
     so it settles as in a conversion. Outside ph1 the units run into VSS, because units switched
     off swing to VDDA and kick vbpf (that alone moved the residue to 0.08 LSB).
  3. One reset conversion was still too short from the rails: the S sampler's gate charged only
     to 0.46 V in a 5-tick ph1 and I_RES ended at +10 LSB. vt_seq now runs two reset conversions
     after rst_n and after a trim change, and the decimator ignores both codes. The holder bench
     now starts from power-up (every gate at VSS) with two reset conversions: reset_lsb 0.29,
     0.020 and 0.13 LSB and range error 0.027, 0.035 and 0.021 LSB at tt, slow and fast
     (`signoff sim ... holder --corner C`, schematic, 2026-12-22).

- **From power-up at slow, -40 C the reset conversions still leave the loop off** (not fixed,
  cause not traced). `signoff sim ... top --corner slow --at temp=-40 --at vdd=3.0 --at ramp=1` on
  0516ab0 (extracted core, 2026-12-24): kept codes 0 0 0 4 0 0 0 1 1 3 1 1 0 1 1 0 at an input of
  0.91 LSB, running sum spanning 3.69 LSB against 1.19 LSB from the operating point. The loop
  settles by conversion 15, inside the frame that the decimator discards; row residue_reset is
  held failing at slow in `signoff/pending`.

- **residue_mismatch is still missed.** The 20-sample run of the shaper bench at tt
  (`signoff sim ... shaper --corner tt`, schematic, 2026-12-22) gives 0.017 LSB nominal and a worst
  of 0.067 LSB (sample 1), two samples above 0.05, sigma 0.017. In every sample the error at code 0
  and at code 15 is nearly the same, so it is an offset between the two samplers, not a gain error.
  The threshold mismatch of the sampler switches accounts for it: the charge that a switch leaves
  on its hold capacitor scatters by Cox A_VT sqrt(WL) whatever its drive, and the sampler's gm/C is
  fixed by settling in ph1, so with switches already at the minimum size (0.15u/0.45u) only a
  different sampling scheme reduces it. Attempts, each a 20-sample run of a warm-start bench of our
  own at tt:
  1. 0.3u/0.6u switches with half-size dummies and full swing: sigma about 0.05 LSB.
  2. 0.15u/0.45u switches without dummies, swinging only to vsw: sigma about 0.022 LSB, worst
     0.065 LSB. This is the design now.
  3. 100 fF hold capacitors: little gain, and a slower first conversion.
  4. Slower samplers: 1.5u/10u failed code 15 at fast; 2u/6u gave no gain.
  5. 150 fF on the fine copier left it unsettled in phf; a slow ph1r edge gave no gain; a lower vnc
     made it worse.
  The next candidate is a fine second sampling step for both samplers (as the copier has), which
  needs a fine phase after ph1 in RES.
- **Unit lines are kit devices with `m`, whose copies share one mismatch draw.** That is right for
  a line whose units are all in parallel. The kit's mismatch model (`sg13g2_moshv_mod_mismatch.lib`) divides the threshold and mobility sigma by
  sqrt(m W L), so one instance with `m = 8` scatters as eight parallel units together. The drawn
  core has every unit as its own device, which the extracted runs use.

## vt_core drawn and extracted

The figures in this section come from our own ngspice runs of copies of the shaper deck at tt
(3.1 us, two kept residues) on vt_core extracted from the layout of each commit, unless a
signoff run is named. The residue error is the worse of the residues at codes 0 and 15.

- **LVS failed on the wire-load estimates.** The ideal capacitors Cw1 to Cw9 in vt_shaper and Csx,
  Cssar, Cibias in vt_core have no drawn counterpart. They are gone from the schematic (60c4e50),
  and the core matches its layout.
- **The extracted core gave 1.30 LSB of residue error at tt** (`signoff sim` of the shaper bench,
  60c4e50), against 0.052 LSB on the same schematic. With every parasitic capacitor removed the
  extracted netlist gave 0.043 LSB, with only the capacitors to VDDA and VSS 0.020 LSB, and with
  only the coupling capacitors 1.59 LSB. So coupling between nets was the cause, not load. Removing
  the coupling of one group of nets at a time showed that most of it came through sx, ssar, h
  and pd, and waveforms showed why: at the end of phf the sx precharge started on phfn, while the
  fine switch's drive (pfn and pf carry 81 and 36 fF of wiring) lagged by 3 ns. sx rose by 2 V
  with the fine switch still closed and kicked pd and gf through about 0.5 fF each, and gf kept
  14 mV more than in the schematic.
- **Attempt 1: the precharge waits for the fine switch** (982db09). pren is now NAND(qf, phfn,
  pfe), where pfe is pfn through two slow inverters. The error fell from 1.30 to 0.26 LSB
  extracted, and from 0.052 to 0.034 LSB on the schematic (`signoff sim ... shaper --corner tt
  --schematic --samples 0`).
- **Attempt 2: supply tracks and short decoupling spines** (982db09). VSS runs between the xd and
  sd tracks, VDDA between pd, h and the sx and ssar tracks, and a decoupling capacitor's island
  spine stays in the bias field when its line has spines of its own. vnc lost 30 fF to vswp and
  9.6 fF to phsn, but the error stayed at 0.25 to 0.27 LSB.
- **Attempt 3: pfr and pfd kept apart** (982db09). Supply tracks between the fine switch's gate
  line and its dummy's cut their coupling from 2.3 to 0.5 fF and took ph2n off pfd: 0.23 LSB
  (0.09 at code 0). Two more changes, tried only as netlist edits, gained nothing: fine switch
  drivers three times wider (0.24 LSB), and the dummy driven one inverter after the switch
  (0.24 LSB). Later netlist edits of 982db09 gave 0.28 LSB with 1.5 pF more on vswp and
  0.23 LSB with the coupling of cg and cgn to pfr and pfd removed.
- **What attempt 3 left** (982db09). With the coupling of pfr and pfd to every other net removed
  the error was 0.08 LSB at code 0 and 0.02 at code 15, and with all coupling removed 0.01 LSB.
  We took many couplings of 0.3 to 0.4 fF between the fine switch's gate lines and vswp, cg and
  cgn for the rest, and vswp sat 0.17 V above its schematic level in the extracted core.
- **Attempt 4: the fine switch drive in a row of its own** (1d032eb). Netlist edits of ba9a799
  showed that most of the 0.23 LSB came from 0.12 fF between the fine switch's gate lines and
  gp, not from vswp (removing every coupling of vswp changed nothing). The drivers sat beyond the
  coarse switch, so pfr and pfd both ran over it, and pfr coupled 0.05 fF more than pfd. Nothing
  corrects gp after phf. Without those two capacitors the error was -0.11 LSB at code 0 and 0.00
  at code 15. XFR1 to XFR4 and the pf inverter now sit in a row above the switches, right of the
  fine switch, with the spines of pfr and pfd over the dummy, so neither line passes the coarse
  switch (0.000 and 0.006 fF to gp) or the pd spine. A first placement beside the pd spine gave
  them 0.6 fF to pd and cost about 0.2 LSB. Three smaller couplings went as well: the cgn, pren
  and ph2 tracks crossed ibias (2.2 fF), and api ran beside hs (9.5 fF) and o (1.3 fF). The bias
  now leaves left of the logic's outer spines, and api has its own spine beside XAPC with a VSS
  track between it and o. Shaper bench on the extracted core (`signoff sim ... shaper --samples 0`
  of 1d032eb): 0.121 LSB at tt (-0.121 at code 0, -0.065 at code 15), 0.239 at slow and 0.085 at
  fast, against 0.232, 0.184 and 0.155 before. The error changed sign, and slow got worse.
- **What the drawn core still leaves.** Without any coupling capacitor the extracted core of
  1d032eb gives -0.015 and -0.004 LSB, and without the couplings of gf, gp, pd, pi and fi -0.030
  and -0.003 LSB. Most of the rest is the imbalance of the gate lines at the hold nodes: pfd puts
  0.019 fF on gf against 0.0097 fF from pfr, and 0.006 fF on gp, worth 0.04 to 0.05 LSB. The
  dummy has gf on both sides of its gate contact and the switch on one side only, so the kit's
  device cells alone give pfd the larger share. The figure also moves with the delay between the
  edges of pfd and pfr: with the wiring of pf and pfn removed it fell by a further 0.04 to 0.05
  LSB, which is why slow, with slower edges, moved the other way. A fix needs gate lines that
  couple equally into gf and gp whatever their edge timing.
- **The fine switch drive is hardly reduced.** vswp was meant to sit three PMOS diodes below
  VDDA, but the bodies of XV2 and XV3 sit on VDDA, so the stack cannot carry XNV's 2 LSB and vswp
  rests near 0.15 V at tt on the schematic (0.3 V in the extracted core), read from an operating
  point of the shaper bench. The fine switch therefore swings almost rail to rail. The schematic
  still meets row residue with it (0.034 LSB). A drive with its own well for each diode, or fewer
  diodes, is left for the next layout of the fine switch.
- **The holder bench gave no figure at tt on the extracted core.** Its conversion 4 must take the
  residue past -1.5 LSB, but the held residue of conversion 3 came back about 0.36 LSB high, so
  it reached only -1.14 LSB and the bench refused to judge a narrower range (signoff run of
  982db09, and both CI runs). The cause is the extracted offset above. With the fourth layout
  (clean-clone CI run of 828d947) it judges tt (range error 0.054 LSB, reset 0.409 LSB) and fast
  (0.062 and 0.318 LSB), but not slow, where conversion 3 reached only +2.48 LSB of the +2.5 LSB
  that it must pass. Rows residue_range and residue_reset stay pending.
- **Short decoupling spines first broke LVS.** Limiting every island spine to the bias field cut
  eight lines (vmo, vbo, vhc and others) whose only spine was the island. An island now stays in
  the field only when its line has spines of its own.

## vt_dac

- **The startup bench settled in 18.9 us at tt once the real DAC loaded irefd.** The 17 unit
  gates (2u/10u each, about 1.7 pF) on the reference line were charged by 2 LSB (147 nA). The
  units are now 1u/5u, which trades matching for a quarter of the charge.
- **At ss, -40 C the DAC stayed off and irefd carried 12 pA.** The cascode gates of the
  wide-swing mirror came from a separate loop (a weak diode fed by a copy of a unit), which has a
  second state with no current, and at -40 C it left that state with a time constant of
  milliseconds. The reference is now a pair of stacked diodes that irefd alone biases. It costs
  headroom: out stays within 0.05% of its current up to 2.1 V at ss, -40 C and 3.0 V, against an
  isar node below 2.0 V.
