# Characterisation benchmark: nor3_4, a22oi_2, mux2i_1, xnor2_1, fa_1, clkinv_8, nand2_1, buf_1 at tt_100C_1v80 and tt_100C_1v80_aged

Run: 2026-12-21 01:43 UTC, commit b5a9b66da63f, 'make bench'. Machine: 8 cores. Load average (1 min) 1.32 before the bench and 1.91 after it. No other run (ngspice, udagecheck, signoff, yosys, sta, klayout, make) was on the machine at the start, so the seconds below are figures of an idle machine. Each corner: 47 side-state arcs, 2781 table entries on the grids the run uses (the frozen study grids grids/CELL.json of 8 of 8 cells), 19 input pins: 5600 edges, one transient each from the operating point of its starting vector. Each corner and core count starts from its own empty cache, then reruns on the full one.

| corner | cores | cache | transients | model loads | widenings | cache hits | seconds | transients/s |
|---|---|---|---|---|---|---|---|---|
| tt_100C_1v80 | 8 cores | empty cache | 5878 | 18 | 278 | 0 | 245.9 | 23.91 |
| tt_100C_1v80 | 8 cores | full cache | 0 | 0 | 0 | 5600 | 1.1 | — |
| tt_100C_1v80 | 2 cores (taskset -c 0,1) | empty cache | 5878 | 18 | 278 | 0 | 681.0 | 8.63 |
| tt_100C_1v80 | 2 cores (taskset -c 0,1) | full cache | 0 | 0 | 0 | 5600 | 1.9 | — |
| tt_100C_1v80_aged | 8 cores | empty cache | 5912 | 18 | 312 | 0 | 197.9 | 29.87 |
| tt_100C_1v80_aged | 8 cores | full cache | 0 | 0 | 0 | 5600 | 0.8 | — |
| tt_100C_1v80_aged | 2 cores (taskset -c 0,1) | empty cache | 5912 | 18 | 312 | 0 | 790.1 | 7.48 |
| tt_100C_1v80_aged | 2 cores (taskset -c 0,1) | full cache | 0 | 0 | 0 | 5600 | 2.7 | — |

Budgets at tt_100C_1v80, from the grids:

| budget | limit | 8 cores | 2 cores |
|---|---|---|---|
| transients ≤ edges + 10 % for widenings (empty cache) | 6160 | 5878 | 5878 |
| window widenings ≤ 10 % of the edges (empty cache) | 560 | 278 | 278 |
| model loads (empty cache) | 40 | 18 | 18 |
| edges looked up = edges (empty / full cache) | 5600 | 5600 / 5600 | 5600 / 5600 |
| full-cache rerun: model loads, transients | 0, 0 | 0, 0 | 0, 0 |

Budgets at tt_100C_1v80_aged, from the grids:

| budget | limit | 8 cores | 2 cores |
|---|---|---|---|
| transients ≤ edges + 10 % for widenings (empty cache) | 6160 | 5912 | 5912 |
| window widenings ≤ 10 % of the edges (empty cache) | 560 | 312 | 312 |
| model loads (empty cache) | 40 | 18 | 18 |
| edges looked up = edges (empty / full cache) | 5600 | 5600 / 5600 | 5600 / 5600 |
| full-cache rerun: model loads, transients | 0, 0 | 0, 0 | 0, 0 |

Baseline at tt_100C_1v80: 20 entries of nor3_4 A->Y:negative_unate:B0C0, index_1 positions 0, 3, 5, 8 × index_2 positions 0, 2, 4, 6, 8 of its 9×9 grid (spread, both ends), on one core (taskset -c 0), same decks; an edge that widens reruns in a process of its own. ngspice-45.

| run | seconds | edges | transients | model loads | s per edge |
|---|---|---|---|---|---|
| `ngspice -b`, a new process per entry | 232.3 | 40 | 41 | 21 | 5.808 |
| udagecheck, one libngspice worker, empty cache | 21.4 | 40 | 41 | 1 | 0.535 |

Ratio (baseline s per edge over ours): 10.8. Delays and slews: 80 values, largest relative difference 2.2e-16 (limit 1e-06).

Result: every budget met, the baseline's values equal ours.

## Time step

