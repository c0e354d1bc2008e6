# udagecheck

How far does NBTI (and PBTI on the nMOS) age the sky130_fd_sc_hd combinational cells by the end of
an automotive mission (125 °C junction, 10 years), and which cells and arcs should a sign-off stop
trusting? udagecheck
characterises fresh and aged NLDM tables of the cells in ngspice (through libngspice), writes
Liberty that OpenSTA and Yosys read, and reports derates. The design-review table, with the
test or run that covers each finding, is [doc/design_review.rst](doc/design_review.rst).

What is built now: the two-component NBTI shift model with its mission profiles and proofs
([reports/shift.md](reports/shift.md)), the characterisation engine, and Liberty of the eight cells
(nor3_4, a22oi_2, mux2i_1, xnor2_1, fa_1, clkinv_8 and the mapping helpers nand2_1 and buf_1) at
two corners. tt_100C_1v80 is the fresh corner, with its error against the kit's tables in
[reports/fresh.md](reports/fresh.md). tt_100C_1v80_aged holds the same cells aged under the mission
profile: each transistor's stress by switch-level evaluation, its shift at mission age (NBTI on
every pMOS, PBTI on every nMOS), and the aged netlist with a DC source on each gate. [reports/aged.md](reports/aged.md) gives the error of
the aged and the fresh tables against signoff's own simulations between grid points. The per-arc
derate, aged over fresh, is in [reports/derate.csv](reports/derate.csv) with the output edge,
input transition and load that carry it (entries under 20 ps in
[reports/derate_small.csv](reports/derate_small.csv)), and the derate under both stress conditions
in the stress study ([reports/stress.md](reports/stress.md)). A small design mapped onto the library
is timed by OpenSTA fresh, aged and derated against the same design in ngspice
([reports/paths.md](reports/paths.md)). The shifts that the aged netlists apply are read back as
a measure–stress–measure experiment would read them ([reports/msm.md](reports/msm.md)). Everything
not built yet stands by name on [signoff/pending](signoff/pending).

## Findings and derate scripts

[reports/findings.md](reports/findings.md) is your page for sign-off. For every arc it gives the
derate and the output edge, input transition and load that carry it, the arc's dominant pMOS with
its share, the largest nMOS share beside it, and whether the arc is over the profile's
`derate_limit`. The cells and arcs over the
limit come first, sorted by how far over, and a plot of the derate per arc is placed beside the page
(reports/findings_derate.png). Four rules apply, and each is held by a test:

| figure | rule | used for |
|---|---|---|
| derate of an arc | the largest aged/fresh over the entries of cell_rise and cell_fall whose fresh delay is at least 20 ps | reports/derate.csv |
| D of a derate script | the summed aged delay over the summed fresh delay of the class's entries that the input edge causes and whose fresh delay is at least 20 ps | sta/derate/CLASS.tcl |
| limit figure of an arc | the largest (aged − fresh) / (fresh delay + input transition) over every entry of cell_rise and cell_fall, signed, with no floor | over the limit when it exceeds `derate_limit` |
| share of a transistor | the delay change with that logical transistor alone shifted, over the change with every transistor of both kinds shifted, at the middle entry of the timing group and its slowest side state | the dominant pMOS (the pMOS of the largest change) and the largest nMOS share, reports/dominant.csv |

The shares are measured on the aged netlist. Every `Vnbti_Xn` and `Vpbti_Xn` source is set by
`alter` before each transient, so a point depends on no earlier point of its session, and the
points go through the cache like the table entries (`udagecheck dominant`). The dominant pMOS is
chosen among the pMOS only, as it was before PBTI. On a falling output of an inverting cell an
nMOS often moves the delay more than any pMOS, and its share stands beside the dominant pMOS. Note
that the shares of a cell need not add up to 1, because the shifts interact. On an edge where the
pMOS and the nMOS shifts move the delay in opposite directions the change with every transistor
shifted can be a fraction of a picosecond, and the shares there run far from 1 and carry little
weight (a22oi_2 A2→Y fall: 0.63 ps for one nMOS alone against 0.14 ps for all).

