# Floor plan attempts

How the comparator's floor plan (doc/comparator.md, Floor plan) came to be, in wiring and area.

The first layout (commit 07fc5f3) measured 1081 um2 with 242 fF of wiring. Five floor plans were tried on
2026-12-20, each extracted with `--only drc,lvs,pex` and measured with `renvik wiring`:

| attempt | area (um2) | switched (fF) | total (fF) |
|---|---|---|---|
| 1 | 1130 | 118.3 | 217.6 |
| 2 | 1103 | 81.4 | 170.2 |
| 3 | 985 | 82.5 | 170.9 |
| 4 | 974 | 88 to 92 | 197 to 207 |
| 5, commit 383f0df (clkb and clk routed before ck) | 985 | 89.5 | 175.4 |

Attempts 1 to 4 were not kept; attempt 4 was measured with more than one routing order. doc/comparator.md,
Wiring, holds attempt 5 against the architecture's wiring targets.
