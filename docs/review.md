# Design review: findings and what guards them

The project's table of the design review's findings R1–R11 (the architecture's design review, one
round) and of the cases from the second review of the plan (S1–S4). Each row: the finding in a
line, the test or run that covers it, the part of the code that guards it, and its status. A row
is open until the part is built and its test or run exists.

## R1–R11

| # | finding | test or run that covers it | part that guards it | status |
|---|---|---|---|---|
| R1 | The aged netlist took the shift at the end of a recovery phase and lost the trapping component. | planned: shift test that the handed-on dVth is the last cycle's maximum and exceeds the end-of-recovery value by the closed-form trapping peak | udagecheck/shift/ (not built) | open |
| R2 | aged/fresh on negative and near-zero delays gives meaningless or unbounded ratios. | planned: derate test with a negative and a near-zero entry, both orders; nor3_4 C→Y at 1.5 ns | udagecheck/derate.py (not built) | open |
| R3 | A derate script keyed by output edge slows the wrong edge in OpenSTA. | planned: one-inverter OpenSTA run where only the expected arrival moves | sta/ derate scripts (not built) | open |
| R4 | Yosys cannot map onto the six cells alone. | planned: Yosys maps sta/design.v onto the merged library, all eight cells present | nand2_1 and buf_1 as helpers; sta/design.v (not built) | open |
| R5 | P(gate low) overstates the stress of stacked pMOS. | planned: hand values for nor3_4's A, B, C pMOS under both stress conditions | udagecheck/stress.py (not built) | open |
| R6 | A cycle cap of 10^6 refused the mission at short periods. | planned: block stepping against exact stepping at 10^5 cycles; the period table at P = 1 s | udagecheck/shift/ (not built) | open |
| R7 | signoff's faults check would rebuild the aged library in every copy; path-holding cache keys miss in every copy. | cache part: tests/test_cache.py, key unchanged when the project folder is copied elsewhere, changed when the netlist's content changes. Golden-arc part: planned | udagecheck/cache.py (keys hold file hashes, never paths); golden-arc command (not built) | cache part closed; golden-arc part open |
| R8 | Grid refinement had no cap and was driven by the gate's own points. | planned: committed grids hold the kit's points; no gate point within a quarter interval of a grid line. signoff's arcs check passed every "between" and "bend" item of clkinv_8 and nor3_4 on the kit's grids (reports/fresh.md names the run), so no grid was added for them | grids/ and `make grids` (not built; not needed yet) | open |
| R9 | About 155 model loads where about 15 would do; a full-cache rerun still loaded. | reports/bench.md: model loads of a clean run and of a full-cache rerun (0), on all cores and on 2; `make bench` fails when a count passes its budget or a full-cache rerun loads | udagecheck/characterize.py (a job is a cell and netlist variant; the cache is looked up before any load; parts split only to fill idle workers); udagecheck/bench.py | closed |
| R10 | Long runs without progress, and half-written cache entries that stop every rerun. | tests/test_cache.py: a truncated entry fails with its file's name; an interrupted write leaves no entry; `make` prints a progress line per finished part (stderr and build/run.log) | udagecheck/cache.py (temporary name, os.replace); udagecheck/characterize.run_parts | closed |
| R11 | Path gates tighter than the point accuracy under them. | planned: path report with each path's three errors | sta/ paths (not built) | open |

## Second review of the plan (S1–S4)

Cases found by reading the plan; each was checked against the plan as written. Where the part is
not built, the rule below is what it must meet, and its brief: row on signoff/pending stays until
it does.

| # | case | held for the plan? | rule the part must meet, and what covers it | status |
|---|---|---|---|---|
| S1 | Interface-state recovery that scales the whole accumulated shift, with t_eq recomputed from it, makes each cycle a contraction: at alpha 0.5, P = 1000 s, n = 1/6, m = 0 and 10 % recovered per cycle, peak t_eq settles near 1,067 s, so 3 hours and 10 years give the same shift. | yes: the plan's recovery formula, applied per cycle as written, has that fixed point | Recovery acts only on a bounded recoverable part; the accumulated stress time is kept as state so each stress phase resumes the long-term curve. A proof test: the cyclic log–log slope of the interface term tends to n up to 10 years. Row brief:shift:interface | open (shift model not built) |
| S2 | The timed-path gates pass when the aged run links the fresh cells (no ageing) or when the ageing is doubled: ±4.8 % is inside 10 %. | yes: gates (a), (b), (c) each compare against one side only | Add a gate on every path: OpenSTA's (b) − (a) against aged − fresh SPICE with the same vector, within 25 % or 2 ps; keep (a), (b), (c). Row brief:sta:paths | open (paths not built) |
| S3 | The 20 ps floor decides the verdict: two cells that age equally get opposite verdicts when their fresh delays are 21 ps and 19 ps. | yes: the limit is applied to a ratio formed only above the floor | derate_limit applies to (aged − fresh) / (fresh delay + input transition), signed, over every entry with no floor; the raw ratio feeds the derate script only, and the entry that sets it is named. Row brief:findings:limit | open (derate not built) |
| S4 | The written Liberty had no max_capacitance or max_transition, so OpenSTA could report no overload. | yes: the plan listed neither | Each output pin carries max_capacitance = its last characterised load and max_transition = the last characterised input transition; each input pin carries max_transition = the last characterised input transition. tests/test_sta_limits.py (`make sta-limits`): OpenSTA reports a load and a slew 1 % past the last characterised load and input transition, and nothing 1 % under them; the [[fault]] dropped_max_capacitance in signoff/udagecheck.toml (tests/faults/dropped_max_capacitance.patch) shows that the test fails when the writer drops the limit | closed (udagecheck/liberty/writer.py, udagecheck/characterize.assemble) |
