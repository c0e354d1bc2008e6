"""The committed per-cell Liberty against today's inputs, with no simulation"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from udagecheck import flow, project
from udagecheck.liberty import record, kit as kit_mod
from udagecheck.engine import characterize as ch
from udagecheck.engine import gridfile

ROOT = Path(__file__).resolve().parent.parent
FRESH, AGED = project.FRESH, project.AGED
DECK_PATCH = ROOT / "tests/cases/stale/deck_one_line.patch"
HD = "sky130_fd_sc_hd__"


def committed_files():
    return sorted(p for corner in project.LIBRARY_CORNERS
                  for p in [*(ROOT / "liberty" / corner).glob("*.lib"), *(ROOT / "liberty/ci" / corner).glob("*.lib")])


def test_the_committed_liberty_holds_todays_inputs(monkeypatch):
    monkeypatch.chdir(ROOT)
    found = flow.stale_liberty()
    print(f"{len(committed_files())} committed per-cell files checked, {len(found)} findings")
    assert not found, "\n".join(found)


# --- the check on a copy of what it reads -------------------------------------------------------

def tree(to: Path) -> Path:
    """The grid files, the committed Liberty, the profiles, the package and the fresh netlists,
    copied; the kit's parsed structure linked."""
    for part in ("grids", "liberty", "profiles", "udagecheck"):
        shutil.copytree(ROOT / part, to / part, ignore=shutil.ignore_patterns("__pycache__"))
    fresh = ROOT / "build/netlists" / FRESH
    assert fresh.is_dir(), f"{fresh} is missing: run 'make netlists' first"
    shutil.copytree(fresh, to / "build/netlists" / FRESH)
    os.symlink(ROOT / "build/kit", to / "build/kit")
    return to


def stale(copy: Path) -> tuple[int, list[str]]:
    """(exit code, findings) of `udagecheck stale` run by the copied package in the copy."""
    # -P keeps the working directory off sys.path; PYTHONPATH names the copy's package alone
    r = subprocess.run([sys.executable, "-P", "-m", "udagecheck.cli", "stale"], cwd=copy, capture_output=True,
                       text=True, env=dict(os.environ, PYTHONPATH=str(copy)))
    assert "Traceback" not in r.stderr, r.stderr
    lines = [l.removeprefix("udagecheck stale: ") for l in r.stderr.splitlines() if l.startswith("udagecheck stale: ")]
    print(f"exit {r.returncode}, {len(lines)} findings" + "".join(f"\n  {l}" for l in lines[:6]))
    return r.returncode, lines


def named(lines: list[str], what: str) -> set:
    """(cell, corner) of each finding on a recorded sha256 of `what`."""
    pattern = re.compile(rf"^\S+: (\S+) at (\S+) records the sha256 of its {what} as .*: run 'make update-liberty'$")
    return {m.groups() for m in map(pattern.match, lines) if m}


def every(corners, cells=None) -> set:
    return {(project.short(c), k) for k in corners for c in (cells or project.CELLS)}


@pytest.fixture
def copy(tmp_path):
    return tree(tmp_path / "copy")


def test_a_clean_copy_passes(copy):
    code, lines = stale(copy)
    assert code == 0 and not lines


def test_an_unsampled_netlist_one_device_wider(copy):
    netlist = copy / "build/netlists" / FRESH / f"{HD}fa_1.spice"
    text, n = re.subn(r"^(X\S+ .*sky130_fd_pr__pfet_01v8_hvt .* w=)0\.42 ", r"\g<1>0.43 ", netlist.read_text(),
                      count=1, flags=re.M)
    assert n == 1, f"{netlist} holds no pfet with w="
    netlist.write_text(text)
    code, lines = stale(copy)
    assert code == 1
    assert named(lines, "netlist") == {("fa_1", FRESH), ("fa_1", AGED)}
    assert all("fa_1" in l for l in lines)


def test_one_profile_coefficient_names_every_aged_file(copy):
    profile = copy / project.PROFILE
    text, n = re.subn(r"(\[trapping\.Ntrap0\]\s*\nvalue\s*=\s*)(\S+)", lambda m: m.group(1) + repr(float(m.group(2)) * 1.1),
                      profile.read_text(), count=1)
    assert n == 1, f"{profile} holds no [trapping.Ntrap0] value"
    profile.write_text(text)
    code, lines = stale(copy)
    assert code == 1
    assert named(lines, "netlist") == every([AGED])
    assert not any(f" at {FRESH} " in l for l in lines)


