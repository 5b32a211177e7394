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
- the comparator `comparator`, laid out whole from its description, hand-sized, with a reset that leaves no
  memory of the last decision; `signoff run signoff/comparator.toml` ends in `SIGNOFF OPEN`, every open item on the
  pending list;
- the benches in continuous operation (`tb/continuous.inc`): memory, decision, reference, the integrator offset
  loop with its calibration, its slow-ramp cross-check and its checks, trim, energy and kickback, each tested on a
  behavioural comparator;
- the per-net wiring report `renvik wiring`, the trim DAC's sizing from charge (`src/sizing/trim.rs`) and the
  characterisation scripts in `char/`;
- the guard-ring rule (`rules/guard_ring.py`, `make check-guard`) and two planted faults (`tests/faults/`);
- `renvik pending`, the check of Renvik's own keys in `signoff/pending`.

Everything not built or not met yet is listed in `signoff/pending`, a row each, with its reason.

## Commands

On a fresh machine of the project's kind, from the repository's root:

    make          # builds the views of the default cell (pair): build/pair/, then views/pair/
    make test     # passes the tests: cargo tests, rule and bench tests, `signoff run` on pair and comparator,
                  # then `renvik pending` and the comparator's per-net wiring (`make wiring`)

`.ci/run` installs what it uses and runs `make test` with an empty HOME. On 2026-12-20, at commit 148ab79, a run
of `taskset -c 0,1 bash .ci/run` on a fresh clone with an empty cargo target folder took 15 min 59 s and
31.1 CPU-minutes; the comparator's sign-off is most of it.

Other targets:
- `make build CELL=pair` (or `CELL=comparator`) writes `build/CELL/CELL.{spice,lef,gds}`; `make views CELL=...`
  copies the SPICE and LEF views into `views/CELL/`, where they are committed.
- `make wiring` prints each net's wiring capacitance in the netlist that the comparator's sign-off extracted
  (`build/signoff/comparator/netlists/comparator.spice`), the matched pairs' differences, the switched nets'
  total and the grand total, which counts each capacitor once, as `comparator.wiring_fF` does; `make test` prints
  it after the sign-off. `renvik wiring NETLIST` does the same for any extracted netlist of one subcircuit.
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
- a cross-coupled latch (`ML1N`, `ML2N`, `ML1P`, `ML2P`) on the branch nodes, reset PMOS on the latch nodes
  (`MRX*`), and equalisers during reset: PMOS between the latch nodes (`MEX`) and between the branch nodes (`MEB`),
  and an NMOS on `clkb` between the branch nodes (`MEN`). The branch nodes have no reset of their own: the latch NMOS
  precharge them from the latch nodes to about a threshold below `vdd` (0.69 V at tt);
- a two-inverter clock buffer on `vdd` (`MC*`) and skewed output inverters (`MO*`), whose threshold lies below the
  latch nodes' common-mode dip;
