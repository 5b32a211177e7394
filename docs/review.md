# Review table

Each finding of the design review of the architecture (first round) with the test or run that covers it, or
'open' with the reason and the issue part that will cover it. Issue numbers are those of the project's issue list.

| id | finding | covered by | state |
|---|---|---|---|
| R1 | A trim DAC unit with its gate at a logic level is far too strong. | The DAC's units are sized and benched in the issue after issue 3; issue 3 draws them at a placeholder size. | open |
| R2 | Calibration from the predicted trim step fails the residual row on large-offset samples. | The offset bench with per-sample calibration is not built yet (signoff/pending: `comparator:spec:residual`). | open |
| R3 | An ideal clock source under-reads clock energy. | Issue 3 puts the clock buffer on `vdd` inside the block; the energy bench is not built yet (`comparator:spec:energy`). | open |
| R4 | Current after the decision is missing from the energy model. | The energy model and bench are not built yet. | open |
| R5 | One deck per bench cannot serve both designs. | Thin decks: `tb/pair/pair_match.sp` includes the body `tb/pair_match.inc`; `tb/comparator/decision.sp` includes `tb/decision.inc` (issue 3). | open until `tb/comparator_le200/` exists |
| R6 | report.json holds one worst figure a row. | `renvik check-prediction` is not written yet (`renvik:prediction:*`). | open |
| R7 | The CPU budget was priced on the schematic. | Issue 3 records the extracted device count and the CPU seconds of one decision run here. | open |
| R8 | A search that stops at its budget prints a figure whether or not it converged. | The decision bench prints no figure without a bracketed trip point (tests/bench_test.py, issue 3); the offset and trim benches are not built yet. | open |
| R9 | A listed own key never fails. | `renvik pending` fails on a stale listed key and on an unlisted miss (tests/pending.rs, issue 3). | open until issue 3 lands |
| R10 | The noise bench overruns the run limit. | The noise bench is not built yet (stretch row). | open |
| R11 | Release 2 had no budget share. | Release 2 is not started (`comparator_ti4:design`, `flash3:*`). | open |
| R12 | Two full sign-off runs of the variant take about three hours. | The variant is not sized yet. Issue 2 iterated with `signoff run signoff/pair.toml --only drc,lvs,pex,lef`. | open |