def test_one_grid_index_value(copy):
    path = copy / "grids/buf_1.json"
    text = path.read_text()
    group = re.search(r'"index_1": \[\s*([0-9.e-]+),\s*([0-9.e-]+)', text)
    assert group, f"{path} holds no index_1"
    first, second = float(group.group(1)), float(group.group(2))
    path.write_text(text[:group.start(2)] + repr((first + second) / 2 * 1.01) + text[group.end(2):])
    code, lines = stale(copy)
    assert code == 1
    assert named(lines, "grid file") == every(project.LIBRARY_CORNERS, [f"{HD}buf_1"])
    assert named(lines, "decks") == every(project.LIBRARY_CORNERS, [f"{HD}buf_1"])


def test_a_deck_template_one_line_changed(copy):
    print(f"patch -p1 < {DECK_PATCH.relative_to(ROOT)}")
    r = subprocess.run(["patch", "-p1", "--batch", "--no-backup-if-mismatch", "-i", str(DECK_PATCH)], cwd=copy,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    code, lines = stale(copy)
    assert code == 1
    assert named(lines, "decks") == every(project.LIBRARY_CORNERS)
    assert not named(lines, "netlist") and not named(lines, "grid file")


@pytest.mark.parametrize("fault, says", [
    (lambda t: re.sub(r"(sha256 of its decks, [^:]*: )[0-9a-f]{64}", r"\g<1>0123", t), "its decks is garbled ('0123')"),
    (lambda t: re.sub(r"^ \* sha256 of its grid file, .*\n", "", t, flags=re.M), "records no sha256 of its grid file"),
])
def test_a_garbled_or_missing_hash(copy, fault, says):
    path = copy / "liberty" / FRESH / f"{HD}nand2_1.lib"
    text = path.read_text()
    assert fault(text) != text
    path.write_text(fault(text))
    code, lines = stale(copy)
    assert code == 1 and len(lines) == 1
    assert lines[0].startswith(f"liberty/{FRESH}/{HD}nand2_1.lib: ") and says in lines[0]
    assert lines[0].endswith("run 'make update-liberty'")


@pytest.mark.parametrize("cell, into", [(f"{HD}clkinv_8", f"liberty/{FRESH}"), (f"{HD}fa_1", f"liberty/ci/{FRESH}")])
def test_the_sample_and_the_folders_agree_both_ways(copy, cell, into):
    src = copy / project.committed_liberty(FRESH, cell)
    (copy / into).mkdir(parents=True, exist_ok=True)
    shutil.move(src, copy / into / src.name)
    code, lines = stale(copy)
    assert code == 1
    sampled = cell in project.SAMPLE
    assert f"{into}/{cell}.lib: {project.short(cell)} is {'' if sampled else 'not '}in CI's sample, so its file " \
           f"belongs in {project.committed_liberty(FRESH, cell).parent}/" in lines
    assert f"{project.committed_liberty(FRESH, cell)} is missing: run 'make update-liberty'" in lines


# --- the profile's sha256 is a record only (X2) -------------------------------------------------

def aged_netlists(folder: Path, profile: Path) -> dict:
    out = {}
    for c in project.CELLS:
        path = folder / f"{c}.spice"
        flow.age_netlist(c, str(profile), ROOT / project.netlist(FRESH, c), path)
        out[c] = path.read_bytes()
    return out


def test_a_source_string_leaves_every_aged_netlist_and_a_coefficient_does_not(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    profiles = tmp_path / "profiles"
    shutil.copytree(ROOT / "profiles", profiles)
    shipped = aged_netlists(tmp_path / "shipped", profiles / project.PROFILE.name)

    path = profiles / project.PROFILE.name
    text, n = re.subn(r'(\[trapping\.Ntrap0\][^\[]*source\s*=\s*")', r"\g<1>reworded: ", path.read_text(), count=1)
    assert n == 1
    path.write_text(text)
    assert aged_netlists(tmp_path / "source", path) == shipped

    text, n = re.subn(r"(\[trapping\.Ntrap0\]\s*\nvalue\s*=\s*)(\S+)", lambda m: m.group(1) + repr(float(m.group(2)) * 1.1),
                      path.read_text(), count=1)
    assert n == 1
    path.write_text(text)
    changed = aged_netlists(tmp_path / "coefficient", path)
    print(f"a source reworded: {len(shipped)} aged netlists unchanged; Ntrap0 10 % larger: "
          f"{sum(changed[c] != shipped[c] for c in shipped)} changed")
    assert all(changed[c] != shipped[c] for c in shipped)


# --- the recorded hashes and what they cover ----------------------------------------------------

HASHES = {"netlist": "1" * 64, "grid file": "2" * 64, "decks": "3" * 64, "profile": "4" * 64}


def header(lines):
    return "/*\n" + "".join(f" * {l}\n" for l in lines) + ' */\nlibrary ("x") {\n}\n'


def test_a_record_reads_back():
    text = header(record.lines(HASHES, "grids/x.json", "profiles/p.toml"))
    print(text)
    assert record.read(text, "x.lib") == HASHES
    fresh = {k: v for k, v in HASHES.items() if k != "profile"}
    assert record.read(header(record.lines(fresh, "grids/x.json")), "x.lib") == fresh
    assert record.read(header(record.lines({**fresh, "grid file": "none"}, "the kit's grid")), "x.lib")["grid file"] == "none"


@pytest.mark.parametrize("edit, says", [
    (lambda t: t.replace("3" * 64, "3" * 63), "sha256 of its decks is garbled"),
    (lambda t: t.replace("1" * 64, "none"), "sha256 of its netlist is garbled"),
    (lambda t: t.replace(" * sha256 of its decks", " * sha of its decks"), "records no sha256 of its decks"),
    (lambda t: t + "", None),
    (lambda t: t.replace(" */", " * sha256 of its netlist, again: " + "5" * 64 + "\n */"), "recorded twice"),
    (lambda t: "", "records no sha256 of its netlist, grid file, decks"),
])
def test_a_garbled_missing_or_doubled_record_fails(edit, says):
    text = edit(header(record.lines(HASHES, "grids/x.json", "profiles/p.toml")))
    if says is None:
        assert record.read(text, "x.lib")
        return
    with pytest.raises(record.RecordError, match=re.escape(says)) as e:
        record.read(text, "x.lib")
    print(e.value)
    assert str(e.value).startswith("x.lib: ")


def test_the_decks_hash_covers_every_edge_the_run_takes(monkeypatch):
    """run_part's edges, as a session that records them without simulating, are first_pass's, in order."""
    monkeypatch.chdir(ROOT)
    cell = f"{HD}nor3_4"
    k = kit_mod.kit(FRESH, [cell])
    s = ch.setup(FRESH, k)
    part = ch.grid_parts(FRESH, cell, k["cells"][cell])[0]
    arc, index_1, index_2 = part.arcs[0]
    part.arcs = [(arc, index_1[:2], index_2[-2:]), *[(a, i1[:1], i2[:1]) for a, i1, i2 in part.arcs[1:]]]
    part.points = {arc.name: [(index_1[0] * 1.5, index_2[0] * 1.5)]}
    taken = []

    def edge(session, procedure, arc, e, keep):
        taken.append((procedure, arc, e))
        return {"delay": 1e-10, "slew": 1e-10, "charge": 1e-15 if not e.rising else -1e-15}
    monkeypatch.setattr(ch, "_ngspice_version", lambda run_dir: "ngspice-test")
    monkeypatch.setattr(ch.Session, "edge", edge)
    ch.run_part((s, part))
    print(f"{len(taken)} edges taken, pin capacitance of {[p[0] for p in part.pincaps]} among them")
    assert taken == list(ch.first_pass(s, part))
    assert len(taken) == 2 * (4 + 1 + len(part.arcs) - 1) + 2 * len(part.pincaps)

    # one edge's line changed, or the order changed, moves the hash
    base = ch.decks_sha256(s, [part])
    swapped = ch.Part(**{**part.__dict__, "arcs": part.arcs[::-1]})
    assert ch.decks_sha256(s, [swapped]) != base
    moved = ch.Part(**{**part.__dict__, "points": {arc.name: [(index_1[0] * 1.5, index_2[0] * 1.6)]}})
    assert ch.decks_sha256(s, [moved]) != base
    assert ch.decks_sha256(s, [part]) == base
