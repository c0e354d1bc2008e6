# udagecheck: netlists → fresh tables → Liberty → merged library → reports; `make test` signs off.
# `make` runs long on a clean build (see README): it prints a progress line per finished job part.

PYTHON  ?= python3
# The working tree's own package first: a copy of the project (signoff's faults check) runs its
# own code, not the one the editable install points at.
export PYTHONPATH := $(CURDIR)
VENV    := .venv
PY      := $(VENV)/bin/python
UDG     := $(VENV)/bin/udagecheck
CONFIG  := signoff/udagecheck.toml
CORNER  := tt_100C_1v80
# The eight cells of the library: six under study and the mapping helpers nand2_1 and buf_1.
CELLS   := nor3_4 a22oi_2 mux2i_1 xnor2_1 fa_1 clkinv_8 nand2_1 buf_1
FULL    := $(addprefix sky130_fd_sc_hd__,$(CELLS))
NETLISTS := $(addprefix build/netlists/$(CORNER)/,$(addsuffix .spice,$(FULL)))
# The aged corner: every cell aged under the mission profile. STUDY is the same cells aged under
# gate_low_channel_high (design review R5). Which characterised cells the libraries hold is read
# from grids/CELL.json: a cell with a probe past the grid study's bar at a corner is left out there
# by `udagecheck characterize` and `udagecheck merge`.
PROFILE := profiles/automotive_125C_10y.toml
AGED    := tt_100C_1v80_aged
STUDY   := tt_100C_1v80_aged_channel
AGED_FULL := $(FULL)
AGED_NETLISTS := $(addprefix build/netlists/$(AGED)/,$(addsuffix .spice,$(AGED_FULL)))
STUDY_NETLISTS := $(addprefix build/netlists/$(STUDY)/,$(addsuffix .spice,$(AGED_FULL)))
LIBRARIES := build/lib/$(CORNER).lib build/lib/$(AGED).lib
AGING_SRC := $(PROFILE) $(wildcard udagecheck/aging/*.py) $(wildcard udagecheck/shift/*.py)

# Characterisation always runs: the cache makes an unchanged rerun load nothing.
.PHONY: all venv netlists aged-netlists fresh aged lib sample reports paths mapped grids timestep shift-report stress-report test pytest signoff update-liberty bench clean sta-limits check-golden $(addprefix cell-,$(CELLS))

all: lib reports

venv: $(VENV)/.installed
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -c 'import sys; assert sys.version_info >= (3, 11), "udagecheck needs Python 3.11 or newer"'
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e .
	touch $@

netlists: $(NETLISTS)
build/netlists/$(CORNER)/%.spice: $(CONFIG) signoff/udagecheck.limits.toml
	signoff extract $(CONFIG) $* --to build/netlists/$(CORNER) --out build/signoff/extract-$*

# Aged netlists: each pMOS gate behind a DC source of its shift at mission age (udagecheck/aging/).
aged-netlists: $(AGED_NETLISTS)
build/netlists/$(AGED)/%.spice: build/netlists/$(CORNER)/%.spice $(AGING_SRC) $(VENV)/.installed
	$(UDG) age --corner $(AGED) --profile $(PROFILE) $*
build/netlists/$(STUDY)/%.spice: build/netlists/$(CORNER)/%.spice $(AGING_SRC) $(VENV)/.installed
	$(UDG) age --corner $(STUDY) --profile $(PROFILE) --condition gate_low_channel_high $*

# The main job: every cell at both corners, one characterisation run a corner, so the pool shares
# the cores among the cells. CI's sample lands in build/liberty/ci/CORNER/, the others in
# build/liberty/CORNER/.
fresh: $(NETLISTS) $(VENV)/.installed
	$(UDG) characterize --corner $(CORNER) $(FULL)
aged: $(AGED_NETLISTS) $(VENV)/.installed
	$(UDG) characterize --corner $(AGED) $(AGED_FULL)

cell-%: build/netlists/$(CORNER)/sky130_fd_sc_hd__%.spice $(VENV)/.installed
	$(UDG) characterize --corner $(CORNER) sky130_fd_sc_hd__$*

lib: $(LIBRARIES)
$(LIBRARIES) &: fresh aged
	$(UDG) merge --corner $(CORNER)
	$(UDG) merge --corner $(AGED)

# CI's job: the sample (udagecheck/project.py) afresh at both corners, merged with the committed
# Liberty of every other cell. Signoff judges every cell of the merged libraries, so every netlist
# is made.
sample: $(NETLISTS) $(AGED_NETLISTS) $(VENV)/.installed
	$(UDG) characterize --corner $(CORNER) --sample
	$(UDG) characterize --corner $(AGED) --sample
	$(UDG) merge --corner $(CORNER) --committed
	$(UDG) merge --corner $(AGED) --committed

# Copy every rebuilt per-cell Liberty into liberty/ci/CORNER/ (the sample, which signoff's rebuilt
# check compares) and liberty/CORNER/ (every other cell, held to its inputs by tests/test_stale.py).
# A cell that its grid file leaves out at a corner has no rebuilt file there, and none is committed.
update-liberty: lib
	$(UDG) update-liberty

reports: reports/fresh.md reports/aged.md reports/derate.csv reports/stress.md reports/dominant.csv reports/findings.md sta/derate/all.tcl reports/paths.md reports/loaded.md reports/msm.md
reports/fresh.md reports/fresh_delay_hist.png reports/fresh_transition_hist.png &: build/lib/$(CORNER).lib udagecheck/reports/fresh.py
	signoff run $(CONFIG) --only reference --out build/signoff/reference
	$(UDG) fresh-report --corner $(CORNER) --out reports/fresh.md --signoff-report build/signoff/reference/report.json $(FULL)

# The aged and fresh tables against signoff's own runs between grid points (its arcs check).
reports/aged.md reports/aged_delay_hist.png reports/aged_slew_hist.png &: build/lib/$(CORNER).lib build/lib/$(AGED).lib udagecheck/reports/aged.py
	signoff run $(CONFIG) --only arcs --out build/signoff/arcs
	$(PY) -m udagecheck.reports.aged --signoff-report build/signoff/arcs/report.json --out reports/aged.md

# Per-arc derate, aged over fresh (ratio only at or above 20 ps; the rest in ps, design review R2).
reports/derate.csv reports/derate_small.csv &: $(LIBRARIES) udagecheck/findings/derate.py
	$(UDG) derate --aged $(AGED) --out reports/derate.csv --small reports/derate_small.csv $(AGED_FULL)

# Each pMOS's share of the aged change at the middle entry of every timing group: every Vnbti
# source set by alter on the aged netlist, one worker session a cell, through the cache.
reports/dominant.csv: $(AGED_NETLISTS) udagecheck/findings/dominant.py udagecheck/engine/procedures/shifted.py udagecheck/engine/procedures/timing.py
	$(UDG) dominant --out $@ $(AGED_FULL)

# The derate limit per arc (design review S3), the derate and the dominant pMOS: the user's page.
reports/findings.md reports/findings_derate.png &: $(LIBRARIES) $(PROFILE) reports/derate.csv reports/dominant.csv udagecheck/findings/page.py
	$(PY) -m udagecheck.findings.page --profile $(PROFILE) --derate reports/derate.csv --dominant reports/dominant.csv --out reports/findings.md $(AGED_FULL)

# The MSM cross-check of "Advanced Characterization of the Bias Temperature Instability", sec. 2.1.1,
# on every distinct pfet of the cells.
MSM_SRC := udagecheck/findings/msm.py udagecheck/engine/procedures/idvg.py udagecheck/engine/decks/idvg.sp
reports/msm.md reports/msm.png &: $(NETLISTS) $(AGED_NETLISTS) $(MSM_SRC)
	$(PY) -m udagecheck.findings.msm --out reports/msm.md $(FULL)

# set_timing_derate per cell class, keyed by the arc's input edge as OpenSTA applies it (design review R3).
sta/derate/all.tcl: $(LIBRARIES) udagecheck/findings/derate_scripts.py
	$(PY) -m udagecheck.findings.derate_scripts --aged $(AGED) --out sta/derate $(AGED_FULL)

# The timed design: sta/design.v mapped by Yosys onto the merged fresh library (sta/synth.ys, written
# by udagecheck/timing/synth.py). Both are committed; tests/test_paths.py fails when they are not current.
mapped: $(VENV)/.installed build/lib/$(CORNER).lib
	$(PY) -m udagecheck.timing.synth

# OpenSTA's worst paths with the fresh library, the aged one and the fresh one with the derate
# scripts, against the whole design in ngspice; exits 1 when a path misses a gate. LOADED is the
# derate scripts' second bench: chains of the eight cells with wire loads, both edges to each end.
PATHS_SRC := sta/mapped.v sta/paths.tcl sta/derate/all.tcl $(wildcard udagecheck/timing/*.py) udagecheck/engine/procedures/path.py udagecheck/engine/decks/path.sp
LOADED := --mapped sta/loaded.v --top loaded --wires sta/loaded_wires.tcl --input-transition 0.2 --both-edges
paths: $(VENV)/.installed $(NETLISTS) $(AGED_NETLISTS)
	$(PY) -m udagecheck.timing.paths --out build/paths/paths.md
	$(PY) -m udagecheck.timing.paths $(LOADED) --folder build/paths/loaded --out build/paths/loaded.md
reports/paths.md reports/paths.csv &: $(LIBRARIES) $(AGED_NETLISTS) $(PATHS_SRC)
	$(PY) -m udagecheck.timing.paths --out reports/paths.md
reports/loaded.md reports/loaded.csv &: $(LIBRARIES) $(AGED_NETLISTS) $(PATHS_SRC) sta/loaded.v sta/loaded_wires.tcl
	$(PY) -m udagecheck.timing.paths $(LOADED) --folder build/paths/loaded --out reports/loaded.md

# Each pMOS's stress and shift, and the derate under both stress conditions (design review R5).
stress-report: reports/stress.md
reports/stress.md: $(LIBRARIES) $(STUDY_NETLISTS) udagecheck/reports/stress.py
	$(UDG) characterize --corner $(STUDY) --no-liberty $(AGED_FULL)
	$(PY) -m udagecheck.reports.stress --profile $(PROFILE) --channel-corner $(STUDY) --out $@ $(AGED_FULL)

# The golden-arc check: two arcs at one entry at the profile and at its p = 0.9 variant; it
# regenerates only its four aged entries, so signoff's faults check runs it.
check-golden: $(VENV)/.installed build/netlists/$(CORNER)/sky130_fd_sc_hd__clkinv_8.spice build/netlists/$(CORNER)/sky130_fd_sc_hd__nor3_4.spice
	$(PY) -m pytest -q tests/golden

# The grid study: the thirds of every interval against bilinear interpolation, on the fresh and the
# aged netlists of every cell, refined while a probe misses within its limits by count. Its result,
# grids/CELL.json, is a frozen fixture: `make` and CI read it and never run this target.
grids: $(VENV)/.installed $(NETLISTS) $(AGED_NETLISTS)
	$(PY) -m udagecheck.studies.grids --corner $(CORNER) --corner $(AGED) --out grids $(FULL)

# The time-step study: every edge of four cells' grids under each candidate step against a
# converged reference (reports/bench.md shows it).
timestep: build/timestep/study.json
build/timestep/study.json: $(VENV)/.installed $(NETLISTS) udagecheck/studies/timestep.py udagecheck/engine/procedures/edge.py
	$(PY) -m udagecheck.studies.timestep --out $@

shift-report: $(VENV)/.installed
	$(PY) -m udagecheck.shift.report profiles/automotive_125C_10y.toml --out reports/shift.md

bench: $(VENV)/.installed $(NETLISTS) $(AGED_NETLISTS) build/timestep/study.json
	$(PY) -m udagecheck.studies.bench --out reports/bench.md --timestep build/timestep/study.json --grids grids $(FULL)

pytest: $(VENV)/.installed
	$(PY) -m pytest -q

signoff: lib
	signoff run $(CONFIG)

# The README's test command, which CI runs: the sample afresh, the timed paths' gates, pytest (with
# its fifteen slowest tests), then signoff.
test: sample
	$(PY) -m udagecheck.timing.paths --out build/paths/paths.md
	$(PY) -m udagecheck.timing.paths $(LOADED) --folder build/paths/loaded --out build/paths/loaded.md
	$(PY) -m pytest -q --durations=15
	signoff run $(CONFIG)

clean:
	rm -rf build

FORCE:

# OpenSTA on the merged library (make sample or make lib): a load and a slew just past
# max_capacitance / max_transition.
sta-limits: $(VENV)/.installed
	$(PY) -m pytest -q tests/test_sta_limits.py
