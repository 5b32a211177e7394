# Review table

Each finding of the design reviews of the architecture, with the test or run that covers it, or 'open' with the
reason and the work that will cover it. Issue numbers are those of the project's issue list. Runs named here were
made on 2026-12-19 at commit f29d340 unless the row says otherwise.

## First round (the design review of the architecture)

| id | finding | covered by | state |
|---|---|---|---|
| R1 | A trim DAC unit with its gate at a logic level is far too strong. | The DAC's units are drawn as short devices (L 0.75 um) whose gates sit at the reference inputs, so a unit's current follows the pair's own bias (`MDU*` in `src/comparator.rs`); a logic-level switch (`MDS*`) is in series. The unit is sized and benched in the next issue; no trim figure exists yet. | open |
| R2 | Calibration from the predicted trim step fails the residual row on large-offset samples. | The offset bench with per-sample calibration is not built yet (`comparator:spec:residual` in `signoff/pending`). | open |
| R3 | An ideal clock source under-reads clock energy. | The block holds its clock buffer on `vdd` (`MC1N`, `MC1P`, `MC2N`, `MC2P`). The energy bench is not built yet (`comparator:spec:energy`). | open |
| R4 | Current after the decision is missing from the energy model. | The kickback-path PMOS (`MK1`, `MK2`) draw the losing branch's current from `vdd` after the decision. The energy model and bench are not built yet. | open |
| R5 | One deck per bench cannot serve both designs. | Thin decks include the bench bodies: `tb/pair/pair_match.sp`, `tb/comparator/decision.sp`, `tb/comparator/reference.sp`. `tb/comparator_le200/` does not exist yet. | open until the variant exists |
| R6 | report.json holds one worst figure a row. | `renvik check-prediction` is not written yet (`renvik:prediction:*`). | open |
| R7 | The CPU budget was priced on the schematic, in cycles. | The extracted comparator holds 76 devices (59 `sg13_lv_nmos`, 17 `sg13_lv_pmos`, the pairs' four dummies among them), 562 resistors and 1267 capacitors (`build/signoff/comparator/netlists/comparator.spice` of `signoff run signoff/comparator.toml`). One decision run at tt took 33 CPU-seconds for 11 cycles (`ngspice -b run.sp` in signoff's run folder `build/signoff/comparator/spec/decision/tt_vod_0.002/`, timed with `/usr/bin/time`), 3.0 s a cycle (ngspice on one thread, step at most a 200th of the period). That is 16 to 20 times the review's 0.15 to 0.19 s a cycle: the RC extraction, not the device count, sets the cost. The full `signoff run signoff/comparator.toml -j 6` took 2 min 23 s wall and 13.6 CPU-minutes, faults included. | open: the budgets of the benches still to come must be priced at about 3 s a cycle, or the extraction thinned |
| R8 | A search that stops at its budget prints a figure whether or not it converged. | The decision and reference benches print no figure without a bracketed trip point, a full-length run and a decision at both ends of the bracket (`tests/bench_test.py`: a 45 mV offset, a cut run, an output that never rises, both outputs high, swapped outputs). The offset and trim benches are not built yet. | open until those benches exist |
| R9 | A listed own key never fails. | `renvik pending` fails on a stale listed key and on an unlisted miss (`tests/pending.rs`); `make test` runs it after `signoff run signoff/comparator.toml`. | covered |
| R10 | The noise bench overruns the run limit. | The noise bench is not built yet (a stretch row). | open |
| R11 | Release 2 had no budget share. | Release 2 is not started (`comparator_ti4:design`, `flash3:*`). | open |
| R12 | Two full sign-off runs of the variant take about three hours. | The variant is not sized yet. Issue 3 iterated with `signoff run signoff/comparator.toml --only drc,lvs,pex` and `signoff sim signoff/comparator.toml decision`. | open |

## Second round (cases from a second review of the plan, issue 5)

| case | finding, in short | covered by | state |
|---|---|---|---|
| 1 | A common-mode dip can lift both outputs before the latch decides, and a bench that times the first crossing reports a false early decision. | The decision bench times the right output's last rising 50 % crossing and prints no figure when the wrong output passes 0.2 vdd during evaluation (`tests/bench_test.py`: glitches to 0.19, 0.21 and 0.6 vdd, a right output that glitches first). The output inverters are skewed (NMOS 1.5 um against PMOS 0.75 um) so that their threshold lies below the latch nodes' common-mode dip. `signoff run signoff/comparator.toml` met `decision_time` at all three corners with that check in force. | fixed |
| 2 | Long-channel or stacked units cannot set their current within one evaluation. | The units are short (L 0.75 um) and biased from the reference inputs, not from a logic level. Sizing the step from the charge drawn during integration, and a check with the channel split into segments, belong to the DAC's issue (`comparator:spec:trim_range` names it). | not built yet |
| 3 | No row applies a reference difference, so a swapped or dead reference pair passes every row. | The project's bench `reference` and row `reference_follow` (`signoff/comparator.toml`): the trip point must move by 100 mV within 10 mV when refp - refn goes to +100 mV and to -100 mV. Met at all three corners (largest error 4.26 mV at tt). On the behavioural comparator a swapped and a dead reference give no figure, so the row fails (`tests/bench_test.py`). | fixed |
| 4 | The Verilog-A model has both trim pins and a `code` parameter. | The rule, decode the signed code from the trim pins and test one positive and one negative code against the transistor level, is in the reason of `renvik:view:veriloga`. | not built yet |
