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
- the comparator `comparator`, laid out whole from its description, hand-sized, with its decision and reference
  benches; `signoff run signoff/comparator.toml` ends in `SIGNOFF OPEN`, every open item on the pending list;
- the guard-ring rule (`rules/guard_ring.py`, `make check-guard`) and two planted faults (`tests/faults/`);
- `renvik pending`, the check of Renvik's own keys in `signoff/pending`.

Everything not built or not met yet is listed in `signoff/pending`, a row each, with its reason.

## Commands

On a fresh machine of the project's kind, from the repository's root:

    make          # builds the views of the default cell (pair): build/pair/, then views/pair/
    make test     # passes the tests: cargo tests, rule and bench tests, `signoff run` on pair and comparator,
                  # then `renvik pending`

`.ci/run` installs what it uses and runs `make test` with an empty HOME. On 2026-12-19, at commit c6b2ce7, a run
of `bash .ci/run` on a fresh clone took 3 min 38 s on this 8-core machine and 4 min 46 s under `taskset -c 0,1`.

Other targets:
- `make build CELL=pair` (or `CELL=comparator`) writes `build/CELL/CELL.{spice,lef,gds}`; `make views CELL=...`
  copies the SPICE and LEF views into `views/CELL/`, where they are committed.
- `make check-guard` runs the guard-ring rule on `build/comparator/comparator.gds` (`GDS=` names another file);
  `make test-guard` and `make test-benches` run the rule's and the bench bodies' tests.
- `SIGNOFF_JOBS` sets `-j` of `signoff run`, by default the machine's core count (`nproc`).
- `make lock` copies the lead's locked files (`../shared/lock/`) into the project, all but the pending list.

## Tools

The project needs these tools on PATH; `.ci/run` fails at once if one is missing:
- `signoff`, the sign-off command. It judges what the project built. Only a last line of `SIGNOFF PASS` is signed
  off; `SIGNOFF OPEN` means that all that failed is on the pending list, and is not a sign-off.
- ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT/ihp-sg13g2`, Magic and Netgen (used by `signoff`),
  KLayout, and `$PYTHON_EXE`, a Python 3 with the `klayout` module.
- Rust with cargo. Under an empty HOME, cargo needs `RUSTUP_HOME` (`.ci/run` sets it).

The crate uses gds21 and lef21 for GDS and LEF. The registry serves both only as 3.0.0-pre.2, so `Cargo.toml` pins
that version. lef21 3.0.0-pre.2 writes `MACRO name ;`, which LEF 5.8 and lef21's own reader refuse; `src/write/lef.rs`
takes that semicolon off.

The cargo target folder lies outside the project (`../renvik-target` by default, `CARGO_TARGET_DIR` overrides it),
since each planted fault copies the project.

## The pair cell

`pair` holds two `sg13_lv_nmos` of W 2 um per finger, 2 fingers and L 0.5 um, with ports `da db ga gb s vss`. The
layout is common-centroid A B B A on one diffusion strip, with a one-gate dummy strip at each end whose gate, source
and drain are on `vss`, inside a closed ptap guard ring. Metal2 straps join the gates above the strip and the
sources and drains below it.

The bench `pair_match` (body `tb/pair_match.inc`, deck `tb/pair/pair_match.sp`) holds each device at 20 uA with its
drain at 0.6 V and prints `dvgs_mv`, the gate-voltage difference that balances them. Rows, in `signoff/pair.toml`:
- `systematic`: the magnitude of `dvgs_mv` without mismatch, at most 0.1 mV at every corner, on the extracted
  netlist. It shows that the extracted layout is symmetric.
- `mismatch_sigma`: the sigma of `dvgs_mv` over 40 fixed-seed mismatch samples at tt, at least 3 mV and at most 5 mV.

Hand calculation of `mismatch_sigma`, from the kit's mismatch library (`sg13g2_moslv_mismatch.lib`, read on
2026-12-19):
- The kit draws each device's threshold shift with sigma `sg13g2_lv_nmos_delvto_mm / sqrt(W L)`, W and L in um,
  with `sg13g2_lv_nmos_delvto_mm` = 3.9 mV. Each device has W = 4 um (both fingers) and L = 0.5 um, so W L = 2 um2
  and sigma(VT) = 3.9 / sqrt(2) = 2.76 mV a device.
- The difference of two devices: sigma(dVT) = sqrt(2) x 2.76 = 3.90 mV.
- The current-factor terms: `factuo` 0.5 % / sqrt(W L) = 0.35 % a device; L drawn with sigma 2 nm, 0.40 % of
  0.5 um a device; W with sigma 4 nm, 0.10 % of 4 um. For the difference, sigma(dbeta/beta) = sqrt(2) x sqrt(0.35^2 +
  0.40^2 + 0.10^2) % = 0.77 %.
- The thesis's offset equation (Flash Sharing in a Time-Interleaved Pipeline ADC, section 3.3.2, equation 3-3)
  weighs dbeta/beta by (VGS - VT)/2, taken as ID/gm. At 20 uA the kit's model gives gm = 256 uS (ngspice operating
  point at tt, 27 C), so ID/gm = 78 mV and the term is 0.078 V x 0.77 % = 0.60 mV.
- Together: sigma(dVGS) = sqrt(3.90^2 + 0.60^2) = 3.95 mV, which is 3.9 mV to two figures.

The row's band of 3 to 5 mV holds this figure and fails a factor of 2 either way (1.97 mV or 7.9 mV). A run of
`make build CELL=pair && signoff sim signoff/pair.toml pair_match --corner tt` on 2026-12-20 at commit 07fc5f3 gave
a sigma of 4.53 mV over the 40 samples, on the extracted netlist. That is 15 % above the hand calculation. Forty
samples give a sigma only to about 11 % (one standard error, 1 / sqrt(2 x 39)), so the two differ by about 1.3
standard errors. The calculation stands as written.

## The comparator

`comparator` is the modified differential pair comparator of architecture section 1, with ports
`vdd vss clk inp inn refp refn outp outn trim_neg trim4 trim3 trim2 trim1 trim0`:
- input pair (`XIN`) and reference pair (`XREF`), each a `pair` cell on its own clock-switched tail (`MTI`,
  `MTR`); branch b1 carries inn and refp, b2 carries inp and refn;
- a cross-coupled latch (`ML1N`, `ML2N`, `ML1P`, `ML2P`) on the branch nodes, reset PMOS on both latch nodes and both
  branch nodes (`MRX*`, `MRB*`), kickback-path PMOS that feed the losing branch from `vdd` after the decision
  (`MK*`);
- a two-inverter clock buffer on `vdd` (`MC*`) and skewed output inverters (`MO*`), whose threshold lies below the
  latch nodes' common-mode dip;
- the trim DAC at placeholder sizes: on each side five binary-weighted units (W 0.3 to 4.8 um, L 0.75 um, gates at
  that side's reference input) behind logic switches on the trim bits, a sign switch, and a clocked foot.

Its hand sizes are in `COMPARATOR_DEFAULT` (`src/comparator.rs`). Its pairs are the `pair` cell at 4 fingers of
2 um and L 0.25 um a device: W L is 2 um2, as in the signed-off pair cell, with four times its W/L. The
signed-off `pair` configuration keeps the issue-2 size.

The layout follows architecture section 6 from the bottom: a substrate tie, the DAC's units with its sign
switches and foot, the tails, input pair, reference pair, the DAC's switches, the latch NMOS with the NMOS of the
clock buffer, the sign inverter and the output inverters, then the PMOS rows in one NWell with an ntap ring. The DAC's switches sit next to the latch, not at the bottom, to keep the branch nodes short. Every row
is mirror-symmetric about the vertical axis; devices of the middle are drawn as two mirror-image halves. The
router (`src/layout/router.rs`) draws matched nets as mirror images and keeps other nets off the tracks beside the
latch and branch nodes.

Figures of `signoff run signoff/comparator.toml -j 6` on 2026-12-19 at commit f29d340, on the extracted netlist:

| row | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| decision_time (ps) | 544 | 677 | 434 | at most 700 |
| reference_follow (mV, the project's own row) | 4.26 | 3.26 | 4.10 | at most 10 |

The trip point found by the decision bench at code 0 lay at -2.6 mV (tt), -1.3 mV (ss_hot) and -3.9 mV (ff_cold):
the layout's systematic offset. The block measures 1081 um2 against the stretch row's 400 um2. Every other row
is open; `signoff/pending` gives each reason.

## Repository

As the architecture's repository section gives it:
- `src/`: `spec.rs`, `device.rs`, `comparator.rs` (topology and hand sizes), `pending.rs`, `layout/` (rules, MOS
  and ring generators, routable strips, the grid router, the pair's and the comparator's placement), `write/`
  (SPICE, GDS, LEF).
- `rules/`: `guard_ring.py`, the project's layout rule (KLayout Python, run with `$PYTHON_EXE`).
- `tb/`: bench bodies `BENCH.inc`; `tb/NAME/BENCH.sp`, the thin decks that `signoff` runs for design NAME.
- `signoff/`: `NAME.toml`, the locked `NAME.limits.toml`, and `pending`.
- `views/NAME/`: committed small views. `doc/`: the review table (`design_review.rst`). `tests/`: cargo tests,
  the rule's and the benches' tests, with inputs in `tests/cases/`, files from elsewhere in `tests/fixtures/` and
  planted faults in `tests/faults/`.
