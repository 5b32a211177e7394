# Gate-switched trim DAC

The study behind the trim DAC in the block (doc/comparator.md, Trim DAC and calibration). Each unit's drain stays on
its branch node at every code, its source sits on a clock-switched tail, and only its gate is switched, by static
trim logic, to a bias when the bit is set and to `vss` otherwise. The three redesigns before it are in
doc/studies/trim_dac_redesigns.md.

## The DAC as drawn

| part | devices, each side | size |
|---|---|---|
| units | bit 0 one finger in half a; bit k (1 to 4) two halves of 2^(k-1) fingers each, 31 fingers | NMOS W 0.3 um, L 0.5 um a finger |
| gate passes | one a half, on the trim bit, from the half's reference node | NMOS 1.2 um a unit finger, L 0.13 um, fingers of at most 4.8 um |
| gate pull-downs | one a half, on the inverse trim bit | NMOS 0.3 / 0.13 um |
| reference switches | a pass on the side's sign bit from the reference input to each reference node, and a pull-down | NMOS 4 x 2 um and 0.3 um, L 0.13 um |
| trim logic (shared) | sign inverter, five bit inverters | 1.2 / 2.4 um, 0.3 / 0.3 um |

Half a of every unit takes its gate level from the side's own reference input (`refp` on side 1) and its current
from `tail_in`; half b takes `refn` and `tail_ref`. The two halves' currents add up to about twice the current at
the references' common mode, so the step does not follow refp - refn to first order, and both tails carry the same
DAC. Each half is one multi-finger device. The sizing's hand check is below.

## Schematic study