Study: 2026-12-20 19:37 UTC, commit 6ac25b6aea65, 'make timestep'. Every edge of the whole grids of nor3_4 (tt_100C_1v80), fa_1 (tt_100C_1v80), mux2i_1 (tt_100C_1v80), clkinv_8 (tt_100C_1v80), fa_1 (tt_100C_1v80_aged) (table entries and pin capacitance, 5024 edges where the reference was checked and 5024 in all), each candidate against the reference reltol=1e-05 chgtol=1e-18 method=gear with tmax = window/1600. A candidate passes when every delay is within 0.1% (of the reference, or of 20 ps where it is smaller) and every transition within 0.3%; pin capacitance is held to 0.3%. The reference itself, against reltol=1e-06 chgtol=1e-19 method=gear with tmax = window/6400 at the entries whose i + j is a multiple of 7: delay +0.033% (mux2i_1 A1->Y:negative_unate:A01S1, in rise, out fall, 1.5 ns, 0.5 fF, tt_100C_1v80), transition +0.126% (fa_1 CIN->SUM:negative_unate:A0B1, in fall, out rise, 1.5 ns, 1.31168 fF, tt_100C_1v80_aged).

| candidate | options | tmax | failed edges | worst delay error | worst transition error | worst pin capacitance error | time points | points ratio | `tran` CPU ratio | within the bars | within 50% of them |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ramp-bound | reltol=0.0001 chgtol=1e-14 method=gear | window/400, ramp/20 | 0 | +0.774% (mux2i_1 A0->Y:negative_unate:A11S0, in rise, out fall, 1.5 ns, 0.5 fF, tt_100C_1v80) | +2.477% (fa_1 CIN->SUM:negative_unate:A0B1, in fall, out rise, 1.5 ns, 0.5 fF, tt_100C_1v80) | -0.015% (nor3_4 A capacitance, in fall, 0.282311 ns, 23.6811 fF, tt_100C_1v80) | 4644534 | 1.00 | 1.00 | no | no |
| trap-5-100 | reltol=1e-05 chgtol=1e-18 method=trap | window/100 | 0 | -0.237% (nor3_4 C->Y:negative_unate:A0B0, in rise, out fall, 1.07537 ns, 6.23401 fF, tt_100C_1v80) | +0.377% (fa_1 CIN->COUT:positive_unate:A1B0, in rise, out rise, 0.650743 ns, 0.5 fF, tt_100C_1v80_aged) | -0.009% (nor3_4 C capacitance, in fall, 0.466527 ns, 16.354 fF, tt_100C_1v80) | 1945404 | 0.42 | 0.58 | no | no |
| trap-5-400 | reltol=1e-05 chgtol=1e-18 method=trap | window/400 | 0 | +0.095% (mux2i_1 A0->Y:negative_unate:A11S0, in rise, out fall, 1.5 ns, 0.5 fF, tt_100C_1v80) | +0.263% (fa_1 B->SUM:negative_unate:A1CIN0, in fall, out rise, 1.5 ns, 0.5 fF, tt_100C_1v80_aged) | -0.004% (nor3_4 A capacitance, in rise, 0.282311 ns, 23.6811 fF, tt_100C_1v80) | 3587779 | 0.77 | 0.81 | yes | no |
| gear-5-400 | reltol=1e-05 chgtol=1e-18 method=gear | window/400 | 0 | -0.143% (nor3_4 C->Y:negative_unate:A0B0, in rise, out fall, 1.5 ns, 6.23401 fF, tt_100C_1v80) | +0.296% (fa_1 B->SUM:negative_unate:A0CIN1, in fall, out rise, 0.650743 ns, 0.5 fF, tt_100C_1v80_aged) | -0.007% (mux2i_1 S capacitance, in fall, 0.122474 ns, 6.01401 fF, tt_100C_1v80) | 3945472 | 0.85 | 1.05 | no | no |
| trap-6-100 | reltol=1e-06 chgtol=1e-18 method=trap | window/100 | 1 (ngspice failed on 'tran 8.3333e-14 5.559353e-10 0 4.7968e-12': stderr doAnalyses: TRAN:  Timestep too small; time = 5e-11, timestep = 5.996e-24: trouble with node "v.xdut.vnbti_x26#branch"; stderr tran simulation(s) aborted (deck build/run/worker-27044/sky130_fd_sc_hd__fa_1.aged.sp)) | -0.070% (nor3_4 C->Y:negative_unate:A0B0, in rise, out fall, 1.5 ns, 6.23401 fF, tt_100C_1v80) | -0.134% (fa_1 A->SUM:negative_unate:B1CIN0, in fall, out rise, 1.5 ns, 0.5 fF, tt_100C_1v80) | +0.001% (nor3_4 A capacitance, in fall, 0.282311 ns, 23.6811 fF, tt_100C_1v80) | 3530220 | 0.76 | 1.02 | no | no |
| trap-6-200 | reltol=1e-06 chgtol=1e-18 method=trap | window/200 | 0 | -0.045% (nor3_4 C->Y:negative_unate:A0B0, in rise, out fall, 1.5 ns, 1.31168 fF, tt_100C_1v80) | -0.127% (fa_1 CIN->SUM:negative_unate:A0B1, in fall, out rise, 1.5 ns, 0.5 fF, tt_100C_1v80_aged) | -0.002% (nor3_4 C capacitance, in fall, 0.466527 ns, 16.354 fF, tt_100C_1v80) | 3882655 | 0.84 | 0.97 | yes | yes |
| gear-6-100 | reltol=1e-06 chgtol=1e-18 method=gear | window/100 | 0 | +0.035% (clkinv_8 A->Y:negative_unate:none, in fall, out rise, 0.0230506 ns, 347.293 fF, tt_100C_1v80) | -0.124% (fa_1 A->SUM:negative_unate:B1CIN0, in fall, out rise, 1.5 ns, 0.5 fF, tt_100C_1v80) | -0.006% (mux2i_1 A1 capacitance, in fall, 0.282311 ns, 13.7794 fF, tt_100C_1v80) | 4751567 | 1.02 | 1.28 | yes | yes |

