Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the
specification and the plan. Each finding below is a case that they worked through
by hand and that failed; the plan was fixed before design. The last column names
what covers the finding, with figures from the clean-clone CI run of 828d947 on 2026-12-23
(the run of f83e36a that ``README.md`` reports gave the same figures), in which vt_core runs
extracted from its drawn layout and every other block as a schematic. A finding whose part
does not exist yet, or whose row is still missed, is listed as open, and stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - Comparator offset and regeneration time are tied by the latch node capacitance and the
       threshold mismatch. Sized for 0.25 LSB (3 sigma) the latch needs about 165 ns, while sized for
       60 ns its offset is about 0.7 LSB.
     - blocks the design
     - Latch sized for speed (<= 50 ns at slow). Its offset only shifts the residue, which the
       error-feedback loop absorbs, so the shaper is made linear from -1.5 to +2.5 LSB.
     - ``comparator`` bench, row ``comparator``: 40.3 and 53.5 ns at slow, -40 and 105 C. ``top``
       bench, row ``convert_typical``: 0.00 LSB at tt. ``offset`` bench, row
       ``comparator_offset``: -1.55 to +1.32 LSB over 20 samples against +-1.5 LSB (open; see F3
       below).
   * - O2
     - In the RES cycle ph1, phs and ph2 shared two edges for three events. A sampler left
       diode-connected with no input stores about 1 LSB for each ns of skew.
     - misses ``residue``
     - 64 MHz bench clock, 16 ticks a cycle. ph1 falls at tick 8, phs at 9, php is high from 10 to 13
       and ph2 rises at 15.
     - ``rtl/vt_seq.sv`` phase table, used by the ``top`` bench. ``shaper`` bench, row ``residue``:
       0.121, 0.239 and 0.085 LSB at tt, slow and fast, so the row is open (see F2 below).
   * - O3
     - A holder biased at 0.5 LSB carries 8.6 nA at a residue of -0.375 LSB. Its gm then varies 16 to 1
       over the range and hold errors reach 0.16 LSB.
     - misses ``residue_mismatch``
     - Holder bias of 3 LSB through the memory device in both phases, range -1.5 to +2.5 LSB, clamp
       above it.
     - ``holder`` bench, row ``residue_range`` (errors beyond +2.5 and -1.5 LSB): 0.054 LSB at tt
       and 0.062 LSB at fast, no figure at slow, so the row is open.
   * - O4
     - A static PMOS-mirror subtractor multiplies its mismatch by the whole I_SAR (35 LSB). No sizing
       both matches and settles within 1 us.
     - misses ``residue_mismatch``
     - Dynamic mirror: one PMOS device copies I_SAR* in php and then sources it, so its mismatch
       cancels. The samplers are single-transistor cells.
     - ``shaper`` bench, row ``residue_mismatch``: worst 0.166 LSB of 20 samples at tt, so the row
       is open.
   * - O5
     - With 16 codes over -50 to 115 C, 105 C needs a mean code of 15.03, so the loop winds up at
       105 C.
     - degrades margin
     - 15 codes span -50 to 115 C (11 K a code), so -40 and 105 C sit 0.9 code inside. dout = 960 is
       flagged as over range.
     - ``top`` bench at fast, 105 C: codes 14 and 15, mean 14.44 against 14.09 (rows ``convert``
       and ``convert_unsaturated``); ``rtl/vt_dec.sv`` over flag.
   * - L1
     - As O5: the top code was reached inside the temperature range.
     - degrades margin
     - As O5.
     - As O5. The model sweep to 105 C is open.
   * - L2
     - rst_n cleared only the SAR and decimator. A holder that powers up at a rail drains at
       (15 - code) LSB a conversion, so the first kept frame at 100 C reads 104.7 C.
     - misses ``inaccuracy_*`` after reset
     - rst_n and a trim change make the next conversion a reset conversion (phs held low, so the
       holder settles at its bias point), and the decimator discards its first frame.
     - ``holder`` bench, row ``residue_reset`` (holder started at the VSS rail): 0.409 LSB at tt
       and 0.318 LSB at fast, no figure at slow (open). ``rtl/vt_seq.sv`` and ``rtl/vt_dec.sv``
       hold the reset conversion; the logic bench's reset test is open.
   * - L3
     - The residue budget summed to 5.0% LSB, the limit itself, before extraction and slow corners.
     - misses ``residue*``
     - Budget of 3.5% LSB: samplers 1.2%, copier 1.5%, holder 0.8%.
     - Rows ``residue`` and ``residue_mismatch``, both open (figures under O2 and O4).
   * - L4
     - Random terms of 2.6 K (3 sigma) plus 1 K of curvature leave 0.4 K for a 3-sigma estimate from
       12 samples, which fails 20 to 46% of the time. Start-up leakage of 0.1% of I_PTAT adds 0.38 K at
       105 C that trim cannot remove.
     - misses ``inaccuracy_*`` by chance
     - Random part <= 2.0 K. Start-up leakage < 0.01% of I_PTAT at fast, 105 C.
     - ``startup`` bench: leakage 2.6e-7 % of I_PTAT at fast, 105 C. Rows ``inaccuracy_*`` wait
       for the model (open).
   * - L5
     - The decide window is 62.5 ns less 4 ns of level-shifter skew, 58.5 ns, while the row allows
       60 ns plus latch setup.
     - degrades margin
     - Comparator target <= 50 ns at slow including setup. The top bench prints the window after level
       shifting.
     - ``top`` bench: window 62.0 to 62.1 ns after level shifting at every corner. ``levels`` bench
       (run by ``signoff sim`` only; our run of 828d947): 1.5 ns delay and 0.75 ns skew at slow. Row
       ``comparator``: 53.5 ns.
   * - B1
     - Every npn13G2 instance has a 10% area sigma. With Q1 as one instance the PTAT gain scatters 5%
       (15 K at 25 C, 1 sigma), far beyond a trim of +-8 K.
     - misses ``inaccuracy_*``
     - Q1 is 4 and Q2 32 instances. R2 trim of +-25 K in 32 steps, and the stored offset takes the
       last step.
     - ``spice/vt_bgcore.spice`` instance counts. ``trim`` bench, rows ``trim_reach_up``,
       ``trim_reach_down`` and ``trim_monotonic``: +25.1 and -27.1 K, monotonic, steps of 1.47
       to 1.92 K at tt. The trim search and its tests are open.
   * - B2
     - As O4: matching a static subtractor to 5% LSB needs about 1,000 um2 devices and 400 kohm of
       degeneration, with a time constant of 0.3 to 2.6 us.
     - misses ``residue_mismatch``
     - As O4.
     - As O4.
   * - B3
     - As O3: a node small enough to settle holds with 6.4% LSB (1 sigma) at 0.5 LSB bias.
     - misses ``residue_mismatch``
     - As O3.
     - As O3.
   * - B4
     - Whole-circuit runs of 40 us cost 6 to 20 CPU-minutes each, so the run would take 125 to 250
       CPU-minutes.
     - degrades margin
     - Whole-circuit runs start from the operating point, with 2 settling and 16 kept conversions.
     - ``README.md`` records the run time: about 125 CPU-minutes for the whole sign-off run, over
       the plan's 120 and review finding F4's 100, two thirds of it in the extracted top and shaper
       runs (open, ``signoff_cost``).
   * - B5
     - As L4: the random inaccuracy budget left no room for the estimate's own scatter.
     - misses ``inaccuracy_*`` by chance
     - As L4.
     - As L4 (open).

