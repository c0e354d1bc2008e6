# Characterisation benchmark: nor3_4, a22oi_2, mux2i_1, xnor2_1, fa_1, clkinv_8, nand2_1, buf_1 at tt_100C_1v80

Run: 2026-12-20 11:32 UTC, commit e79ed30935cb, 'make bench'. Machine: 8 cores. One fresh variant: 47 side-state arcs, 2753 table entries on the grids the run uses (the frozen study grids grids/CELL.json of 8 of 8 cells), 19 input pins: 5544 edges, one transient each from the operating point of its starting vector. Each configuration starts from its own empty cache, then reruns on the full one.

| cores | cache | transients | model loads | widenings | cache hits | seconds | transients/s |
|---|---|---|---|---|---|---|---|
| 8 cores | empty cache | 5822 | 17 | 278 | 0 | 269.3 | 21.62 |
| 8 cores | full cache | 0 | 0 | 0 | 5544 | 2.5 | — |
| 2 cores (taskset -c 0,1) | empty cache | 5822 | 12 | 278 | 0 | 1301.9 | 4.47 |
| 2 cores (taskset -c 0,1) | full cache | 0 | 0 | 0 | 5544 | 2.9 | — |

Budgets, from the grids:

| budget | limit | 8 cores | 2 cores |
|---|---|---|---|
| transients ≤ edges + 10 % for widenings (empty cache) | 6098 | 5822 | 5822 |
| window widenings ≤ 10 % of the edges (empty cache) | 554 | 278 | 278 |
| model loads (empty cache) | 40 | 17 | 12 |
| edges looked up = edges (empty / full cache) | 5544 | 5544 / 5544 | 5544 / 5544 |
| full-cache rerun: model loads, transients | 0, 0 | 0, 0 | 0, 0 |

Baseline: 20 entries of nor3_4 A->Y:negative_unate:B0C0, index_1 positions 0, 3, 5, 8 × index_2 positions 0, 2, 4, 6, 8 of its 9×9 grid (spread, both ends), on one core (taskset -c 0), same decks; an edge that widens reruns in a process of its own. ngspice-45.

| run | seconds | edges | transients | model loads | s per edge |
|---|---|---|---|---|---|
| `ngspice -b`, a new process per entry | 132.3 | 40 | 41 | 21 | 3.307 |
| udagecheck, one libngspice worker, empty cache | 11.6 | 40 | 41 | 1 | 0.290 |

Ratio (baseline s per edge over ours): 11.4. Delays and slews: 80 values, largest relative difference 1.5e-06 (limit 1e-06).

Result: FAILED: baseline: entry (1, 1) slew_fall: 0.04063582 ns (udagecheck) against 0.04063576 ns (ngspice -b), 1.48e-06 relative

## Time step

Study: 2026-12-20 10:08 UTC, commit 83f889bebb50, 'make timestep'; fixed edges and choice: 2026-12-20 11:02 UTC, commit 664e1b856870, 'python -m udagecheck.timestep --rejudge build/timestep/study-first.json'. Every edge of the whole grids of nor3_4 (tt_100C_1v80), fa_1 (tt_100C_1v80), mux2i_1 (tt_100C_1v80), clkinv_8 (tt_100C_1v80), fa_1 (tt_100C_1v80_aged) (table entries and pin capacitance, 4966 edges where the reference was checked and 4966 in all), each candidate against the reference reltol=1e-05 chgtol=1e-18 method=gear with tmax = window/1600. A candidate passes when every delay is within 0.1% (of the reference, or of 20 ps where it is smaller) and every transition within 0.3%; pin capacitance is held to 0.3%. The reference itself, against reltol=1e-06 chgtol=1e-19 method=gear with tmax = window/6400 at the entries whose i + j is a multiple of 7: delay +0.033% (mux2i_1 A1->Y:negative_unate:A01S1, in rise, out fall, 1.5 ns, 0.5 fF, tt_100C_1v80), transition +0.126% (fa_1 CIN->SUM:negative_unate:A0B1, in fall, out rise, 1.5 ns, 1.31168 fF, tt_100C_1v80_aged).

