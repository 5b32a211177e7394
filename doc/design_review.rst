Design review table
===================

Each finding of the design reviews of the architecture and each case of the second review of the plan (issue 5),
with its fix and the test or run that covers it, or 'open' with the issue that will cover it. Issue numbers are
those of the project's issue list. Runs named here were made on 2026-12-19 at commit f29d340 unless the row says
otherwise.

Severity is high when a row passes or fails wrongly or a block misbehaves, medium when a figure is off or a budget
is blown, and low for a gap in the process.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 27 8

   * - id
     - failing case
     - severity
     - fix, or why none
     - covered by
     - state
   * - R1
     - A trim unit with its gate at a logic level draws 18 uA (W 0.15 um, L 1 um), a 34 mV step against the
       1.5 mV that the residual row needs.
     - high
     - Unit current ``gm_in * lsb``: units at the reference inputs' bias, sized from charge (``src/sizing/trim.rs``,
       ``tests/sizing.rs``). A redesign with units of W 0.3 um, L 0.6 um behind magnitude and sign switches and a
       clocked foot gave 82.9 mV of range at tt after extraction, with 2.85 mV of INL. A second with gate-switched
       units over a clocked foot moved the trip point by 46 to over 120 mV at full scale, since its units draw from
       the branch nodes during reset. A third, with each unit finger over its own switch to the input pair's tail,
       reached 53.2 and 45.8 mV at tt and ss_hot after extraction but raised offset_sigma to 13.2 mV, since its
       disabled units sit near their threshold. None was merged (doc/studies/trim_dac_redesigns.md). The
       gate-switched DAC of issue 16 (units W 0.3 um, L 0.5 um, gates passed from the reference inputs) is drawn
       and sized from its charges with the extracted wiring: one finger, 1.867 mV a step at tt against the trim
       bench's 1.937 mV (doc/studies/trim_dac.md, Hand check).
     - ``tests/sizing.rs`` (``the_drawn_dac_from_its_measured_charges``). ``trim_range``, ``trim_monotonic`` and
       ``residual`` in ``signoff run signoff/comparator.toml`` at commit 0f207f9.
     - fixed
   * - R2
     - Calibration from the predicted step leaves 2.8 mV on a sample of 18 mV offset whose step is predicted
       15 % high.
     - high
     - Per sample, loops at code 0 and at full scale, a pick from the trim curve scaled to those two points, and one
       confirming loop (``tb/offset.inc``, R24 below).
     - ``tests/bench_test.py``: calibration at vos0 of +20 and -20 mV, a carry step at 16 left in the residual, an
       offset past the range clamps the code, a dead DAC leaves the whole offset. On the block with the
       gate-switched DAC and its measured curve the worst of 40 samples leaves 1.22 mV
       (``signoff run signoff/comparator.toml`` at commit 0f207f9).
     - fixed
   * - R3
     - An ideal clock source gets its charge back: 9.2 fJ read against 43 fJ drawn.
     - medium
     - The block holds its clock buffer on ``vdd`` (``MC1N``, ``MC1P``, ``MC2N``, ``MC2P``), and the energy bench
       adds the charge that enters through ``clk``.
     - ``tests/bench_test.py``: ``energy: 5 fF on the clk pin adds its charge``. The breakdown counts 11.3 fJ through
       the pin (doc/comparator.md, Energy and kickback).
     - fixed
   * - R4
     - Current after the decision is missing from the energy model: 204 fJ predicted as 0.
     - medium
     - The kickback-path PMOS ``MK1``, ``MK2`` carried 29 fC a cycle after the decision and were removed (commit
       686568c, 50 fJ less at the worst code). The breakdown counts the charge after the decision, 2.4 fC at tt.
     - ``char/energy_breakdown.py`` and ``tests/energy_breakdown_test.py``; ``tests/comparator.rs``: no device joins
       ``vdd`` and a branch node. The energy model of the sizing is not written.
     - fixed in the circuit, model open, no issue yet
   * - R5
     - One deck per bench cannot serve both designs, because signoff finds the cell by name.
     - low
     - Thin decks ``tb/NAME/BENCH.sp`` include the bodies ``tb/BENCH.inc``.
     - ``tb/pair/pair_match.sp``, ``tb/comparator/decision.sp``, ``tb/comparator/reference.sp``. No
       ``tb/comparator_le200/`` yet.
     - open until the variant exists, no issue yet
   * - R6
     - report.json holds one worst figure a row, so a per-corner prediction fails falsely (34 % at tt) and
       ff_cold is never compared.
     - high
     - Read ``spec/values.csv`` and fail on a missing file, row or corner.
     - ``renvik check-prediction`` not written (``renvik:prediction:*``).
     - open, no issue yet
   * - R7
     - The CPU budget was priced on the 14-device schematic, in cycles.
     - medium
     - Budgets in CPU-minutes from measured costs.
     - The extracted comparator holds 76 devices, 562 resistors and 1267 capacitors. One decision run at tt took
       33 CPU-seconds for 11 cycles, 3.0 s a cycle, 16 to 20 times the review's figure (``ngspice -b run.sp`` in
       signoff's run folder, timed with ``/usr/bin/time``). The whole ``signoff run signoff/comparator.toml -j 6``
       took 2 min 23 s wall and 13.6 CPU-minutes, faults included.
     - open, carried on by R20
   * - R8
     - A search that stops at its budget prints a figure whether or not it converged (a -0.3 mV carry step reads
       +2.4 mV).
     - high
     - Every search ends with a convergence test and prints nothing when it fails.
     - Every search, loop and ramp of ``tb/continuous.inc`` ends with its convergence test (``tests/bench_test.py``:
       offsets past each window, a cut run at several points, a dead band, swapped outputs, a loop past its reach,
       a ramp that misses the trip point, ``trim: carry step of -0.3 mV reads negative``, ``trim: carry step of 9 mV,
       past the widened window``).
     - fixed
   * - R9
     - A listed own key never fails, so a met own row can later be missed silently.
     - high
     - ``renvik pending`` maps each own key to one condition and fails on a stale row and on an unlisted miss.
     - ``tests/pending.rs``. ``make test`` runs ``renvik pending`` after ``signoff run signoff/comparator.toml``.
     - covered
   * - R10
     - The noise bench as planned takes 48 to 88 minutes and 10 to 13 GB a run, over signoff's limits.
     - medium
     - 5 inputs by 50 decisions a corner, few saved vectors, no figure unless the run reached its stop time.
     - Noise bench not built (``renvik:stretch:noise``).
     - open, no issue yet
   * - R11
     - Release 2 had no budget share (a 43-run ramp of flash3 costs about 183 CPU-minutes).
     - medium
     - About 15 CPU-minutes a release-2 block.
     - Release 2 not started (``comparator_ti4:design``, ``flash3:*``).
     - open, no issue yet
   * - R12
     - Two full sign-off runs of the variant take about three hours on 2 cores.
     - low
     - Iterate with ``signoff sim`` and ``--only``, one full run an issue.
     - The variant is not sized. Issue 3 iterated with ``signoff run signoff/comparator.toml --only drc,lvs,pex``
       and ``signoff sim signoff/comparator.toml decision``.
     - open until the variant exists, no issue yet

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 27 8

   * - id
     - failing case
     - severity
     - fix, or why none
     - covered by
     - state
   * - R13
     - The calibration formula had the wrong sign: vos0 = +10 mV and vfs = -30 mV give k = +8, away from zero.
     - high
     - ``k = kfs vos0 / (vos0 - vfs)`` with kfs = -31 when vos0 > 0, else +31. The pick from the trim curve
       reduces to it for a straight curve (R24).
     - ``tests/bench_test.py``: calibration at vos0 of +20 and -20 mV picks a code of the right sign, and so does the
       curve pick at vos0 of +28 and -28 mV.
     - fixed
   * - R14
     - The comparator remembers its last decision: 1.9 mV at tt and 11.9 mV at ss_hot on the extracted first
       layout. A +2 mV overdrive after an outn decision decides wrongly while ``decision_time`` passes, because
       every bench started from rest.
     - high
     - Every bench runs continuously (``tb/continuous.inc``); the decision bench times +vod after an outn and -vod
       after an outp decision about the middle of the two conditioned trip points; the own row ``memory`` at most
       0.3 mV. Equalisers ``MEX`` and ``MEB`` during reset, branch-node reset PMOS doubled to 1 um.
     - ``signoff run signoff/comparator.toml`` at commit 91577ae: memory 0.03 mV (the bench's resolution) at every
       corner, ``decision_time`` 675 ps at ss_hot. ``tests/bench_test.py``: memory of 0.5 and -0.5 mV read as such,
       3 mV gives no figure, a decision bench with 4.4 mV of memory gives none and with 3.6 mV gives the known delay.
     - fixed
   * - R15
     - Energy measured at code 0, where the DAC is idle: 420 to 425 fJ at code 0 against 531 to 536 fJ at +-31
       (tt).
     - medium
     - The energy bench runs codes 0, +31 and -31 and prints the worst. The gate-switched DAC holds the idle side's
       gates at ``vss``, so only the chosen side's units draw. The model's DAC term waits for the energy model.
     - ``tests/bench_test.py``: code +31 and code -31 each the worst. Sign-off at commit 0f207f9: 332.4, 347.9 and
       348.0 fJ at codes 0, +31 and -31, against 321.7, 397.9 and 397.6 fJ with the placeholder DAC (commit
       6f6b0af). The energy row stays open (doc/studies/energy.md).
     - bench fixed, row open
   * - R16
     - The full-scale loop could not reach the full-scale point of a compliant DAC (vfs about -68 mV, outside the
       loop's +-64 mV), so the sample gets no residual.
     - high
     - The full-scale loop starts at vos0 plus the predicted move.
     - ``tests/bench_test.py``: full-scale point 75 mV from vos0 with the prediction 20 mV long and 20 mV short.
     - fixed
   * - R17
     - A trip point at +15.95 mV falls between the coarse and fine phases of the loop and gets no figure, so about
       one seed set in six loses a sample.
     - high
     - The smallest step repeats once so that the fine steps add up to a coarse step, and convergence is judged
       over the whole loop. Bench tests at 15.95 and 16.0 mV.
     - ``tests/bench_test.py``: offsets 15.95, 16.0 and 17.26 mV (a coarse step above the loop's start, which sits
       1.3125 mV above zero) give their figure within 0.15 mV; 65.25 and -62.6 mV just inside the loop's reach do,
       65.5 and -62.8 mV just past it give none.
     - fixed
   * - R18
     - Predictions left out wiring: 39 % low on decision time. 60 fF of switched wiring costs 60 to 70 fJ, half of
       ``comparator_le200``'s energy limit.
     - medium
     - Every predicted capacitance includes its net's wiring. ``renvik wiring`` reports each net of an extracted
       netlist; the floor plan of issue 9 has wiring targets.
     - ``tests/wiring.rs``; ``make wiring`` in ``make test``. The switched target (60 fF) is missed at 89.5 fF
       (doc/comparator.md, Wiring). The prediction check is not written (``renvik:prediction:*``).
     - report fixed, prediction open, no issue yet
   * - R19
     - The energy and kickback benches applied +-2 mV about zero, not about the trip point: with the trip at
       -2.61 mV (tt) every decision goes to outp.
     - high
     - Each bench finds the trip point first and applies +-vod about it, with no figure unless the decisions take
       both signs.
     - ``tests/bench_test.py``: ``energy: a trip point 3 mV off from rest``, ``kickback: a trip point 3 mV off from
       rest``, and decisions all of one sign give no figure in both.
     - fixed
   * - R20
     - A cycle of the extracted comparator cost 3.0 s, so 40 samples of a 120-cycle offset bench would take
       4 CPU-hours.
     - medium
     - KLU, continuous transients, a step of at most a hundredth of the period, loops of 13 cycles, a compact
       floor plan with a wiring budget.
     - ``char/step_study.sh``: 0.46 s a cycle at commit 02a6d12, 0.36 s on the floor plan (commit 05977b9), trip
       points within 0.023 mV of an eight-hundredth's. The whole sign-off took 25.9 CPU-minutes at commit 6f6b0af.
     - fixed

Third round
-----------

The findings of the review of the trim DAC's revision. Issue 15 rebuilt the trim bench and the calibration pick;
issue 16 draws the DAC.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 27 8

   * - id
     - failing case
     - severity
     - fix, or why none
     - covered by
     - state
   * - R21
     - A unit biased from its side's reference input follows refp - refn, and the reference bench ran only at code
       0: at +-100 mV code -31 moves the trip point -26 or -74 mV instead of -50 mV.
     - high
     - The units' bias follows the references' common mode: each unit is two halves, one gated from refp and one
       from refn, whose currents add up to about twice the current at the common mode. A divider between the
       references was tried on the schematic and gave a backward curve, since its node recovered over about 50 ns
       after each code change (doc/studies/trim_dac.md). The reference bench runs codes +31 and -31 at +-100 mV
       and reports ``range_ref_mv``, with no row.
     - ``tests/bench_test.py``: a DAC whose step follows the reference difference and one whose step does not, each
       with its known ``range_ref_mv``. On the block ``range_ref_mv`` reads 75.9, 60.2 and 74.5 mV at tt, ss_hot and
       ff_cold against a trim range of 57.8, 56.7 and 63.1 mV at 0 mV (``signoff run`` at commit 0f207f9).
     - fixed
   * - R22
     - The CI budget was priced on a block without a DAC: the one extracted block with a full DAC took 85.4
       CPU-minutes for its sign-off.
     - medium
     - One multi-finger device a bit and side; the first extracted build measures its cost a cycle; the
       comparator's sign-off within 55 CPU-minutes.
     - Each bit and side is one multi-finger device. The first extracted build (a strip a finger, W 0.15 um) cost
       2.9 to 3.6 s a cycle; the drawn one costs 2.59 s a cycle against 0.70 s for the placeholder block on the
       same machine, and the sign-off took 277.4 CPU-minutes (doc/studies/trim_dac.md, Cost), 68 of them the
       fault ``trim_msb_open``, which is planted only at a release since. Not met: a probe puts most of the new
       cost in the supplies' resistor mesh (460 resistors on ``vss``), which the drawing has not cut yet. CI under
       ``taskset -c 0,1``, measured in the README (Commands), is over our 30 minutes.
     - open
   * - R23
     - The sizing varied only the unit, but the gate's pass sets the range as much: 36.4 mV with a 0.3 um pass a
       finger, 51.3 mV with 0.6 um.
     - medium
     - The unit's charge is measured through its pass, on the arrangement as drawn; pass and pull-down widths vary
       with the unit.
     - ``char/trim_charge.sh`` probes the drawn arrangement, pass included (``tests/trim_charge_test.py``); the study
       varied pass (0.3 to 1.2 um a finger), pull-down (none to 0.3 um) and unit together (doc/studies/trim_dac.md).
     - fixed
   * - R24
     - The trim bench's plain sum of bit moves misses a compressing curve, and 500 cycles leave no room to widen:
       a parabola with 1.65 mV of INL puts codes 25 to 31 2.3 to 4.3 mV off the sum.
     - high
     - Growing searches about each code's prediction (single bits from the unit step, the others from the sum of
       their bits' moves scaled by the ratio at the last code of the same sign), bisected to 0.0625 mV within
       160 mV of code 0, 600 cycles, each search first settling one cycle at a new code (commit 783367d). The
       calibration picks its code from the trim curve, which the offset deck includes (``char/trim_curve.py``).
     - ``tests/bench_test.py``: a compressive curve with 1.65 mV of INL on one sign and 0.8 mV on the other, both
       orders, reads its INL within 0.1 mV in 443 and 449 cycles (commit 47977d3); a carry of +9 mV into bit 3 on a 95 mV DAC, carry
       steps of -0.3 and +0.1 mV, ranges of 39.9 and 40.1 mV, reach at 159.5 and 160.5 mV; the curve pick leaves
       0.25 mV on the compressive DAC where a straight pick leaves 1.83 mV. ``tests/trim_curve_test.py``. On the
       block the bench gives figures at every corner, on the placeholder DAC (``signoff run
       signoff/comparator.toml`` at commit 47977d3) and on the gate-switched DAC (commit 0f207f9).
     - fixed
   * - R25
     - The DAC's junctions load the branch nodes and the tail at every code: 0.15 um fingers moved ss_hot from 592
       to 623 ps, and 0.3 um fingers would double that.
     - medium
     - Units as narrow as the step allows; the DAC may cost at most 30 ps at ss_hot; its junctions count in the
       decision-time prediction.
     - Not met: the drawn DAC costs 35.0 ps at ss_hot (627.0 against 592 ps, ``signoff run`` at commit
       0f207f9), the units' drains and the branch nodes' longer wiring. The ``decision_time`` row is met. Narrower
       units were tried (W 0.15 um, 268 extracted devices) and cost more CPU than R22 allows.
     - open

Faults found after sign-off
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 27 8

   * - id
     - failing case
     - severity
     - fix, or why none
     - covered by
     - state
   * - K1
     - Kickback 23.7 mV at ff_cold with 400 mV of input.
     - high
     - Three attempts (input neutralisers on ``ck`` or a delayed ``ck``) left it over 15 mV or cost 83 fJ.
     - ``kickback``, ``kickback_codes``
     - open
   * - C1
     - At ss, -40 C: 702.95 ps; the carry from -16 to -15 stepped back 0.29 mV.
     - medium
     - Wider clock-buffer evaluation edge: 687.7 ps. Wider gate passes mended the carry but broke residual.
     - ``decision_time``, ``trim_monotonic_ss_cold``
     - time mended, trim open
   * - D1
     - At ss, -40 C with a ``sg13g2_inv_4`` clock driver and 500 ohm, 200 fF inputs: 707.5 ps.
     - low
     - Output PMOS 0.75 to 1.3 um: 672.2 ps (CI run, a6c8bab). Wider ones rerouted the DAC or ``x2``.
     - ``decision_time``
     - fixed
   * - D2
     - One sample failed ``residual`` with 500 ohm, 200 fF references. At ss, -40 C full-scale codes' memory is
       well over 0.3 mV.
     - low
     - doc/comparator.md asks for stiff references and says ``memory`` covers code 0 only.
     - issue 31's runs
     - documented

Second review of the plan (issue 5)
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 27 8

   * - case
     - failing case
     - severity
     - fix, or why none
     - covered by
     - state
   * - 1
     - A common-mode dip lifts both outputs before the latch decides, and a bench that times the first crossing
       reports a false early decision.
     - high
     - The decision bench times the right output's last rising 50 % crossing and prints no figure when the wrong
       output passes 0.2 vdd. The output inverters are skewed (NMOS 1.5 um, PMOS 1.3 um) so that they switch
       below the latch nodes' dip.
     - ``tests/bench_test.py``: glitches to 0.19, 0.21 and 0.6 vdd, a right output that glitches first.
       ``signoff run signoff/comparator.toml`` at commit 91577ae met ``decision_time`` at all three corners in
       continuous operation with the check in force.
     - fixed
   * - 2
     - Long-channel or stacked trim units cannot set their current within one evaluation, so they act as a
       capacitance.
     - high
     - Short units at reduced gate bias, the step sized from the charge drawn during integration, and a run with each
       channel split into segments. Sizing from charge is written (``src/sizing/trim.rs``, ``char/trim_charge.sh``).
       On the unmerged redesign the units drew no net charge within the latch's integration window, so the sizing
       does not describe it, and the split-channel run (four segments of L 0.15 um) read 2.6 mV of range against
       55.6 mV, a short-channel effect of the segments rather than of settling (doc/studies/trim_dac_redesigns.md,
       First redesign). The split-channel run is dropped: its short segments carry the halo threshold of a short
       channel, so it tests the model, not the unit's settling. The gate-switched DAC's units draw their charge
       within the window, and the charge sizing with the extracted wiring agrees with the extracted trim bench within
       4 % at tt.
     - ``tests/sizing.rs``, ``char/trim_charge.sh`` (doc/studies/trim_dac.md, Hand check).
     - fixed
   * - 3
     - No row applies a reference difference, so a swapped or dead reference pair passes every row.
     - high
     - The project's bench ``reference`` and row ``reference_follow``: the trip point must move by 100 mV within 10 mV
       when refp - refn goes to +100 mV and to -100 mV.
     - Met at all three corners in continuous operation, largest error 2.48 mV at ff_cold (commit 91577ae). A
       swapped and a dead reference give no figure on the behavioural comparator (``tests/bench_test.py``).
     - fixed
   * - 4
     - The Verilog-A model has both trim pins and a ``code`` parameter, and a model that ignores the pins breaks a
       user's calibration loop.
     - high
     - Decode the signed code from the trim pins, no parameter. Compare the trip point with the transistor level at
       one positive and one negative code.
     - The rule is in the reason of ``renvik:view:veriloga``. The model is not written.
     - open, no issue yet

Tests that could not fail (issue 7, part 11)
--------------------------------------------

Each case was found by reading the tests and probing them on scratch copies.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 27 8

   * - case
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - \(a)
     - The behavioural comparator's delay did not depend on overdrive, so halving or doubling ``vod`` in the
       decision body passed every check.
     - high
     - Delay ``tdelay + tau ln(1 mV / |vd - vos|)`` with tau 100 ps, and the delay expected at 2 mV about the
       bench's own trip point.
     - ``tests/bench_test.py``: every decision case, and ``decision: vod 1 mV is slower than vod 2 mV``.
     - mended
   * - \(b)
     - A first trial that decided nothing was taken as the trip point: a model undecided within 1 mV of
       vos = 0.5 mV gave ``trip_mv`` 1.37 and a ``tdec_ps``.
     - high
     - A trial that decides nothing must be confirmed by decisions of both signs just below and above it; a dead
       band gives no figure.
     - ``tests/bench_test.py``: the dead-band cases of the decision, memory and offset benches (undecided within
       1 mV of the trip point).
     - mended
   * - \(c)
     - The fault ``guard_ring_gap`` said only "gap", so any failing run whose output held the word passed it, a
       Python traceback through ``gap_pieces`` included. ``renvik:rule:guard_ring`` asked only that the rule file
       exist.
     - high
     - The rule exits 2 on an unexpected exception with a line that names no function, and prints a verdict line
       of its own for a gap, which the fault now says. ``renvik:rule:guard_ring`` runs the rule on
       ``build/comparator/comparator.gds``, so a missing GDS or a crash is a miss.
     - ``tests/guard_ring_test.py``: ``crash_in_gap_search_exits_2_without_gap``, the garbled-GDS cases (no 'gap' in
       their output), the gap cases (the verdict line).
       ``tests/pending.rs``: ``guard_ring_rule_runs_the_rule_on_the_gds``,
       ``guard_ring_rule_fails_on_a_file_that_is_not_gds``.
     - mended
   * - \(d)
     - Two tests of the specification reader looked for "min" and "figure" in a message that begins with a file
       path holding those words.
     - low
     - The words are looked for only in the text after the path and line, the two tests assert the message's
       whole wording and its line, and the temporary files' names hold none of the words.
     - ``tests/spec.rs``: ``min_and_max_on_one_row_fails``, ``row_without_figure_fails``.
     - mended
   * - \(e)
     - Two GDS tests called only gds21's reader, which Renvik does not use.
     - low
     - Both now call Renvik's writer (``src/write/gds.rs``), which must fail with an error that names the path.
     - ``tests/views.rs``: ``gds_writer_fails_in_missing_folder``, ``gds_writer_fails_on_a_folder_of_the_same_name``.
     - mended