`char/trim_dac_study.py` rewrites the DAC devices of the description's netlist (`renvik netlist comparator --build
build/study`) for each variant, runs the trim bench at every corner, writes the tt curve as the offset deck's
include, then runs `offset` (40 samples), `reference` and `energy` at tt and `memory` and `decision` at ss_hot, all
through `signoff sim --schematic`. Every run was made on 2026-12-20. The rows `lean_l045` and `lean_l05` were rerun
on the tree of commit 0f207f9 (`python3 char/trim_dac_study.py lean_l05 lean_l045 --jobs 2`), whose trim deck still
took its prediction from a straight 50 mV curve that the script wrote first; the reruns moved no figure by more than
0.15 mV. Every other row was run in the working tree before that commit, whose sign inverter was 0.3 / 0.6 um. The
first two groups ran on earlier states of the script, whose arrangements it no longer builds, so their figures are
as the script printed them and are not reproducible from a commit. The script's other variants (`l035`, `l042`,
`tail_in`, `single_l042`, `single_pass03`, `single_pass48`) were not run.

The columns: range at tt, ss_hot and ff_cold, the least step and INL at the worst corner, offset sigma over 40
samples, worst residual with the curve pick (samples over 2 mV), `follow_err_mv` at code 0, the trim range at
refp - refn of +-100 mV (`range_ref_mv`), memory and decision time at ss_hot and energy at the worst code (tt).

| variant | range (mV) | least step, INL (mV) | sigma (mV) | residual (mV) | follow, range_ref (mV) | memory (mV), tdec (ps) | energy (fJ) |
|---|---|---|---|---|---|---|---|
| placeholder DAC (commit 1d57581) | 1.2, 2.9, 0.4 | -8.67, 13.8 | 7.69 | 15.38 (24) | 0.02, 0.2 | 0.10, 414.0 | 295.3 |
| **Transmission-gate passes, one unit of W 0.15 um fingers a bit** | | | | | | | |
| split tail, L 0.35 um | 74.9, 66.9, 94.4 | 0.84, 5.27 | 9.28 | 2.15 (1) | 0.02, 69.1 | 0.10, 418.7 | 240.7 |
| all units on `tail_ref` | 54.0, 49.5, 60.4 | -2.26, 9.07 | 9.00 | 1.39 (0) | 9.30, 39.7 | 0.10, 417.2 | 239.9 |
| W 0.3, L 0.7 um | no figure | | 9.76 | 22.13 (32) | | | |
| split tail, W 0.3, L 0.7 um | 9.6, 5.8, 6.0 | -1.19, 3.11 | | | | | |
| 1 Mohm divider of long NMOS, 2 x 2 um MOS capacitor | -1.5, -2.3, -1.9 | -17.09, 18.5 | | | | | |
| **NMOS passes** | | | | | | | |
| all units on `tail_in` | 72.5, 64.5, 89.6 | 1.66, 7.03 | 7.67 | 1.94 (0) | 10.50, 48.7 | 0.10, 420.1 | 241.0 |
| split tail, L 0.35 um | 79.0, 70.3, 99.0 | 1.71, 5.46 | 7.41 | 2.33 (2) | 0.02, 67.9 | 0.10, 418.7 | 240.8 |
| split tail, L 0.42 um | 62.6, 53.7, 79.0 | 0.88, 5.26 | 7.41 | 2.14 (1) | 0.02, 46.9 | 0.10, 418.7 | 243.7 |
| split tail, L 0.45 um | 55.3, 46.4, 69.9 | 0.59, 5.16 | 7.41 | 1.50 (0) | 0.02, 38.2 | 0.10, 418.7 | 244.9 |
| bias from two short NMOS between the references, no capacitor (`cm`) | 60.9, 37.5, 107.4 | -16.86, 13.0 | 9.15 | | 9.96, 61.8 | 0.10, 419.6 | |
| `cm_r40k`, a variant of `cm` whose settings the script no longer holds | 42.0, 34.2, 85.4 | -31.05, 18.1 | | | | | |
| **Halves a and b (today's script)** | | | | | | | |
| `base`: W 0.15 um fingers, L 0.45 um | 57.1, 48.1, 71.8 | 0.64, 5.47 | 7.41 | 1.82 (0) | 0.02, 68.1 | 0.10, 418.7 | 245.0 |
| `single`: each half one finger of W 0.15 um times its fingers | 53.6, 56.6, 51.6 | -0.03, 4.78 | 7.41 | 1.48 (0) | 0.02, 65.8 | 0.10, 422.4 | 247.2 |
| `single_lean`: as `single`, no pull-down | 54.0, 56.9, 52.0 | -0.09, 4.88 | 7.43 | 1.48 (0) | 0.02, 65.6 | 0.10, 422.4 | 247.2 |
| `single03_l08`: each half one finger of W 0.3 um times its fingers, L 0.8 um | 16.7, 18.3, 5.0 | -5.62, 7.08 | 7.66 | 12.11 (11) | | 0.10, 436.8 | 305.2 |
| `single03_l09`: the same at L 0.9 um | 1.3, 1.1, -13.3 | -6.75, 11.8 | 7.66 | 26.80 (22) | | 0.10, 436.8 | 311.2 |
| `single03_l09_pass`: the same with 1.2 um of pass a unit finger | -0.4, -8.1, -7.3 | -1.50, 15.3 | 7.65 | 30.53 (29) | 0.02, 0.3 | 0.10, 436.7 | 310.5 |
| `lean_l045`: W 0.3 um fingers, bit 0 in half a alone, L 0.45 um | 45.9, 44.1, 48.9 | 1.11, 3.41 | 7.83 | 1.14 (0) | 0.52, 55.1 | 0.10, 418.7 | 242.9 |
| `lean_l05`: the same at L 0.5 um (drawn) | 36.7, 33.5, 38.9 | 0.73, 3.04 | 7.83 | 1.09 (0) | 0.52, 46.3 | 0.10, 418.7 | 244.8 |
| `lean_l055`: the same at L 0.55 um | 27.5, 23.0, 29.2 | 0.13, 2.59 | 7.83 | 0.92 (0) | 0.52, 37.7 | 0.10, 418.7 | 246.8 |

What the rows showed:
- A divider between the references recovers over about 50 ns after each code change on a probe, so the trim
  bench's trials at a new code meet a gate that is still settling and the curve comes out backwards. Without a
  capacitor the short divider's node moves with every evaluation's kick, and the curve is not monotonic. We kept
  the reference inputs as the bias, split into halves, which follow the common mode at a `follow_err_mv` of 0.02 to
  0.52 mV.
- Every unit on `tail_in` made the input pair's tail slower than the reference pair's, so the trip point followed
  refp - refn 10.5 % short; every unit on `tail_ref` did the same the other way and stepped backwards at ss_hot. The
  split tail keeps both tails alike.
- A half drawn as one wide finger (`single`) does not scale with its width against bit 0's narrow finger, and its
  curve steps backwards at ff_cold. Fingers of one width (`lean`) keep the bits' weights in ratio, with an INL of
  2 to 3.4 mV, which the curve pick takes out.
- W 0.3 um fingers (`lean`) read 7.83 mV of offset sigma against 7.41 mV for W 0.15 um fingers, within the 11 %
  standard error of 40 samples, and their drawing extracts to 190 devices against 268 (R22), so the drawn DAC uses
  them.
- L sets the range: 45.9, 36.7 and 27.5 mV at tt for L 0.45, 0.5 and 0.55 um on the schematic. The extracted block
  moves about 1.6 times as far (below), so the schematic's range under the 40 mV row is not the block's.

## Extracted builds

Each was run with `signoff sim signoff/comparator.toml BENCHES --corner C -j 6 --out build/runs/extN` on 2026-12-20.
The first three are drawings of the working tree that were not committed; the last is commit 0f207f9.

| build | trim range (mV), tt, ss_hot, ff_cold | least step (mV) | INL (mV) | trip0 (mV) | tdec ss_hot (ps) | what it showed |
|---|---|---|---|---|---|---|
| ext1: W 0.15 um fingers, L 0.45 um, a strip a finger, 268 devices | 81.3 at tt | 0.07 | 4.14 | -5.5 | | 2.9 to 3.6 s a cycle, too costly |
| ext2: W 0.3 um fingers (lean), L 0.45 um, 190 devices | 60.4, 60.4, 79.7 | -2.82, -2.71, -0.25 | 5.25 | +11.6 to +16.0 | | the latch and branch nodes' crossings of the axis left 12 to 16 mV of systematic offset, and the carries stepped backwards |
| ext3: as ext2, `x1` and `b2` routed first | 67.9, 60.1, 74.2 | 0.28, -2.37, 0.76 | 5.42 | -3.3 to -3.7 | 625.5 | side 1's carries stepped backwards at ss_hot, where the 0.3 um sign inverter let `trim_pos` droop under each evaluation's kick |
| ext4: sign inverter 1.2 / 2.4 um, L 0.5 um (commit 0f207f9) | 57.8, 56.9 | 0.92, 1.16 | 3.54, 2.07 | -2.1, -2.4 | 626.7 | monotonic at tt and ss_hot, the range 17 mV over the row |

ext4 ran trim, decision and memory at tt and ss_hot. The sign-off run at commit 0f207f9 measured the same design at
every corner (doc/comparator.md, Results): 57.8, 56.7 and 63.1 mV of range and least steps of 1.12, 1.14 and
1.02 mV at tt, ss_hot and ff_cold. Its tt curve is the committed trim curve. Against ext4's curve, whose searches
started from another prediction, codes -25 and -24 differ by 0.44 and 0.49 mV and every other code by at most
0.16 mV. So a code's trip point depends on the trials before it by up to half a millivolt, more than the 0.3 mV
that `make check-trim-curve` allows. The trim and reference decks therefore fix their prediction (`trim_step`,
1.936595 mV, ext4's mean step) instead of reading it from the committed curve, and a run of the same design repeats
the same trials.

Probes on the sign-off run's extracted netlist at tt (2026-12-20, decks under `/tmp`, not committed) found the
cause. A trace of the sign-off run's trim deck shows that at code -24 the first trial, just after the change from
code +24, decided below the trip point at -51.57 mV, and every later trial bracketed the trip point above it, so the
bench read -51.54 mV. The memory bench run at code -24 (conditioned trip points -52.00 and -52.03 mV) agrees with
ext4's -52.03 mV. A transient with the input held at -51.76 mV decides wrongly in the first cycle after the code
changes from +24 to -24 and rightly from the second on, while the same 100 mV input step at a fixed code decides
rightly at once. In that first evaluation both tails start 6.5 and 7.8 mV lower and the branch nodes 5 to 6 mV
lower than from the second cycle on: the tails and branch nodes float during reset and settle slowly once the set
of enabled units on the tails changes. The side's reference nodes and gates settle within the first reset. A
converter holds its code, so its decisions are not affected, but the trim bench's first trial at each code is.

Fixing the prediction did not make runs repeat: the extracted netlist's node order differs from one extraction to
the next, and CI's run on a clean clone of commit f07e5f6 read code -24 at -52.01 mV, 0.47 mV from the committed
curve, so `make check-trim-curve` failed. Commit 783367d gives every growing search one settling cycle at each new
code, whose decision it does not use. With it the trim bench at tt reads the same curve within 0.098 mV on three
extractions of the same layout (`signoff sim signoff/comparator.toml trim --corner tt --out build/runs/settle_a`
and its deck on the netlists of the sign-off run and of CI's run, 2026-12-21), code -24 reads -52.03 mV as the
memory bench does, and the run takes 510 cycles instead of 448. The committed curve is now that run's. With it the
offset bench at tt (`signoff sim signoff/comparator.toml offset --corner tt --out build/runs/settle_offset`) leaves
0.02 to 1.21 mV of residual over the 40 samples, whose offset sigma is 6.82 mV. That sigma is one draw, known to
about 11 %, and other fixed-seed draws of this layout read close to the 10 mV limit.

The trim bench with the settling cycle (`signoff sim signoff/comparator.toml trim reference --corner ss_hot,ff_cold
--out build/runs/settle_corners` and the tt run above) reads 57.8, 56.7 and 63.2 mV of range, least steps of 1.06,
0.96 and 1.08 mV and INL of 3.52, 2.12 and 5.18 mV at tt, ss_hot and ff_cold, in 510, 512 and 521 cycles. The
reference bench in the same run reads `range_ref_mv` of 75.6 and 74.5 mV at ss_hot and ff_cold in 130 cycles; the
sign-off run's 60.2 mV at ss_hot had met the first-cycle error at code -31.

Of three extracted attempts, only the third (ext4) met `trim_monotonic`. In the sign-off run the DAC costs 35.0 ps
of decision time at ss_hot (627.0 against 592.0 ps for the block before it), over the 30 ps that review finding R25
gives it. The units' 31 drains a side on the branch nodes and the branch nodes' longer wiring (25.0 and 24.9 fF on
`b1` and `b2`, against 21.2 and 22.0 fF at commit 05977b9) are most of it. The `decision_time` row (700 ps) is met.

## Hand check

`char/trim_charge.sh` measures, at code +17, the charge that bits 0 and 4 draw from their branch node during
integration and the charge per mV of input that a replica of the input pair delivers in the same window
(doc/comparator.md, Trim DAC and calibration). On the description alone it gives a step of 1.210, 1.179 and
1.241 mV at tt, ss_hot and ff_cold, within 3 % of the schematic trim bench's mean step at tt (1.182 mV, `lean_l05`).
The extracted block's mean step is 1.937 mV at tt, 60 % more. With the extracted wiring of the branch nodes and
tails added (`renvik wiring` on ext4's netlist: 25.0 and 24.9 fF on `b1` and `b2`, 16.5 and 16.2 fF on the tails,
`bash char/trim_charge.sh WIRING`), the window grows from 109 to 150 ps at tt and the step to 1.867, 1.814 and
2.019 mV. That is within 4 % of the extracted bench at tt (1.937 mV) and 1 % at ss_hot (56.9 / 31 = 1.835 mV). The
units' gates sit at a fixed level while their sources fall with the tail, so their current grows through the
window: in a window 1.4 times as long a unit finger's charge grows 3.1 times (0.070 to 0.214 fC at tt), while the
pair's charge per mV only doubles (0.058 to 0.115 fC).

`src/sizing/trim.rs` sizes from these charges (`tests/sizing.rs`, `the_drawn_dac_from_its_measured_charges`): one
finger gives 56.3 mV at ss_hot, over the 48 mV target, and 1.48 mV of residual at tt, under the 1.6 mV target, so
the least unit is the drawn one finger. From the charges without wiring no unit meets both targets (one finger
36.6 mV at ss_hot, two fingers 1.76 mV of residual), which is why the schematic alone would have asked for a
shorter unit.

## Fault

`tests/faults/trim_msb_open.patch` leaves both halves of bit 4, 16 of the 31 fingers a side, with their drains on
a net of their own. Codes 16 to 31 then move the trip point no further than codes 0 to 15, 15/31 of the range, so
`trim_range` fails while the weakest corner's range stays under 82.7 mV. In the sign-off run at commit 0f207f9 it
left 31.0, 30.1 and 34.7 mV at tt, ss_hot and ff_cold, 53 to 55 % of the clean block's range, and was caught. Its
three trim runs took about 68 CPU-minutes and 45 minutes of the run's wall time, so the fault is now planted only
at a release (`release = true`) and stays on `signoff/pending` until an extracted cycle is cheaper.

## Cost

The memory bench at tt on one ngspice thread (26 cycles, `ngspice -b run.sp` of the sign-off's run folder under
`/usr/bin/time`, 2026-12-20): 67.4 CPU-seconds on ext4, 2.59 s a cycle, against 18.2 s (0.70 s a cycle) for the block
of commit 9a2636a with the placeholder DAC on the same machine, from a run folder of `signoff sim
signoff/comparator.toml memory --corner tt`. The 0.36 s of doc/studies/simulation_cost.md was measured on the block
of commit 05977b9. The extracted netlist has 190 devices, 1167 resistors and 2449 capacitors against 82, 584 and 1123.
Most of the new cost is in the supplies: 460 of the resistors are on `vss` and 79 on `vdd`. A probe that joined
every piece of `vss` into one node ran the same deck in 38.7 s, and one that joined `vss` and `vdd` in 28.2 s.
So the next cut of the drawing is the supplies' meshing (the ptap ties and guard rings of the DAC rows), not the
nets of the DAC itself.

The sign-off run at commit 0f207f9 (`signoff run signoff/comparator.toml -j 6` under `taskset -c 0-5`, timed by
`/usr/bin/time`) took 83 min 2 s and 277.4 CPU-minutes, against 66.1 CPU-minutes for the placeholder block at
commit 47977d3 and the 55 that review finding R22 allows. The spec runs took 38 minutes and the faults 45, nearly
all of it `trim_msb_open`.
