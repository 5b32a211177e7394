# Comparator

The comparator's design, its benches and its figures. The studies behind it are under `doc/studies/`.

## Circuit

`comparator` is the modified differential pair comparator of architecture section 1, with ports
`vdd vss clk inp inn refp refn outp outn trim_neg trim4 trim3 trim2 trim1 trim0` (Ports below):
- input pair (`XIN`) and reference pair (`XREF`), each a `pair` cell on its own clock-switched tail (`MTI`,
  `MTR`); branch b1 carries inn and refp, b2 carries inp and refn;
- a cross-coupled latch (`ML1N`, `ML2N`, `ML1P`, `ML2P`) on the branch nodes, reset PMOS on the latch nodes
  (`MRX*`), and equalisers during reset: PMOS between the latch nodes (`MEX`) and between the branch nodes (`MEB`),
  and an NMOS on `clkb` between the branch nodes (`MEN`). The branch nodes have no reset of their own: the latch NMOS
  precharge them from the latch nodes to about a threshold below `vdd` (0.69 V at tt);
- a two-inverter clock buffer on `vdd` (`MC*`) and skewed output inverters (`MO*`), whose threshold lies below the
  latch nodes' common-mode dip;
- the trim DAC: on each side 31 unit fingers (W 0.3 um, L 0.5 um) in binary-weighted halves, whose drains stay on
  the side's branch node and whose sources sit on the tails, each half's gate passed from a reference input while
  its trim bit is set and the sign bit chooses the side, and pulled to `vss` otherwise, with static trim logic
  (Trim DAC and calibration below).

Each equaliser is described as two mirror-image halves, one half's drain the other's source, as the layout draws
it. Described as one two-finger device, each put both drain junctions on one node, and the schematic's trip point
at code 0 read -13.1 mV at tt (`signoff sim signoff/comparator.toml memory --corner tt --schematic`, 2026-12-20,
commit 49faa87); as halves it reads within 0.05 mV of zero at every corner (commit 6b9751a). The extracted netlist
never carried it.

Its hand sizes are in `COMPARATOR_DEFAULT` (`src/comparator.rs`). Its pairs are the `pair` cell at 4 fingers of
2 um and L 0.25 um a device: W L is 2 um2, as in the signed-off pair cell, with four times its W/L. The
signed-off `pair` configuration keeps the issue-2 size.

## Operation

While `clk` is low the comparator resets. The clock buffer holds `clkb` high and `ck` low, so both tails are off,
`MRX1` and `MRX2` pull the latch nodes `x1` and `x2` to `vdd`, and the equalisers hold the latch nodes and the
branch nodes equal. The branch nodes settle about a threshold below `vdd`, and both outputs are low.

When `clk` rises, `clkb` falls and `ck` rises, and the tails switch on. The pairs discharge the branch nodes, b2
with the currents of `inp` and `refn` and b1 with those of `inn` and `refp`. If inp - inn exceeds refp - refn,
b2 falls faster. The latch NMOS turn on once the branch nodes have fallen by their threshold, the latch PMOS
later, and the latch pulls `x2` down while `x1` returns to `vdd` after a dip, so `outp` rises. In the other case
`outn` rises. During evaluation the trim DAC draws current from the branch that the sign bit selects, and so
moves the trip point.

## Ports

| port | direction, LEF use | function |
|---|---|---|
| `vdd`, `vss` | INOUT, USE POWER and USE GROUND | supply, on Metal3 straps along the top (`vdd`) and bottom (`vss`) edges |
| `clk` | INPUT, USE CLOCK | evaluation while high, reset while low |
| `inp`, `inn` | INPUT, USE ANALOG | gates of the input pair `XIN`, `inp` pulling b2 and `inn` b1 |
| `refp`, `refn` | INPUT, USE ANALOG | gates of the reference pair `XREF`, `refp` pulling b1 and `refn` b2, and through the DAC's switches the gates of the enabled units. Drive them stiffly, as every bench does, because the DAC's gates follow them |
| `outp`, `outn` | OUTPUT, USE SIGNAL | the decision, `outp` driven from `x2` and `outn` from `x1` |
| `trim_neg` | INPUT, USE SIGNAL | sign bit of the code, which selects the DAC on b2 when set and the DAC on b1 when clear |
| `trim4` to `trim0` | INPUT, USE SIGNAL | the code's magnitude bits, binary-weighted |

`tests/lef_openroad.rs` reads the LEF with OpenROAD's `read_lef` after the kit's technology LEF and checks every
pin's direction, use and box and the macro's size against the layout.

## Pair cell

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

## Floor plan