sta/derate/CLASS.tcl holds `set_timing_derate -late -cell_delay` for each cell class (the kit's
cell_footprint without the drive), and sta/derate/all.tcl sources every class. Source all.tcl after
reading the fresh library to time an aged design with the fresh tables:

    read_liberty build/lib/tt_100C_1v80.lib
    ...
    source sta/derate/all.tcl

OpenSTA applies `-rise` and `-fall` of a cell derate to the arc's input edge, so D for `-rise` is
taken over the output edges that an input rise causes (the output fall of a negative_unate arc, the
output rise of a positive_unate arc, both for a non_unate one), and likewise for `-fall`. D is the
summed aged delay over the summed fresh delay of those entries, because a path's delay is a sum of
stage delays and the heavy entries carry most of it. Each D is rounded up at the fifth decimal. A D
below 1 is written as measured and never raised to 1.

One scalar cannot hold every entry of a table. The aged/fresh ratio of a light entry at a slow input
transition is far from the ratio of the heavy entries, because there the delay is set by how long
the input ramp takes to reach the aged switching point. Each script therefore names the least and
the greatest ratio of its entries and how far D is off each. For clkinv_8 at 1.5 ns and 0.0005 pF
the derated delay is 18.7 % under the aged delay on the output rise and 49.2 % over it on the
output fall (36.2 ps aged), and a one-stage path there misses gate (c) below (the listed miss of
tests/test_paths.py, CI's run of commit d068570). Paths through loaded nets stay within it
(reports/paths.md and reports/loaded.md). A cell left out of either library by its grid file takes
its class out of the scripts, and all.tcl names it.

The age stage runs in one line. `udagecheck age` parses the fresh netlist, evaluates every input
vector at switch level, takes each transistor's duty and its shift at mission age, and writes the
aged netlist. A netlist whose evaluated outputs disagree with the cell's Liberty function is refused in
one line that names the vectors. A mission whose age is not a whole number of periods ends in a
partial period (stress for the lesser of alpha·P and what is left, then recovery), and the shift
handed on is the larger of the last whole cycle's peak and the partial period's.

### PBTI on the nMOS

A profile with `[pbti.trapping]`, `[pbti.interface]` and `[pbti.oxide]` ages every nMOS as well.
The three tables take the keys of the pMOS tables, and the shift model is the same two-component
model with these coefficients and Cox from the nMOS's own oxide. The shipped profile carries them
with illustrative magnitudes (about 5 mV at 10 years and duty 0.5, against 44 mV on the pMOS),
because a pMOS under NBTI is the dominant form of BTI and an nMOS under PBTI matters mostly with
high-κ dielectrics ("Advanced Characterization of the Bias Temperature Instability", sec. 1.2).
Replace them with your process's data. A profile without the tables ages no nMOS, and its aged
netlists are those of NBTI alone, line for line. A profile with only part of them is refused in
one line that names the first missing key.

The stress of an nMOS is that of a pMOS with the senses turned over:

| stress_condition | pMOS stressed while | nMOS stressed while |
|---|---|---|
| gate_low (the default) | its gate is 0 | its gate is 1 |
| gate_low_channel_high | its gate is 0 and its channel is not at 0 | its gate is 1 and its channel is not at 1 |

A channel at X or Z counts as stressed under the second condition. Each nfet `Xn d g s b ...`
becomes `Xn d g__pbti_Xn s b ...` with `Vpbti_Xn g g__pbti_Xn DC <dVth>`, so its gate sits dVth
below its net. The aged netlist's header lists dVth per device of both kinds, and the aged
library's comment and every report name the profile's PBTI, or say "PBTI: none in the profile".
reports/stress.md gives P(gate high), the duty and dVth of every nMOS beside the pMOS, and
reports/shift.md gives the nMOS's shift at mission age against its duty.

Each measured edge is its own transient, started from the DC operating point of its starting
vector, so every node of the cell, a pMOS stack's inner nodes included, starts where the vector
holds it. A window that ends before the output has settled at its rail widens; past the last
widening the point fails naming the node, the vector, the input transition and the load.

The time step follows the output edge, not the input ramp. Every transient runs trapezoidal
integration at reltol 1e-6 with a charge tolerance of 1e-18 C (ngspice's default of 1e-14 C is
more than a femtofarad node holds), and tmax is a 200th of the window, which grows with the
load. The time-step study (`make timestep`, reported in [reports/bench.md](reports/bench.md)) chose
these settings as the candidate with the fewest time points that runs every edge of the whole
grids of four cells, and of fa_1's aged netlist, within 0.1 % (delay) and 0.3 % (transition) of a
converged reference run. A candidate that stops on an edge (ngspice's "timestep too small") fails.
In a characterisation run a transient that stops this way runs again with tmax halved, at most
twice, and the run log counts the halvings. A widened window doubles tmax, and with PBTI the aged
fa_1 stopped at the ramp's first breakpoint of a 0.01 ns edge until tmax was halved once.

Every table is built on a frozen grid, grids/CELL.json, which holds the kit's index_1 and
index_2 and the points that the grid study added. The study simulates each timing group at the
thirds of every interval (1/3 and 2/3 along each axis on every grid line, and the four points of
each grid cell where both axes sit at a third) on the fresh and on the aged netlist, and compares
each with bilinear interpolation of the grid. A third that misses 4.44 % and 1.78 ps (8/9 of the
5 % or 2 ps that a table must hold between its points, so that the interval's midpoint holds on a
locally quadratic table) adds the interval's midpoint on the axis its error is laid to, one point
per axis and round, and both new halves are probed in the next round. The study refines while a
probe misses, and the kit's points are kept. Its limits are counts:

| limit | value |
|---|---|
| added points per axis of a timing group | 6 |
| table entries per cell and corner (side-state arcs × grid points) | 2,400 |
| added table entries per corner over the library's eight cells | 600 |

A cell whose next points would pass a limit stops refining. Each grid file records the sha256 of
every netlist it was studied on, per corner, as ngspice reads it (a comment line never makes a
grid file stale), and the worst probe of every timing group at each corner. `make` and CI read the frozen grids and never run the study.

The grid files decide what the libraries hold. A cell whose file keeps a probe past the bar at a
corner is left out of that corner: `udagecheck characterize` writes no Liberty for it and
`udagecheck merge` leaves it out of build/lib/CORNER.lib, each naming the timing group and its
measured error, and its per-cell file is not committed. The cell then stands on signoff/pending
as `udagecheck:liberty:CELL/CORNER/present` with that error until a new study passes it. A
Liberty run at a corner whose netlist differs from the one the grid was studied on (another
profile, a new kit) stops and names the cell and `make grids`. Runs that write no Liberty (the
stress-condition study, the golden arcs) are not stopped.

Note that a cell left out can fail checks that cannot be pending. clkinv_8 is the library's only
inverter, and ABC refuses a library without one, so with clkinv_8 left out of a corner the Yosys
mapping tests fail naming it, and CI fails by design. The OpenSTA limits test then instantiates
buf_1 instead.

## Timed paths

OpenSTA's timing of a small design on the written libraries is held against the same design in
ngspice. sta/design.v holds a 4-bit ripple-carry adder with its carry out buffered, a 4-bit
equality comparator, a 4-to-1 multiplexer (one-hot enables within each half, the halves selected
by s) and a zero flag. Yosys maps it with `abc -liberty` onto the merged fresh library
(sta/synth.ys, written by udagecheck/timing/synth.py with a `-dont_use` of every library cell outside the
eight), and the mapped netlist sta/mapped.v is committed. ABC never picks fa_1, a22oi_2 or buf_1,
so these are instantiated in sta/design.v, and every one of the eight cells lies on a timed path.

    make mapped          # sta/synth.ys and sta/mapped.v from the merged fresh library
    make paths           # the gates on both benches, into build/paths/ (CI runs this)
    make reports         # reports/paths.md, paths.csv, loaded.md and loaded.csv among the others

sta/paths.tcl reads the mapped netlist with (a) the fresh library, (b) the aged library and (c) the
fresh library with sta/derate/all.tcl. Every input gets an input transition of 0.1 ns and every
output a load of 0.005 pF, and the worst path to each endpoint is reported in each setting. The
same paths are then simulated at transistor level:

- The whole mapped netlist runs in ngspice with each instance's extracted netlist, fresh and then
  aged. The start port ramps along the library's normalized_driver_waveform at the input transition,
  every other input holds its value, and every output carries the STA's load.
- A vector sensitises a path when each net of the path switches in the path's direction in a logic
  simulation of the design (every vector of the other inputs is enumerated). Vectors that give the
  path's cells the same side-pin values before and after the edge form one class, and one
  transient is run for each class.
- Each net of the path is timed at its last crossing of the output threshold. A vector in which a
  net crosses before the net ahead of it has started to move (its last crossing of the slew
  threshold nearest its starting rail, 20 % rising and 80 % falling) does not carry the edge along
  the path, and a path with no such vector is false. False paths are listed with their reason and
  are not judged. A net may cross before the net ahead of it reaches its own threshold, because a
  slow edge into a strong driver switches the driver before the edge reaches 50 %.
- A path's SPICE delay is the slowest of its vectors, because a timing group without `when` holds
  its slowest side state. OpenSTA is asked for exactly that path and edge under
  `set_case_analysis` of the other inputs of the slowest vector, so that its slews come only from
  arcs that switch. OpenSTA 3.1.0 still merges into an output pin the slew of an arc that case
  analysis disables, so each query also disables by name the arcs from the side pins that hold
  their value (`set_disable_timing -from -to`). The plain figure, without case analysis and
  without those disables, is reported beside it.

| gate | compares | bound |
|---|---|---|
| (a) | OpenSTA with the fresh library against fresh SPICE | within 10 % on every path |
| (b) | OpenSTA with the aged library against aged SPICE | within 10 % |
| (c) | OpenSTA with the fresh library and the derate scripts against aged SPICE | within 10 % |
| S2 | OpenSTA's (b) − (a) against SPICE's aged − fresh | within 25 % or 2 ps |

A miss of any gate makes `python -m udagecheck.timing.paths` exit 1 after writing its report, and CI
fails. Gate (a) runs on every path whose cells the fresh library holds. Gates (b), (c) and S2 run on
the paths whose cells both libraries hold, and a path through a cell left out of the aged library is
listed under that cell's pending row. [reports/paths.md](reports/paths.md) gives each path's cells,
edges, OpenSTA's four figures, the two SPICE figures, the errors, the derate scripts' margin over
(b), the spread of the sensitising vectors and the stage-level error of any path that misses.

The derate scripts get a second bench, because the timed design's nets carry only the pins they
drive. sta/loaded.v holds four chains of the eight cells, and sta/loaded_wires.tcl sets a wire load
on their nets with `set_load` (0.002 pF to 0.995 pF, each driver within its max_capacitance). The
same Tcl file is read into ngspice as capacitors to ground. Every input gets 0.2 ns, and the worst
rising and the worst falling path to each endpoint are timed under the same gates. The results are
in [reports/loaded.md](reports/loaded.md).

| chain | cells and wire loads |
|---|---|
| y1 | nand2_1 (0.01 pF), clkinv_8 (0.3 pF) into a22oi_2 A2 (0.02 pF), clkinv_8 (0.6 pF with the port) |
| y2 | buf_1 (0.12 pF), clkinv_8 (0.002 pF), nor3_4 (0.05 pF with the port) |
| y3, y4 | xnor2_1 (0.02 pF), mux2i_1 A0 (0.03 pF), fa_1 A with COUT (0.04 pF) into buf_1 (0.085 pF) and SUM (0.025 pF) |
| y5 | nand2_1 (0.06 pF), nor3_4 B (0.12 pF), clkinv_8 (1 pF with the port) |

Note that a table without `when` is pessimistic on a path that cannot take the cell's slowest side
state. With s[0] and its inverse on one a22oi_2 (a select-decoded multiplexer), the side pin that
the slowest state of A2→Y rise needs at 1 must be 0 for the path to switch, and OpenSTA was
+10.3 % (fresh) and +11.0 % (aged) over the slowest vector (design review P1). The timed design's
multiplexer therefore takes independent enables, and the select-decoded one stands as a listed
miss in tests/test_paths.py.

## The measure–stress–measure cross-check

[reports/msm.md](reports/msm.md) converts drain-current shifts back into threshold shifts by the
method of "Advanced Characterization of the Bias Temperature Instability", sec. 2.1.1. You can use
it to judge how far a shift that a measure–stress–measure experiment reports can be compared with
the shifts of the aged netlists. Every distinct pfet (model, w, l) of the eight cells is swept in
ngspice at the fresh corner (udagecheck/engine/decks/idvg.sp), its VTH0 is taken by the
constant-current criterion, and eq. (2.1)'s parabola is fitted around it. The pfet is then shifted
by the aged netlists' series gate source, at the aged cells' shifts and in 5 mV steps, and its
drain current at VTH0 is read back by eq. (2.6). The page gives the settings, each device's fit and
rms residual, and every point with its miss. Each device runs in one worker session of its own,
through the cache (`make reports/msm.md`).

A point that misses the applied shift by more than 5 mV is listed. Past the parabola's vertex eq.
(2.6) has no real root, and such a point is listed as "no real root" while the sweep goes on
(design review T4). A shift past the fit window is listed as well, because it is read back by
extrapolation. A listed point is a finding of the method, not a failure of the aged tables, because
the shift is applied exactly as the aged netlists apply it. A test writes the page again from
today's decks and compares it with the committed one, its run line aside.

## Set-up on a fresh machine

    make          # venv, install, extract netlists, characterise every cell, write Liberty and reports
    make test     # CI's sample afresh, the timed paths' gates, pytest, then signoff run signoff/udagecheck.toml

`make` prints a progress line for every finished job part (also in build/run.log), so it can be
started in the background. [reports/bench.md](reports/bench.md) gives the characterisation's
transients, model loads, widenings and seconds of each corner on an empty and on a full cache, on
all cores and on 2, beside a baseline of one `ngspice -b` process per table entry whose delays and slews must
equal the engine's within 1e-6. It also gives the figures of the time-step study, the wall time
of the old and the new step alternated on the same edges, and the grid study's counts against its
own budget. It names the load and any other run on the machine at its start, because seconds
taken beside another run are no figures. `make test` builds what it needs first.

## CI's sample and the committed Liberty

CI characterises a fixed sample of the library afresh at every landing: clkinv_8, nor3_4 and
xnor2_1 at both corners (`SAMPLE` in udagecheck/project.py). They are an inverter, a three-high
pMOS stack with side states, and a non-unate cell with an inner node, and they hold the golden
arcs. The other cells are characterised by `make` and committed.

| cells | committed under | built into | built by |
|---|---|---|---|
| CI's sample | liberty/ci/CORNER/ | build/liberty/ci/CORNER/ | `make sample` (in `make test`) and `make` |
| every other cell | liberty/CORNER/ | build/liberty/CORNER/ | `make` |

`make test` merges build/lib/CORNER.lib from the sample just built and the committed file of every
other cell, so signoff's liberty, logic, arcs and reference checks judge every cell at every
landing, and its rebuilt check compares the sample with its committed files. The grid files decide
which cells each library holds, sampled or not. `make` merges from the cells it has just built.

Each per-cell Liberty file records, in its header comment, the sha256 of its netlist (as ngspice
reads it, comment lines left out), of its grid file and of its decks (the cell deck and the control
lines of every edge of the first pass, in order, as the cache keys them), and at the aged corner
the sha256 of the profile as a record. `udagecheck stale` (run by tests/test_stale.py with no
simulation) ages the netlists again, writes every committed cell's decks from today's code and
compares the three hashes with each header. A mismatch fails and names the cell, the hash and
`make update-liberty`. The same check holds the folders to the sample both ways.

Run `make` and then `make update-liberty` before a change lands when it does either of these:

- It moves the decks of a cell outside the sample: a deck template, the time step, a netlist, the
  shift of a device (a profile coefficient, the stress or the shift model) or a grid file. The
  stale-file test fails on such a change until the files are rebuilt.
- It changes how a waveform is measured (a `meas` line, a threshold, a slew or capacitance
  formula, how a table entry is taken from its side states). The decks of an unsampled cell may
  not change with it, so the test cannot see it.

A profile edit that moves no shift (a `source` string, the derate limit) leaves every aged
netlist, cache entry, grid file and committed Liberty file valid, because the aged netlist names
its profile but holds no hash of it. After `make update-liberty`, run `make reports`, because
reports/derate.csv, reports/findings.md and sta/derate/*.tcl are read from the merged libraries and
a test writes each again and compares, and a test holds each row of reports/dominant.csv to the
middle entry of its aged and fresh tables.

Each job part runs in a worker process of its own, because every deck that a libngspice session
sources makes its next load slower (design review V4).

A run can be stopped with Ctrl-C or `kill` (SIGTERM). The command then ends its workers, prints
how many points the run wrote to the cache, and exits with 130 or 143. A worker whose parent has
died (`kill -9`) exits by itself. A cache entry is written to a temporary name and renamed into
place, so it is whole or absent, and a rerun reads every point that the stopped run finished. A
point's cache key holds the cell deck (each file path replaced by the sha256 of what ngspice
reads of it, its comment lines left out), the
point's `alter`, `tran` and `meas` lines exactly as ngspice runs them, the ngspice version and
the entry format.

Needed on the machine: Python 3.11 or newer, GNU make, ngspice 45 with its shared library
(libngspice), OpenSTA (`sta`), Yosys, the sky130A kit under `$PDK_ROOT`, and **signoff**, the
project's sign-off tool (`signoff run signoff/udagecheck.toml`). Only a last line
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item stands on signoff/pending.

## Other targets

    make cell-nor3_4     # one cell (any of the built cells)
    make sample          # CI's sample afresh at both corners, merged with every other cell's committed file
    make update-liberty  # after make: copy the rebuilt per-cell Liberty into liberty/ci/CORNER/ and liberty/CORNER/
    make bench           # reports/bench.md: clean and full-cache runs of both corners on all cores and on 2
    make reports         # reports/fresh.md, aged.md, derate.csv, stress.md, dominant.csv, findings.md, paths.md, msm.md; sta/derate/*.tcl
    make sta-limits      # OpenSTA: a load and a slew past max_capacitance / max_transition are reported
    make shift-report    # reports/shift.md and its plots: the shift model's proofs and period table
    make grids           # the grid study: rewrites the frozen fixtures grids/CELL.json (never run by CI)
    make timestep        # the time-step study on five netlists' whole grids (reported by make bench)
    make aged            # aged netlists and Liberty of the eight cells at tt_100C_1v80_aged
    make stress-report   # reports/stress.md: stress and shift per pMOS and nMOS, derate under both stress conditions
    make check-golden    # two golden arcs against closed-form shifts and decks of the test's own

Any combinational cell of sky130_fd_sc_hd, not only the eight of the library, can be
characterised, so a user can build the Liberty of the cells they use:

    .venv/bin/udagecheck characterize --corner tt_100C_1v80 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__and2_1

Pins, functions and arcs come from the kit's Liberty (never its figures); a missing netlist is
extracted first (`signoff extract`, into build/netlists/CORNER/), and each cell's Liberty lands in
build/liberty/CORNER/CELL.lib. A cell without a frozen grid gets one first: the grid study runs at
the corner being characterised and writes build/grids/CELL.json, which the tables then use. A cell
is studied at every corner it is characterised at: when its file lacks the corner, or a netlist it
was studied on has changed, the study runs again over this corner and the corners the file holds,
so that both corners share one grid (characterise the other corner again after that). A cell that
the study leaves out at the corner gets no Liberty, and the command names the timing group and its
error and exits non-zero. `--kit-grid` keeps the kit's index_1 and index_2 and runs no study. The
Liberty header's comment names the grid either way. `make lib` and signoff take only the eight
cells. Refused before any
simulation, with the cell's name and the reason: a name the kit's Liberty does not hold; a cell
with a clock pin or an ff, latch or statetable group (flip-flops, latches, clock gates); a
three_state output (ebufn, einvn, einvp); no output with a function or no input (decap, diode,
conb, lpflow_bleeder); pins other than VPWR, VGND, VPB, VNB and the logic pins (the lpflow
KAPWR, VPWRIN and LOWLVPWR cells). Of the kit's 428 cells, 314 pass these rules; probe_p_8 and
probec_p_8 among them stop at `signoff extract`, which does not extract their layouts.

The aged netlists of some cells at the aged corner, each pMOS gate behind `Vnbti_Xn` and, with
PBTI, each nMOS gate behind `Vpbti_Xn` of its shift (the profile's stress_condition, or
`--condition`), and the derate of aged over fresh tables:

    .venv/bin/udagecheck age --corner tt_100C_1v80_aged --profile profiles/automotive_125C_10y.toml sky130_fd_sc_hd__nor3_4
    .venv/bin/udagecheck characterize --corner tt_100C_1v80_aged sky130_fd_sc_hd__nor3_4
    .venv/bin/udagecheck derate --out derate.csv --small derate_small.csv sky130_fd_sc_hd__nor3_4

The shift of one pMOS of stress duty A under a mission profile, at mission age, both components
and the total, at the end of the last stress phase (the value an aged netlist takes) and at the end
of the last recovery phase, and the same for an nMOS under the profile's PBTI:

    .venv/bin/udagecheck shift profiles/automotive_125C_10y.toml --alpha 0.5
    .venv/bin/udagecheck shift profiles/automotive_125C_10y.toml --alpha 0.5 --mechanism pbti

A profile gives every coefficient as `{ value, unit, source }`; magnitudes whose source begins
"illustrative" are placeholders for the user's process data. profiles/automotive_125C_10y_p09.toml
is the same mission with every input probability 0.9, and automotive_125C_10y_channel.toml the
same mission under stress_condition gate_low_channel_high (design review R5).

## Layout

The package udagecheck/ is grouped by what each part does, in the order that data flows: the ground
(project.py and profile.py), then one subpackage a domain, and flow.py and cli.py on top. A module
imports only from its own layer and the layers below it, so the engine never reaches into the timed
paths and the ground imports nothing of the package. tests/test_library.py holds that order and
fails on an import that runs up it or on a circle of imports.

| layer | folder | holds |
|---|---|---|
| ground | udagecheck/ | project.py (the library's cells, corners, kit paths and build paths, and `ROOT`, from which the deck templates and OpenSTA's script are found), profile.py (loads and validates a mission profile) |
| shift | udagecheck/shift/ | the two-component shift model |
| liberty | udagecheck/liberty/ | the kit's Liberty read, ours written and read back, functions and side states |
| aging | udagecheck/aging/ | switch-level stress and the aged netlist |
| engine | udagecheck/engine/ | the characterisation runner: ngspice, the pool, the cache, the grid files, the decks and the measurement procedures |
| studies | udagecheck/studies/ | the grid study, the time-step study and the bench |
| findings | udagecheck/findings/ | derates, each transistor's share, the findings page, the derate scripts and the MSM cross-check |
| timing | udagecheck/timing/ | the timed paths: the mapped design in OpenSTA against ngspice |
| reports | udagecheck/reports/ | the library's reports |
| top | udagecheck/ | flow.py (the stages in order, as files under build/: netlists, aged netlists, tables, per-cell Liberty, merged library), cli.py (the command line, the only importer of flow.py) |

udagecheck/shift/

| module | role |
|---|---|
| trapping.py, interface.py, exponents.py, arrhenius.py | the laws: hole trapping, interface states, the reaction-diffusion exponents, the Arrhenius factor |
| law.py | a profile's coefficients at its temperature |
| cycles.py | a mission's stress and recovery cycles |
| integrate.py | the solve_ivp reference for the exact phases |
| proofs.py, report.py | the proofs' figures and reports/shift.md |

udagecheck/liberty/

| module | role |
|---|---|
| kit.py | the kit's Liberty structure (never its figures) and `kit()`, the structure of the library's cells at a corner |
| arcs.py | Liberty functions and side states |
| cells.py | which kit cells are characterised: the refusal rules |
| writer.py, reader.py | our Liberty written and read back |
| record.py | the inputs that a per-cell file records |

udagecheck/aging/

| module | role |
|---|---|
| netlist.py | the extracted subckt: devices, pfet and nfet, fingers grouped |
| stress.py | switch-level evaluation (0/1/X/Z), P(gate low) and the duty of each pMOS, P(gate high) and the duty of each nMOS |
| aged_netlist.py | the aged netlist with a Vnbti source on each pfet gate |

udagecheck/engine/

| module | role |
|---|---|
| characterize.py | the runner: job parts, the worker pool, the cache and the ngspice session of a cell deck or of any other deck |
| ngspice.py | libngspice through ctypes, one ngspice per worker process |
| pool.py | the worker pool and its stop on a signal |
| cache.py | measured points keyed by content (no paths), atomic writes |
| gridfile.py | reads the grid files: entries, netlist hashes, the cells they leave out |
| decks/ | cell.sp (the circuit), timing.sp and pincap.sp (an edge's control lines), path.sp (a path's control lines on the design), idvg.sp (one pfet and its series gate source) |
| procedures/ | one file a measurement: edge.py (one edge from its operating point, windows, settling), timing.py (a table entry), pincap.py, shifted.py (a timing edge with chosen pMOS shifts), path.py (one vector of a timed path on the whole design), idvg.py (a pfet's ID(VG) and its current at one gate voltage and shift) |

udagecheck/studies/

| module | role |
|---|---|
| grids.py | the grid study (`make grids`), whose frozen result is grids/CELL.json |
| timestep.py | the time-step study (`make timestep`) |
| bench.py | reports/bench.md (`make bench`) |
| baseline.py, step_cost.py | the bench's baseline of one `ngspice -b` a table entry, and the old and the new step alternated |

udagecheck/findings/

| module | role |
|---|---|
| derate.py | per-arc derate (a ratio at or above 20 ps), reports/derate.csv and derate_small.csv |
| dominant.py | each transistor's share at the middle entry of every timing group, reports/dominant.csv |
| page.py | the derate limit per arc and reports/findings.md |
| derate_scripts.py | set_timing_derate per cell class, sta/derate/*.tcl |
| msm.py | the MSM cross-check of eq. (2.6), reports/msm.md and its plot |

udagecheck/timing/

| module | role |
|---|---|
| design.py | the mapped netlist: logic evaluation and the design's SPICE file |
| wires.py | a design's wire loads, read from its `set_load` Tcl file |
| sensitise.py | timing paths and their sensitising vectors, by enumeration |
| synth.py | sta/synth.ys and the mapped netlist sta/mapped.v |
| opensta.py | sta/paths.tcl run and its reports read back |
| paths.py | the timed paths: OpenSTA's worst paths, their vectors in ngspice, case analysis |
| gates.py | gates (a), (b), (c) and S2 |
| report.py | reports/paths.md and reports/paths.csv |

udagecheck/reports/

| module | role |
|---|---|
| fresh.py | reports/fresh.md, our fresh tables against the kit's |
| aged.py | reports/aged.md, from signoff's arcs items between grid points |
| stress.py | reports/stress.md |

The rest of the repository:

| folder | holds |
|---|---|
| profiles/ | mission profiles (TOML): age, temperature, period, input probabilities, stress condition, derate limit and the shift model's coefficients |
| liberty/ci/CORNER/ | committed per-cell Liberty of CI's sample, rebuilt at every landing |
| liberty/CORNER/ | committed per-cell Liberty of every other cell (generated; the header names the run and records the sha256 of its inputs) |
| grids/ | the frozen grid files, one a cell |
| reports/ | bench.md, fresh.md, aged.md, derate.csv, derate_small.csv, stress.md, dominant.csv, findings.md, paths.md and paths.csv, loaded.md and loaded.csv, shift.md, and their plots |
| signoff/ | udagecheck.toml, the locked limits, pending |
| sta/ | design.v (the timed design), loaded.v and loaded_wires.tcl (the derate scripts' second bench), synth.ys and mapped.v (generated by udagecheck/timing/synth.py and Yosys), paths.tcl (OpenSTA's paths), limits.tcl (the max_capacitance and max_transition test), derate/CLASS.tcl and derate/all.tcl (generated derate scripts) |
| tests/ | pytest; tests/golden/ (`make check-golden`); tests/cases/ (test inputs written by the project: netlists, Liberty, decks, designs, and the patches of the planted faults, the stale-file test and the import test) |
| doc/design_review.rst | the design-review table: failing case, severity, fix, test or run |

A generated file names the module that wrote it as it was called at its run. The grid files, the
committed Liberty, the derate scripts and the reports keep those names until they are written
again: a grid file's bytes are hashed into every Liberty header, and the tests that write a derate
script or the findings page again set the generator's name aside, as they do its run line (design
review Y1). sta/synth.ys and sta/mapped.v name no run, so they name today's module.
