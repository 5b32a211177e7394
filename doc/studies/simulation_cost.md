# Simulation cost

How the maximum time step of the benches was chosen, and what a cycle costs.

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

The schematic trip points of both tables predate the equalisers' halves (doc/comparator.md, Circuit).
