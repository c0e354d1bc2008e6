# udagecheck

How far does NBTI age the sky130_fd_sc_hd combinational cells by the end of an automotive mission
(125 °C junction, 10 years), and which cells and arcs should a sign-off stop trusting? udagecheck
characterises fresh and aged NLDM tables of the cells in ngspice (through libngspice), writes
Liberty that OpenSTA and Yosys read, and reports derates. The design is in the architecture
document the project was planned from; its design-review table is [docs/review.md](docs/review.md).

What is built now: the two-component NBTI shift model with its mission profiles and proofs
([reports/shift.md](reports/shift.md)), the characterisation engine, and fresh Liberty of clkinv_8
and nor3_4 at tt_100C_1v80. Everything of the brief not built yet stands by name on
[signoff/pending](signoff/pending).

## Set-up on a fresh machine

    make          # venv, install, extract netlists, characterise, write Liberty and reports
    make test     # pytest, then signoff run signoff/udagecheck.toml

`make` prints a progress line for every finished job part (also in build/run.log), so it can be
started in the background. Characterisation on an empty cache takes about 23 s on 8 cores and 49 s on 2 cores
(`taskset -c 0,1`) for the two cells built so far, and 0.2 s on a full cache
([reports/bench.md](reports/bench.md) names the run). `make test` builds what it needs first.

Needed on the machine: Python 3.11 or newer, GNU make, ngspice 45 with its shared library
(libngspice), OpenSTA (`sta`), Yosys, the sky130A kit under `$PDK_ROOT`, and **signoff**, the
project's sign-off tool (`signoff run signoff/udagecheck.toml`). Only a last line
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item stands on signoff/pending.

## Other targets

    make cell-nor3_4     # one cell (any of the built cells)
    make update-liberty  # copy the rebuilt per-cell Liberty into liberty/ for committing
    make bench           # reports/bench.md: clean and full-cache runs on all cores and on 2
    make reports         # reports/fresh.md: our fresh tables against the kit's
    make sta-limits      # OpenSTA: a load and a slew past max_capacitance / max_transition are reported
    make shift-report    # reports/shift.md and its plots: the shift model's proofs and period table

The shift of one pMOS of stress duty A under a mission profile, at mission age, both components
and the total, at the end of the last stress phase (the value an aged netlist takes) and at the end
of the last recovery phase:

    .venv/bin/udagecheck shift profiles/automotive_125C_10y.toml --alpha 0.5

A profile gives every coefficient as `{ value, unit, source }`; magnitudes whose source begins
"illustrative" are placeholders for the user's process data. profiles/automotive_125C_10y_p09.toml
is the same mission with every input probability 0.9.

## Layout

    profiles/                   mission profiles (TOML): age, temperature, period, input probabilities,
                                stress condition, derate limit, and the shift model's coefficients
    udagecheck/profile.py       loads and validates a profile (units, sources, ranges, variants)
    udagecheck/shift/           trapping.py, interface.py, exponents.py, arrhenius.py (the laws),
                                cycles.py (a mission's cycles), integrate.py (solve_ivp reference),
                                proofs.py (the proofs' figures), report.py (reports/shift.md)
    udagecheck/ngspice.py       libngspice through ctypes; one ngspice per worker process
    udagecheck/cache.py         measured points keyed by content (no paths); atomic writes
    udagecheck/decks/           cell.sp (circuit), timing.sp and pincap.sp (a point's control lines)
    udagecheck/characterize.py  side states, input edges, windows, measures; the worker pool
    udagecheck/arcs.py          Liberty functions and side states
    udagecheck/liberty/         the kit's Liberty structure (never its figures) and our writer
    udagecheck/flow.py, cli.py  the stages as files under build/, and the command line
    liberty/<corner>/           committed per-cell Liberty (generated; the header names the run)
    reports/                    bench.md, fresh.md, shift.md (with shift_time.png, shift_loglog.png)
    signoff/                    udagecheck.toml, the locked limits, pending
    sta/                        OpenSTA scripts (the max_capacitance / max_transition test)
    tests/                      pytest; tests/faults/*.patch, planted faults for signoff's faults check