- the trim DAC at placeholder sizes: on each side five binary-weighted units (W 0.3 to 4.8 um, L 0.75 um, gates at
  that side's reference input) behind logic switches on the trim bits, a sign switch, and a clocked foot.

Each equaliser is described as two mirror-image halves, one half's drain the other's source, as the layout draws
it. Described as one two-finger device, each put both drain junctions on one node, and the schematic's trip point
at code 0 read -13.1 mV at tt (`signoff sim signoff/comparator.toml memory --corner tt --schematic`, 2026-12-20,
commit 49faa87); as halves it reads within 0.05 mV of zero at every corner (commit 6b9751a). The extracted netlist
never carried it. The schematic trip points of the simulation-cost tables below predate that change.

Its hand sizes are in `COMPARATOR_DEFAULT` (`src/comparator.rs`). Its pairs are the `pair` cell at 4 fingers of
2 um and L 0.25 um a device: W L is 2 um2, as in the signed-off pair cell, with four times its W/L. The
signed-off `pair` configuration keeps the issue-2 size.

### Floor plan

The floor plan is data (`src/layout/floorplan.rs`): rows from the bottom, each with a middle on the vertical axis
and side slots from the axis outwards. A side slot holds a side-1 device left of the axis, and its mirror image
right of the axis carries side 2's nets, so every matched pair of nets is drawn alike. From the bottom:

| row | middle | sides, from the axis outwards |
|---|---|---|
| dac | sign inverter (`MSN`, `MSP` in an NWell of its own) | DAC units |
| reference pair | `XREF`, upside down | DAC foot over the halves of `MTR`, DAC switches, sign switch |
| input pair | `XIN`, upside down | halves of `MTI`, DAC switches |
| latch | `MC1N` | halves of `MC2N`, `ML1N`, half of `MEN` over `MO1N` |
| pmos lower | | halves of `MEB` and `MEX`, `ML1P` |
| pmos upper | `MC1P` | halves of `MC2P`, `MRX1`, `MO1P` |

Both pairs stand upside down, so their drain straps (the branch nodes) face the latch. The clock buffer sits on
the axis between the tails and the resets that it drives. The pairs keep their common-centroid strips, dummies and
own guard rings, and the guard-ring rule passes. A `vss` strap runs along the bottom edge over the substrate tie and
a `vdd` strap along the top over the ntap ring, both in Metal3. `clk` enters at the top on the axis; every other
pin sits on the left or right edge beside its devices (inputs at the input pair, references at the DAC row,
outputs at the latch, trim bits at the pairs' rows). The router (`src/layout/router.rs`) draws matched nets as
mirror images and routes the static nets (trim bits, DAC nodes, inputs and references) round the three rows
where every net switches each cycle.

### Wiring

`renvik wiring NETLIST` sums each net's capacitance in an extracted netlist, pieces (`NET__*`) joined, and prints
the matched pairs' differences and the switched total; `make wiring` runs it on the sign-off's netlist. The
architecture's wiring targets (section 6) against the floor plan of commit 383f0df, from `make build
CELL=comparator && signoff run signoff/comparator.toml --only drc,lvs,pex -j 2; make wiring` on 2026-12-20 at
commit 05977b9, whose layout is that of 383f0df:

| target | figure | met |
|---|---|---|
| switched nets (`clk`, `clkb`, `ck`, `b1`, `b2`, `x1`, `x2`, `outp`, `outn`), at most 60 fF | 89.5 fF | no |
| all wiring, at most 120 fF | 175.4 fF | no |
| `inp`, `inn`, at most 5 fF each | 3.54, 3.79 fF | yes |
| each matched pair within 0.2 fF | x 0.63, b 0.80, out 0.00, in 0.25, ref 0.28, tails 0.99 fF | out only |
| area, at most 600 um2 (stretch row 400 um2) | 985 um2 | no |

| net | fF | net | fF | net | fF |
|---|---|---|---|---|---|
| `b1` | 21.15 | `b2` | 21.95 | `ck` | 28.59 |
| `x1` | 10.71 | `x2` | 11.34 | `clkb` | 10.81 |
| `outn` | 3.27 | `outp` | 3.26 | `clk` | 3.84 |
| `inn` | 3.79 | `inp` | 3.54 | `vdd` | 29.65 |
| `refp` | 8.72 | `refn` | 8.99 | `vss` | 61.42 |
| `tail_in` | 8.91 | `tail_ref` | 9.90 | trim bits | 5.5 to 8.4 each |
| `dac1` | 5.60 | `dac2` | 5.84 | `dac_foot` | 7.96 |

The first layout (commit 07fc5f3) measured 1081 um2 with 242 fF of wiring. Five floor plans were tried on
2026-12-20, each extracted with `--only drc,lvs,pex` and measured with `renvik wiring`:

| attempt | area (um2) | switched (fF) | total (fF) |
|---|---|---|---|
| 1 | 1130 | 118.3 | 217.6 |
| 2 | 1103 | 81.4 | 170.2 |
| 3 | 985 | 82.5 | 170.9 |
| 4 | 974 | 88 to 92 | 197 to 207 |
| 5, commit 383f0df (clkb and clk routed before ck) | 985 | 89.5 | 175.4 |

Attempts 1 to 4 were not kept; attempt 4 was measured with more than one routing order.

The switched target is missed mostly by what the devices bring with them. About 19 fF of the switched total is the
Metal1 of the devices' own terminals, `ck` runs about 20 um each side to the tails, resets and equalisers, and each
branch node carries two pair straps of about 5 fF. The placeholder DAC's nodes (`dac*`) add 52 fF and the trim bits 49 fF to
the total, and `vss` counts the substrate ties' capacitance. The area is set by the width of the DAC's row and by
the pairs' bands with their guard rings. The matched pairs differ where the router's order gives one side a detour
that its image does not need: the tracks are mirrored, but the net routed first picks its way. Neither redesign of
the trim DAC was merged (Trim DAC below), so the placeholder's rows stay.

The LEF gives `outp` and `outn` DIRECTION OUTPUT, `vdd` USE POWER and `vss` USE GROUND (both INOUT, as the edge
straps), `clk` USE CLOCK, the inputs and references USE ANALOG and the trim bits USE SIGNAL.
`tests/lef_openroad.rs` reads the LEF with OpenROAD's `read_lef` after the kit's technology LEF and checks every
pin's direction, use and box and the macro's size (23.29 by 42.31 um).

### Reset and decision memory

Run one decision after another, the first layout's trip point depended on the decision before it: at ss_hot the
discharged latch node was still 25 mV below the other when the next evaluation began, so the reset did not finish
in 1 ns with the extracted wiring. The fix equalises the latch nodes and the branch nodes during reset (`MEX`,
`MEB`, two fingers of 0.3 um at L 0.13 um each) and doubles the branch-node reset PMOS to 1 um. The equalisers'
wiring cost about 45 ps of decision time at ss_hot; doubling the first clock inverter's NMOS (`MC1N`, 3.2 um)
won it back, since `ck` rose 157 ps after `clk` at ss_hot and now rises 104 ps after it. The energy changes of issue 10 later
removed the branch-node reset PMOS; the NMOS equaliser `MEN` and a wider `MEX` keep the memory within its row
(Energy and kickback below).

| corner | latch-node difference before, after outp / outn | after the fix | memory before | after the fix |
|---|---|---|---|---|
| tt | +3.54 / -4.13 mV | -1.96 / -1.96 mV | 1.83 mV | 0.03 mV |
| ss_hot | +24.16 / -25.20 mV | -2.05 / -2.05 mV | 12.06 mV | 0.03 mV |
| ff_cold | +0.02 / -0.46 mV | -1.83 / -1.83 mV | 0.10 mV | 0.03 mV |

The latch-node difference is v(x1) - v(x2) at the clock's rising 50 % point of the evaluation that follows an
outp and an outn decision, from the study bench `latch_nodes` (`signoff sim signoff/comparator.toml latch_nodes
--corner C`, 2026-12-20). Before the fix it ran on the layout of commit 07fc5f3 with the bench files of commit
02a6d12, after it at commit 02a6d12. The 2 mV left after the fix is the same after either decision: the clock
edge's kick, not memory. The memory is the `memory` bench's figure: before the fix at commit 07fc5f3 from a scratch copy of
the bench whose second search covers +-16 mV, since the bench's own +-2 mV window gives no figure at ss_hot, and after it in
the sign-off run below. 0.03 mV is the bench's resolution, the difference of two brackets of 0.14 mV.

### Benches

Every bench runs the comparator as a converter does, one decision after another in one continuous transient.
`tb/continuous.inc` holds the sources and the control script that all of them share: the transient stops 50 ps
after each falling clock edge, the script reads the decision of the evaluation just past, sets the inputs,
references and trim pins for the next cycle with `alter`, and resumes. A bench body sets a plan of searches,
cycles, loops and ramps; each search, loop or ramp ends with a convergence test and prints no figure when it fails.
A trial that decides nothing must be confirmed by decisions of both signs just below and above it, so a dead band
gives no figure. Each body has its tests on a behavioural comparator of known offset, delay and memory
(`tests/cases/bench/behavioural_comparator.sp`, `tests/bench_test.py`, `make test-benches`).

| bench | method | prints | cycles |
|---|---|---|---|
| `memory` | bisection of the trip point, every trial after a decision at +32 mV (+-16 mV, 8 trials), then after one at -32 mV (+-2 mV about the first, 5 trials) | `memory_mv` | 26 |
| `decision` | the two trip points of `memory` (second window +-4 mV), their middle, then +vod after a decision at -32 mV and -vod after one at +32 mV, timed from the clock's 50 % point to the right output's last rising 50 % point | `tdec_ps`, `trip_mv` | 30 |
| `reference` | the middle of the two conditioned trip points at refp - refn of 0, +100 and -100 mV | `follow_err_mv` | 70 |
| `offset` | the integrator loop at code 0, at the full-scale code of the needed sign, and at the picked code | `vos_mv`, `code`, `residual_mv` | 39 |
| `trim` | every code from -31 to +31, each by bisection in a 4 mV window about the code before plus the mean step, widened once on one side | `range_mv`, `min_step_mv`, `trip0_mv`, `trim_curve.csv` | 383 |
| `energy` | at codes 0, +31 and -31 the trip point, then 8 decisions alternating +-2 mV about it | `e_fj`, `e0_fj`, `e_pos_fj`, `e_neg_fj` | 55 |
| `kickback` | inputs through 500 ohm and 200 fF, the trip point, then 4 decisions of each sign at +-2 mV about it | `peak_mv` | 19 |
| `offset_xcheck` | the loop, then a ramp from 2 mV below its figure to 2 mV above at 0.1 mV a cycle | `diff_mv` | 54 |
| `offset_check` | the loop, the two conditioned bisections, and the loop at refp - refn = +5 mV | `loop_bisect_mv`, `sense_err_mv` | 52 |
| `latch_nodes` (a study) | eight cycles at -32, +32 ... mV; the latch- and branch-node differences at each rising clock edge | `x_after_outp_mv`, `x_after_outn_mv` | 8 |

The integrator loop is the thesis's offset bench (Flash Sharing in a Time-Interleaved Pipeline ADC, section 3.3.5,
Figure 3-8, with the multi-stage attenuation of Figure 5-14). The decision sampled at the end of each evaluation
moves the input difference against itself during the next reset: four steps of 16 mV, then 8, 4, 2, 1, 0.5, 0.25,
0.125 and 0.125 mV, so that the fine steps add up to a coarse step and no trip point near a multiple of 16 mV falls
between the phases. The loop starts 1.3125 mV above its given point, halfway between multiples of its finest step.
Its figure is the input difference of the last evaluation; it must be bracketed within 0.25 mV by decisions of both
signs, and no point may lie more than 64 mV from the start. The control script does the arithmetic of the
thesis's buffer, switch-resistor stages and integrator. We first built them as ideal elements around the block,
with a VCVS on each input, but ngspice 45's KLU solver made no progress on a transient of the extracted comparator
whose inputs any controlled source drove (VCVS, VCCS or B-source), while sources changed by `alter` run at full
speed.

The project's own rows, in `signoff/comparator.toml`: `memory` (at most 0.3 mV at every corner), `reference_follow`
(at most 10 mV), and at tt `offset_loop_check` (the loop's figure against the middle of the two conditioned
bisections, at most 0.2 mV) and `offset_sense` (the loop's move for refp - refn = +5 mV against +5 mV, at most
0.3 mV). The last two are the second simulation and the sense check of the offset figure.

### Simulation cost

`char/step_study.sh` runs the `memory` bench at tt through `signoff sim` on the extracted netlist and on the
schematic, then reruns each deck with other maximum steps on one ngspice thread under KLU. Run on 2026-12-20 at
commit 02a6d12, first with the bench's own bisection (26 cycles, 0.14 mV), then with the study's finer one (44
cycles, 0.008 mV):

| netlist | maximum step | s a cycle, 26 cycles | s a cycle, 44 cycles | trip after outp | trip after outn |
|---|---|---|---|---|---|
| extracted | 1/800 of the period | 2.82 | 3.84 | +3.4034 mV | +3.3945 mV |
| extracted | 1/200 | 0.95 | 1.25 | +3.4034 mV | +3.3945 mV |
| extracted | 1/100 | 0.46 | 0.76 | +3.3962 mV | +3.3831 mV |
| schematic | 1/800 | 1.01 | 1.11 | -2.4924 mV | -2.4970 mV |
| schematic | 1/200 | 0.23 | 0.33 | -2.5008 mV | -2.4970 mV |
| schematic | 1/100 | 0.15 | 0.20 | -2.5517 mV | -2.5479 mV |

On the extracted netlist the trip points at a hundredth of the period lie within 0.012 mV of those at an
eight-hundredth, so the trip-point benches use a hundredth and the decision bench a two-hundredth. A cycle costs
more in the finer bisection, whose trials sit close to the trip point and decide late.

The compact floor plan cut the cost of a cycle. The same script on 2026-12-20 at commit 05977b9 (the floor plan of
383f0df), seconds a cycle at a hundredth of the period:

| netlist | 26 cycles | 44 cycles | trip after outp, 1/100 against 1/800 | trip after outn, 1/100 against 1/800 |
|---|---|---|---|---|
| extracted, first layout (commit 07fc5f3, R20) | 0.92 | | | |
| extracted, before the floor plan (commit 02a6d12) | 0.46 | 0.76 | | |
| extracted, floor plan | 0.36 | 0.45 | +2.5462 against +2.5319 mV | +2.5501 against +2.5273 mV |
| schematic | 0.16 | 0.13 | -2.5517 against -2.4924 mV | -2.5479 against -2.4970 mV |

An extracted cycle now costs 2.2 to 3.6 times a schematic one, against 3.1 to 3.8 before the floor plan, and the
extracted trip points at a hundredth stay within 0.023 mV of those at an eight-hundredth.

### Figures

`make signoff-comparator SIGNOFF_JOBS=3` (`signoff run signoff/comparator.toml -j 3`, then `renvik pending`) on
2026-12-20 at commit d96bf66, extracted netlist, continuous operation. The verdict is SIGNOFF OPEN: every failing row
is on `signoff/pending`. The run took 9 min 40 s and 28.0 CPU-minutes, faults included.

| row | tt | ss_hot | ff_cold | limit | met |
|---|---|---|---|---|---|
| decision_time (ps) | 473 | 592 | 376 | at most 700 | yes |
| memory (mV, own row) | 0.10 | 0.03 | 0.10 | at most 0.3 | yes |
| reference_follow (mV, own row) | 3.26 | 2.67 | 3.85 | at most 10 | yes |
| kickback (mV) | 12.2 | 10.9 | 14.6 | at most 15 | yes |
| offset_sigma (mV, 40 samples) | 8.34 | | | at most 10 | yes |
| offset_agreement (mV, worst of 10 samples) | 0.15 | | | at most 1 | yes |
| offset_loop_check (mV, own row) | 0.04 | | | at most 0.2 | yes |
| offset_sense (mV, own row) | 0.00 | | | at most 0.3 | yes |
| energy (fJ, worst of codes 0, +31, -31) | 397.9 | | | at most 250 | no |
| trim_range, trim_monotonic | no figure | no figure | no figure | at least 40 mV, at least 0 | no |
| residual (mV, worst of 40 samples) | 35.3 | | | at most 2 | no |

Decision time leaves 227, 108 and 324 ps of margin. Energy is 321.7, 397.9 and 397.6 fJ at codes 0, +31 and -31.
The middle of the conditioned trip points at code 0, the layout's systematic offset, lies at +1.40 mV (tt),
+1.97 mV (ss_hot) and +1.62 mV (ff_cold). The 40 samples' offsets run from -16.9 to +19.6 mV, mean +1.9 mV. With the
placeholder DAC the calibration leaves up to 35.3 mV. The block measures 1079 um2 against
the stretch row's 400 um2 and carries 175.0 fF of extracted wiring, 85.5 fF of it on the switched nets (`make
wiring`); the matched pairs differ by 0.25 fF (latch nodes), 0.31 fF (branch nodes), 0.02 fF (outputs), 0.08 fF
(inputs), 0.86 fF (references) and 1.29 fF (tails). An earlier run, at commit 91577ae before the floor plan and
the energy changes, read 543, 675 and 433 ps, 6.19 mV of offset sigma and 26.7 CPU-minutes.

### Hand calculation of offset_sigma

From the kit's mismatch library (`sg13g2_moslv_mismatch.lib`): `delvto_mm` 3.9 mV um for NMOS and 2.2 mV um for
PMOS, `factuo_mm` 0.5 %, `dl_mm` 2 nm and `dw_mm` 4 nm. Operating point of an input device at the start of
evaluation (tt, ngspice, gates at 0.6 V, drains at 1.2 V, tail on): ID = 226 uA, gm = 1.81 mS, so ID/gm = 125 mV.

| term | device | sigma of the pair's difference | weight | input-referred |
|---|---|---|---|---|
| threshold | input pair, W L = 8 x 0.25 um | 3.9 mV | 1 | 3.90 mV |
| current factor | input pair | 1.24 % | ID/gm = 125 mV | 1.55 mV |
| threshold and current factor | reference pair, the same | | 1 | 4.20 mV |
| threshold | latch NMOS, W L = 4 x 0.13 um | 7.65 mV | 1 / 1.73 | 4.43 mV |
| threshold | latch PMOS, W L = 2 x 0.13 um | 6.10 mV | 1 / 3.5 | 1.74 mV |

The current-factor difference is sqrt(2) x sqrt(0.354^2 + 0.8^2 + 0.05^2) % (`factuo` over sqrt(W L), 2 nm of
0.25 um, 4 nm of 8 um), weighted by (VGS - VT)/2 = ID/gm as in the thesis's equation 3-3 (section 3.3.2). The
reference pair carries the same current as the input pair and pulls the other branch, so it adds its own 4.20 mV.
The latch terms are referred through the pairs' gain up to the moment each latch device turns on. The latch NMOS,
whose sources are the branch nodes, turn on when those nodes have fallen by their threshold, 0.43 V (ngspice,
tt); each branch carries the current of one input and one reference device, 452 uA, so the branch difference
is gm_in x 0.43 V / 452 uA = 1.73 times the input. The PMOS turn on a further 0.45 V later on the latch nodes,
about twice that gain again, 3.5. Together sqrt(3.90^2 + 1.55^2 + 4.20^2 + 4.43^2 + 1.74^2) = 7.6 mV, 23 % above
the 6.19 mV of the sign-off run at commit 91577ae, whose circuit these operating points describe: within the 35 %
that the check allows, and the sign-off figure has a standard error of about 11 % over 40 samples. The circuit of
the energy changes, with narrower tails and no branch-node reset, reads 8.34 mV, 10 % above the same calculation.

### Energy and kickback

The `energy` bench runs at tt, one continuous transient: at codes 0, +31 and -31 it finds the trip point, then
times 8 decisions alternating +-2 mV about it. A decision's energy is the charge drawn from `vdd` plus the charge
that enters through the `clk` pin, times 1.2 V, over 8. It prints each code's figure and `e_fj`, the worst. The
`kickback` bench drives `inp` and `inn` through 500 ohm with 200 fF to ground, finds the trip point, then makes 4
decisions of each sign at +-2 mV about it; `peak_mv` is the largest excursion of an input from its value at the
clock edge, over evaluation and the following reset. Their tests on the behavioural comparator are in
`tests/bench_test.py`.

`char/energy_breakdown.py` reruns the energy bench at tt, code 0, with the swing of each switched node and the
charge drawn from `vdd` after each decision, and reads every device's capacitance from an operating point in
reset. Each node costs its capacitance (wiring from `renvik wiring` plus its devices' terminals) times its swing
times `vdd`; the swing is the fall from the clock's rising edge to the falling edge of `ck`. The clock nets and the
rising output take the full 1.2 V, and the latch node that stays high counts its dip. The charge after the decision
is the `vdd` charge from the deciding output's 90 % point to the clock's falling edge. Run on 2026-12-20 at commit
6f6b0af (`python3 char/energy_breakdown.py --netlist NETLIST --out DIR` on the netlist of `signoff sim
signoff/comparator.toml energy`):

| group | node | C (fF) | swing (V) | energy (fJ) |
|---|---|---|---|---|
| clock buffer | `clk` (through the pin) | 7.8 | 1.2 | 11.3 |
| | `clkb` | 26.9 | 1.2 | 38.7 |
| | `ck` | 43.7 | 1.2 | 62.9 |
| latch and branch nodes | `x1`, `x2` | 24.4, 24.6 | 0.60, 0.61 | 35.5 |
| | dip of the latch node that stays high | | 0.29, 0.28 | 16.8 |
| | `b1`, `b2` | 40.6, 40.9 | 0.69, 0.69 | 67.2 |
| | `tail_in`, `tail_ref` | 21.6, 22.9 | 0.36, 0.34 | 18.6 |
| output inverters and loads | the rising output with its 10 fF | 14.8 | 1.2 | 21.3 |
| DAC (placeholder, code 0) | its devices on `b1`, `b2`, `ck` and its own nodes | | | 5.1 |
| after the decision | 2.4 fC from `vdd` | | | 2.9 |
| hand sum | | | | 280.3 |
| bench, code 0 | | | | 321.7 |

The hand sum is 13 % under the bench, within the 30 % that the check allows. It leaves out the current through
both devices of an inverter or of the latch while their inputs pass mid-rail. On the circuit before the changes
below (commit 05977b9) the same script gave 374.4 against 433.9 fJ, 14 % under. Rerun on the netlist of the CI run at
commit 1cbcd0a (the same layout as 6f6b0af), it gives 280.3 against 321.7 fJ again.

Kickback hand check at tt. The script reruns the kickback bench and records, for the cycle and input of the
largest excursion, the input pair's common source and the drain of that input's device. Copies of the input
devices at a grid of source and drain voltages give their gate-source and gate-drain capacitance, overlap
included. The charge that these pass as the source and drain move drives the input node (`chold` plus wiring and
the gate, 213 fF) through 500 ohm, a time constant of 106 ps. On commit 6f6b0af the source falls from 0.36 V to 0
and the drain from 0.69 V to 0 in about 170 ps. With the mean capacitances over each swing (gate-source 8.4 fF,
gate-drain 3.8 fF in saturation and 7 fF near 0) they pass 3.0 and 3.1 fC, a step of 28.6 mV on 213 fF, of which
an RC node keeps (tau / T)(1 - exp(-T / tau)) = 0.50 over 170 ps, so 14.3 mV. The step by step prediction gives
11.4 mV. The bench reads 12.2 mV, so both lie within a factor of 1.5. On commit 05977b9 they gave 19.4 and 15.3 mV
against 15.5 mV. Both branch nodes fall to `vss` early in every evaluation, so the kick is common to both inputs.
Cross-coupled neutralisation would cancel only the drains' difference and would add to the kick here (16.9 mV
predicted), so we did not build it.

Changes for energy, each with `signoff sim signoff/comparator.toml energy kickback decision memory -j 3` on the
extracted netlist, 2026-12-20. Energy is at tt, code 0 and the worst code. Changes not kept were run on a working
tree and reverted.

| change | commit | energy, code 0 / worst (fJ) | decision tt / ss_hot (ps) | kickback tt / ss_hot / ff_cold (mV) | memory (mV) | kept |
|---|---|---|---|---|---|---|
| start | 05977b9 | 433.9 / 522.7 | 476 / 594 | 15.5 / 13.8 / 18.8 | | |
| kickback-path PMOS `MK1`, `MK2` removed | 686568c | 378.9 / 472.6 | 461 / 571 | 15.8 / 14.0 / 19.4 | 0.10 | yes |
| clock buffer's reset-edge devices half as wide (`MC1P` 1.6 um, `MC2N` 2 x 1 um) | 6497378 | 358.2 / 448.8 | 456 / 567 | 15.5 / 14.2 / 18.8 | 0.10 | yes |
| tails 2 x 2 um (2 x 3 um) | 526ab00 | 345.0 / 439.2 | 472 / 586 | 15.6 / 13.3 / 19.2 | 0.03 | yes |
| pairs 4 x 1.5 um at L 0.33 um, the same W L | on 526ab00 | 335.9 / 427.6 | 489 / 621 | 15.7 / 13.4 / 19.3 | 0.03 | no |
| clock buffer's evaluation-edge devices narrower (`MC1N` 2 x 1.2 um, `MC2P` 4 x 1.5 um) | 663d0ed | 336.5 / 430.8 | 483 / 603 | 15.7 / 13.3 / 19.3 | 0.10 | yes |
| branch-node reset `MRB1`, `MRB2` removed | on 663d0ed | no figure | 444 / no figure | 14.1 / no figure / 16.4 | 0.69 at tt | no |
| the same with an NMOS precharge from `vdd` on `clkb` and equalisers, five variants | on 663d0ed | 311.9 to 352.1 / 386.7 to 440.8 | 456 to 473 / 552 to 590 | 12.2 to 12.7 / 10.5 to 11.2 / 14.7 to 15.1 | 0.17 to 0.71 | no |
| branch-node reset removed, NMOS equaliser `MEN` (2 x 3 um, `clkb`), `MEX` 2 x 0.6 um, `MRX` 1 um | 6f6b0af | 321.7 / 397.9 | 473 / 592 | 12.2 / 10.9 / 14.6 | 0.10 | yes |
| the same with `MEN` 2 x 1.5 um, `MEX` 2 x 0.8 um | on 6f6b0af | 316.9 / 393.9 | 471 / 587 | 12.5 / 11.1 / 14.8 | 0.03 | no |

`MK1` and `MK2` were meant to give the pair's current a second path during evaluation (thesis section 3.3.6). At
0.3 um they cannot hold a branch node against the pair, so both branch nodes fell to `vss` long before the
decision and `MK` only carried 29 fC from `vdd` each cycle after it. The reset has the whole low half-period, so the
devices that start it need not be as wide as those that start evaluation. Without a reset of their own the branch
nodes are precharged by the latch NMOS to about a threshold below `vdd` (0.69 V at tt), so they swing 0.69 V
instead of 1.2 V, which saves energy and shrinks the drain's share of the kickback. Left alone, that level
remembers the last decision; a precharge NMOS from `vdd` pins it but conducts through the pairs between the
edges of `clkb` and `ck`, so the kept change holds the branch nodes equal with `MEN` and a wider `MEX` instead.

The energy row stays missed. At code 0 about 130 fJ of the 321.7 fJ is switched wiring (`ck` 26 fF, `clkb` 11 fF,
`b1` and `b2` 22 fF each, `x1` and `x2` 10 fF each, the tails 8 and 9 fF), and the decision time at ss_hot,
592 of 700 ps, leaves little to take from the clock buffer and the tails. Kickback is met at every corner with
0.4 mV to spare at ff_cold; the figure moves with the routing, so every change of the floor plan reruns it.

### Trim DAC

The DAC in the block is still the placeholder described above: the trim bench finds no trip point at some of its
codes, so `trim_range`, `trim_monotonic` and `residual` have no figure. The benches, the calibration and the sizing
for a new DAC are built. Three redesigns were drawn, extracted and measured but not merged. The first two failed
the trim rows and cost area, decision time and memory. The third meets the range and the monotonic step at tt and
ss_hot but costs offset, the reference rows and the residual (Third redesign below).

Calibration runs in the `offset` bench, one continuous transient a sample: the loop at code 0 gives `vos0`; the
loop at the full-scale code `kfs` of the needed sign (-31 when `vos0` is positive, else +31), started at `vos0`
plus the predicted full-scale move `offset_fs_move` (0.05 V until a DAC is measured), gives `vfs`; the loop at
`k = kfs vos0 / (vos0 - vfs)`, rounded and held within -31 and +31, gives `residual_mv`. `src/sizing/trim.rs` sizes
the least unit from two charges per corner, the charge that a unit finger draws from its branch during integration
and the charge per mV that the input pair's differential current delivers in the same time, as the fewest fingers
whose range at the weakest corner reaches 48 mV and whose residual at tt (half a step, 0.3 mV of step error and the
loop's 0.25 mV) stays within 1.6 mV. `char/trim_charge.sh` measures the two charges on the schematic of a DAC whose
units' drains sit on the branch nodes; the placeholder's do not, so on today's block it refuses to run.

The first redesign (branch `dac`, commit 13b9a18) put in series from each branch node, for each side and bit, a unit
(W 0.3 um, L 0.6 um, 2^k fingers, gate at the side's reference input), a magnitude switch on the trim bit, a sign
switch and a clocked foot, each switch and foot 0.3 um by 0.13 um with one finger a unit finger. A positive code moves
the trip point positive. Attempts on the schematic, 2026-12-20, `signoff sim` with a configuration whose schematic
is the netlist written from each description, each a working-tree variant, not committed. They predate the equalisers' halves, so each carries the
schematic's offset at code 0; the ranges and steps are differences of trip points:

| arrangement from the branch node down | unit W / L (um) | tt range / least step (mV) | ss_hot range / least step (mV) | memory at ss_hot (mV) |
|---|---|---|---|---|
| unit, magnitude, sign, foot per bit shared by the sides and tied to `tail_ref` | 0.3 / 0.9 | 16.9 / 0.06 | | 0.44 |
| magnitude, sign, unit, foot | 0.3 / 0.9 | -1.9, the wrong way | -5.5 | 0.03 |
| as the first | 0.15 / 0.45 | 56.3 / 1.42 | | |
| as the first | 0.3 / 0.45 | 74.7 / 1.71 | 73.1 / 1.64 | 0.17 |
| as the first | 0.3 / 0.6 | 66.7 / 1.45, INL 0.74 | 59.1 / 1.23 | 0.17 |
| unit, magnitude, sign, one foot for all bits and sides | 0.3 / 0.6 | 69.1 / 1.76, INL 3.97 | 62.3 / 0.85 | 0.17 |
| unit, magnitude, sign, a foot for each bit and side (the one drawn) | 0.3 / 0.6 | 55.6 / 1.15, INL 1.48 | 51.9 / 1.10 | 0.03 |

Extracted (commit 13b9a18, 2252 um2), the bench itself printed no figure: with a widening of 20 mV and 700 cycles
instead of the bench's 6 mV and 400, its decks gave a range of 82.9 mV at tt (mean step 2.75 mV, least 1.03 mV,
INL 2.85 mV) and 91.0 mV at ff_cold (INL 3.48 mV), and ss_hot found no trip point at code -15. The weight of a unit
finger rose with the bit, 1.8, 2.3, 2.7, 2.9 and 2.7 mV for bits 0 to 4 at tt, so the carries into bit 3 stepped
7 to 9 mV and left the bench's windows, and the INL alone would leave about 4.5 mV after calibration. Decision time
at ss_hot was 699.3 ps and memory 0.17 mV. A merge of it with the energy changes of issue 10, not kept, gave the
decision bench no trip point at ss_hot.

`char/trim_charge.sh` on that netlist (the schematic built at commit 6b41eb7, the design of 13b9a18, 2026-12-20)
shows why the charge sizing does not describe this DAC. Until the branch
nodes' mean has fallen by 0.43 V (101 ps at tt) the active side's bit-4 unit drew 0.005 fC less than the idle side's,
against 0.047 fC per mV from the pair, so the units act only later in the evaluation, once their source nodes have
fallen through three series devices. With the window stretched to a fall of 1.0 V (`VT_LATCH=1.0`) the ratio reads 1.9 mV a finger
at ff_cold against 3.0 mV from the bench. The hand check of the step (within 30 %) is therefore not met for any
DAC here.

A second redesign (branch `gate`, commits 1065416 and 551b814) left nothing in series on the branch's path but a
clocked foot. Each unit (W 0.3 um, 2^k fingers; bit 4 as two devices of 8) sits from its branch node to its own foot
node, with a foot of 0.3 by 0.13 um a unit finger on `ck`. Only its gate is switched: two NMOS passes in series (0.6
um a unit finger, gates the trim bit and the side's sign bit) from the side's reference input, two pull-downs to
`vss` (gates the inverted trim bit and the other sign bit), and five inverters for the trim bits. Every unit's drain
stays on its branch at every code, so both branch nodes carry the same capacitance.

| netlist, unit L | tt range / least step / INL (mV) | ss_hot range (mV) | ff_cold range (mV) | run |
|---|---|---|---|---|
| schematic, 0.52 um | 51.5 / 1.49 / 0.97 | 51.2 | 56.7 | `signoff sim` with a scratch configuration, equalisers split as the layout draws them |
| schematic, 1.0 um | -28.2 / -1.60, the wrong way | | | `signoff sim signoff/comparator.toml trim --corner tt --schematic`, commit 551b814 |
| extracted, 0.52 um | +31 moves the trip point +124 mV | | | a ramp of 4 mV steps at one code, commit 1065416 |
| extracted, 1.0 um | +31 and -31 move it +78 and -90 mV | above +120 at +31 | +46 at +31 | the same ramp, commit 551b814 |

On the extracted 1 um design the trim bench gave no figure at any corner (code -31 outside its +-64 mV search at tt
and ss_hot, the budget spent on widenings at ff_cold; 955 CPU-seconds), memory had no figure at ss_hot, decision
time rose to 672 ps at ss_hot, and the block grew to 2600 um2. A probe at code +31 shows why the extracted DAC is
2.4 times the schematic's and swings so much over the corners. While `ck` is low an enabled unit charges its foot
node from the branch node, and since the energy changes the branch nodes have no reset of their own, only the
latch NMOS's slow precharge. Both branch nodes then start evaluation 77 mV (tt) and 100 mV (ss_hot) lower than at
code 0, b1 6.6 and 7.3 mV below b2. A DAC for this comparator must keep its units off the branch nodes during
reset (a clocked switch on the drain side, or a gate switched with the clock), or the branch nodes need their own
reset back. A variant with the clocked switch on the drain side and the same 0.52 um units moved the trip point by
more than 120 mV at +31 on the schematic: at the reference's 0.6 V a unit is 2 to 3 times too strong even at
L 1 um, so its gate needs a bias below the reference input, as the issue asks.

#### Third redesign

The third redesign (branch `tailref`, commits f9fa8f0, b16d0fd and e477b3b) takes the units' current from the
input pair's tail instead of a foot of their own, so that nothing but the tail's own switch is clocked. Each unit
finger (W 0.15 um, L 0.25 um) hangs from its branch node with its gate on the side's reference input, and its source
goes through a switch of its own (W 0.15 um, L 0.13 um) to `tail_in`. Bit k has 2^k such fingers on each side. The
switches of a bit are on when the trim bit is set and the side is chosen: a PMOS from the side's sign bit on the
inverse trim bit pulls them up, an NMOS on the inverse trim bit and two NMOS in series on the trim bit and the other
sign bit pull them down. Each finger and its switch are drawn as one strip whose middle diffusion has no contact,
the narrow channel widened to a contact square at each outer diffusion as the kit's own devices are drawn. The
enable PMOS stand in NWells of their own beside the axis.

The arrangement came out of a study on the schematic: variants of the schematic of commit 7c4f689, written by the
scratch scripts `char/study/variant.py` (the first row) and `char/study/variant_c.py` (the others) at commit 66a6808
of that branch and run with `signoff sim CONFIG trim_wide --corner C --schematic`, where `trim_wide` is a copy of
the trim bench that searches code -31 over +-128 mV, widens by 24 mV and allows 1200 cycles (2026-12-20). The
offset and residual figures are the `offset` bench over 40 samples, with the full-scale prediction
`offset_fs_move` set by hand for each run between 50 and 57 mV.

| arrangement from the branch node down | unit W / L (um) | tt range / INL (mV) | ss_hot range (mV) | what it showed |
|---|---|---|---|---|
| unit whose gate two NMOS passes of 0.6 um switch, source on `tail_ref` | 0.15 / 0.25 | 44.1 | | bit 4 twice as strong a finger as the others: its gate averaged 0.72 V and swung from 0.50 to 0.98 V in each cycle |
| switch, then unit, source on `tail_ref` | 0.15 / 0.25 | -14.0, the wrong way | | the switched drain capacitance outweighs the unit's current: -4.0 mV a finger with the units off |
| unit, then one switch a bit to `tail_ref` | 0.15 / 0.25 | 50.4 / 2.1 | | steps fall from 1.88 to 1.23 mV along the codes |
| unit, then one switch a bit to `tail_in` | 0.15 / 0.25 | 58.4 / 0.95 | 50.9 | ff_cold 73.6 mV, residual 1.77 mV, memory 0.03 mV at ss_hot |
| the same | 0.3 / 0.5 | 52.1 / 1.05 | 45.6 | residual 1.55 mV, memory 0.58 mV at ss_hot |
| unit, then two switches in series (trim bit, sign) to `tail_in` | 0.15 to 0.6 / 0.25 to 0.5 | 38 to 47 / 0.8 to 2.9 | 39 to 43 | the range does not grow with the unit, and falls with wider switches |
| unit, then a switch whose gate an NMOS pass of the trim bit drives | 0.3 / 0.5 | 40.1, steps backwards | 35.6 | |
| unit, bit switch, then one sign switch a side to `tail_in` | 0.3 / 0.5 | 11.7 to 22.6 | | bit weights of both signs |
| every unit on at code 0, a set bit takes the other side's units off | 0.3 / 0.5 | 51.6 / 0.16 | 45.2 | memory 0.03 mV, but offset_sigma 14.65 mV: each sample's offset about 1.5 times that of the row above, as the units share the input pair's tail |
| the same on `tail_ref` | 0.3 / 0.5 | 38.8 / 2.97 | 35.1 | offset_sigma 7.62 mV, residual 3.64 mV |
| disabled units' sources reset to `tail_in` on clkb, a switch a finger | 0.3 / 0.5 | 21.2 / 1.55 | 15.6 | memory 0.03 mV, but the disabled units conduct from the reset level |
| disabled units' sources reset to the branch node on clkb | 0.3 / 0.5 | 52.5 / 0.75 | 50.0 | memory 0.30 mV at ss_hot, residual 1.38 mV |

Then on the extracted netlist, `signoff sim` with `trim_wide`, `memory` and `decision` on each build. The builds
without a commit were working-tree states between the commits named, not kept:

| build (branch `tailref`) | memory tt / ss_hot (mV) | range tt / ss_hot / ff_cold (mV) | worst INL (mV) | what it showed |
|---|---|---|---|---|
| W 0.3 / L 0.5 um units as strips of their own over their switches, commit f9fa8f0 | 0.85 / no figure | 56.0 / 47.3 / 61.5 | 4.3 | the decision bench read 2.51 mV of memory at ss_hot; 2497 um2 |
| W 0.15 / L 0.25 um units, strips of their own | 0.30 / no figure | 50.8 / 42.8 / 64.1 | | 0.61 mV of memory from the decision bench at ss_hot |
| W 0.3 / L 0.5 um strips of their own, the disabled sources reset to the branch node | no figure | 57.8 / 54.9 / 61.4 | 8.7 | trip point at -20 mV at code 0: the reset nodes carried 11 fF of wiring each |
| W 0.15 / L 0.25 um strips of their own, NMOS equaliser `MEN` 2 x 6 um | 0.17 / 0.44 | 51.2 / 41.4 / 64.8 | 2.5 | bit 0 weaker a finger than the others: its source node carried 0.86 fF of wiring in the build before |
| each finger and its switch in one strip, `MEN` 2 x 6 um | 0.03 / 0.17 | 55.1 / 48.1 / 68.4 | 2.4 | every negative code 0.95 mV below the line of the positive codes |
| the other sign's pull-down in series with the trim bit, commit b16d0fd | 0.03 / 0.17 | | | trip point at code 0 the same with the sign bit set or not |

The sign bit's offset went with the enable nets: with a lone pull-down on the other sign bit, one side's enable
nets were held more firmly than the other's at code 0, and their ripple differed (2.8 and 5.7 mV at bit 0, extracted
netlist at tt), while the disabled units sit near their threshold. With the pull-downs alike, the trip point at code
0 reads the same with the sign bit set or not (`memory` bench and `char/study/memneg.sp`, a copy of it that sets the
sign bit at code 0, commit 9ff1f39 of the branch).
`tests/comparator.rs` on the branch holds the two sides' pull-downs alike at code 0.

`make signoff-comparator SIGNOFF_JOBS=6` at commit b16d0fd (2026-12-20) took 16 min 39 s and 85.4 CPU-minutes and
gave, against the block on main (Figures above):

| row | main, commit d96bf66 | third redesign, commit b16d0fd |
|---|---|---|
| decision_time (ps), tt / ss_hot / ff_cold | 473 / 592 / 376 | 501 / 623 / 401 |
| memory (mV) | 0.10 / 0.03 / 0.10 | 0.03 / 0.17 / 0.10 |
| reference_follow (mV) | 3.26 / 2.67 / 3.85 | no figure: the trip point at +-100 mV left the bench's window |
| kickback (mV) | 12.2 / 10.9 / 14.6 | 11.1 / 10.7 / 12.7 |
| offset_sigma (mV) | 8.34 | 13.24 |
| offset_sense (mV) | 0.00 | 0.50, over its 0.3 |
| trim_range (mV) | no figure | 53.2 / 45.8 / no figure at ff_cold (code -31 lies outside the bench's +-64 mV) |
| trim_monotonic (mV) | no figure | 1.22 / 1.13 / no figure |
| residual (mV, worst of 40) | no figure | 2.95, 6 samples over 2 |
| energy (fJ, worst code) | 397.9 | 342.3 |
| area (um2) | 1079 | 2445 |

It is not merged, because it fails offset_sigma, reference_follow and offset_sense, which the block on main meets.
Two causes were found. A disabled unit's source floats at about a threshold below the reference input, so the unit
is never quite off: its current follows the reference's level and its own threshold mismatch. And the wider NMOS
equaliser, taken to hold the memory within its row, costs offset, most likely through the channel charge that it
leaves on the branch nodes when clkb falls: on the schematic of this design, offset_sigma reads 15.0 mV with `MEN` at
2 x 6 um and 10.5 mV at 2 x 3 um (40 samples each, 2026-12-20). A next design should turn disabled units firmly
off, with the gate at vss or the source held at the branch node, and keep `MEN` at 2 x 3 um.

A first look at the gate at vss, on the schematic only (the same study, `char/study/variant_g.py` at commit f74a06c
of the branch, 2026-12-20): each unit's source stays on `tail_in` with no switch, and its gate goes to
the reference input through a PMOS pass of one 0.3 um finger a unit finger, whose NWell sits on the reference, or to
vss through an NMOS, both driven from the inverse of the enable. The disabled units are then off, and on the
schematic the rows that the third redesign lost are met again. With small passes the range stays under the 40 mV
row at ss_hot; with passes and pull-downs that grow with the unit it passes 48 mV, while reference_follow and the
residual come to or over their limits:

| unit W / L (um) | range tt / ss_hot (mV) | INL tt / ss_hot (mV) | memory ss_hot (mV) | offset_sigma (mV) | reference_follow (mV) | residual (mV) |
|---|---|---|---|---|---|---|
| 0.15 / 0.25 | 40.1 / 37.6 | 0.96 / 0.82 | 0.10 | 8.55 | 5.55 | 2.15 |
| 0.15 / 0.2 | 38.5 / 36.6 | 0.89 / 0.82 | 0.10 | 8.55 | 5.55 | 2.93 |
| 0.3 / 0.35 | 36.4 / 40.3, steps backwards | 1.79 / 1.85 | 0.10 | 8.55 | 8.87 | 1.86 |
| 0.3 / 0.35, pass of 0.6 um a unit finger | 47.4 / 49.7 | 2.33 / 2.30 | | | | |
| 0.2 / 0.25, pass of 0.45 um a unit finger | 43.5 / 44.1 | 1.31 / 1.24 | | | | |
| 0.3 / 0.35, pass of 0.6 um and pull-down of 0.3 um a unit finger | 51.3 / 53.8 | 1.65 / 1.60 | 0.10 | 8.61 | 9.96 | 2.30 |

With a pass of 0.3 um a unit finger, a shorter or wider unit does not move the trip point further, most likely
because the unit's own gate capacitance, kicked by the branch node and the tail, outgrows what the pass restores
within the integration. A wider pass gives the range back, but each bit's weight a finger still falls from bit 0 to
bit 4 (1.90 to 1.59 mV at tt on the wider unit), most likely because the pull-down to vss is one 0.3 um device at
every bit and so steadies the small bits' gates more. With the pull-down scaled as well (last row) the weight a
finger stays within 1.76 to 1.86 mV at tt and the range passes 48 mV at both corners, but reference_follow sits at
9.96 mV against its 10 mV and the residual at 2.30 mV, the remaining INL being a compression along the codes. The
residual runs used the bench's full-scale prediction of 55 mV, against ranges of 36 to 54 mV.

`char/trim_charge.sh` on the schematic of commit e477b3b gives a step of 1.31 mV a finger at tt, 1.20 mV at ss_hot
and 1.59 mV at ff_cold (unit charge 0.0605, 0.0538 and 0.0716 fC against 0.0463, 0.0447 and 0.0450 fC per mV from
the pair, 2026-12-20). The sign-off trim bench's mean step at tt is 53.2 / 31 = 1.72 mV, so the hand figure lies
24 % under it, within the issue's 30 %. `src/sizing/trim.rs` with these charges predicts a range of 31 x 1.20 =
37.3 mV at ss_hot, short of the 48 mV target, where the bench measures 45.8 mV. Splitting each unit's 0.25 um
channel into four series segments would need 62.5 nm devices, under the kit's least length of 130 nm, so the
split-channel run of part 2 was not made on this design. The fault `trim_msb_open` of this design (bit 4's sixteen
unit drains on a net of their own, `tests/faults/trim_msb_open.patch` at commit e477b3b) builds, and its
`trim_range` has no figure at any corner (the fault's own run within `signoff run signoff/comparator.toml --only
faults` at commit 1c0ebc4, 2026-12-20, stopped before the clean design's part had finished, so without signoff's
verdict on the fault): from code -16 to -15, where bit 4 gives way to bits 0
to 3, the trip point falls back by about 22 mV, beyond the bench's one widening of 6 mV. By the clean design's
mean step at ss_hot, 45.8 / 31 = 1.48 mV, bits 0 to 3 alone would reach 15 x 1.48 = 22 mV, under the 40 mV row.
The fault is not planted on main, whose placeholder DAC already fails the row.

Each unit's channel split into four series devices of L 0.15 um gave a range of 2.6 mV against 55.6 mV unsplit
(schematic of the design of commit 13b9a18, tt, 2026-12-20): the compact model gives each short segment the threshold of a short, halo-implanted channel, so
that run does not test the unit's settling. The fault `trim_msb_open` (the 16-finger units' drains open, patch of commit 5522ab1) left
23.9 mV of range at ss_hot on the schematic with the wider search, under the 40 mV row, but a fault of a row that the clean design already
fails is not caught, so it is not planted yet.

## Known misses

A test case that fails stays in `tests/bench_test.py` as a listed miss that does not fail CI:
- `offset: memory 0.5 mV at an offset of 3 mV gives the middle within 0.15 mV` reads 3.31 mV. A comparator that
  repeats its last decision is compared, in each loop cycle, against the trip point after that decision, so the
  loop's halving steps end at one edge of the band between the two conditioned trip points, not in its middle. The
  same case at an offset of 0.3 mV happens to end in the middle. The `memory` row bounds the band to 0.3 mV; on this
  layout it read 0.03 mV, and `offset_loop_check` put the loop 0.04 mV from the middle.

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
- `views/NAME/`: committed small views. `doc/`: the review table (`design_review.rst`). `tests/`: cargo tests,
  the rule's and the benches' tests, with inputs in `tests/cases/`, files from elsewhere in `tests/fixtures/` and
  planted faults in `tests/faults/`.
