# Renvik

Renvik sizes reference-pair dynamic latched comparators with offset trim on IHP SG13G2 at 1.2 V. It lays them out,
signs them off and writes a SPICE netlist, GDS, LEF, xschem symbol, Verilog-A model and datasheet. Renvik itself is a
Rust crate (`renvik`, library and binary). The plan is the architecture document; the specification is the locked
limits files in `signoff/`.

Built so far:
- the typed device description (`src/device.rs`) and the typed specification (`src/spec.rs`);
- the SG13G2 MOS generator, the ptap and ntap guard-ring generators, routable strips and a grid router
  (`src/layout/`);
- the matched NMOS pair `pair`, the subcell of the comparator's input and reference pairs, signed off by
  `signoff run signoff/pair.toml`;
- the comparator `comparator`, laid out whole from its description, hand-sized, with a reset whose memory of the
  last decision meets the `memory` row at code 0 and a gate-switched trim DAC that meets the trim rows after
  extraction; its kickback is over 15 mV at 200 and 400 mV of input, and at ss, 1.2 V, -40 C its trim curve is
  not monotonic (Known misses); `signoff run signoff/comparator.toml` ends in `SIGNOFF OPEN`, every open item on
  the pending list;
- the benches in continuous operation (`tb/continuous.inc`): memory, decision, reference, the integrator offset
  loop with its calibration, its slow-ramp cross-check and its checks, trim, energy and kickback, each tested on a
  behavioural comparator;
- the per-net wiring report `renvik wiring`, the trim DAC's sizing from charge (`src/sizing/trim.rs`) and the
  characterisation scripts in `char/`;
- the trim curve as a committed view (`views/comparator/trim_curve.csv`, `make trim-curve`), held to the sign-off
  run's curve by `make check-trim-curve`;
- the guard-ring rule (`rules/guard_ring.py`, `make check-guard`) and three planted faults (`tests/faults/`);
- `renvik pending`, the check of Renvik's own keys in `signoff/pending`.

Everything not built or not met yet is listed in `signoff/pending`, a row each, with its reason. The design, its
benches and its figures are described in `doc/comparator.md`, and each study behind them has a short report of its
own under `doc/studies/` (Documents below).

## Commands

On a fresh machine of the project's kind, from the repository's root:

    make          # builds the views of the default cell (pair): build/pair/, then views/pair/
    make test     # passes the tests: cargo tests, rule and bench tests, `signoff run` on pair and comparator,
                  # then `renvik pending`, the trim curve's check and the per-net wiring (`make wiring`)

`.ci/run` installs what it uses and runs `make test` with an empty HOME. On 2026-12-22 `taskset -c 0,1 bash .ci/run`
on a fresh clone of commit 9d2a10b passed in 50 min 43 s and 100.2 CPU-minutes, over the 30 minutes that we keep as
our own target; the comparator's sign-off rows took 2801 s of it. At the same time a second clone passed on the
other six cores (`taskset -c 2-7`) in 17 min 42 s and 94.2 CPU-minutes. On 2026-12-21 a run on all 8 cores at
commit a6c8bab took 33 min 58 s and 221.0 CPU-minutes.

Other targets:
- `make build CELL=pair` (or `CELL=comparator`) writes `build/CELL/CELL.{spice,lef,gds}`; `make views CELL=...`
  copies the SPICE and LEF views into `views/CELL/`, where they are committed.
- `make wiring` prints each net's wiring capacitance in the netlist that the comparator's sign-off extracted
  (`build/signoff/comparator/netlists/comparator.spice`), the matched pairs' differences, the switched nets'
  total and the grand total, which counts each capacitor once, as `comparator.wiring_fF` does; `make test` prints
  it after the sign-off. `renvik wiring NETLIST` does the same for any extracted netlist of one subcircuit.
- `make check-guard` runs the guard-ring rule on `build/comparator/comparator.gds` (`GDS=` names another file);
  `make test-guard` and `make test-benches` run the rule's and the bench bodies' tests.