Every candidate also runs the edges that stopped one before: fa_1 A->COUT:positive_unate:B0CIN1 at 0.01 ns and 7.18403 fF (tt_100C_1v80_aged). A candidate that stops on an edge fails. The engine's step must hold 50% of each bar, because the study's netlists are a few of those the engine runs. The candidate with the fewest time points of those is trap-6-200; the engine's step is trap-6-200. The ratios are over ramp-bound, the step used until this study. CPU seconds are measured around each `tran` in its worker and are reported only, because the study does not record whether other work shared its cores. The cost of the step below is the figure.

Cost of the step: 320 edges (the first side-state arc of each of 8 cells at the baseline's spread entries), each run under ramp-bound and under trap-6-200 in turn, one worker a step on core 0, the step that runs first alternating from edge to edge. Wall seconds per edge, the model load left out.

| step | options | edges | seconds | s per edge | time points | widenings |
|---|---|---|---|---|---|---|
| ramp-bound | reltol=0.0001 chgtol=1e-14 method=gear | 320 | 72.6 | 0.2269 | 353602 | 6 |
| trap-6-200 | reltol=1e-06 chgtol=1e-18 method=trap | 320 | 53.9 | 0.1683 | 202598 | 6 |

Wall time per edge, trap-6-200 over ramp-bound: 0.74 (median of the edges' own ratios 1.01).

## Grid study

`make grids` runs outside CI. Its budget per timing group and corner: each round at most the probes and the entries of the final grid, which no round's grid exceeds, two edges each for every side-state arc, and 10 % more transients for widenings.

| cell | corners | run | groups given points | points added | probes | transients | budget | model loads | worst probe left (× the bar) |
|---|---|---|---|---|---|---|---|---|---|
| nor3_4 | tt_100C_1v80, tt_100C_1v80_aged | 2026-12-20 16:17 UTC | 3 of 3 | 14 | 3774 | 8680 | 30298 | 12 | 0.931 |
| a22oi_2 | tt_100C_1v80, tt_100C_1v80_aged | 2026-12-20 16:17 UTC | 3 of 4 | 8 | 3506 | 24162 | 55070 | 18 | 0.924 |
| mux2i_1 | tt_100C_1v80, tt_100C_1v80_aged | 2026-12-20 16:17 UTC | 2 of 4 | 4 | 3004 | 10964 | 20213 | 8 | 0.981 |
| xnor2_1 | tt_100C_1v80, tt_100C_1v80_aged | 2026-12-20 16:17 UTC | 1 of 4 | 2 | 2750 | 6344 | 9024 | 6 | 0.981 |
| fa_1 | tt_100C_1v80, tt_100C_1v80_aged | 2026-12-20 16:17 UTC | 1 of 9 | 1 | 5716 | 30212 | 32771 | 14 | 0.705 |
| clkinv_8 | tt_100C_1v80, tt_100C_1v80_aged | 2026-12-20 16:17 UTC | 1 of 1 | 5 | 1258 | 2876 | 12320 | 8 | 0.947 |
| nand2_1 | tt_100C_1v80, tt_100C_1v80_aged | 2026-12-20 16:17 UTC | 2 of 2 | 6 | 2004 | 4588 | 12509 | 6 | 0.905 |
| buf_1 | tt_100C_1v80, tt_100C_1v80_aged | 2026-12-20 16:17 UTC | 0 of 1 | 0 | 624 | 1444 | 1588 | 2 | 0.770 |
