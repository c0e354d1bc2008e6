"""What the libraries hold: the grid files decide, the pending list names; the package's layers and no
import circle"""
import ast
import graphlib
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from udagecheck import project
from udagecheck.liberty.kit import cell_blocks
from udagecheck.engine import gridfile
from udagecheck.studies import grids

ROOT = Path(__file__).resolve().parent.parent
PRESENT = "udagecheck:liberty:{cell}/{corner}/present"


def pending_rows(path):
    """{key: reason} of a pending list; a row without a reason fails."""
    rows = {}
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        assert reason.strip(), f"{path}:{n}: row {key} has no reason"
        rows[key] = reason.strip()
    return rows


def held(lib):
    assert lib.is_file(), f"{lib} is missing: run 'make sample' first"
    _name, blocks = cell_blocks(lib.read_text(), str(lib))
    return set(blocks)


def library_findings(root):
    """Each library cell at each library corner against its grid file, the pending list and the
    committed and built per-cell files (liberty/ci/CORNER/ and build/liberty/ci/CORNER/ for CI's
    sample); a list of what disagrees, empty when they agree both ways. The merged library holds
    exactly the cells that the grid files keep."""
    rows = pending_rows(root / project.PENDING)
    found = []
    for corner in project.LIBRARY_CORNERS:
        cells = held(root / "build/lib" / f"{corner}.lib")
        left_out = gridfile.left_out(project.CELLS, corner)
        for c in project.CELLS:
            row = rows.get(PRESENT.format(cell=c, corner=corner))
            files = [root / project.committed_liberty(corner, c)]
            if c in project.SAMPLE:
                files.append(root / project.built_liberty(corner, c))
            if c in left_out:
                reason = gridfile.reason(c, left_out[c])
                there = [str(f.relative_to(root)) for f in files if f.is_file()] + ([f"build/lib/{corner}.lib"] if c in cells else [])
                if there:
                    found.append(f"{c} is left out at {corner} ({reason}), yet {', '.join(there)} holds it")
                if row is None or reason not in row:
                    found.append(f"{c} is left out at {corner}: signoff/pending must hold "
                                 f"'{PRESENT.format(cell=c, corner=corner)}  {reason}', it holds {row!r}")
                continue
            if c not in cells:
                found.append(f"{c} is kept at {corner} by its grid file, yet build/lib/{corner}.lib does not hold it")
            if row is not None:
                found.append(f"{c} is kept at {corner} by its grid file, yet signoff/pending lists it: {row}")
            found += [f"{c} is kept at {corner}, yet {f.relative_to(root)} is missing" for f in files if not f.is_file()]
    return found


def test_the_grid_files_decide_what_the_libraries_hold_both_ways(monkeypatch):
    monkeypatch.chdir(ROOT)
    for corner in project.LIBRARY_CORNERS:
        print(f"{corner}: left out {sorted(project.short(c) for c in gridfile.left_out(project.CELLS, corner))}")
    found = library_findings(ROOT)
    assert not found, "\n".join(found)


# --- a left-out cell's reason and the check both ways, on made-up documents ----------------------

def doc_with(miss, corner=project.FRESH):
    worst = {"miss_over_bar": miss, "table": "cell_rise", "input_transition": 1.5, "load": 0.66,
             "ngspice_ns": 1.0, "interpolated_ns": 1.0 - miss * grids.REL_BAR}
    return {"run": "a fixture", "corners": [corner],
            "groups": {"Y:A:negative_unate": {"index_1": [0.01, 1.5], "index_2": [0.0005, 1.28], "added_1": [],
                                              "added_2": [], "arcs": 1, "worst": {corner: worst}}}}


@pytest.mark.parametrize("miss, left", [(0.999, False), (1.001, True)])
def test_a_probe_just_under_and_just_past_the_bar(miss, left):
    found = gridfile.misses(doc_with(miss), project.FRESH)
    print(f"{miss} x the bar: {found}")
    assert bool(found) is left
    if left:
        reason = gridfile.reason(project.CELLS[0], found[0])
        # hand calculation: 1.001 x 4.44 % of 1 ns under the direct value, 44.49 ps
        assert "A->Y cell_rise misses +4.45 % (+44.49 ps)" in reason and "1.5 ns and 0.66 pF" in reason