Second review
-------------

A second reading of the plan and the specification found one more case, which held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A converter stuck at code 0 at -40 C reads 0.91 LSB from the nominal transfer, and one stuck at
       15 at 105 C reads 0.91 LSB, so both pass row ``convert`` (1.0 LSB). The model saturates in the
       same way and agrees with it. A comparator, DAC or shaper that fails at these corners goes
       unseen.
     - hides faults
     - Row ``convert_unsaturated`` of the project's own configuration: at slow and fast the top
       bench must show at least two different codes. With the model, that corner's 25 C trim word and a
       mean within 0.3 LSB of an unsaturated model are added.
     - Row ``convert_unsaturated`` at slow and fast, and row ``model_agreement`` against that
       unsaturated run. ``make trimmed`` on 72400d7: word 12 at slow and 17 at fast from the model
       bench's search, mean codes 1.3125 and 14.3125 against the model's 1.1875 and 14.375
       (0.125 and 0.0625 LSB, both met), recorded in the design notes.

Review of the first cut
-----------------------

The first cut converted at 27 C with every block as transistors. Its review found the cases
below. The figures in the last column come from the clean-clone CI run of 828d947 on
2026-12-23 (the run of f83e36a that ``README.md`` reports gave the same figures) unless another
run is named. Where a row runs on vt_core, the core is extracted
from its drawn layout; every other block is a schematic. Rows that are still missed stand in ``signoff/pending`` with their best
figure.

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - #
     - Failing case
     - Fix
     - Covered by
   * - F1
     - At each rise of ph2 the holder's gate joined a drain that sat at the ix level, so I_RES
       jumped to the limiter and cycle 1 decided on it. Codes ran 8, 8, 5 at 27 C and the residue
       swung over 2.1 LSB.
     - The holder's drain is precharged to its own tracking level (a replica, vpre) in the tick
       before its gate switch closes, and stays there while it holds. rst_n and a trim change are
       followed by two reset conversions.
     - Row ``residue_trajectory`` (top bench, peak-to-peak of the residue worked out from the 16
       codes): 0.00, 0.94 and 1.06 LSB at tt, slow and fast. At 27 C all 16 codes are 7, the
       nominal mean. Known-answer tests ``residue_*`` in ``tests/run.tcl``. Between the corners
       ``make sweep`` of 1799b27 gives 1.31 and 1.50 LSB at 35 and 65 C (design notes,
       temperature sweep), noted under row ``residue`` in ``signoff/pending``.
   * - F2
     - Residue error 0.051, 0.067 and 0.213 LSB at tt, slow and fast, and 16 of 20 mismatch
       samples over 0.05 LSB, with a dummy tuned at one corner.
     - A fine second copy step (a second PMOS copier, diode-connected alone in phf), sampler and
       fine switches driven with a reduced swing, reset samples for the samplers, and a sx
       precharge that waits for the fine switch to open.
     - Rows ``residue`` and ``residue_mismatch``. Schematic: 0.034 LSB at tt (``signoff sim
       --schematic`` of the 982db09 circuit). Extracted: 0.121, 0.239 and 0.085 LSB at tt, slow
       and fast, and 0.166 LSB worst of 20 samples. Both rows are open: the fine switch's gate
       lines couple into the hold nodes of the drawn shaper; four layout attempts in
       ``doc/design-notes.md``.
   * - F3
     - The comparator's offset had never been simulated and was estimated at 1.3 to 1.7 LSB
       (3 sigma).
     - The ``offset`` bench searches the input step that flips the decision in each of 20
       mismatch samples (``alterparam`` keeps the sample).
     - Row ``comparator_offset`` (within -1.5 and +1.5 LSB, so that one LSB of quantisation
       stays inside -1.5 to +2.5 LSB): -1.55 to +1.32 LSB over 20 samples, so the row is open
       (``signoff/pending``). The latch pair gives about 0.58 LSB rms; three longer latches cost
       more decision time than row ``comparator`` allows (design notes, vt_comp). Row
       ``comparator``: 40.3 and 53.5 ns at slow, -40 and 105 C, in both configurations.
   * - F4
     - The sign-off used 130 CPU-minutes, 96 of them in the shaper's mismatch run.
     - The reset cases left the shaper bench for the holder bench, and the shaper bench keeps
       two residues in 3.1 us.
     - Shaper bench on the schematic: 1.3 minutes at tt (``signoff sim --schematic`` of the 982db09
       circuit, wall time on a shared machine); extracted, 1.7 CPU-minutes a run. The whole
       sign-off: 18 min 52 s on 8 cores and about 125 CPU-minutes (19 min 15 s and about 126 in
       the run of f83e36a, the ``README.md`` run-time table), so the CPU budget is open
       (``signoff_cost`` in ``signoff/pending``). Three attempts
       in the design notes.
   * - F5
     - Benches fed VDDA with no source impedance, held the DAC bits at the rails, and the shaper
       reached its slow operating point only through the transient fallback.
     - VDDA through 13 ohm of rppd, DAC bits through vt_lsup, ``rshunt`` and ``.ic`` values for
       the floating hold nodes and latches.
     - No bench log of the clean-clone CI run of 828d947 on 2026-12-23 shows the transient fallback. ``bench_drive`` is off the pending
       list.
   * - F6
     - vt_shaper held a 0 V source between ibias and vbp, which LVS cannot match.
     - A plain net.
     - ``signoff/vt_core.toml``: LVS matches (the clean-clone CI run of 828d947 on 2026-12-23). The three sources of vt_bgcore stay in
       ``signoff/pending`` (``zero_volt_sources``).
   * - F7
     - Corners were closed at three points only.
     - ``make crossings`` runs each block's shortest bench at five crossings.
     - The design notes (corner crossings): start-up, core stability and the comparator meet their
       rows at every crossing (the comparator 34.3 to 55.5 ns on 828d947), and the shaper misses
       row residue at every crossing (0.08 to 0.90 LSB on 828d947), as it does at the signoff
       corners.
   * - F8
     - ``let ok = tend > 8.76u`` redirected output, so the shaper bench's guard could not fail.
     - ``gt`` in every deck, and each measure preset to an impossible value.
     - The shaper and holder benches, cut short by hand, printed no figure (design notes).
   * - F9
     - DAC units of 1u/5u scatter about 2%, an estimated 1.3 K of mid-scale INL at 3 sigma
       against a 0.8 K share of the budget.
     - Measured before any resize.
     - Row ``dac_inl`` (20 samples, 3 sigma): 0.61 K, met.
   * - F10
     - Whole-circuit runs were shown at three temperatures, and the rppd "greater than vmax"
       warnings were not explained.
     - ``make sweep`` runs the top bench at tt from -40 to 105 C, and prints a temperature that
       gives no figures as a failure; the top bench breaks its time steps on the rising clock
       edges.
     - The design notes (temperature sweep): ``make sweep`` of 1799b27 finished all 11
       temperatures, reading -0.10 to +0.18 LSB from the nominal transfer. Earlier runs stopped
       with "timestep too small" just after a rising clock edge whatever the solver settings; an
       analog breakpoint on every rising clock edge in the top bench (Vbkpt) fixed it. The vmax
       warnings come only from operating-point iterates, never from a transient.

