=============
Design review
=============

The tables below list every fault that the design review of udagecheck found, with its failing
case, its severity, the fix or the reason for none, and the test or run that covers it. Severity is
graded by the failing case. A high fault lets a wrong or optimistic figure reach you, or makes a
gate fail a correct library. A medium fault stops a run, makes it cost far more than its budget, or
hides a fault from a check. A low fault concerns a message, a report, a figure's provenance or the
structure of the code. A row is open until its part is built and its test or run exists. The "Test
or run" cell of an open row starts with "open:" and names what will cover it. Tests are named as
pytest names them (``file::function``).

The plan
--------

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 27 31

   * - \#
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - R1
     - The aged netlist took the shift at the end of a recovery phase and so lost the trapping
       component.
     - high
     - The largest shift of the last cycle, at the end of its last stress phase, is handed on
       (``Shift.peak`` in udagecheck/shift/cycles.py, written by udagecheck/aging/aged_netlist.py).
       ``Shift.end`` is kept beside it.
     - ``tests/test_shift.py::test_r1_handed_on_is_the_last_cycles_maximum`` (alpha 0.5,
       P = 1000 s, 10 years, against the closed-form periodic peak). ``tests/golden/test_golden.py``
       holds every Vnbti source of the aged netlists within 0.5 % of the closed-form shift at the
       end of the last stress phase.
   * - R2
     - aged/fresh on negative and near-zero fresh delays gives meaningless or unbounded ratios.
       On the project's own tables nor3_4 C→Y at 1.5 ns has fresh delays of −24.2 to +1.7 ps,
       and aged ones 10 to 11 ps earlier.
     - high
     - A ratio is formed only above the 20 ps floor. Below it the difference is given in ps, and a
       negative one is never a slowdown (udagecheck/findings/derate.py). reports/derate.csv names
       the output edge, input transition and load that carry each arc's derate.
     - ``tests/test_derate.py`` (a −54 ps and a +1 ps fresh entry carry no ratio, the worst picked
       in both orders, the floor just under and just past) and its
       ``test_nor3_4_c_to_y_at_1p5_ns_carries_no_ratio``. reports/derate_small.csv gives those
       entries in ps.
   * - R3
     - A derate script keyed by output edge slows the wrong edge in OpenSTA, so every
       rising-output stage is optimistic.
     - high
     - In sta/derate/CLASS.tcl, ``-rise`` carries the class's largest derate over the output
       edges that an input rise causes (fall for negative_unate, rise for positive_unate, both for
       non_unate), and ``-fall`` likewise (udagecheck/findings/derate_scripts.py).
     - ``tests/test_derate_scripts.py::test_opensta_moves_the_edge_that_the_input_edge_causes``
       (clkinv_8 and buf_1 with the fresh library and the generated script: each output edge's
       arrival moves by the derate of its own edge within 0.1 %, and the two factors differ by
       more than 0.5 %, so a swap fails). ``::test_the_larger_of_two_cells_wins_in_both_orders``,
       ``::test_a_non_unate_arc_counts_for_both_input_edges`` and
       ``::test_clkinv_fall_d_against_a_hand_calculation`` (liberty-parser on the merged libraries).
       Gate (c) of the timed paths: the fresh library with sta/derate/all.tcl is never below the
       aged library by more than 1 % on any path (``make paths`` in CI; +2.9 % to +7.9 % in
       reports/paths.md of commit ce20a80).
   * - R4
     - Yosys cannot map onto the six cells alone.
     - medium
     - nand2_1 and buf_1 are characterised and aged as mapping helpers. fa_1, a22oi_2 and buf_1,
       which ABC never picks, are instantiated in sta/design.v (udagecheck/timing/synth.py,
       sta/synth.ys).
     - ``tests/test_paths.py::test_the_mapped_design_holds_each_of_the_eight_cells_and_no_other``
       (sta/mapped.v from the fresh library),
       ``::test_yosys_maps_the_design_onto_the_aged_library_with_all_eight_cells`` and
       ``::test_the_committed_script_and_mapped_netlist_are_what_the_fresh_library_gives``.
   * - R5
     - P(gate low) overstates the stress of stacked pMOS. nor3_4's C pMOS has a gate-low duty of
       1 − p, but its channel is high for only (1 − p)^3.
     - high
     - udagecheck/aging/stress.py evaluates each cell at switch level (0/1/X/Z to a fixpoint) and
       gives both duties per logical pMOS. The profile's stress_condition picks the one that the
       aged netlist takes.
     - ``tests/test_stress.py`` (hand values for nor3_4's A, B and C pMOS under both conditions at
       p = 0.5 and 0.9, for clkinv_8 and for fa_1's pMOS on a_76_199). reports/stress.md gives
       both duties and shifts per pMOS, and the derate of clkinv_8 and nor3_4 under each condition.
   * - R6
     - A cap of 10^6 cycles refused the mission at short periods.
     - medium
     - 10^3 exact cycles are followed by trapezoid blocks on t_eq, which double while the per-cycle
       increment at their two ends differs by under 3e-3. The cap is on steps (``MAX_STEPS`` =
       10^4, udagecheck/shift/cycles.py).
     - ``tests/test_shift_proofs.py::test_blocks_match_exact_stepping_at_1e5_cycles`` (alpha 0.1,
       0.5 and 0.9 at P = 1 s and 1000 s, bar 1e-3) and
       ``::test_the_period_table_runs_at_one_second`` (3.2·10^8 cycles within 10^4 steps).
       ``tests/test_shift.py`` refuses one step past the cap. reports/shift.md gives proof 1 and
       the period table.
   * - R7
     - signoff's faults check would rebuild the aged library in every copy, and cache keys that
       hold paths miss in every copy.
     - medium
     - Cache keys hold file hashes and no paths (udagecheck/engine/cache.py). Aged netlists hold no
       date or commit. The golden-arc check (tests/golden/) regenerates only its four aged entries,
       beside four decks of its own.
     - ``tests/test_cache.py`` (the key is unchanged when the project is copied and changes with
       the netlist's content). ``make check-golden`` on an empty cache, which five [[fault]]
       entries of signoff/udagecheck.toml run (four until PBTI), takes 8 transients, 4 model loads,
       16 s on 8 cores and 27 s on 2 cores (``taskset -c 0,1``), runs on commits 68795d1 and
       57ed373. With PBTI each of its decks holds both edges, and the check took 64 s on core 0
       with the grid study on the other cores (not a figure of an idle machine).
   * - R8
     - Grid refinement had no cap and was driven by the gate's own points. The first cap, two
       points per axis, left clkinv_8 A→Y missing 5 % between its points (see the grid study).
     - medium
     - A separate grid study (udagecheck/studies/grids.py, never run by CI) probes the thirds of
       every interval, never the midpoints that signoff's arcs check judges. It refines while a
       probe misses, up to 6 added points per axis, 2,400 entries a cell and corner and 600 added
       entries a corner over the library. A group still missing at a limit leaves its cell out. The
       grids/CELL.json files are frozen fixtures read by udagecheck/engine/gridfile.py.
     - ``tests/test_grids.py`` (where a point is added, each limit just inside and just past, a
       cell left out at a limit, the committed grid files within the limits). Run: ``make grids``
       over both corners of the eight cells on commit 55d41c2, which gave clkinv_8 A→Y a load
       point at 0.8163515 pF (worst probe 0.947 × the bar), and again on commit 32617d5 with the
       same points (X2).
   * - R9
     - About 155 model loads were made where about 15 would do, and a full-cache rerun still
       loaded.
     - medium
     - A job is a cell and netlist variant, and the cache is looked up before any load. Parts are
       split only to fill idle workers (udagecheck/engine/characterize.py).
     - reports/bench.md gives the loads of a clean run and of a full-cache rerun (0), on all cores
       and on 2. ``make bench`` (udagecheck/studies/bench.py) fails when a count passes its budget
       or a full-cache rerun loads.
   * - R10
     - Long runs showed no progress, and a half-written cache entry stopped every rerun.
     - medium
     - An entry is written to a temporary name and moved with ``os.replace``
       (udagecheck/engine/cache.py). ``make`` prints a progress line per finished part to stderr and
       build/run.log (``udagecheck/engine/characterize.run_parts``).
     - ``tests/test_cache.py`` (a truncated entry fails naming its file, and an interrupted write
       leaves no entry).
   * - R11
     - Path gates were tighter than the point accuracy under them, so a correct library could
       fail them.
     - high
     - In the sta/ paths (not built), gates (a) and (b) will be held within 10 % of SPICE on every
       path, and (c) will be judged against (b), never below it by more than 1 %.
     - open: the path report with each path's three errors.
   * - S1
     - Interface-state recovery that scales the whole accumulated shift, with t_eq recomputed from
       it, makes each cycle a contraction. At alpha 0.5, P = 1000 s, n = 1/6, m = 0 and 10 %
       recovered per cycle, peak t_eq settles near 1,067 s, so 3 hours and 10 years give the same
       shift.
     - high
     - The recovery of eq. (10) of "Universal NBTI Compact Model for Circuit Aging Simulation under
       Any Stress Conditions", sec. II, acts only on the shift generated by the stress phase just
       ended. Each stress phase resumes the power law at the t_eq of the shift it starts from, and
       the accumulated stress time sets R_rec (udagecheck/shift/interface.py).
     - ``tests/test_shift_proofs.py::test_cyclic_slope_tends_to_n`` (the slope per decade is
       within 3 % of n over the last decade to 10 years, within 0.1 % with m = 0) and
       ``::test_s1_case_three_hours_and_ten_years_differ`` (10 years over 3 hours is
       (10 y/3 h)^(1/6) within 2 %).
   * - S2
     - The timed-path gates pass when the aged run links the fresh cells (no ageing) or when the
       ageing is doubled, because ±4.8 % is inside 10 % and gates (a), (b) and (c) each compare
       against one side only.
     - medium
     - A gate on every path compares OpenSTA's (b) − (a) with SPICE's aged − fresh, each at its
       slowest vector, within 25 % or 2 ps (udagecheck/timing/gates.py). Gates (a), (b) and (c) are
       kept.
     - ``tests/test_paths.py::test_s2_fails_when_the_aged_run_links_the_fresh_cells_or_doubles_the_shift``
       (the zero flag's path: OpenSTA 9.4 ps against SPICE 10.4 ps passes, 0.0 ps and 21.6 ps fail),
       ``tests/test_path_gates.py`` (its bound and floor just inside and just past) and
       ``tests/test_paths.py::test_the_command_fails_when_a_path_misses_a_gate``. Run: ``make
       paths`` in CI, reports/paths.md of commit ce20a80.
   * - S3
     - The 20 ps floor decides the verdict. Two cells that age equally get opposite verdicts when
       their fresh delays are 21 ps and 19 ps.
     - high
     - derate_limit applies to (aged − fresh) / (fresh delay + input transition), signed, over
       every entry of cell_rise and cell_fall with no floor, and the entry that sets an arc's
       figure is named (udagecheck/findings/page.py, reports/findings.md). The raw ratio above 20 ps
       feeds the derate scripts only.
     - ``tests/test_findings.py::test_s3_case_21_and_19_ps_that_age_equally_get_one_verdict``,
       ``::test_an_arc_just_under_and_just_over_the_limit`` (0.999 and 1.001 × the limit),
       ``::test_a_faster_entry_is_never_over_even_on_a_negative_fresh_delay``,
       ``::test_nor3_4_a_to_y_against_a_hand_calculation`` and
       ``::test_the_committed_page_is_the_one_the_merged_libraries_and_csvs_give``.
   * - S4
     - The written Liberty had no max_capacitance or max_transition, so OpenSTA could report no
       overload.
     - medium
     - Each output pin carries max_capacitance (its last characterised load) and max_transition
       (the last characterised input transition), and each input pin carries max_transition
       (udagecheck/liberty/writer.py, ``udagecheck/characterize.assemble``).
     - ``make sta-limits`` (tests/test_sta_limits.py). OpenSTA reports a load and a slew 1 % past
       the limits and nothing 1 % under them. The [[fault]] dropped_max_capacitance
       (tests/cases/faults/dropped_max_capacitance.patch) shows that the test fails when the writer
       drops the limit.

The revised plan and a trial of timed paths
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 27 31

   * - \#
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - T1
     - Path gates compared a table of the slowest side state with one arbitrary vector (a22oi_2
       A1→Y rise spans 115 to 160 ps over its side states).
     - high
     - Every sensitising vector of a path is simulated, and each OpenSTA figure is judged
       against the slowest of them (udagecheck/timing/paths.py, udagecheck/timing/sensitise.py).
     - ``tests/test_paths.py::test_t1_a_path_through_a22oi_2_is_judged_against_its_slowest_vector``
       (the path to y through a22oi_2 and mux2i_1: 6 vectors from 210.7 to 269.1 ps fresh,
       OpenSTA 268.8 ps passes against the slowest and would miss against the fastest).
       See also P1.
   * - T2
     - Thirds that pass do not make midpoints pass unless they hold a tighter bar. Bilinear error
       goes as t(1 − t), 2/9 at a third against 1/4 at the centre.
     - medium
     - The study holds the thirds to 8/9 of signoff's bar (4.44 % or 1.78 ps) and probes both new
       halves after adding a midpoint (udagecheck/studies/grids.py).
     - ``tests/test_grids.py``: ``test_a_probe_just_inside_and_just_past_the_percent_bar``,
       ``test_a_probe_just_inside_and_just_past_the_ps_bar``,
       ``test_a_third_just_under_the_bar_adds_nothing_and_one_just_past_adds_the_midpoint``,
       ``test_with_three_misses_every_interval_gets_its_midpoint_largest_first`` and
       ``test_bilinear_off_the_grid_in_both_axes_and_in_the_last_interval``. Run: ``make grids``
       on commit 55d41c2 (U3).
   * - T3
     - An aged cell left out of the library stopped the path gates.
     - medium
     - Gates (b) and (c) and the S2 gate run on the paths whose cells are in both libraries.
       Paths through a left-out cell are listed under that cell's pending row, and OpenSTA (b)
       links the left-out cell as a black box. Gate (a) runs on every path whose cells the fresh
       library holds (udagecheck/timing/paths.py).
     - ``tests/test_paths.py::test_t3_a_path_through_a_cell_left_out_of_the_aged_library_is_listed``
       (mux2i_1 removed from a copy of the aged library: the path to y is judged by (a) only,
       the paths to eq and zero by all four gates).
   * - T4
     - The MSM sweep crashed where eq. (2.6) of "Advanced Characterization of the Bias Temperature
       Instability", sec. 2.1.1, has no real root.
     - medium
     - A point with no real root is a listed miss ("no real root"), never a crash, and the sweep
       goes on (udagecheck/findings/msm.py). The fit covers the shifted operating points (\|VG\|
       from \|VTH0\| − 0.1 V to \|VTH0\| + 0.05 V), a shift past that window is listed too, and
       the one-point test's bound is three times the fit's own rms residual.
     - ``tests/test_msm.py::test_a_point_past_the_vertex_is_listed_and_the_sweep_goes_on`` (the
       w=1 l=0.15 device's parabola, least value 173.0 nA, with 120 nA at a 150 mV shift),
       ``tests/test_msm.py::test_the_sweep_goes_on_past_a_point_with_no_real_root`` (that device
       in ngspice at 40, 150 and 60 mV: 88.8 nA at 150 mV has no real root, the points beside it
       read back 39.5 and 58.7 mV) and
       ``tests/test_msm.py::test_the_fit_at_40_mv_against_the_direct_current``. Run:
       reports/msm.md from commit 348d938fe074. Every point of its sweep has a real root, because the
       largest shift (100 mV) stays short of the vertex, which lies 124 to 126 mV below
       \|VTH0\|.
   * - T5
     - The budget's arithmetic did not hold (11,000 transients at 0.3 s on 2 cores is 27.5 min,
       not 17).
     - medium
     - The budget is taken from the bench, and the grid study has a budget of its own
       (udagecheck/studies/bench.py, udagecheck/studies/timestep.py).
     - reports/bench.md gives the transients, loads and seconds of the fresh corner on all cores
       and on 2, the time-step study with its ``tran`` CPU ratio, and the grid study's probes and
       transients against its budget. Run: .ci/run on a clean clone on 8 cores and restricted to 2
       (``taskset``).
   * - T6
     - Yosys's ``abc -liberty`` asserted on tables whose size differs from their template's.
     - medium
     - One lu_table_template is written per table size (udagecheck/liberty/writer.py). nand2_1 and
       buf_1 are aged too, because ABC refuses a library of fewer than three cell classes.
     - ``tests/test_yosys_map.py`` maps a small design with ``abc -liberty`` on the merged library
       of each corner, and fails on a writer patched with
       tests/cases/faults/template_outgrown.patch. ``tests/test_liberty.py`` (an 8 × 9 table names
       del_1_8_9, a 7 × 7 one keeps del_1_7_7, two sizes merge).
   * - T7
     - Graph-based slews from quiet side inputs made a chain's launch fall +13 % in OpenSTA.
     - high
     - Each path is timed under ``set_case_analysis`` of its slowest vector's other inputs, with
       the plain figure beside it (sta/paths.tcl, udagecheck/timing/paths.py). OpenSTA 3.1.0 still
       merges into an output pin the slew of an arc that case analysis disables, so each query
       also disables by name the arcs from the side pins that hold their value
       (``set_disable_timing -from -to``, ``udagecheck.timing.sensitise.quiet_arcs``).
     - ``tests/test_path_spice.py::test_t7_case_analysis_drops_the_slew_of_the_quiet_side_pins``
       (clkinv_8, nor3_4 and clkinv_8 with every input at 0.3 ns: the nor3_4 output slew is
       252.2 ps plain and 241.2 ps with its B and C arcs quiet; without the disables it stayed
       252.2 ps under case analysis) and ``::test_t7_case_analysis_within_the_limit_of_spice``
       (+0.68 % under case analysis, +0.90 % plain).
       ``tests/test_sensitise.py::test_quiet_arcs_are_the_side_pins_that_hold``.
   * - T8
     - A mux select path whose edge changes nothing was timed as a path (+457 %).
     - high
     - Each net of a path is timed at its last crossing. A vector in which a net crosses before
       the one ahead of it has started to move (P3) is dropped, and a path with no vector left is
       false, listed with its reason and kept out of the gates (udagecheck/timing/paths.py).
     - ``tests/test_path_spice.py::test_t8_select_behind_a_slow_chain_is_false`` (s drives a
       mux2i_1's A0 directly and its S through three buf_1: y crosses 203 ps before the chain's
       last net fresh and 212 ps aged, 171 ps and 179 ps before that net starts to move, so the
       path is listed as false and judged by no gate) and
       ``tests/test_paths.py`` on the committed design (no path false, reports/paths.md).

The grid study
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 27 31

   * - \#
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - U1
     - A left-out cell broke checks that cannot be pending. The max_capacitance test linked
       clkinv_8, ABC refuses a library with too few cell classes, and a [[rebuilt]] row named each
       per-cell file.
     - medium
     - tests/test_sta_limits.py takes the first of clkinv_8, buf_1 and the other cells that the
       merged library holds. A refused library names the cells left out of it
       (tests/test_yosys_map.py). signoff/udagecheck.toml has one [[rebuilt]] glob per corner.
     - ``tests/test_library.py::test_a_cell_left_out_in_a_copy`` (a copy whose grid file holds a
       probe at 1.2 × the bar leaves the cell out, and signoff's liberty and rebuilt checks fail
       only on rows that signoff/pending holds).
       ``tests/test_yosys_map.py::test_a_refused_library_names_the_cells_left_out_of_it``.
   * - U2
     - Nothing tied the grid files to the library. grids/nor3_4.json held an aged C→Y probe at
       1.038 × the bar, yet nor3_4 was in the aged library with no pending row.
     - high
     - Characterisation and merge read the grid files, and skip and name a cell with a probe past
       the bar (udagecheck/engine/gridfile.py ``left_out`` and ``reason``, udagecheck/flow.py).
     - ``tests/test_library.py::test_the_grid_files_decide_what_the_libraries_hold_both_ways``
       (every grids/CELL.json at both corners). ``tests/test_library.py`` also covers a probe at
       0.999 and 1.001 × the bar and a garbled or missing grid file.
   * - U3
     - A limit per axis did not hold the budgets, because 6 points per axis allow 13 × 13 entries
       a group.
     - medium
     - Entries are limited too, to 2,400 per cell and corner and to 600 added a corner over the
       library (udagecheck/studies/grids.py ``limit_passed``).
     - ``tests/test_grids.py`` (2,400 and 2,401 entries, 600 and 601 added entries, the committed
       grids within both). Run: ``make grids`` over both corners of the eight cells on commit
       55d41c2, 89,270 transients, 478 of 600 added entries, fa_1 at 896 of 2,400 entries a corner.
       The rerun on commit 32617d5 gave the same counts.
   * - U4
     - A cell by name was studied at one corner only, so an aged-only miss was never seen.
     - medium
     - A grid file that lacks a corner runs the study for it. A cell by name that is left out
       exits non-zero naming the group and its error (udagecheck/flow.py ``prepare_grids``,
       udagecheck/cli.py).
     - ``tests/test_any_cell.py::test_a_cell_by_name_is_studied_at_the_other_corner_too`` (a
       fixture grid file of inv_2) and
       ``::test_a_cell_by_name_left_out_fails_naming_the_group_and_its_error`` (exit 1, +5.33 %
       and +5.33 ps from a hand calculation, no Liberty written).
   * - U5
     - The aged verdict went stale with the profile, because a changed aged netlist would be
       characterised on grids judged under the old one.
     - medium
     - grids/CELL.json records the sha256 of every netlist it studied, per corner. A Liberty run
       on a changed netlist stops naming it and ``make grids``, and a run that writes no Liberty
       goes on (udagecheck/engine/gridfile.py ``stale``).
     - ``tests/test_any_cell.py::test_a_changed_aged_netlist_stops_a_liberty_run_and_no_other``
       (clkinv_8's aged netlist with one more comment line).

The engine
----------

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 27 31

   * - \#
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - V1
     - The engine's transient ended where the cache key did not say. ``Ngspice.tran`` reformatted
       tstop to six digits, and the bench's baseline found one of 80 values 1.48e-6 apart from
       ``ngspice -b``.
     - low
     - ``tran`` runs its line as written (udagecheck/engine/ngspice.py). The cache entry format is
       2, so no value of the old rounding is read again (udagecheck/engine/cache.py ``FORMAT``).
     - ``tests/test_pool.py::test_the_engine_and_ngspice_b_agree_on_an_edge``,
       ``::test_a_deck_gives_the_same_bits_after_another_deck``,
       ``tests/test_bench.py::test_the_baseline_check_at_its_limit`` (0.99e-6 passes, 1.01e-6
       fails), ``tests/test_cache.py::test_key_changes_with_the_entry_format``. Run: ``make bench``
       on commits 80a8066 and f4d28d4, 80 values with a largest relative difference of 2.2e-16 in
       each.
   * - V2
     - A terminated run left its workers running. After ``kill -TERM`` of
       ``udagecheck characterize`` its four workers ran on for about two minutes, writing to the
       cache.
     - medium
     - The parent's handlers end the pool. Workers take SIGTERM's default action, ignore SIGINT and
       exit once their parent has died. A cache write and its count are not split by SIGTERM
       (udagecheck/engine/pool.py, udagecheck/engine/cache.py).
     - ``tests/test_pool.py::test_a_stopped_run_ends_its_workers_and_a_rerun_reads_its_points``
       (no process of the group left within 5 s, exit 143 or 130, the rerun runs only the missing
       points), ``::test_workers_of_a_killed_parent_exit_by_themselves``,
       ``::test_a_cache_entry_cut_short_is_refused``. ``tests/test_cache.py`` (an interrupted
       rename leaves no entry).
   * - V3
     - The bench's seconds were taken beside another run, and the step's cost came from two runs
       of different days (2.4 times the old step's wall time per edge).
     - low
     - The bench finds another run at its start (udagecheck/studies/bench.py ``other_runs``,
       ``idle_text``). The step's cost is measured edge by edge in one run
       (udagecheck/studies/step_cost.py).
     - ``make bench`` on commit f4d28d4 with no other run at its start (load average 0.93),
       reports/bench.md. 320 edges under the old step (ramp-bound) and the engine's
       (trap-6-200), one after the other on core 0, take 0.73 of the old wall time per edge
       (median 1.02), and 0.72 (median 0.92) on commit 80a8066. ``tests/test_bench.py`` (the
       ratio against 4/6).
   * - V4
     - Every deck that a libngspice session sources makes its next ``source`` slower. Five decks
       in one session took 10.5, 29.1, 51.4, 72.6 and 96.0 s (a probe outside the repository on
       commit a5d89ce, sourcing the bench's cell decks in one ``Ngspice``).
     - medium
     - Each part runs in a worker of its own (udagecheck/engine/pool.py), and the step-cost run
       takes a pair of workers a cell (udagecheck/studies/step_cost.py). The cause inside ngspice
       was not looked for.
     - ``tests/test_pool.py::test_each_part_runs_in_a_worker_of_its_own``. Run: ``make bench`` on
       commit f4d28d4, the fresh corner on 2 cores in 734.7 s (857.9 s on commit 80a8066) and on 8
       cores in 221.4 s (228.6 s).

The age stage
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 27 31

   * - \#
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - W1
     - A mission whose age is not a whole number of periods dropped the remainder. With P = 2 years
       on a 3-year mission the last year was gone, yet the figures were printed at mission age
       (t = 6.31e7 s).
     - high
     - The partial period's stress is min(alpha·P, r) and its recovery the rest
       (udagecheck/shift/cycles.py ``cycles_and_remainder``).
     - ``tests/test_shift.py::test_a_partial_period_equals_stepping`` (P = 2 years on 3 years at
       alpha 0.5, 0.3 and 0.8, and P = 87 s on one day, within 1e-6 of stepping),
       ``::test_whole_periods_unchanged``, ``::test_a_mission_shorter_than_one_period``,
       ``::test_a_remainder_under_1e_9_of_a_cycle_is_rounding``,
       ``::test_cli_prints_the_mission_age_after_a_partial_period``. Listed miss: P = 7 s on one
       day is 3.2e-6 (peak) and 3.6e-6 (end) from stepping (``pytest -s`` on commit 9eb6fd5),
       kept as a strict xfail.
   * - W2
     - With a partial period the shift handed on had no definition. After 10 years and 1 s the
       partial period ends at 40.45 mV, below the last whole cycle's peak of 44.13 mV, so the aged
       netlist would jump with one more second of mission (udagecheck.shift on commit 03db273, the
       last whole cycle's end state stressed 1 s more, against ``mission`` at 10 years).
     - high
     - The larger of the last whole cycle's peak and the partial period's is handed on
       (udagecheck/shift/cycles.py).
     - ``tests/test_shift.py::test_a_short_remainder_hands_on_the_last_whole_cycles_peak``. Its
       stepping hands on the larger of the last two peaks.
   * - W3
     - ``udagecheck age`` on a netlist that fails its switch-level check printed a multi-line
       message, where ``characterize`` prints one line.
     - low
     - ``truth_table`` joins its faults in one line (udagecheck/aging/stress.py, and ``age`` in
       udagecheck/flow.py).
     - ``tests/test_aging.py::test_age_refuses_a_garbled_netlist_in_one_line_naming_the_vectors``
       (mux2i_1 with its A1 and A0 pfet gates swapped) and
       ``tests/test_any_cell.py::test_age_refuses_a_garbled_netlist_without_a_traceback``.
   * - W4
     - The age stage ran in a circle (aging, stress, flow, aging), and aging.py took the shift
       model itself.
     - low
     - flow.py parses the netlist, evaluates the stress, takes each duty's shift
       (``flow.device_shifts``) and hands dVth per device to aging.py. stress.py and aging.py
       import neither flow.py nor each other (``age_netlist`` in udagecheck/flow.py).
     - ``tests/test_library.py::test_no_circle_of_imports``: the module imports hold no circle,
       and flow.py is imported by cli.py alone.

CI's sample
-----------

CI characterises clkinv_8, nor3_4 and xnor2_1 afresh at both corners. Every other cell's committed
per-cell Liberty is held to its inputs by the sha256 that its header records, and signoff judges
every cell through the merged libraries.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 27 31

   * - \#
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - X1
     - The derate and its checks read build/char/, which CI no longer makes for fa_1, so the second
       simulation of fa_1's derate fails on a missing file, and committed scripts from an older
       profile would still pass gate (c), which only bounds (c) below (b).
     - high
     - The derate reads the merged fresh and aged libraries (udagecheck/liberty/reader.py,
       ``derate.load_library``). reports/derate.csv stays committed and is written again by a
       test with no simulation. The second simulation compares with the derate read from Liberty.
     - ``tests/test_derate.py::test_derate_csv_is_the_one_the_merged_libraries_give``,
       ``::test_one_aged_entry_changed_fails_naming_the_file`` (clkinv_8's aged entry that carries
       its derate, 1 % later), ``::test_differences_of_a_missing_or_changed_file``;
       ``tests/test_derate_decks.py::test_derate_decks`` (fa_1 and xnor2_1 against hand-written
       decks, the product's derate read from the merged libraries).
   * - X2
     - Any edit of the profile file (a corrected ``source`` string, a new derate limit) changed the
       profile's sha256 in every aged netlist, so every grid file's recorded hash missed, CI's aged
       characterisation stopped with "make grids", and studies of hours ran for tables that cannot
       move.
     - medium
     - The aged netlist names its profile by its file and holds no hash of it
       (udagecheck/aging/aged_netlist.py). Grid files and cache keys hash the netlist as ngspice
       reads it, its comment lines left out (``cache.spice_text_sha256``). The profile's sha256
       stays in the Liberty and report comments as a record.
     - ``tests/test_stale.py::test_a_source_string_leaves_every_aged_netlist_and_a_coefficient_does_not``,
       ``::test_one_profile_coefficient_names_every_aged_file``;
       ``tests/test_any_cell.py::test_a_changed_aged_netlist_stops_a_liberty_run_and_no_other`` (a
       comment line leaves the grid file valid, a changed Vnbti source stops a Liberty run). Run:
       ``make grids`` on commit 32617d5, after the change of hash, on 6 cores: 89,270 transients,
       and no grid point moved. The worst probes moved by at most 0.005 × the bar (fa_1 COUT:A at
       the fresh corner, 0.7054 to 0.7000), because the study on commit 55d41c2 ran before the
       engine ran each ``tran`` line as written (V1).
   * - X3
     - With the lpflow cells merged, ABC can take clkinvkapwr_1 for clkinv_8 and inputiso0n_1 for
       an AND2, so clkinv_8 leaves the timed design and paths cross KAPWR cells whose extra supply
       the path simulation does not drive.
     - high
     - The paths design is mapped with ``-dont_use`` of every cell outside the eight
       (udagecheck/timing/synth.py writes sta/synth.ys), while the mapping check onto every library
       written keeps the whole library.
     - ``tests/test_paths.py::test_cells_outside_the_eight_never_enter_the_timed_design`` (a copy
       of the fresh library with a cheaper inverter added: ABC takes it without the option and not
       with it) and ``::test_the_mapped_design_holds_each_of_the_eight_cells_and_no_other``. The
       lpflow cells are not built.
   * - X4
     - The budget left a quarter of CI's 52 min unaccounted, and CI rebuilt all eight cells at both
       corners, about 11,800 table transients, so the timed paths, the MSM cross-check and the
       later release could not fit. The part was pytest (12 min 35 s on main at 3907384, two
       tests copying the project and running ``make lib`` in it), and signoff's share grows with
       every committed cell.
     - medium
     - CI rebuilds the sample alone (``make sample``), the copy tests build only the sample in
       their copies, and ``make test`` prints pytest's fifteen slowest tests. The test that ran
       three decks in one worker runs two (101 s to 45 s on 2 cores).
     - Run: .ci/run on a clean clone of commit 6655303 with an empty HOME on 2 cores
       (``taskset -c 0,1``), nothing else on those cores: 1,483 s and SIGNOFF PASS. Set-up,
       extraction and ageing 126 s; the fresh corner 109.0 s (1,145 transients) and the aged corner
       106.5 s (1,148 transients); merges 7 s; pytest 766.7 s (493 passed, 2 xfailed); signoff's
       rebuilt 3 s, liberty 3 s, reference 6 s, logic 24 s, arcs 26 s (486 items) and faults
       335 s, 362 s in all.
   * - X5
     - A pytest run of the sample's tests on 2 cores stopped for 30 min in
       ``tests/test_ngspice.py::test_deck_error_names_the_deck_and_caches_nothing``: after a part
       failed, ``pool.join`` waited for a replacement worker that was alive, idle on the task
       queue, with SIGTERM at its default action. A worker forked before its initializer runs holds
       the parent's Python handler of SIGTERM, and multiprocessing runs its after-fork hooks under
       ``except Exception``, so the exception that the handler raised was swallowed and
       ``pool.terminate``'s signal was lost.
     - medium
     - The handler acts only in the process that runs the pool; any other process resets the signal
       to its default action and sends it to itself (udagecheck/engine/pool.py ``_stop``). That the
       swallowed signal was the cause of the stop seen is inferred from the worker's signal state,
       not reproduced.
     - ``tests/test_pool.py::test_a_worker_signalled_before_its_initializer_dies`` (SIGTERM and
       SIGINT sent where an exception is swallowed: the child ends with the signal; with the
       handler of commit a504f8b it lives on, and the test fails).

The findings
------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 27 31

   * - \#
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - F1
     - A hand deck written as all.spice into its own folder took the place of the kit's
       all.spice, which the model library includes by a relative path that ngspice looks up in
       its working folder first. Every hand deck then gave the fully aged delay, and the second
       simulation of the dominant pMOS divided by zero.
     - medium
     - The hand deck and its netlists are named hand_NAME. The product's decks lie in
       build/run/worker-PID/ as CELL.VARIANT.sp, a name that no file of the kit takes.
     - ``tests/test_dominant.py::test_nor3_4_a_to_y_shares_against_hand_decks`` (five copies of
       nor3_4 in one deck of the test's own, none, all and each of the three pMOS shifted alone,
       the product's shares within 1 percentage point).
   * - F2
     - A dominant-pMOS point changes the Vnbti sources by ``alter``. A later point of the same
       session, or a table point of a later part in the same worker, would keep the last
       values, because the deck is not loaded again.
     - high
     - Every point of udagecheck/engine/procedures/shifted.py sets every Vnbti source, so its cache
       key holds them all. A worker forgets its loaded deck after a dominant-pMOS job
       (``characterize.forget_deck``), so its next part loads the deck again.
     - ``tests/test_dominant.py::test_committed_report_holds_the_aged_tables_middle_entries``
       (with every pMOS shifted each row gives the aged library's entry within 0.005 ps, and
       with none the fresh library's within 0.01 ps, over all 56 arcs and output edges).
   * - F3
     - The ``-rise`` derate of the inverting classes clkinv, nor3 and a22oi is below 1 (0.99936
       to 0.99987 in sta/derate/ of commit af46628), because their falling outputs are as fast or
       faster when aged at every entry above 20 ps. A ``-late`` derate below 1 moves those
       arrivals earlier.
     - low
     - Written as measured and named in README.md. Each D is rounded up at the fifth decimal, so
       it is never below the measured ratio. No floor of 1 is applied, because the fresh table
       with D is then still no faster than the aged table at any entry above 20 ps.
     - ``tests/test_derate_scripts.py::test_d_is_rounded_up_just_past_the_fifth_decimal``.

The timed paths
---------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 27 31

   * - \#
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - P1
     - A table without ``when`` is pessimistic on a path that cannot take the cell's slowest side
       state. In a select-decoded 4-to-1 multiplexer (s[0] at B2 and its inverse at A2 of one
       a22oi_2), the path from s[0] through the inverter and A2 needs B1 at 0, while the slowest
       state of A2→Y rise has B1 at 1. The a22oi_2 stage was 141.3 ps in OpenSTA against 114.5 ps
       in SPICE, and the path +10.3 % (fresh) and +11.0 % (aged) over its slowest vector.
     - medium
     - None in the library today: a timing group per side state with ``when`` would let case
       analysis pick the state. The timed design's multiplexer takes independent one-hot
       enables, so each a22oi_2 path can take every side state.
     - ``tests/test_paths.py::test_p1_a_select_decoded_mux_is_timed_within_10_percent``, a listed
       miss (xfail, strict), on tests/cases/paths/select_mux.v.
   * - P2
     - A whole-design transient at the tables' step (trap, reltol 1e-6, chgtol 1e-18) took 15.4 s
       of ``tran`` for 4 ns (``ngspice -b``, one run at a time on an otherwise idle machine,
       2026-12-21), so the paths' 108 transients would cost about 14 min on 2 cores.
     - low
     - The path runs take reltol 1e-5 and chgtol 1e-16 (udagecheck/engine/procedures/path.py), 3.9 s
       of ``tran`` a transient in the same trial.
     - ``tests/test_paths.py::test_p2_the_path_step_against_the_tables_step`` (the first vector
       of the carry path to sum[3] at both steps: each net's crossing within 0.1 ps; 0.01 ps on
       2026-12-21).
   * - P3
     - The order check read a stage with a negative delay as out of order. A slow edge into a
       strong driver can cross the driver's output threshold before its own input threshold (the
       kit's nor3_4 C→Y cell_fall is negative at 1.5 ns), so such a vector was dropped, and a path
       with no other vector was listed as false and left unjudged.
     - medium
     - A net must cross its threshold after the net ahead of it has started to move, that is,
       after that net's last crossing of the slew threshold nearest its starting rail (20 % rising,
       80 % falling, measured by udagecheck/engine/procedures/path.py). A stage's output does not
       move before its input does, and the cells switch well inside the slew thresholds, so a net
       that crosses before the net ahead of it has left its rail was driven along another way. A
       net's last 20 % or 80 % crossing comes before its last 50 % crossing, so every vector that
       was in order still is. reports/paths.md (run of commit ce20a80) was written with the old
       check, and no vector of it was out of order. In the case below OpenSTA gives the nor3_4
       stage +26.7 ps fresh against −30.5 ps in SPICE, and its ageing 29.8 ps against 39.9 ps in
       SPICE, just past the 25 % of gate S2. The case lies far outside the timed design's loads,
       and its test judges only the order check.
     - ``tests/test_path_spice.py::test_p3_a_slow_edge_into_a_strong_driver_is_judged``
       (tests/cases/paths/negative_stage.v: a buf_1 drives four clkinv_8 and the C input of a
       nor3_4 whose Y carries only the output load. Y falls 30.5 ps before s rises through 50 %
       fresh and 81.4 ps aged, 624 ps and 646 ps after s starts to move, and the path is judged,
       where the old check listed it as false),
       ``tests/test_paths.py::test_a_stage_may_cross_before_its_input_but_not_before_its_onset``
       (the onset 0.1 ps before, at and 0.1 ps after the crossing) and
       ``::test_a_first_stage_before_the_start_port_starts_to_move_is_out_of_order``.
   * - P4
     - Each class's D was its largest aged/fresh ratio, set at slow, light entries, so derated
       paths ran 14 % over aged SPICE (run of c9304ed).
     - high
     - D is summed aged over summed fresh delay.
     - Gate (c) of reports/paths.md and reports/loaded.md.

The package grouped by domain
-----------------------------

The package is layered: project.py and profile.py at the ground, then shift/, liberty/, aging/,
engine/, studies/, findings/, timing/ and reports/, and flow.py and cli.py on top. A module imports
only from its own layer and those below it. The modules were moved with ``git mv`` and nothing that
is measured changed. ``make test`` on commit 1715e8a (2026-12-21), on the build and cache that
``make test`` on commit 28e9a34 had just made, ran no transient: its sample took 1,138 cache hits at
each corner and its paths run 54 cache hits for each variant.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 27 31

   * - \#
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - Y1
     - A module name in a file's header is hashed or compared. The grid files' ``generator`` names
       udagecheck/grids.py and each Liberty header records the sha256 of its grid file's raw
       bytes. The deck template cell.sp names udagecheck.characterize in a comment, and the cache
       keys keep the templates' comment lines. The derate scripts and the findings page are written
       again by tests and compared with the committed files. A move that rewrote these names would
       stale every committed file and cache entry, or fail those tests, while nothing measured
       changed.
     - medium
     - The grid files, the deck templates, the committed Liberty, the derate scripts and the
       reports keep their bytes, with the module names of the runs that wrote them, until they are
       written again. The generators name today's modules from now on. The comparisons of the
       derate scripts and of the findings page set the generator's name aside, as they set the run
       line aside, and still compare every other line (the libraries named on the generator's line
       among them). sta/synth.ys and sta/mapped.v name no run, so their first lines name
       udagecheck/timing/synth.py.
     - ``tests/test_stale.py::test_the_committed_liberty_holds_todays_inputs`` passes with no
       rebuild. ``tests/test_derate_scripts.py::test_the_generators_name_is_set_aside_and_the_libraries_are_not``,
       ``tests/test_findings.py::test_differences_of_a_page_set_its_generators_name_aside``. Run:
       the cache hits above.
   * - Y2
     - opensta.py found OpenSTA's script as ``Path(__file__).parent.parent / "sta" / "paths.tcl"``.
       In udagecheck/timing/ that names a file that does not exist, so the paths run, the first
       step of ``make test``, stops. The procedures found their deck templates the same way.
     - medium
     - project.py holds ``ROOT``, the checkout's root, and from it ``DECKS`` and ``PATHS_TCL``.
       opensta.py, characterize.py and the procedures take their files from there, and no other
       module locates a file from its own position.
     - The paths run of ``make test`` and ``tests/test_opensta.py``, ``tests/test_paths.py`` and
       ``tests/test_path_spice.py`` in CI.
   * - Y3
     - tests/cases/stale/deck_one_line.patch patched udagecheck/decks/timing.sp, and three of the
       planted faults patched udagecheck/aging.py and udagecheck/stress.py. After the move
       ``patch`` finds no file, and the stale-file test and signoff's faults check fail.
     - medium
     - Every patch under tests/cases/ names the moved file (udagecheck/engine/decks/timing.sp,
       udagecheck/aging/aged_netlist.py, udagecheck/aging/stress.py).
     - ``tests/test_stale.py::test_a_deck_template_one_line_changed`` and signoff's faults check
       (each of the five faults fails its named arc or test).
   * - Y4
     - project.py imported liberty.kit for ``kit()``, so the ground imported a layer above it and
       the shift model's report depended on Liberty. The import test checked only for circles, so
       the layers went unchecked.
     - medium
     - ``kit()`` moves into udagecheck/liberty/kit.py. The import test holds the order of the
       layers as a fixed list, fails on an import that runs up it, and fails on a module that lies
       in no layer.
     - ``tests/test_library.py::test_no_import_runs_up_the_layers``,
       ``::test_a_planted_upward_import_fails`` (tests/cases/layers/ground_imports_liberty.patch and
       engine_imports_timing.patch, each applied to a copy),
       ``::test_an_import_one_layer_up_is_found_and_one_down_is_not``,
       ``::test_a_module_outside_every_layer_fails``, ``::test_no_circle_of_imports``.
   * - Y5
     - bench.py runs ``-m udagecheck.baseline`` and ``-m udagecheck.step_cost`` as subprocess
       arguments, and no test or CI step runs them, so a move would land green and ``make bench``
       would stop.
     - medium
     - Every ``-m`` string names the moved module (udagecheck.studies.baseline and the others).
     - ``tests/test_names.py::test_each_module_name_starts``: every name that follows ``-m`` in
       the package, the tests, the Makefile, the README and .ci/run starts with ``--help``;
       ``::test_the_names_include_those_the_bench_runs``, ``::test_a_name_of_no_module_fails``.
   * - Y6
     - ``$(wildcard udagecheck/*path*.py)`` named the path modules' sources for reports/paths.md.
       After the move it matches nothing, and a changed gate would leave the committed report up to
       date in make's eyes.
     - low
     - ``$(wildcard udagecheck/timing/*.py)``.
     - ``tests/test_names.py::test_every_source_path_and_wildcard_names_a_file`` (every
       udagecheck/ path and wildcard of the Makefile and the README names a file) and
       ``::test_a_wildcard_that_matches_nothing_is_named`` (the old pattern).
   * - Y7
     - ``from . import aging`` still imports once aging/ is a package, and fails only when flow.py
       calls ``aging.age_text``.
     - low
     - Each importer takes ``aged_netlist`` from the aging package by name, and aging/__init__.py
       exports nothing. An import check cannot show this, so the whole of pytest, which calls every
       stage, must pass.
     - The pytest run of CI (every test that passed on commit 28e9a34 passes, with no bound
       changed).

PBTI on the nMOS
----------------

The profile's ``[pbti.trapping]``, ``[pbti.interface]`` and ``[pbti.oxide]`` tables age every
nMOS by the same two-component model, stressed while its gate is high. The rows below are the ways
the part could give a wrong figure, each with what holds it.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 27 31

   * - \#
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - N1
     - An nMOS counted as stressed while its gate is 0 gets the duty 1 − p instead of p. At the
       shipped p = 0.5 the two agree, so no figure of the library would show it.
     - high
     - The nMOS's stress is the pMOS's with the senses turned over (udagecheck/aging/stress.py
       ``nmos_stress``).
     - ``tests/test_stress.py::test_clkinv_8_nmos_duty_is_p`` (p 0.5 and 0.9),
       ``::test_nor3_4_parallel_nmos_each_take_their_own_input`` (0.2, 0.5, 0.7),
       ``::test_stacked_nmos_under_the_channel_condition`` (nand2_1's A nMOS pA·pB under
       gate_high_channel_low, both orders of unequal pA and pB). The planted fault
       ``nmos_stress_while_low`` (tests/cases/faults/nmos_stress_while_low.patch) is caught by
       ``make check-golden`` at the p = 0.9 variant.
   * - N2
     - The source on an nfet gate, written in the pMOS's orientation, raises the gate and makes
       the aged nMOS stronger.
     - high
     - ``Vpbti_Xn g g__pbti_Xn DC <dVth>`` holds the device's gate dVth below its net
       (udagecheck/aging/aged_netlist.py ``source_line``).
     - ``tests/test_aging.py::test_dc_finger_an_aged_nmos_conducts_as_a_fresh_one_at_vgs_less_dvth``
       (ngspice: the aged nfet's current at VGS = 1.8 V equals a fresh one's at 1.8 V − dVth within
       1e-6 and is below a fresh one's at 1.8 V),
       ``::test_every_nfet_gets_a_source_that_lowers_its_gate``.
   * - N3
     - A profile with only part of the PBTI tables would age the nMOS with coefficients of another
       part or of none, and a PBTI coefficient without a source would pass unseen.
     - medium
     - The PBTI tables are all present or all absent, every key validated as the pMOS's are, and
       the first missing key is named in one line (udagecheck/profile.py).
     - ``tests/test_profile.py::test_a_partial_pbti_section_is_refused_in_one_line``,
       ``::test_a_pbti_section_missing_a_whole_table_is_refused``, ``::test_pbti_refusals`` (no
       source, an unknown key, an unknown table, a wrong dimension).
   * - N4
     - The nMOS's trapping shift q·Ntrap0/Cox taken with the pMOS's oxide (4.23 nm) instead of
       the nMOS's (4.148 nm) is 2 % off.
     - low
     - ``[pbti.oxide]`` gives the nMOS's toxe and epsrox (the kit's nshort_model).
     - ``tests/test_profile.py::test_nmos_oxide_equals_kit``,
       ``tests/test_shift.py::test_cli_prints_the_pbti_shift_and_refuses_a_profile_without_it``
       (1.925 mV against a hand calculation).
   * - N5
     - A profile without PBTI changed the aged netlists of NBTI alone, and with them every cache
       key, grid file and committed Liberty file, although no shift moved.
     - medium
     - Without nfet records the aged netlist's header is that of NBTI alone, line for line.
     - ``tests/test_aging.py::test_a_profile_without_pbti_gives_the_nbti_only_netlist`` (clkinv_8,
       nor3_4 and fa_1 against tests/cases/aged/CELL.nbti_only.spice, written at commit 8144884
       under tests/cases/profiles/no_pbti.toml).
   * - N6
     - The golden arcs measured only the rising output, which the nMOS shift hardly moves, so a
       wrong nMOS shift in the aged tables would pass them.
     - high
     - The golden decks age the nMOS from closed forms too and measure cell_fall and
       fall_transition beside cell_rise and rise_transition.
     - ``tests/golden/test_golden.py::test_golden_arcs`` (``make check-golden``).
   * - N7
     - The aged netlists changed, so the frozen grids were studied on netlists that the aged
       tables no longer use.
     - medium
     - The grid study ran again at both corners on the netlists aged with PBTI, and the aged
       corner was rebuilt after it.
     - Run: ``make grids`` on commit 46f41f9 (grids/CELL.json name it; nor3_4, mux2i_1 and
       xnor2_1 got other added points, 429 added entries a corner in all), then ``make lib`` and
       ``make update-liberty`` on commit 7e312ca (each Liberty header names it).
       ``tests/test_stale.py::test_the_committed_liberty_holds_todays_inputs`` named all eight aged
       files until then.
   * - N8
     - The grid study stopped on fa_1 aged with PBTI, B→COUT at 0.01 ns into 7.184 fF. The first
       window did not settle, and the widened one, with tmax doubled to 4.8 ps, stopped at the
       ramp's first breakpoint on a time step too small (ngspice: trouble with the branch of
       ``Vpbti_X27``), while the same transient at 2.4 ps runs.
     - medium
     - A transient that ngspice stops on a too small time step runs again with tmax halved, at
       most twice (udagecheck/engine/procedures/edge.py ``run_tran``), and the halvings are
       counted in the run log. Only a run that stopped is run again, so no cache key or earlier
       value moves.
     - ``tests/test_characterize.py::test_a_stopped_transient_runs_again_with_tmax_halved`` (0, 1
       and 2 stops), ``::test_a_transient_past_the_last_halving_or_stopped_otherwise_fails``,
       ``::test_fa_1_aged_with_pbti_b_to_cout_at_0p01_ns_and_7p18_ff_completes`` (399.41 ps, the
       same as ``ngspice -b`` at tmax 2.4 ps).
