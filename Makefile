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
# The eight cells of the library (the brief's six and the mapping helpers nand2_1 and buf_1).
CELLS   := nor3_4 a22oi_2 mux2i_1 xnor2_1 fa_1 clkinv_8 nand2_1 buf_1
FULL    := $(addprefix sky130_fd_sc_hd__,$(CELLS))
NETLISTS := $(addprefix build/netlists/$(CORNER)/,$(addsuffix .spice,$(FULL)))
LIBS    := $(addprefix build/liberty/$(CORNER)/,$(addsuffix .lib,$(FULL)))

# Characterisation always runs: the cache makes an unchanged rerun load nothing.
.PHONY: all venv netlists fresh lib reports grids shift-report test pytest signoff update-liberty bench clean sta-limits $(addprefix cell-,$(CELLS))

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

# One characterisation run for all cells, so the pool shares the cores among them.
fresh: $(LIBS)
$(LIBS) &: $(NETLISTS) $(VENV)/.installed FORCE
	$(UDG) characterize --corner $(CORNER) $(FULL)

cell-%: build/netlists/$(CORNER)/sky130_fd_sc_hd__%.spice $(VENV)/.installed
	$(UDG) characterize --corner $(CORNER) sky130_fd_sc_hd__$*

lib: build/lib/$(CORNER).lib
build/lib/$(CORNER).lib: $(LIBS)
	$(UDG) merge --corner $(CORNER)

# Copy the rebuilt per-cell Liberty into liberty/ (committed; signoff's rebuilt check compares).
update-liberty: $(LIBS)
	mkdir -p liberty/$(CORNER)
	cp $(LIBS) liberty/$(CORNER)/

reports: reports/fresh.md
reports/fresh.md reports/fresh_delay_hist.png reports/fresh_transition_hist.png &: build/lib/$(CORNER).lib udagecheck/report.py
	signoff run $(CONFIG) --only reference --out build/signoff/reference
	$(UDG) fresh-report --corner $(CORNER) --out reports/fresh.md --signoff-report build/signoff/reference/report.json $(FULL)

# The grid study (architecture section 3): interval centres against bilinear interpolation, at most
# two added points per axis per timing group. Its result, grids/CELL.json, is a frozen fixture:
# `make` and CI read it and never run this target.
grids: $(VENV)/.installed $(NETLISTS)
	$(PY) -m udagecheck.grids --corner $(CORNER) --out grids $(FULL)

shift-report: $(VENV)/.installed
	$(PY) -m udagecheck.shift.report profiles/automotive_125C_10y.toml --out reports/shift.md

bench: $(VENV)/.installed $(NETLISTS)
	$(PY) -m udagecheck.bench --out reports/bench.md $(FULL)

pytest: $(VENV)/.installed
	$(PY) -m pytest -q

signoff: lib
	signoff run $(CONFIG)

test: lib
	$(PY) -m pytest -q
	signoff run $(CONFIG)

clean:
	rm -rf build

FORCE:

# OpenSTA on the merged library: a load and a slew just past max_capacitance / max_transition.
sta-limits: lib
	$(PY) -m pytest -q tests/test_sta_limits.py