def test_a_miss_rounded_to_the_bar_in_the_file_is_still_a_miss():
    # 1.00004 x the bar is written as 1.0; the count of probes past the bar decides
    doc = doc_with(1.0)
    doc["groups"]["Y:A:negative_unate"]["probes_missed"] = {project.FRESH: 1}
    assert gridfile.misses(doc, project.FRESH)
    doc["groups"]["Y:A:negative_unate"]["probes_missed"] = {project.FRESH: 0}
    assert not gridfile.misses(doc, project.FRESH)


def test_the_worst_of_two_groups_is_named_in_both_orders():
    for order in ((1.3, 1.1), (1.1, 1.3)):
        doc = doc_with(order[0])
        group = dict(doc["groups"]["Y:A:negative_unate"])
        group["worst"] = doc_with(order[1])["groups"]["Y:A:negative_unate"]["worst"]
        doc["groups"]["Y:B:negative_unate"] = group
        found = gridfile.misses(doc, project.FRESH)
        print(f"{order}: {[(m['group'], m['miss_over_bar']) for m in found]}")
        assert [m["miss_over_bar"] for m in found] == [1.3, 1.1]


def test_a_garbled_or_missing_grid_file_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(project, "BUILD", tmp_path / "build")
    (tmp_path / "grids").mkdir()
    assert gridfile.load(project.CELLS[0]) is None
    (tmp_path / "grids" / f"{project.short(project.CELLS[0])}.json").write_text('{"run": "x", "corners": [')
    with pytest.raises(gridfile.GridFileError, match="not a grids document"):
        gridfile.load(project.CELLS[0])
    with pytest.raises(gridfile.GridFileError, match="did not run at"):
        gridfile.misses(doc_with(1.2), project.AGED)
    doc = doc_with(1.2)
    doc["corners"].append(project.AGED)
    with pytest.raises(gridfile.GridFileError, match="holds no probe at"):
        gridfile.misses(doc, project.AGED)


# --- the layers of the package and no import circle ---------------------------------------------

# The package's layers in the order data flows, lowest first: a module imports only from its own
# layer and those below it. The ground holds project.py and profile.py, the top flow.py and cli.py.
LAYERS = ["ground", "shift", "liberty", "aging", "engine", "studies", "findings", "timing", "reports", "top"]
GROUND = {"udagecheck", "udagecheck.project", "udagecheck.profile"}
TOP = {"udagecheck.flow", "udagecheck.cli"}
LAYER_CASES = ROOT / "tests/cases/layers"


def imports(package):
    """{module: the udagecheck modules it imports}, imports inside functions included. `from . import
    x` names the module x where there is one, else the package it is taken from."""
    root = package.parent
    graph = {}
    for path in sorted(package.rglob("*.py")):
        parts = path.relative_to(root).with_suffix("").parts
        here = parts[:-1]
        name = ".".join(here if parts[-1] == "__init__" else parts)
        graph[name] = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.ImportFrom) and node.level:
                base = here[:len(here) - node.level + 1] + tuple(node.module.split(".") if node.module else ())
                for alias in node.names:
                    module = base + (alias.name,)
                    is_module = root.joinpath(*module).with_suffix(".py").is_file() or root.joinpath(*module).is_dir()
                    graph[name].add(".".join(module if is_module else base))
            elif isinstance(node, ast.Import):
                graph[name] |= {a.name for a in node.names if a.name.startswith("udagecheck")}
    return graph


def layer(module: str) -> int:
    """The index of a module's layer in LAYERS; a module outside every layer fails, naming it."""
    if module in GROUND:
        return 0
    if module in TOP:
        return LAYERS.index("top")
    parts = module.split(".")
    assert len(parts) >= 2 and parts[1] in LAYERS[1:-1], \
        f"{module} lies in no layer: place it in a subpackage of LAYERS, or name it at the ground or the top"
    return LAYERS.index(parts[1])


