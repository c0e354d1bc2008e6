# Characterisation benchmark: nor3_4, a22oi_2, mux2i_1, xnor2_1, fa_1, clkinv_8, nand2_1, buf_1 at tt_100C_1v80

Run: 2026-12-19 23:16 UTC, commit 57ed373e89d0, 'make bench'. Machine: 8 cores. One fresh variant: 47 side-state arcs, 2588 table entries on the grids the run uses (the frozen study grids grids/CELL.json of 8 of 8 cells), 19 input pins: 5214 edges, one transient each from the operating point of its starting vector. Each configuration starts from its own empty cache, then reruns on the full one.

| cores | cache | transients | model loads | widenings | cache hits | seconds | transients/s |
|---|---|---|---|---|---|---|---|
| 8 cores | empty cache | 5494 | 18 | 280 | 0 | 111.4 | 49.33 |
| 8 cores | full cache | 0 | 0 | 0 | 5214 | 0.4 | — |
| 2 cores (taskset -c 0,1) | empty cache | 5494 | 12 | 280 | 0 | 494.7 | 11.10 |
| 2 cores (taskset -c 0,1) | full cache | 0 | 0 | 0 | 5214 | 0.6 | — |

Budgets, from the grids:

| budget | limit | 8 cores | 2 cores |
|---|---|---|---|
| transients ≤ edges + 10 % for widenings (empty cache) | 5735 | 5494 | 5494 |
| window widenings ≤ 10 % of the edges (empty cache) | 521 | 280 | 280 |
| model loads (empty cache) | 40 | 18 | 12 |
| edges looked up = edges (empty / full cache) | 5214 | 5214 / 5214 | 5214 / 5214 |
| full-cache rerun: model loads, transients | 0, 0 | 0, 0 | 0, 0 |

Baseline: 20 entries of nor3_4 A->Y:negative_unate:B0C0, index_1 positions 0, 2, 5, 7 × index_2 positions 0, 2, 4, 6, 8 of its 8×9 grid (spread, both ends), on one core (taskset -c 0), same decks; an edge that widens reruns in a process of its own. ngspice-45.

| run | seconds | edges | transients | model loads | s per edge |
|---|---|---|---|---|---|
| `ngspice -b`, a new process per entry | 99.2 | 40 | 41 | 21 | 2.479 |
| udagecheck, one libngspice worker, empty cache | 12.1 | 40 | 41 | 1 | 0.301 |

Ratio (baseline s per edge over ours): 8.2. Delays and slews: 80 values, largest relative difference 2.2e-16 (limit 1e-06).

Result: every budget met, the baseline's values equal ours.
