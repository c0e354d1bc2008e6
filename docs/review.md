# Design review: findings and what guards them

The project's table of the design review's findings R1–R11, of the cases from the second review of
the plan (S1–S4), of the review of turn 3 (T1–T8), of the review of turn 4 (U1–U5), of the review of turn 5 (V1–V4) and of the review of turn 6 (W1–W4). Each row: the finding in a
line, the test or run that covers it, the part of the code that guards it, and its status. A row
is open until the part is built and its test or run exists.

## R1–R11

| # | finding | test or run that covers it | part that guards it | status |
|---|---|---|---|---|
| R1 | The aged netlist took the shift at the end of a recovery phase and lost the trapping component. | tests/test_shift.py::test_r1_handed_on_is_the_last_cycles_maximum: at the profile (alpha 0.5, P = 1000 s, 10 years) the handed-on value equals the largest of the last cycle's samples (50 a phase); its trapping part equals the closed-form periodic peak v_sat·(1 − a_s)/(1 − a_r·a_s) written out in the test, and it exceeds the end-of-recovery value by that peak's recovered part plus the interface part recovered. tests/golden/test_golden.py: every Vnbti source of the aged netlists equals the closed-form shift at the end of the last stress phase (trapping at its periodic peak) within 0.5 % | udagecheck/shift/cycles.py (Shift.peak, the end of the last stress phase; Shift.end beside it); udagecheck/aging.py writes Shift.peak | closed |
| R2 | aged/fresh on negative and near-zero delays gives meaningless or unbounded ratios. | tests/test_derate.py: a table with a negative (−54 ps) and a near-zero (+1 ps) fresh entry carries no ratio there; the worst picked in both orders; the 20 ps floor just under and just past; test_nor3_4_c_to_y_at_1p5_ns_carries_no_ratio on the project's own tables: fresh −24.2 … +1.7 ps at 1.5 ns, aged 10 to 11 ps earlier, reported in ps in reports/derate_small.csv and never as a slowdown | udagecheck/derate.py (reports/derate.csv names the output edge, input transition and load that carry each arc's derate) | closed |
| R3 | A derate script keyed by output edge slows the wrong edge in OpenSTA. | planned: one-inverter OpenSTA run where only the expected arrival moves | sta/ derate scripts (not built) | open |
| R4 | Yosys cannot map onto the six cells alone. | planned: Yosys maps sta/design.v onto the merged library, all eight cells present | nand2_1 and buf_1 as helpers; sta/design.v (not built) | open |
| R5 | P(gate low) overstates the stress of stacked pMOS. | tests/test_stress.py: nor3_4's A, B and C pMOS under both conditions at p = 0.5 and 0.9 (gate_low 1 − p each; gate_low_channel_high A 1 − p, C (1 − p)^3, B (1 − p_B)(1 − p_A + p_A·p_C), because with A = 1 and C = 1 its channel is undriven and counts as stressed), unequal pin probabilities, clkinv_8 1 − p, fa_1's pMOS on a_76_199 p²(3 − 2p). reports/stress.md: both duties and both shifts per pMOS, and the derate of clkinv_8 and nor3_4 aged under each condition | udagecheck/stress.py (switch-level 0/1/X/Z to a fixpoint; both duties per logical pMOS); the profile's stress_condition picks the one the aged netlist takes | closed |
| R6 | A cycle cap of 10^6 refused the mission at short periods. | tests/test_shift_proofs.py: test_blocks_match_exact_stepping_at_1e5_cycles (alpha 0.1, 0.5, 0.9 at P = 1 s and 1000 s, bar 1e-3) and test_the_period_table_runs_at_one_second (3.2·10^8 cycles within 10^4 steps); tests/test_shift.py: a step count one past the cap refused, and a mission past the default cap refused with count, age and period; reports/shift.md, proof 1 and the period table | udagecheck/shift/cycles.py: 10^3 exact cycles, then trapezoid blocks on t_eq that double while the per-cycle increment at their two ends differs by under 3e-3 (a bound of 1e-4 on the shift's own increment, as first drafted, needs about 10^5 blocks at P = 1 s); the cap is on steps, MAX_STEPS = 10^4 | closed |
| R7 | signoff's faults check would rebuild the aged library in every copy; path-holding cache keys miss in every copy. | cache part: tests/test_cache.py, key unchanged when the project folder is copied elsewhere, changed when the netlist's content changes. Golden-arc part: `make check-golden` (tests/golden/test_golden.py) regenerates only its four aged entries on an empty cache (8 transients, 4 model loads; 16 s on 8 cores, 27 s on 2 cores with `taskset -c 0,1`, runs of 2026-12-19 on commits 68795d1 and 57ed373) beside four decks of its own; the four [[fault]] entries of signoff/udagecheck.toml run it, and their time is in the closing note of the issue that built them | udagecheck/cache.py (keys hold file hashes, never paths); aged netlists hold no date or commit, so their entries hit the cache until an input changes; tests/golden/ | closed |
| R8 | Grid refinement had no cap and was driven by the gate's own points. Revised in turn 4: a fixed cap of two points per axis left clkinv_8 missing 5 % between its points (U1–U5 below). | tests/test_grids.py: a bilinear table gets no point; a third just under and just past the study's bar; a table that needs three points on one axis gets three, then its group stops refining; with three misses every interval gets its midpoint, the largest first, in every order; a miss inside a grid cell is laid to the curved axis; each limit by count (6 added points per axis, 2,400 entries a cell and corner, 600 added entries a corner over the library) with a case just inside and one just past it; a group still missing at a limit stops its cell, which is left out with its error; the committed grids/CELL.json hold every kit point, at most 6 more per axis, both corners, each netlist's sha256 and entries within the limits. Run: `make grids` over both corners of the eight cells on commit 55d41c2 (named in each grids/CELL.json), which probes the thirds of every interval, never the midpoints that signoff's arcs check judges | udagecheck/grids.py (the study, never run by CI); grids/*.json (frozen fixtures that udagecheck/gridfile.py reads) | closed |
| R9 | About 155 model loads where about 15 would do; a full-cache rerun still loaded. | reports/bench.md: model loads of a clean run and of a full-cache rerun (0), on all cores and on 2; `make bench` fails when a count passes its budget or a full-cache rerun loads | udagecheck/characterize.py (a job is a cell and netlist variant; the cache is looked up before any load; parts split only to fill idle workers); udagecheck/bench.py | closed |
| R10 | Long runs without progress, and half-written cache entries that stop every rerun. | tests/test_cache.py: a truncated entry fails with its file's name; an interrupted write leaves no entry; `make` prints a progress line per finished part (stderr and build/run.log) | udagecheck/cache.py (temporary name, os.replace); udagecheck/characterize.run_parts | closed |
| R11 | Path gates tighter than the point accuracy under them. | planned: path report with each path's three errors | sta/ paths (not built) | open |

## Second review of the plan (S1–S4)

Cases found by reading the plan; each was checked against the plan as written. Where the part is
not built, the rule below is what it must meet, and its brief: row on signoff/pending stays until
it does.

| # | case | held for the plan? | rule the part must meet, and what covers it | status |
|---|---|---|---|---|
| S1 | Interface-state recovery that scales the whole accumulated shift, with t_eq recomputed from it, makes each cycle a contraction: at alpha 0.5, P = 1000 s, n = 1/6, m = 0 and 10 % recovered per cycle, peak t_eq settles near 1,067 s, so 3 hours and 10 years give the same shift. | yes: the plan's recovery formula, applied per cycle as written, has that fixed point | Built so: the recovery of eq. (10) acts only on the shift generated by the stress phase just ended (the bounded recoverable part), never on the whole accumulated shift; each stress phase resumes the power law at the t_eq of the shift it starts from, and the accumulated stress time sets R_rec. tests/test_shift_proofs.py::test_cyclic_slope_tends_to_n (the slope per decade falls towards n and is within 3 % of n over the last decade to 10 years; within 0.1 % with m = 0) and ::test_s1_case_three_hours_and_ten_years_differ (S1's own case: 10 years over 3 hours is (10 y/3 h)^(1/6) within 2 %); udagecheck/shift/interface.py | closed |
| S2 | The timed-path gates pass when the aged run links the fresh cells (no ageing) or when the ageing is doubled: ±4.8 % is inside 10 %. | yes: gates (a), (b), (c) each compare against one side only | Add a gate on every path: OpenSTA's (b) − (a) against aged − fresh SPICE with the same vector, within 25 % or 2 ps; keep (a), (b), (c). Row brief:sta:paths | open (paths not built) |
| S3 | The 20 ps floor decides the verdict: two cells that age equally get opposite verdicts when their fresh delays are 21 ps and 19 ps. | yes: the limit is applied to a ratio formed only above the floor | derate_limit applies to (aged − fresh) / (fresh delay + input transition), signed, over every entry with no floor; the raw ratio feeds the derate script only, and the entry that sets it is named. Row brief:findings:limit | open (derate not built) |
| S4 | The written Liberty had no max_capacitance or max_transition, so OpenSTA could report no overload. | yes: the plan listed neither | Each output pin carries max_capacitance = its last characterised load and max_transition = the last characterised input transition; each input pin carries max_transition = the last characterised input transition. tests/test_sta_limits.py (`make sta-limits`): OpenSTA reports a load and a slew 1 % past the last characterised load and input transition, and nothing 1 % under them; the [[fault]] dropped_max_capacitance in signoff/udagecheck.toml (tests/faults/dropped_max_capacitance.patch) shows that the test fails when the writer drops the limit | closed (udagecheck/liberty/writer.py, udagecheck/characterize.assemble) |

## Review of turn 3 (T1–T8)

| # | finding | test or run that covers it | part that guards it | status |
|---|---|---|---|---|
| T1 | Path gates compared a slowest-side-state table with one arbitrary vector (a22oi_2 A1→Y rise spans 115 to 160 ps over its side states). | planned: a path through a22oi_2 whose sensitising vectors differ by more than 10 %, judged against the slowest | sta/ paths (not built) | open |
| T2 | Thirds that pass do not make midpoints pass unless they hold a tighter bar: bilinear error goes as t(1 − t), 2/9 at a third against 1/4 at the centre. | tests/test_grids.py: test_a_probe_just_inside_and_just_past_the_percent_bar and _ps_bar (4.44 % and 1.78 ps, 8/9 of 5 % and 2 ps), test_a_third_just_under_the_bar_adds_nothing_and_one_just_past_adds_the_midpoint (both new halves probed in the next round), test_with_three_misses_the_two_largest_win_in_any_order, test_bilinear_off_the_grid_in_both_axes_and_in_the_last_interval. Run: `make grids` over both corners of the eight cells (named in each grids/CELL.json: 88,334 transients, points added to 13 of 28 timing groups), then signoff's arcs check on the tables rebuilt on those grids: 306 of 306 items at both corners, between points within −2.76 % (.ci/run on a clean clone of commit 83f889b, 2026-12-20). That run left clkinv_8 A→Y with 18 probes past the study's bar at 1.5 ns in its last load interval (worst 1.16 × the bar), because both axes reached the cap of two points. The study without the cap (U1–U5) added 0.816 pF there, and no probe of any group is past the bar now | udagecheck/grids.py | closed |
| T3 | An aged cell left out of the library stopped the path gates. | planned: a run with one cell removed from the aged library | sta/ paths (not built) | open |
| T4 | The MSM sweep crashed where eq. (2.6) has no real root. | planned: a made-up parabola past its vertex gives the listed miss "no real root" | udagecheck/msm.py (not built) | open |
| T5 | The budget's arithmetic did not hold (11,000 transients at 0.3 s on 2 cores is 27.5 min, not 17). | reports/bench.md: transients, loads and seconds of the fresh corner on the new grids and step, on all cores and on 2; the time-step study with its `tran` CPU ratio; the grid study's probes and transients against a budget of its own. Run: .ci/run on a clean clone on 8 cores and restricted to 2 (taskset), each in the closing note of the issue that built the step and the grids | udagecheck/bench.py, udagecheck/timestep.py | closed |
| T6 | Yosys's `abc -liberty` asserted on tables whose size differs from their template's. | tests/test_yosys_map.py: Yosys maps a small design with `abc -liberty` on the merged library of each corner, and a library written by a writer patched in a copy (tests/faults/template_outgrown.patch) fails. tests/test_liberty.py: an 8 × 9 table names del_1_8_9, a 7 × 7 one keeps del_1_7_7, two sizes merge | udagecheck/liberty/writer.py (one lu_table_template per table size); nand2_1 and buf_1 aged, because ABC refuses a library of fewer than three cell classes | closed |
| T7 | Graph-based slews from quiet side inputs made a chain's launch fall +13 % in OpenSTA. | planned: a path whose side inputs set the output slew in plain OpenSTA, within 10 % under case analysis | sta/ paths (not built) | open |
| T8 | A mux select path whose edge changes nothing was timed as a path (+457 %). | planned: that case listed as a false path and not failed | sta/ paths (not built) | open |

## Review of turn 4 (U1–U5)

The grid study now refines while a probe misses, within limits by count, and the grid files decide
what the libraries hold. The run that made today's grids is `make grids` on commit 55d41c2 over
both corners of the eight cells: 89,270 transients, points added to 13 of 28 timing groups,
478 added entries a corner over the library (limit 600), and every group's worst probe within the
bar at both corners (largest 0.981 × the bar, mux2i_1 S→Y and xnor2_1 A→Y aged). clkinv_8 A→Y
got one more load point, 0.8163515 pF in the interval from 0.347 to 1.285 pF (worst probe now
0.947 × the bar), and nor3_4 C→Y got 0.863057 ns and 6.23401 fF (0.931 × the bar). No cell is
left out.

| # | finding | test or run that covers it | part that guards it | status |
|---|---|---|---|---|
| U1 | A left-out cell broke checks that cannot be pending: the max_capacitance test linked clkinv_8, ABC refuses a library with too few cell classes, and a [[rebuilt]] row named each per-cell file. | tests/test_library.py::test_a_cell_left_out_in_a_copy: in a copy of the project whose grid file of one cell holds a probe at 1.2 × the bar at the fresh corner, `make lib` leaves the cell out, the max_capacitance test and the check both ways pass on what is left, and signoff's liberty and rebuilt checks fail only on rows that signoff/pending holds, the cell's own with its error. With nor3_4 left out every test passes. With clkinv_8 left out the limits test moves to buf_1 and passes, and the two mapping tests fail naming clkinv_8 as left out, because clkinv_8 is the library's only inverter and ABC refuses a library without one; such a leave-out fails CI by design. tests/test_yosys_map.py::test_a_refused_library_names_the_cells_left_out_of_it. signoff/udagecheck.toml: one [[rebuilt]] glob per corner. Not run in the copy: signoff's whole verdict, because its faults check alone takes about 5 minutes; the copy runs `--only liberty,rebuilt`, the checks that read which cells a library holds | tests/test_sta_limits.py (the first of clkinv_8, buf_1 and the other cells that the merged library holds); tests/test_yosys_map.py (a refusal names the cells left out) | closed |
| U2 | Nothing tied the grid files to the library: grids/nor3_4.json held an aged C→Y probe at 1.038 × the bar, yet nor3_4 was in the aged library with no pending row. | tests/test_library.py::test_the_grid_files_decide_what_the_libraries_hold_both_ways: over every grids/CELL.json and both library corners, a cell with a probe past the bar is absent from build/lib/CORNER.lib and from liberty/CORNER/ and stands on signoff/pending with the file's error, and every other cell is in the library or listed as not built yet. tests/test_library.py: a probe at 0.999 and 1.001 × the bar, a miss rounded to 1.0 in the file, the worst of two groups in both orders, a garbled or missing grid file | udagecheck/gridfile.py (left_out, reason); udagecheck/flow.py (characterise and merge skip the cell and name it) | closed |
| U3 | A limit per axis did not hold the budgets: 6 points per axis allow 13 × 13 entries a group. | tests/test_grids.py: the entries limit at 2,400 and 2,401 and the library limit at 600 and 601 added entries, and the committed grids within both. Run: the study above, 478 of 600 added entries; the largest cell, fa_1, at 896 of 2,400 entries a corner | udagecheck/grids.py (limit_passed) | closed |
| U4 | A cell by name was studied at one corner only, so an aged-only miss was never seen. | tests/test_any_cell.py::test_a_cell_by_name_is_studied_at_the_other_corner_too: a fixture grid file of inv_2 studied at the fresh corner; an aged run studies both corners on one grid, runs nothing more once both are studied, and studies both again after the fresh netlist changes. ::test_a_cell_by_name_left_out_fails_naming_the_group_and_its_error: exit 1 naming the cell, the timing group and its error (+5.33 % and +5.33 ps, a hand calculation from the fixture), no Liberty written | udagecheck/flow.py (prepare_grids); udagecheck/cli.py | closed |
| U5 | The aged verdict went stale with the profile: a changed aged netlist would be characterised on grids judged under the old one. | tests/test_any_cell.py::test_a_changed_aged_netlist_stops_a_liberty_run_and_no_other: clkinv_8's aged netlist with one more comment line stops a Liberty run naming the netlist and `make grids`, and a run that writes no Liberty (as the stress-condition study and the golden arcs are) reaches the runner | udagecheck/gridfile.py (stale); grids/CELL.json records the sha256 of every netlist it studied, per corner | closed |

## Review of turn 5 (V1–V4)

The engine's soundness. The engine ran each edge's `tran` with its stop time reformatted to six
significant digits, while the line that keys the cache, and the baseline's `ngspice -b` deck, carry
seven. Under trapezoidal integration the 0.1 fs shorter run moved nor3_4 A→Y entry (1, 1)
slew_fall from 40.63576 to 40.63582 ps. The same deck gave the same bits in a fresh libngspice
session, after the other edges of its cell and after its own falling edge, so the session held no
state between decks. The engine now runs the line as written, and the cache entry format is 2, so
no value of the old rounding is read again. The Liberty rebuilt this way differs in 216 of its
11,698 values, by at most 2.9e-4 relative (fa_1 A→COUT fall_transition at 1.5 ns and the largest
load, 0.818488 ns before and 0.8182479 ns after), within the time-step study's bars. The grid files
were not studied again.

| # | finding | test or run that covers it | part that guards it | status |
|---|---|---|---|---|
| V1 | The engine's transient ended where the cache key did not say: `Ngspice.tran` reformatted tstop to six digits, and the bench's baseline found one of 80 values 1.48e-6 apart from `ngspice -b`. | tests/test_pool.py::test_the_engine_and_ngspice_b_agree_on_an_edge: that entry's two edges, the engine against `ngspice -b`, equal to the seven digits that `meas` keeps. ::test_a_deck_gives_the_same_bits_after_other_decks: the entry in a fresh worker, and in a worker that ran clkinv_8 and the aged nor3_4 first, bit for bit. tests/test_bench.py::test_the_baseline_check_at_its_limit: 0.99e-6 passes and 1.01e-6 fails, the engine's value the larger and the smaller. tests/test_cache.py::test_key_changes_with_the_entry_format. Run: `make bench` on commits 80a8066 and f4d28d4 (reports/bench.md holds the second), 80 values with a largest relative difference of 2.2e-16 in each | udagecheck/ngspice.py (tran runs its line); udagecheck/cache.py (FORMAT) | closed |
| V2 | A terminated run left its workers running: after `kill -TERM` of `udagecheck characterize` its four workers ran on for about two minutes, writing to the cache. | tests/test_pool.py::test_a_stopped_run_ends_its_workers_and_a_rerun_reads_its_points: a six-part run on two workers sent SIGTERM (to the parent) or SIGINT (to its group) after its first part leaves no process of its group within 5 s, exits 143 or 130, names as many cached points as the cache holds and every entry parses; after SIGTERM the rerun looks each of them up and runs only the others. ::test_workers_of_a_killed_parent_exit_by_themselves (SIGKILL). ::test_a_cache_entry_cut_short_is_refused. tests/test_cache.py: an interrupted rename leaves no entry | udagecheck/pool.py (the parent's handlers end the pool; workers take SIGTERM's default action, ignore SIGINT, and a thread of each exits it once its parent has died; a cache write and its count are not split by SIGTERM); udagecheck/cache.py (temporary name, rename) | closed |
| V3 | The bench's seconds were taken beside another run, and the step's cost came from two runs of different days (2.4 times the old step's wall time per edge). | reports/bench.md from `make bench` on commit f4d28d4 with no other run at its start (load average 0.93). Cost of the step: 320 edges, each under the old step (ramp-bound) and the engine's (trap-6-200) in turn on core 0, the first alternating from edge to edge: 0.73 of the old wall time per edge (median of the edges' ratios 1.02). The same run on commit 80a8066 gave 0.72 (median 0.92). tests/test_bench.py: the ratio against a hand calculation (4/6), the rows in either order, a missing time fails, a run in another session is found and one in the bench's own is not | udagecheck/step_cost.py; udagecheck/bench.py (other_runs, idle_text) | closed |
| V4 | Every deck that a libngspice session sources makes its next `source` slower: five decks loaded in one session took 10.5, 29.1, 51.4, 72.6 and 96.0 s (the same deck five times: 11.3 to 94.9 s; run 2026-12-20 about 23:05 UTC on commit a5d89ce, a probe outside the repository that sources the bench's cell decks in one `Ngspice`, one core each, the machine otherwise idle), so a worker that ran several parts spent most of its time loading. The bench's step-cost run showed it first, its loads growing from 9 to 167 s over eight cells. | tests/test_pool.py::test_each_part_runs_in_a_worker_of_its_own: three parts on one worker run in three processes, one model load each. Run: `make bench` on commit f4d28d4 (reports/bench.md), the fresh corner on 2 cores in 734.7 s where the same idle bench on commit 80a8066 took 857.9 s, and on 8 cores in 221.4 s (228.6 s). The cause inside ngspice was not looked for | udagecheck/pool.py (one task a worker); udagecheck/step_cost.py (a pair of workers a cell) | closed |

## Review of turn 6 (W1–W4)

The age stage and the shift model, found while all eight cells were aged. The cells a22oi_2,
mux2i_1, xnor2_1 and fa_1 are aged at tt_100C_1v80_aged on the frozen grids (the grid study ran on
both corners of every cell), and signoff's liberty, logic and arcs checks pass on all eight at both
corners.

| # | finding | test or run that covers it | part that guards it | status |
|---|---|---|---|---|
| W1 | A mission whose age is not a whole number of periods dropped the remainder: with P = 2 years on a 3-year mission the last year was gone, yet the figures were printed at mission age (t = 6.31e7 s). | tests/test_shift.py::test_a_partial_period_equals_stepping: P = 2 years on 3 years at alpha 0.5, 0.3 and 0.8 (a partial period of stress alone, of stress and a shortened recovery, and one shorter than alpha·P), and P = 87 s on one day, each against stepping written in the test, within 1e-6 relative. ::test_whole_periods_unchanged (the shipped profile's figures bit for bit), ::test_a_mission_shorter_than_one_period, ::test_a_remainder_under_1e_9_of_a_cycle_is_rounding, ::test_cli_prints_the_mission_age_after_a_partial_period. Listed miss: P = 7 s on one day (12,342 cycles) is 3.2e-6 (peak) and 3.6e-6 (end) from the stepping (printed by that test under `pytest -s` on the code of commit 9eb6fd5, 2026-12-21), past 1e-6, because the blocks' own error past 10^3 exact cycles comes first; the two cases stand as strict xfail | udagecheck/shift/cycles.py (cycles_and_remainder; the partial period's stress is min(alpha·P, r) and its recovery the rest) | closed, with the 7 s miss listed |
| W2 | With a partial period the shift handed on had no definition: the end of a short partial period's stress lies below the last whole cycle's peak (10 years and 1 s: 40.45 mV against 44.13 mV, from udagecheck.shift on commit 03db273: the last whole cycle's end state stressed 1 s more, against `mission` at 10 years), so the aged netlist would jump with one more second of mission. | tests/test_shift.py::test_a_short_remainder_hands_on_the_last_whole_cycles_peak; the stepping in the test hands on the larger of the last two peaks | udagecheck/shift/cycles.py (the larger of the last whole cycle's peak and the partial period's) | closed |
| W3 | `udagecheck age` on a netlist that fails its switch-level check printed a multi-line message, where `characterize` prints one line. | tests/test_aging.py::test_age_refuses_a_garbled_netlist_in_one_line_naming_the_vectors (mux2i_1 with its A1 and A0 pfet gates swapped: non-zero exit, one line naming A0, A1 and S of the failing vectors, no aged netlist); tests/test_any_cell.py::test_age_refuses_a_garbled_netlist_without_a_traceback | udagecheck/stress.py (truth_table joins its faults in one line); udagecheck/flow.py (age) | closed |
| W4 | The age stage ran in a circle (aging → stress → flow → aging), and aging.py took the shift model itself. | The module imports hold no circle and no import runs back up: flow.py parses the netlist, evaluates the stress, takes each duty's shift (flow.device_shifts) and hands dVth per device to aging.py; stress.py and aging.py import neither flow.py nor each other | udagecheck/flow.py (age_netlist) | closed |