Review of the drawn core
------------------------

The core was then drawn and extracted, and a review of that step and of the plan for the rest
found the cases below. F11, F12, F20 and F21 are closed with the model, its characterisation and
the top bench as a command bench. F25, found later in a whole-circuit run at slow transistors
and 105 C, is closed with a new clear for latch H. F19 is open again, because the sign-off is
over its cost cap. Figures in the last column come from the clean-clone CI run that
``README.md`` reports unless another run is named. F13 to F18 and F22 to F24 wait for the
core's next circuit and layout and are open; each stands in ``signoff/pending`` under the row
that it misses.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F11
     - The sign-off would take about 230 CPU-minutes once the model came: a separate agreement
       bench repeating the three extracted whole-circuit runs, 36 model samples at 1.5
       CPU-minutes, and a fault aimed at a sampled row.
     - blocks CI on a small machine
     - One whole-circuit run a corner carries the agreement: the top bench is a command bench
       that runs its deck through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` and then the model
       at the same corner, and prints ``top.model_diff_lsb`` and ``top.energy_nj``. The model's
       fault aims at ``resolution``, three nominal runs.
     - ``README.md`` run-time table (clean-clone CI run of 905087f): 145.9 CPU-minutes of
       benches (about 150 with the flow's other cores) and 23 min 16 s on 8 cores; the top bench
       takes 10.6 minutes a corner with its model, and the model's fault reruns the three
       nominal runs of ``resolution`` (4.8 minutes).
   * - F12
     - The reading moves at the corners (0.69 against 0.909 at slow, 14.44 against 14.09 at
       fast on the extracted core), and a model with an ideal converter is 0.35 LSB off at fast.
     - misses ``model_agreement``, hides inaccuracy
     - The model takes the front end's currents in the loop, the in-loop sampling shift, the
       residue offset, gain and reset and the comparator offset as functions of temperature at
       its corner and sample (found by F20).
     - Row ``model_agreement``: 0.0625 LSB at tt, slow and fast. The residue rows and the
       trimmed inaccuracy (3.13 to 5.01 C at 3 sigma) stay open in ``signoff/pending``.
   * - F13
     - vswp, the low rail of the fine switch and its dummy, rests near 0.15 V (0.3 V extracted)
       instead of three PMOS diodes below VDDA, because XV2 and XV3 have their bodies on VDDA.
       The fine switch swings almost rail to rail, so its channel charge and its gate-line
       coupling into gf are about twice what the design assumed.
     - misses ``residue``
     - Own wells for the diodes (body to source) or fewer diodes, with vswp read at every
       corner.
     - Open: the shaper bench at three corners, with vswp recorded.
   * - F14
     - The layout script places spines and tracks automatically (about 1,400 lines) and puts
       switch gate lines beside hold nodes. 0.01 fF of imbalance between pfr and pfd at gf is
       worth 0.05 LSB, and four placements took the extracted error from 1.30 to 0.121 LSB at
       tt while slow got worse (0.239 LSB).
     - misses ``residue``, ``residue_mismatch``
     - Each memory cell drawn by hand as one compact cell with its switch, dummy and
       capacitor, the hold node shielded, the wiring listed by hand, and a fine copier with a
       fifth of today's gm at its gate.
     - Open: rows ``residue`` and ``residue_mismatch`` on the extracted core.
   * - F15
     - The latch pair gives 0.58 LSB rms of offset, worst -1.55 LSB of 20 samples against
       +-1.5 LSB, and longer latches decide too slowly once drawn.
     - misses ``comparator_offset``
     - Offset storage on the latch or a gain stage before it. The shaper's range stays.
     - Open: the latch is unchanged. Row ``comparator_offset`` is met in the 20-sample draw of
       e8bc887 (-1.19 to +1.05 LSB, 0.70 LSB rms), row ``comparator`` at 53.5 ns, both extracted.
   * - F16
     - The residue trajectory is 1.31 LSB at 35 C and 1.50 LSB at 65 C in the tt sweep, where
       an ideal first-order loop stays under 1 LSB.
     - hides faults
     - The cause shown in a run, then fixed with F13 to F15.
     - Open: ``make sweep`` with no row missed at any temperature.
   * - F17
     - The holder bench gives no figure at slow: its conversion 3 reaches +2.41 of the
       +2.5 LSB that it must pass.
     - hides faults
     - The bench drives past both ends of the range with margin at every corner.
     - Open: rows ``residue_range`` and ``residue_reset`` at three corners.
   * - F18
     - VDDA current rose from 23.1 to 30.4 uA, 8.0 nJ a frame against the 10 nJ stretch row
       and the 25 uA target. The shaper holds about twelve bias branches.
     - degrades margin
     - The redesign of the shaper and comparator keeps VDDA at or below 25 uA at tt.
     - Open: row ``supply_current`` and stretch row ``energy``.
   * - F19
     - The 150 CPU-minute budget did not close with today's benches: a characterisation of the
       extracted core at three temperatures would cost 4 to 6 CPU-minutes a sample.
     - blocks CI on a small machine
     - One sample timed on the extracted core first (125 CPU-s for one temperature at the
       header's reltol, 59 at 1e-3). The core is taken at -40 and 105 C in one ngspice process,
       started settled, with reltol 1e-3; the shaper, holder and offset benches run at a looser
       trtol. Cap 180 CPU-minutes.
     - ``README.md`` run-time table (final CI run, 173d045): the model bench 1.87 minutes a run
       (aim 1.0, limit 1.5), the shaper bench 1.38 minutes a run, 247.9 CPU-minutes in all, over
       the cap; open in
       ``signoff/pending`` as ``signoff_cost``. Design notes (model and agreement, benches and
       ngspice).
   * - F20
     - The shaper bench's residue did not explain the loop's shift at fast (+0.35 LSB against at
       most 0.085 LSB).
     - misses ``model_agreement``
     - Ammeters on ix, isar and ires in a copy of the top deck at slow and fast (schematic core,
       70dac52): the loop's mean follows the static in-loop front end to 0.02 LSB, and the mean
       residue error is -0.009 and -0.031 LSB. The shift is the DAC's transfer at the core's
       sampling level (79.6 against 80.25 nA a code at fast) and the settling of its final code
       into RES, characterised as ``sample_shift(T)`` in the loop. The model runs the same two
       reset and two settling conversions before its 16 kept ones.
     - Design notes (model and agreement). Row ``model_agreement`` at every corner.
   * - F21
     - As a command bench, the top bench would lose signoff's handling of inner node names, of
       ``.ic`` nodes that do not exist and of the transient fallback.
     - hides faults; misses rows
     - ``benches/ngspice.tcl`` fails a command bench's run on an error, an ``.ic`` or nodeset on a
       node that does not exist, an operating point found only by the transient fallback or a
       parameter out of its model's range, and passes ngspice's output through. The
       characterisation reads the core's node names from ``$SIGNOFF_NETLIST``, and inside the top
       bench it runs at the corner's own temperature only.
     - The top and model benches at three corners. The top bench at slow, 105 C (our run on
       72400d7) stopped on "Transient op failed" and gave no figure, as it must (F24).
   * - F22
     - The 20-sample sigma of the residue is 0.017 LSB on the schematic, from threshold
       mismatch of the sampler switches, which no fix of the copier touches. At 0.035 LSB
       nominal all 20 samples pass in about 1.5% of draws.
     - misses ``residue_mismatch``
     - A fine second sampling step for both samplers.
     - Open: row ``residue_mismatch`` (20 samples, extracted).
   * - F23
     - +-1.0 LSB in 20 samples needs a sigma of at most 0.36 LSB, about 2.6 times today's latch
       area, and 1u/7u (0.456 LSB rms) already takes 57.3 ns at slow, 105 C on the schematic.
     - misses ``comparator_offset``
     - Offset storage on the latch or a gain stage before it, sized for 0.35 LSB, with the
       54 ns budget counting the load that it adds.
     - Open: rows ``comparator_offset`` and ``comparator``, extracted.
   * - F24
     - The whole-circuit deck reaches its operating point only through gmin stepping, with a
       singular matrix at a floating node of the shaper (hi at fast, lh3 of latch H
       elsewhere), so outside the three corners a run can stop before its first step.
     - hides faults
     - No floating internal node in the core's latches and stacks, and the whole circuit shown
       converting at slow and fast at both ends and the middle of the temperature range.
     - Open: ``make sweep`` over the three corners, recorded.
   * - F25
     - ss, 3.0 V, 105 C: latch H's delayed set lost to its clear, the holder tracked nothing, and the converter read 3 LSB low.
     - misses ``convert``
     - Clear ends at phf; set by pren directly.
     - Rows ``convert_slow_hot``, ``model_agreement_slow_hot``.
   * - F26
     - ss, 3.0 V, -40 C from power-up: reset conversions leave the holder several LSB off; codes
       reach 4 at input 0.91 LSB until conversion 15.
     - misses ``residue_reset``
     - None; the decimator discards that frame.
     - Open: row ``residue_reset`` at slow.
