# Trim DAC redesigns

Three redesigns of the trim DAC, each drawn on a branch of its own while the block still had its placeholder DAC.
None was merged. The DAC in the block today is the gate-switched one of doc/studies/trim_dac.md. The trim bench and the calibration named in these records are
the ones before commit 47977d3: each code searched about the code before it with one widening, code -31 within
+-64 mV, and a linear pick of the calibration code. doc/comparator.md, Trim bench, gives today's.

## First redesign

The first redesign (branch `dac`, commit 13b9a18) put in series from each branch node, for each side and bit, a unit
(W 0.3 um, L 0.6 um, 2^k fingers, gate at the side's reference input), a magnitude switch on the trim bit, a sign
switch and a clocked foot, each switch and foot 0.3 um by 0.13 um with one finger a unit finger. A positive code
moves the trip point positive. Attempts on the schematic, 2026-12-20, `signoff sim` with a configuration whose
schematic is the netlist written from each description, each a working-tree variant, not committed. They predate the
equalisers' halves, so each carries the schematic's offset at code 0; the ranges and steps are differences of trip
points:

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
shows why the charge sizing does not describe this DAC. Until the branch nodes' mean has fallen by 0.43 V (101 ps at
tt) the active side's bit-4 unit drew 0.005 fC less than the idle side's, against 0.047 fC per mV from the pair, so
the units act only later in the evaluation, once their source nodes have fallen through three series devices. With
the window stretched to a fall of 1.0 V (`VT_LATCH=1.0`) the ratio reads 1.9 mV a finger at ff_cold against 3.0 mV
from the bench. The hand check of the step (within 30 %) is therefore not met for any DAC here.

Each unit's channel split into four series devices of L 0.15 um gave a range of 2.6 mV against 55.6 mV unsplit
(schematic of the design of commit 13b9a18, tt, 2026-12-20): the compact model gives each short segment the
threshold of a short, halo-implanted channel, so that run does not test the unit's settling. The fault
`trim_msb_open` (the 16-finger units' drains open, patch of commit 5522ab1) left 23.9 mV of range at ss_hot on the
schematic with the wider search, under the 40 mV row, but a fault of a row that the clean design already fails is
not caught, so it is not planted yet.

## Second redesign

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

## Third redesign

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
`offset_fs_move` set for each run between 50 and 57 mV.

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
gave, against the block on main in its sign-off run at commit d96bf66 (`make signoff-comparator SIGNOFF_JOBS=3`,
2026-12-20):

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