def upward(graph: dict) -> list[str]:
    """Every import that runs up the order of the layers."""
    return [f"{module} imports {dep}, {LAYERS[layer(dep)]} above {LAYERS[layer(module)]}"
            for module, deps in sorted(graph.items()) for dep in sorted(deps) if layer(dep) > layer(module)]


def test_no_import_runs_up_the_layers():
    graph = imports(ROOT / "udagecheck")
    by_layer = {name: sorted(m for m in graph if layer(m) == n) for n, name in enumerate(LAYERS)}
    print(", ".join(f"{name} {len(mods)}" for name, mods in by_layer.items()))
    assert all(by_layer.values()), f"an empty layer: {[n for n, mods in by_layer.items() if not mods]}"
    assert upward(graph) == []


def test_an_import_one_layer_up_is_found_and_one_down_is_not():
    down = {"udagecheck.engine.cache": {"udagecheck.aging.stress"}, "udagecheck.aging.stress": set()}
    up = {"udagecheck.aging.stress": {"udagecheck.engine.cache"}, "udagecheck.engine.cache": set()}
    assert upward(down) == []
    assert upward(up) == ["udagecheck.aging.stress imports udagecheck.engine.cache, engine above aging"]
    assert upward({"udagecheck.cli": {"udagecheck.flow"}, "udagecheck.flow": {"udagecheck.project"}}) == []


def test_a_module_outside_every_layer_fails():
    with pytest.raises(AssertionError, match="udagecheck.helpers lies in no layer"):
        upward({"udagecheck.helpers": {"udagecheck.project"}})
    with pytest.raises(AssertionError, match="udagecheck.plots.histogram lies in no layer"):
        upward({"udagecheck.reports.fresh": {"udagecheck.plots.histogram"}})