The floor plan is data (`src/layout/floorplan.rs`): rows from the bottom, each with a middle on the vertical axis
and side slots from the axis outwards. A side slot holds a side-1 device left of the axis, and its mirror image
right of the axis carries side 2's nets, so every matched pair of nets is drawn alike. From the bottom:

| row | middle | sides, from the axis outwards |
|---|---|---|
| dac logic | sign inverter and the five bit inverters, each PMOS in an NWell of its own | the side's reference switches (`MDB`, `MDZ`) |
| dac switches | | the halves' gate passes (`MDP`, widest nearest the axis) and pull-downs (`MDN`) |
| reference pair | `XREF`, upside down | halves of `MTR`, the units' b halves (`MDU*b`) |
| input pair | `XIN`, upside down | halves of `MTI`, the units' a halves (`MDU*a`) |
| latch | | halves of `MC1N` and `MC2N`, `ML1N`, half of `MEN` over `MO1N` |
| pmos lower | | halves of `MEB` and `MEX`, `ML1P` |
| pmos upper | | halves of `MC1P` and `MC2P`, `MRX1`, `MO1P` |

Both pairs stand upside down, so their drain straps (the branch nodes) face the latch. Each half unit stands beside
the pair whose tail it shares, so its drain reaches the pair's drain strap and its source the tail. The clock
buffer sits on the axis between the tails and the resets that it drives, each stage split about the axis, so that
`clk`, `clkb` and `ck` are their own mirror images. The pairs keep their common-centroid strips, dummies and
own guard rings, and the guard-ring rule passes. A `vss` strap runs along the bottom edge over the substrate tie and
a `vdd` strap along the top over the ntap ring, both in Metal3. `clk` enters at the top on the axis; every other
pin sits on the left or right edge beside its devices (inputs at the input pair, references at the reference pair,
outputs at the latch, trim bits at the DAC's rows). The router (`src/layout/router.rs`) draws matched nets as
mirror images and routes the static nets (trim bits, DAC nodes, inputs and references) round the three rows
where every net switches each cycle.

## Wiring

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

The switched target is missed mostly by what the devices bring with them. About 19 fF of the switched total is the
Metal1 of the devices' own terminals, `ck` runs about 20 um each side to the tails, resets and equalisers, and each
branch node carries two pair straps of about 5 fF. The placeholder DAC's nodes (`dac*`) add 52 fF and the trim bits
49 fF to the total, and `vss` counts the substrate ties' capacitance. The area is set by the width of the DAC's row
and by the pairs' bands with their guard rings. The matched pairs differ where the router's order gives one side a
detour that its image does not need: the tracks are mirrored, but the net routed first picks its way. With the
gate-switched DAC the wiring grows to 374.5 fF, 90.6 fF of it on the switched nets, and the area to 2324 um2
(Results below). The floor plans tried
before this one are in doc/studies/wiring.md.

## Benches

Every bench runs the comparator as a converter does, one decision after another in one continuous transient.
`tb/continuous.inc` holds the sources and the control script that all of them share: the transient stops 50 ps
after each falling clock edge, the script reads the decision of the evaluation just past, sets the inputs,
references and trim pins for the next cycle with `alter`, and resumes. A bench body sets a plan of searches,
cycles, loops and ramps; each search, loop or ramp ends with a convergence test and prints no figure when it fails.
A trial that decides nothing lies in a band about the trip point where the latch has not resolved by the end of
evaluation. The trials after it step below it and then above it, twice as far each time while they decide nothing,
to at most 1 mV, and the trip point is the middle of the two that decide. At ss, -40 C such a band is a few tenths
of a millivolt wide; a band of 1 mV either side gives no figure. Each body has its tests on a behavioural comparator of known offset, delay and memory
(`tests/cases/bench/behavioural_comparator.sp`, `tests/bench_test.py`, `make test-benches`).

| bench | method | prints | cycles |
|---|---|---|---|
| `memory` | bisection of the trip point, every trial after a decision at +32 mV (+-16 mV, 8 trials), then after one at -32 mV (+-2 mV about the first, 5 trials) | `memory_mv` | 26 |
| `decision` | `clk` through two `sg13g2_inv_4`, inputs through 500 ohm and 200 fF; the two trip points of `memory` (second window +-4 mV), their middle, then +vod after a decision at -32 mV and -vod after one at +32 mV, timed from the clock pin's 50 % point to the right output's last rising 50 % point; at -40, 27 and 125 C | `tdec_ps`, `trip_mv` | 30, at most 70 |
| `reference` | the middle of the two conditioned trip points at refp - refn of 0, +100 and -100 mV, then codes +31 and -31 at +100 and -100 mV by growing searches | `follow_err_mv`, `range_ref_mv` | 121 to 126 on the block, at most 210 |
| `offset` | the integrator loop at code 0, at the full-scale code of the needed sign, and at the code picked from the trim curve (Trim DAC and calibration below) | `vos_mv`, `code`, `residual_mv` | 39 |
| `trim` | code 0, the ten single-bit codes, then the other codes, each by a growing search about its prediction (Trim bench below) | `range_mv`, `min_step_mv`, `inl_mv`, `trip0_mv`, `trim_curve.csv` | about 510, at most 600 |
| `energy` | at codes 0, +31 and -31 the trip point, then 8 decisions alternating +-2 mV about it | `e_fj`, `e0_fj`, `e_pos_fj`, `e_neg_fj` | 55 |
| `kickback` | inputs through 500 ohm and 200 fF, the trip point, then 4 decisions of each sign at +-vod about it, vod 2, 200 and 400 mV | `peak_mv` | 19 |
| `kickback_codes` | the same at codes +31 and -31 in one run, each trip point by a growing search | `peak_mv` | about 55, at most 61 |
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
(at most 10 mV), the stretch row `kickback_codes` (at most 15 mV), which fails, and at tt `offset_loop_check` (the loop's figure against the middle of the two conditioned
bisections, at most 0.2 mV) and `offset_sense` (the loop's move for refp - refn = +5 mV against +5 mV, at most
0.3 mV). The last two are the second simulation and the sense check of the offset figure. The `memory` row runs at
code 0 only. At ss, -40 C the last decision moves the trip point at the full-scale codes by well over the row's
0.3 mV (the run reported in issue 31), and no row bounds that.

The trip-point benches run with a maximum step of a hundredth of the clock period and the decision bench with a
two-hundredth. doc/studies/simulation_cost.md gives the runs that chose these steps, and
doc/studies/reset_memory.md the `latch_nodes` study.

## Trim bench

The `trim` bench finds the trip point at every code from -31 to +31 in one continuous transient. Code 0 comes first,
searched about zero. The single-bit codes +-1, +-2, +-4, +-8 and +-16 follow, each about code 0's trip point moved
by the code times `trim_step`, the predicted move of one code, which the deck sets (1.936595 mV, the mean step of
the drawn DAC's first extracted curve). It is fixed in the deck, not read from the committed curve, so that a new
curve does not move the bench's trials. Every other code is searched, by magnitude and each sign in turn, about the
sum of its bits' measured moves. That sum is scaled by the ratio of measured move to sum at the last code of the
same sign, so a DAC whose curve compresses along the codes stays inside the first window too. For example, code 21
is predicted as the moves of 16, 4 and 1 added up, times the ratio that code 20 showed.

Each search is a growing search (`tb/continuous.inc`). At a new code it first spends one cycle at its prediction
whose decision it does not use: the first evaluation after a code change starts with the tails and branch nodes
lower than the ones after it and can decide 0.5 mV off (doc/studies/trim_dac.md, Extracted builds). Its first trial
then sits at the prediction and its second 2 mV away, on the side that the first leaves open. An edge that decides
like the first trial moves twice as far out, and so on, until decisions of both signs hold a bracket, which is
bisected to 0.0625 mV. A code then costs eight cycles when its prediction holds. No trial lies more than 160 mV from
code 0's trip point, so any monotonic or non-monotonic curve inside that reach gets a figure and a DAC is failed by
its rows, not by the bench. The bracket is half the 0.125 mV of the architecture's plan: each trip point is then
known to 0.032 mV, so a step of +0.1 mV between codes reads positive and a range of 39.9 mV reads under the 40 mV
row.

The bench prints `trip0_mv`, `range_up_mv` and `range_down_mv` (the moves from code 0 to +31 and to -31),
`range_mv` (the smaller), `min_step_mv` (the least step between neighbouring codes, signed, so a step backwards
reads negative), `inl_pos_mv` and `inl_neg_mv` (the largest distance of a code's trip point from the straight line
through code 0 and the full-scale code of its sign), `inl_mv` (the larger) and `cycles`. It writes the 63 trip
points to `trim_curve.csv` in its run folder.

The bench tests hold it to a behavioural comparator with per-bit weights, a compression term and a gain for each
sign: a carry into bit 3 that steps +9 mV on a 95 mV DAC, carry steps of -0.3 and +0.1 mV, ranges of 39.9 and
40.1 mV, a compressive curve with 1.65 mV of INL on one sign and 0.8 mV on the other (both orders), single-bit
moves three times their prediction, a first decision 0.5 mV off after each code change (which fails without
the settling cycle), full-scale moves of 159.5 mV (a figure) and 160.5 and 170 mV (none), a dead band, a truncated
run and a missing parameter. At commit 47977d3 (2026-12-20) the compressive curves read 1.64
and 1.66 mV of INL against 1.65 mV, in 449 and 443 cycles.

## Trim DAC and calibration

The DAC draws current from one branch node during evaluation and so moves the trip point. A positive code draws
from b1 and raises it. Each side has 31 unit fingers of W 0.3 um and L 0.5 um: bit 0 is one finger, and bit k (1 to
4) is two halves of 2^(k-1) fingers each. Half a takes its gate level from the side's own reference input (`refp`
on side 1) and its current from `tail_in`, half b from the other reference input and `tail_ref`. Together the two
halves follow the references' common mode, not their difference, and both tails carry the same DAC at every code.
Each unit's drain stays on its branch node at every code, and only its gate is switched. A half's gate is passed
from its reference node by an NMOS on the trim bit (2.4 um a unit finger) and pulled to `vss` by an NMOS on the
inverse bit. Each reference node follows its reference input through a 4 x 2 um NMOS while the sign bit chooses the
side and sits at `vss` otherwise, so the idle side's units are off. The sign inverter (1.2 / 2.4 um) and the five
bit inverters are static logic on the axis. The study that chose these sizes, the extracted attempts, the hand check
and the cost are in doc/studies/trim_dac.md.

The units' gates sit at a fixed level while their sources fall with the tails, so their current grows through the
integration window. The wiring on the branch nodes and tails lengthens that window, and the extracted block's step
(1.94 mV at tt) is about 1.6 times the schematic's. `src/sizing/trim.rs` sizes the least unit from two charges per
corner, the charge that a unit finger draws from its branch during integration and the charge per mV that the input
pair's differential current delivers in the same time, as the fewest fingers whose range at the weakest corner
reaches 48 mV and whose residual at tt (half a step, 0.3 mV of step error and the loop's 0.25 mV) stays within
1.6 mV. `char/trim_charge.sh WIRING` measures the two charges on the description with the wiring that `renvik
wiring` reports for the branch nodes and tails. For the drawn block it gives a step of 1.867 mV at tt, within 4 % of
the trim bench, and one finger.

Calibration runs in the `offset` bench, one continuous transient a sample. The loop at code 0 gives `vos0`. The
loop at the full-scale code `kfs` of the needed sign (-31 when `vos0` is positive, else +31) gives `vfs`; it starts
at `vos0` plus the trim curve's move from code 0 to `kfs`. The code is then picked from the trim curve, scaled so
that its move from 0 to `kfs` equals `vfs - vos0`: it is the code from 0 to `kfs` whose scaled move brings `vos0`
nearest to zero. One more loop at that code gives `residual_mv`. The curve's shape takes out the DAC's systematic
INL and the scale takes out the sample's own gain. On the behavioural comparator with a compressive curve
(1.65 mV of INL) and an offset of +28 mV, the pick from the curve leaves 0.25 mV, where the pick from a straight
line leaves 1.83 mV (`python3 tests/bench_test.py "offset: the"` at commit 47977d3, 2026-12-20). With a straight
curve the pick reduces to `k = kfs vos0 / (vos0 - vfs)`, rounded and held within 0 and `kfs`.

The residual row holds with the references driven stiffly, and with 500 ohm and 200 fF on each reference a mismatch
sample was seen to fail it after the calibration (the run reported in issue 31, on the extracted layout of 77dacfc
at tt).

The trim curve is a view. `make trim-curve` runs `char/trim_curve.py` on the trim bench's `trim_curve.csv` at tt
(`TRIM_RUN`, by default the sign-off run's folder) and writes `views/comparator/trim_curve.csv` and the include
`tb/comparator/trim_curve.inc`, which the offset deck reads. Both name their generator and source in their first
line. `make check-trim-curve`, in `make test` after the sign-off, fails when the sign-off run's curve at tt is more
than 0.3 mV off the committed view at any code, or when either can't be read. The writer refuses a file that lacks
or repeats a code, holds a value that is not a number or whose trip point at +31 is not above that at -31, and the
offset bench prints no figure when the include does not hold the 63 codes in order. `--straight N` writes a straight
curve of N mV at full scale for a DAC that has no measured curve yet.

## Results

The README gives the rows of the latest sign-off run (README, Latest sign-off run). The figures below come from
the same run, the `signoff run signoff/comparator.toml -j 8` of `bash .ci/run` on a clean clone of commit a6c8bab,
2026-12-21 (extracted netlist, continuous operation), beside its rows.

| figure | value |
|---|---|
| decision time, tt at -40, 27 and 125 C | 493.1, 470.7 and 459.3 ps |
| decision time, ss_hot (process ss) at -40, 27 and 125 C | 672.2, 624.7 and 583.1 ps |
| decision time, ff_cold (process ff) at -40, 27 and 125 C | 375.5, 368.8 and 372.4 ps |
| energy at codes 0, +31 and -31, tt | 348.2, 363.6 and 363.7 fJ |
| trip point at code 0 (the layout's systematic offset), tt, ss_hot, ff_cold | -2.74, -3.11 and -2.80 mV |
| trim bench, tt, ss_hot, ff_cold: moves to +31 and to -31 | 57.14 and 62.97, 56.46 and 62.39, 62.70 and 68.96 mV |
| trim bench: INL, the worse sign | 3.46, 1.92 and 5.09 mV |
| trim bench: cycles | 509, 509 and 524 of 600; 527 at ss, -40 C |
| trim range at refp - refn of +100 and -100 mV (`range_ref_mv`, the smaller of the two) | 75.6, 75.6 and 74.9 mV |
| residual over the 40 samples | 0.0016 to 1.55 mV |
| area | 2346.5 um2 (45.29 by 51.81 um), against the stretch row's 400 um2 |
| extracted wiring (`renvik wiring` on the run's netlist) | 375.3 fF, 91.4 fF of it on the switched nets |
| matched pairs' differences (the same netlist) | 0.18 fF (latch nodes), 0.15 fF (branch nodes), 0.00 fF (outputs), 0.16 fF (inputs), 1.04 fF (references), 0.31 fF (tails), 0.05 to 1.05 fF (the DAC's gates), 0.47 and 1.85 fF (its reference nodes) |

The planted fault `trim_msb_open` was last run at commit 0f207f9, on the DAC as it is now with the narrower clock
buffer: 31.0, 30.1 and 34.7 mV of trim range at tt, ss_hot and ff_cold, caught.

Since 2026-12-21 the specification holds decision time at -40, 27 and 125 C with each process corner, with the
clock pin driven by a standard-cell inverter and the inputs fed through 500 ohm and 200 fF, and the kickback row at
2, 200 and 400 mV of input. At 1.2 V the thin-oxide devices are slowest at ss, -40 C. There the decision bench
drives `clk` through two of the kit's `sg13g2_inv_4`, and the block with the 0.75 um output PMOS took 707.5 ps
(`signoff sim signoff/comparator.toml decision -j 8`, 2026-12-21, commit 1f08470). About 320 ps of it passed
between the falling latch node's 0.6 V point and the output's 50 % point, read from that run's deck rerun with the
internal nodes saved. With a 1.3 um
output PMOS it takes 672.2 ps, the worst of the nine crossings (the run above). The clock buffer's evaluation edge
is as wide as before the energy changes (`MC1N` 2 x 1.6 um, `MC2P` 4 x 2 um).

The trim curve at ss, -40 C is still not monotonic, with a least step of -0.096 mV in the run above: gate passes
twice as wide made it monotonic but raised the step, and with it the worst residual over the sign-off's samples to
2.40 mV (doc/design_review.rst, C1). The locked row `trim_monotonic_ss_cold` runs it and stays on
`signoff/pending`. Kickback fails at 200 and 400 mV of input (README, Known misses).

The run before the DAC, at commit 47977d3 with the placeholder DAC, read 473, 592 and 376 ps of decision time, 8.34
mV of offset sigma and 321.7, 397.9 and 397.6 fJ at codes 0, +31 and -31. An earlier run, at commit 91577ae before
the floor plan and the energy changes, read 543, 675 and 433 ps and 6.19 mV.

## Hand calculation of offset_sigma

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
the energy changes, with narrower tails and no branch-node reset, read 8.34 mV over its run's 40 samples, 10 % above
the same calculation. Each of these figures is one draw of 40 fixed-seed samples. The 6.82 mV of the latest
sign-off run, on the block with the gate-switched DAC, is another, and other fixed-seed draws of this layout read
close to the 10 mV limit.

## Energy and kickback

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

The hand sum is 13 % under the bench, within the 30 % that the check allows. It leaves out the current through both
devices of an inverter or of the latch while their inputs pass mid-rail. On the circuit before the energy changes
(commit 05977b9, doc/studies/energy.md) the same script gave 374.4 against 433.9 fJ, 14 % under. Rerun on the
netlist of the CI run at commit 1cbcd0a (the same layout as 6f6b0af), it gives 280.3 against 321.7 fJ again.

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

The changes made for energy and kickback, and why the energy row stays missed, are in doc/studies/energy.md.
