# Energy

The changes tried for the energy row, and where the energy still goes. The benches and the energy breakdown are
in doc/comparator.md, Energy and kickback.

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
592 of 700 ps, leaves little to take from the clock buffer and the tails. Kickback at code 0 and 2 mV about the
trip point is within its limit at every corner, with 0.4 mV to spare at ff_cold, and the figure moves with the
routing, so every change of the floor plan reruns it. The row fails at 200 and 400 mV of input (17.6 and 23.7 mV
at ff_cold on the layout of commit c9cfb46), and at ff_cold also at codes +31 and -31 at 2 mV (15.4 mV).