- `make trim-curve` writes `views/comparator/trim_curve.csv` and the offset deck's include from the trim bench's run
  at tt (`TRIM_RUN`, by default the comparator's sign-off run); commit both after a change to the DAC. `make
  check-trim-curve` fails when that run's curve is more than 0.3 mV off the committed one at any code; `make test`
  runs it after the sign-off.
- `SIGNOFF_JOBS` sets `-j` of `signoff run`, by default the machine's core count (`nproc`).
- `make lock` copies the lead's locked files (`../shared/lock/`) into the project, all but the pending list.

## Tools

The project needs these tools on PATH; `.ci/run` fails at once if one is missing:
- `signoff`, the sign-off command. It judges what the project built. Only a last line of `SIGNOFF PASS` is signed
  off; `SIGNOFF OPEN` means that all that failed is on the pending list, and is not a sign-off.
- ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT/ihp-sg13g2`, Magic and Netgen (used by `signoff`),
  KLayout, and `$PYTHON_EXE`, a Python 3 with the `klayout` module.
- Rust with cargo. Under an empty HOME, cargo needs `RUSTUP_HOME` (`.ci/run` sets it).
- OpenROAD (`openroad`): a test reads the written LEF with its `read_lef` after the kit's technology LEF
  (`sg13g2_tech.lef` under `$PDK_ROOT`, or under `$FLOW_HOME` if that is missing) and checks every pin's direction
  and use and the macro's size.

The crate uses gds21 and lef21 for GDS and LEF. The registry serves both only as 3.0.0-pre.2, so `Cargo.toml` pins
that version. lef21 3.0.0-pre.2 writes `MACRO name ;`, which LEF 5.8 and lef21's own reader refuse; `src/write/lef.rs`
takes that semicolon off.

The cargo target folder is `build/cargo` (`CARGO_TARGET_DIR` overrides it). It is relative on purpose: signoff
runs each planted fault in a copy of the project and its build, and the fault's patch must compile into that copy.
With one absolute folder for all of them, a fault's build overwrote the binary that `make views` and `renvik pending`
then used.

## Latest sign-off run

The sign-off inside that CI run: `signoff run signoff/comparator.toml -j 8` on 2026-12-21, at commit a6c8bab,
extracted netlist, continuous operation, 28 minutes of wall time for the rows. The verdict is SIGNOFF
OPEN: every failing row is on `signoff/pending`. The pair's sign-off ends in SIGNOFF PASS.

| row | tt | ss_hot | ff_cold | limit | met |
|---|---|---|---|---|---|
| decision_time (ps, worst of -40, 27 and 125 C) | 493.1 | 672.2 | 375.5 | at most 700 | yes |
| memory (mV, own row, code 0) | 0.03 | 0.10 | 0.03 | at most 0.3 | yes |
| reference_follow (mV, own row) | 2.19 | 2.46 | 2.19 | at most 10 | yes |
| kickback (mV, code 0, at 2, 200 and 400 mV of input) | 11.9, 15.6, 20.8 | 11.1, 14.7, 19.3 | 14.1, 17.8, 23.7 | at most 15 | no |
| kickback_codes (mV, own stretch row, codes +31 and -31) | 13.0, 16.7, 21.9 | 11.8, 15.6, 20.5 | 15.4, 19.3, 24.8 | at most 15 | no |
| offset_sigma (mV, the run's 40 samples) | 9.48 | | | at most 10 | yes |
| offset_agreement (mV, worst of 10 samples) | 0.05 | | | at most 1 | yes |
| offset_loop_check (mV, own row) | 0.10 | | | at most 0.2 | yes |
| offset_sense (mV, own row) | 0.00 | | | at most 0.3 | yes |
| trim_range (mV) | 57.1 | 56.5 | 62.7 | at least 40 | yes |
| trim_monotonic (mV) | 1.00 | 0.97 | 1.02 | at least 0 | yes |
| trim_monotonic_ss_cold (mV, ss at -40 C) | | -0.10 | | at least 0 | no |
| residual (mV, worst of 40 samples) | 1.55 | | | at most 2 | yes |
| energy (fJ, worst of codes 0, +31, -31) | 363.7 | | | at most 250 | no |

The `decision_time` row drives `clk` through two of the kit's `sg13g2_inv_4`, which signoff extracts from the
kit's layout, and the inputs through 500 ohm with 200 fF. Its nine crossings are in doc/comparator.md, Results.

The offset sigma of 9.48 mV holds for the run's 40 samples. A 40-sample sigma is known to about 11 %, and other
fixed-seed draws of this design read close to the 10 mV limit; a new layout orders the extracted devices differently,
so the same seeds make a new draw. Two extractions of the same layout also differ, in the numbering of some nodes
(most of them on `vss`), and the figures move a little with it. The two clones of 9d2a10b above gave the same layout,
but the one on six cores read `trim_monotonic_ss_cold` -0.05 mV, `trim_range` 56.1 mV at ss_hot and
`offset_agreement` 0.15 mV, where the one on two cores and the run at 12dd000 read this table's figures. The planted
faults `latch_output_short` and `guard_ring_gap` were caught; `trim_msb_open` is planted only at a release (Known
misses). The trim range at refp - refn of +-100 mV, for the datasheet, is 75.6, 75.6 and 74.9 mV. The run's further
figures are in doc/comparator.md, Results.

## Known misses

Test cases that fail stay in `tests/bench_test.py` as listed misses that do not fail CI:
- `trim: dead band of 0.1 mV about each trip point` runs out of the trim bench's 600 cycles: each search in a dead
  band takes about five more trials, and the bench then ends without a figure, which fails its rows. On the block
  at ss, -40 C only some codes meet the band, and the run took 556 cycles (README, Latest sign-off run).
- `offset: memory 0.5 mV at an offset of 3 mV gives the middle within 0.15 mV` reads 3.31 mV. A comparator that
  repeats its last decision is compared, in each loop cycle, against the trip point after that decision, so the
  loop's halving steps end at one edge of the band between the two conditioned trip points, not in its middle. The
  same case at an offset of 0.3 mV happens to end in the middle. The `memory` row bounds the band to 0.3 mV at
  code 0; on this layout it read 0.03 mV, and `offset_loop_check` put the loop 0.08 mV from the middle (run at
  commit 0f207f9).

Kickback fails, on `signoff/pending`, at 200 and 400 mV of input about the trip point, and at ff_cold also at codes
+31 and -31 with 2 mV (table above). Three attempts with input neutralisers left it unmet (doc/design_review.rst,
K1), and it stays unmet.

The locked row `trim_monotonic_ss_cold` fails, on `signoff/pending`: at ss, 1.2 V, -40 C the carries of bits 3
and 4 step back, by 0.096 mV from code -24 to -23 and 0.088 mV from 15 to 16 in the run above. Gate passes twice
as wide made the curve monotonic at every crossing run but raised the worst residual to 2.40 mV, over its limit, so
they were taken out (doc/design_review.rst, C1).

The own row `kickback_codes` fails as above and is printed as a stretch row.

Misses of our own targets, with no row behind them:
- The comparator's sign-off costs most of the CI run's 221.0 CPU-minutes, over the 55 that review finding R22
  allows, and `.ci/run` would take close to two hours on two cores of this machine, over our 30 minutes. The fault
  `trim_msb_open` alone took 68 CPU-minutes, so it is planted only with `signoff run --release` and stays on the
  pending list. An extracted cycle
  of the block with its DAC costs 3.7 times one of the block before it, and most of that is the supplies' resistor
  mesh (doc/studies/trim_dac.md, Cost).
- The DAC costs 35.0 ps of decision time at ss_hot, over the 30 ps of review finding R25.
- A latch that has not resolved by the end of evaluation leaves both latch nodes near 0.55 V at tt (the stalled
  sample below). The output inverters' threshold lies just above that: 0.572 V at tt, 27 C with the 1.3 um PMOS,
  against 0.544 V at 0.75 um (ngspice DC sweep of one inverter of schematic devices, 2026-12-21, commit a6c8bab).
  Such a cycle can then read both outputs high, which every bench fails. With a 1.4 um PMOS one offset sample stalled
  so at its full-scale code (commit a6c8bab's message). Neither the CI run of a6c8bab nor the offset run of its
  layout before it met it.
- The first decision after a change of the trim code can be off by up to 0.5 mV, since the tails and branch nodes
  settle over two cycles once the set of enabled units changes. A converter holds its code, so only the benches
  meet it; their growing searches now spend a settling cycle at each new code (doc/studies/trim_dac.md, Extracted
  builds).

## Repository

As the architecture's repository section gives it:
- `src/`: `spec.rs`, `device.rs`, `comparator.rs` (topology and hand sizes), `pending.rs`, `layout/` (rules, MOS
  and ring generators, routable strips, the grid router, the pair's and the comparator's placement), `write/`
  (SPICE, GDS, LEF).
- `rules/`: `guard_ring.py`, the project's layout rule (KLayout Python, run with `$PYTHON_EXE`).
- `char/`: characterisation scripts (step study, energy breakdown and kickback hand check, trim DAC charges); they
  write under `build/`.
- `tb/`: bench bodies `BENCH.inc`; `tb/NAME/BENCH.sp`, the thin decks that `signoff` runs for design NAME.
- `signoff/`: `NAME.toml`, the locked `NAME.limits.toml`, and `pending`.
- `views/NAME/`: committed small views. `doc/`: the review table (`design_review.rst`), the design document and
  the studies (Documents below). `tests/`: cargo tests, the rule's and the benches' tests, with inputs in
  `tests/cases/`, files from elsewhere in `tests/fixtures/` and planted faults in `tests/faults/`.

## Documents

| document | what it holds |
|---|---|
| `doc/comparator.md` | the comparator's circuit, operation, ports, pair cell, floor plan, wiring, benches, calibration, figures and hand calculations |
| `doc/studies/trim_dac.md` | the gate-switched trim DAC: schematic study, extracted attempts, hand check, fault and cost |
| `doc/studies/trim_dac_redesigns.md` | the three redesigns of the trim DAC before it, none of them merged |
| `doc/studies/energy.md` | the changes for the energy row and where the energy goes |
| `doc/studies/reset_memory.md` | the reset's memory of the last decision and the equalisers that brought it within the `memory` row at code 0 |
| `doc/studies/simulation_cost.md` | the benches' maximum time step and the cost of a cycle |
| `doc/studies/wiring.md` | the floor plans tried before the kept one |
| `doc/design_review.rst` | the findings of the design reviews, with their fixes and state |