@pytest.mark.parametrize("case, says", [
    ("ground_imports_liberty", "udagecheck.project imports udagecheck.liberty.kit, liberty above ground"),
    ("engine_imports_timing", "udagecheck.engine.characterize imports udagecheck.timing.design, timing above engine"),
])
def test_a_planted_upward_import_fails(tmp_path, case, says):
    """Each patch, applied to a copy of the package, adds one import that runs up the layers."""
    shutil.copytree(ROOT / "udagecheck", tmp_path / "udagecheck", ignore=shutil.ignore_patterns("__pycache__"))
    patch = LAYER_CASES / f"{case}.patch"
    print(f"patch -p1 < {patch.relative_to(ROOT)}")
    r = subprocess.run(["patch", "-p1", "--batch", "--no-backup-if-mismatch", "-i", str(patch)], cwd=tmp_path,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    assert upward(imports(tmp_path / "udagecheck")) == [says]


def test_no_circle_of_imports():
    graph = imports(ROOT / "udagecheck")
    print(f"{len(graph)} modules, {sum(map(len, graph.values()))} imports; flow.py is imported by "
          f"{sorted(m for m, deps in graph.items() if 'udagecheck.flow' in deps)}")
    assert graph["udagecheck.studies.grids"] and "udagecheck.project" in graph["udagecheck.studies.grids"]
    order = list(graphlib.TopologicalSorter(graph).static_order())
    assert order
    assert {m for m, deps in graph.items() if "udagecheck.flow" in deps} == {"udagecheck.cli"}


def test_a_circle_is_found():
    with pytest.raises(graphlib.CycleError):
        list(graphlib.TopologicalSorter({"a": {"b"}, "b": {"c"}, "c": {"a"}}).static_order())


# --- one cell left out, in a copy of the project (U1) -------------------------------------------

def copy_project(to):
    """The project's files and the build it needs, without its cache (shared) or its venv (linked)."""
    shutil.copytree(ROOT, to, ignore=shutil.ignore_patterns(".git", ".venv", "build", "__pycache__", ".pytest_cache"))
    os.symlink(ROOT / ".venv", to / ".venv")
    for part in ("netlists", "kit"):
        shutil.copytree(ROOT / "build" / part, to / "build" / part)
    os.symlink(ROOT / "build/cache", to / "build/cache")


# nor3_4 leaves a library that ABC maps on; clkinv_8 is its only inverter, and ABC refuses a
# library without one, so the mapping tests fail, naming it, while the limits test moves to buf_1
LEFT_OUT = {"sky130_fd_sc_hd__nor3_4": [],
            "sky130_fd_sc_hd__clkinv_8": ["tests/test_yosys_map.py::test_abc_maps_on_merged_library[tt_100C_1v80]",
                                          "tests/test_yosys_map.py::test_template_outgrown_fails_abc"]}


@pytest.mark.parametrize("cell", list(LEFT_OUT))
def test_a_sampled_cell_left_out_in_a_copy(tmp_path, cell):
    """Both cells are in CI's sample: `make sample` in the copy builds only the sample, leaves the
    cell out of both ci/ folders and of the merged library, and the cell stands on pending."""
    corner = project.FRESH
    assert cell in project.SAMPLE and cell in held(ROOT / "build/lib" / f"{corner}.lib")
    copy = tmp_path / "udagecheck"
    copy_project(copy)
    print(f"copied the project to {copy}; {project.short(cell)} gets a probe past the bar at {corner}")

    # plant the miss: the grid file's worst probe at 1.2 times the bar
    path = copy / "grids" / f"{project.short(cell)}.json"
    doc = json.loads(path.read_text())
    group = next(iter(doc["groups"].values()))
    w = group["worst"][corner]
    w["miss_over_bar"], w["interpolated_ns"] = 1.2, w["ngspice_ns"] * (1 - 1.2 * grids.REL_BAR)
    path.write_text(json.dumps(doc, indent=1))
    reason = gridfile.reason(cell, gridfile.misses(doc, corner)[0])
    with open(copy / project.PENDING, "a") as f:
        f.write(f"{PRESENT.format(cell=cell, corner=corner)}  {reason}\n")
    # what make update-liberty leaves after a whole build of the copy
    (copy / project.committed_liberty(corner, cell)).unlink()

    def run(*command, fails=False):
        print(" ".join(command))
        r = subprocess.run(command, cwd=copy, capture_output=True, text=True,
                           env={k: v for k, v in os.environ.items() if k != "PYTHONPATH"})
        assert (r.returncode != 0) is fails, r.stdout[-3000:] + r.stderr[-3000:]
        return r.stdout + r.stderr

    out = run("make", "sample")
    assert f"{cell} left out of {corner}" in out
    transients = sum(int(n) for n in re.findall(r"^characterised \d+ cells at \S+: (\d+) transients", out, re.M))
    print(f"make sample in the copy: {transients} transients")
    assert cell not in held(copy / "build/lib" / f"{corner}.lib")
    assert not (copy / project.built_liberty(corner, cell)).exists()
    built = {p.stem for p in (copy / "build/liberty").rglob("*.lib")}
    assert built <= set(project.SAMPLE), f"make sample built more than the sample: {sorted(built)}"

    # the tests that instantiate a cell, and the check both ways, on what is left
    out = run(str(copy / ".venv/bin/python"), "-m", "pytest", "-q", "-rf", "-p", "no:cacheprovider",
              "tests/test_sta_limits.py", "tests/test_yosys_map.py",
              "tests/test_library.py::test_the_grid_files_decide_what_the_libraries_hold_both_ways",
              fails=bool(LEFT_OUT[cell]))
    failed = sorted(l.split()[1] for l in out.splitlines() if l.startswith("FAILED "))
    print(f"failed in the copy: {failed}")
    assert failed == sorted(LEFT_OUT[cell])
    if failed:
        assert f"ABC refused {corner}.lib, cells left out of it: {reason}" in out

    # signoff's checks that read the library: every failure stands on pending, the cell's with its error
    run("signoff", "run", "signoff/udagecheck.toml", "--only", "liberty,rebuilt")
    report = json.loads((copy / "build/signoff/udagecheck/report.json").read_text())
    failed = {i["name"]: i for c in report["checks"].values() for i in c["items"] if i["status"] != "pass"}
    print(f"signoff: {report['verdict']}; not passed: {sorted(failed)}")
    assert report["verdict"] == "PARTIAL" and report["checks"]["rebuilt"]["status"] == "pass"
    assert reason in failed[f"{cell}/{corner}/present"].get("pending", "")
    assert all(i.get("pending") for i in failed.values()), "a failure that signoff/pending does not hold"