| candidate | options | tmax | failed edges | worst delay error | worst transition error | worst pin capacitance error | time points | points ratio | `tran` CPU ratio | within the bars | within 50% of them |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ramp-bound | reltol=0.0001 chgtol=1e-14 method=gear | window/400, ramp/20 | 0 | +0.774% (mux2i_1 A0->Y:negative_unate:A11S0, in rise, out fall, 1.5 ns, 0.5 fF, tt_100C_1v80) | +2.477% (fa_1 CIN->SUM:negative_unate:A0B1, in fall, out rise, 1.5 ns, 0.5 fF, tt_100C_1v80) | -0.015% (nor3_4 A capacitance, in fall, 0.282311 ns, 23.6811 fF, tt_100C_1v80) | 4594456 | 1.00 | 1.00 | no | no |
| trap-5-100 | reltol=1e-05 chgtol=1e-18 method=trap | window/100 | 0 | -0.189% (nor3_4 C->Y:negative_unate:A0B0, in rise, out fall, 1.5 ns, 9.02701 fF, tt_100C_1v80) | +0.377% (fa_1 CIN->COUT:positive_unate:A1B0, in rise, out rise, 0.650743 ns, 0.5 fF, tt_100C_1v80_aged) | -0.009% (nor3_4 C capacitance, in fall, 0.282311 ns, 16.354 fF, tt_100C_1v80) | 1928884 | 0.42 | 0.57 | no | no |
| trap-5-400 | reltol=1e-05 chgtol=1e-18 method=trap | window/400 | 0 | +0.095% (mux2i_1 A0->Y:negative_unate:A11S0, in rise, out fall, 1.5 ns, 0.5 fF, tt_100C_1v80) | +0.250% (fa_1 CIN->SUM:negative_unate:A1B0, in fall, out rise, 0.650743 ns, 0.5 fF, tt_100C_1v80) | -0.004% (nor3_4 A capacitance, in rise, 0.282311 ns, 23.6811 fF, tt_100C_1v80) | 3548924 | 0.77 | 1.02 | yes | no |
| gear-5-400 | reltol=1e-05 chgtol=1e-18 method=gear | window/400 | 0 | -0.114% (nor3_4 C->Y:negative_unate:A0B0, in rise, out fall, 1.5 ns, 1.31168 fF, tt_100C_1v80) | +0.296% (fa_1 B->SUM:negative_unate:A0CIN1, in fall, out rise, 0.650743 ns, 0.5 fF, tt_100C_1v80_aged) | -0.007% (mux2i_1 S capacitance, in fall, 0.122474 ns, 6.01401 fF, tt_100C_1v80) | 3904611 | 0.85 | 1.02 | no | no |
| trap-6-100 | reltol=1e-06 chgtol=1e-18 method=trap | window/100 | 1 (ngspice failed on 'tran 8.3333e-14 5.55935e-10 0 4.7968e-12': stderr doAnalyses: TRAN:  Timestep too small; time = 5e-11, timestep = 5.996e-24: trouble with node "v.xdut.vnbti_x26#branch"; stderr tran simulation(s) aborted (deck build/run/worker-18735/sky130_fd_sc_hd__fa_1.aged.sp)) | -0.048% (nor3_4 C->Y:negative_unate:A0B0, in rise, out fall, 1.5 ns, 1.31168 fF, tt_100C_1v80) | -0.134% (fa_1 A->SUM:negative_unate:B1CIN0, in fall, out rise, 1.5 ns, 0.5 fF, tt_100C_1v80) | +0.001% (nor3_4 A capacitance, in fall, 0.282311 ns, 23.6811 fF, tt_100C_1v80) | 3504405 | 0.76 | 1.25 | no | no |
| trap-6-200 | reltol=1e-06 chgtol=1e-18 method=trap | window/200 | 0 | -0.045% (nor3_4 C->Y:negative_unate:A0B0, in rise, out fall, 1.5 ns, 1.31168 fF, tt_100C_1v80) | -0.127% (fa_1 CIN->SUM:negative_unate:A0B1, in fall, out rise, 1.5 ns, 0.5 fF, tt_100C_1v80_aged) | -0.003% (nor3_4 C capacitance, in fall, 0.282311 ns, 16.354 fF, tt_100C_1v80) | 3850614 | 0.84 | 1.00 | yes | yes |
| gear-6-100 | reltol=1e-06 chgtol=1e-18 method=gear | window/100 | 0 | +0.035% (clkinv_8 A->Y:negative_unate:none, in fall, out rise, 0.0230506 ns, 347.293 fF, tt_100C_1v80) | -0.124% (fa_1 A->SUM:negative_unate:B1CIN0, in fall, out rise, 1.5 ns, 0.5 fF, tt_100C_1v80) | -0.006% (mux2i_1 A1 capacitance, in fall, 0.282311 ns, 13.7794 fF, tt_100C_1v80) | 4716829 | 1.03 | 1.32 | yes | yes |

Every candidate also runs the edges that stopped one before: fa_1 A->COUT:positive_unate:B0CIN1 at 0.01 ns and 7.18403 fF (tt_100C_1v80_aged). A candidate that stops on an edge fails. The engine's step must hold 50% of each bar, because the study's netlists are a few of those the engine runs. The candidate with the fewest time points of those is trap-6-200; the engine's step is trap-6-200. The ratios are over ramp-bound, the step used until this study. CPU seconds are measured around each `tran` in its worker and are reported only; they were taken with other runs on the machine.

## Grid study

`make grids` runs outside CI. Its budget per timing group and corner: the probes of the final grid and of the kit's grid, each entry of the final grid, two edges each for every side-state arc, and 10 % more transients for widenings.

| cell | corners | run | groups given points | points added | probes | transients | budget | model loads | worst probe left (× the bar) |
|---|---|---|---|---|---|---|---|---|---|
| nor3_4 | tt_100C_1v80, tt_100C_1v80_aged | 2026-12-20 09:53 UTC | 3 of 3 | 12 | 3494 | 8044 | 12368 | 8 | 1.038 |
| a22oi_2 | tt_100C_1v80, tt_100C_1v80_aged | 2026-12-20 09:53 UTC | 3 of 4 | 8 | 3506 | 24162 | 42266 | 18 | 0.924 |
| mux2i_1 | tt_100C_1v80, tt_100C_1v80_aged | 2026-12-20 09:53 UTC | 2 of 4 | 4 | 3004 | 10964 | 19932 | 6 | 0.981 |
| xnor2_1 | tt_100C_1v80, tt_100C_1v80_aged | 2026-12-20 09:53 UTC | 1 of 4 | 2 | 2750 | 6344 | 12386 | 6 | 0.981 |
| fa_1 | tt_100C_1v80, tt_100C_1v80_aged | 2026-12-20 09:53 UTC | 1 of 9 | 1 | 5716 | 30212 | 53803 | 14 | 0.705 |
| clkinv_8 | tt_100C_1v80, tt_100C_1v80_aged | 2026-12-20 09:53 UTC | 1 of 1 | 4 | 1126 | 2576 | 4122 | 6 | 1.163 |
| nand2_1 | tt_100C_1v80, tt_100C_1v80_aged | 2026-12-20 09:53 UTC | 2 of 2 | 6 | 2004 | 4588 | 7625 | 6 | 0.905 |
| buf_1 | tt_100C_1v80, tt_100C_1v80_aged | 2026-12-20 09:53 UTC | 0 of 1 | 0 | 624 | 1444 | 2961 | 2 | 0.770 |
