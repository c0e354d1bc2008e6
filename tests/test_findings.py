"""Findings page (udagecheck/findings/page.py, design review S3): the derate limit, the dominant pMOS and the
largest nMOS."""
import csv
import dataclasses
import io
from pathlib import Path

import numpy as np
import pandas as pd
import pytest
from liberty.parser import parse_liberty

from udagecheck import project
from udagecheck.liberty import kit as kit_mod
from udagecheck.findings import derate, page

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "findings"
DOMINANT = CASES / "dominant.csv"
PROFILE = "profiles/automotive_125C_10y.toml"
NO_PBTI = "tests/cases/profiles/no_pbti.toml"
LIMIT = 0.05
NOR3 = "sky130_fd_sc_hd__nor3_4"
I1, I2 = [0.01, 0.5, 1.5], [0.001, 0.01]
TIMING = {"related_pin": "A", "timing_sense": "negative_unate"}
FLAT = [[0.1, 0.2], [0.3, 0.4], [0.5, 0.6]]


def group(rise, fall):
    t = lambda v: {"index_1": I1, "index_2": I2, "values": [list(map(float, r)) for r in v]}
    return {"cell_rise": t(rise), "cell_fall": t(fall)}


def limit_of(rise, fall, fresh_rise=FLAT, fresh_fall=FLAT):
    d = page.arc_limit("c", "Y", TIMING, group(fresh_rise, fresh_fall), group(rise, fall), LIMIT)
    print(f"worst figure {d.figure:.6f} at {d.edge}, {d.slew} ns, {d.load} pF: over {d.over}")
    return d


# --- the limit -------------------------------------------------------------------------------------

@pytest.mark.parametrize("factor, over", [(0.999, False), (1.001, True)])
def test_an_arc_just_under_and_just_over_the_limit(factor, over):
    # fresh 0.4 ns at 0.5 ns: the limit is a change of 0.05 × (0.4 + 0.5) = 45 ps
    d = limit_of([[0.1, 0.2], [0.3, 0.4 + 0.045 * factor], [0.5, 0.6]], FLAT)
    assert (d.edge, d.slew, d.load) == ("rise", 0.5, 0.01)
    assert d.figure == pytest.approx(LIMIT * factor, rel=1e-9)
    assert d.over is over


def test_a_faster_entry_is_never_over_even_on_a_negative_fresh_delay():
    fresh = [[0.1, 0.2], [0.3, 0.4], [-0.054, 0.001]]
    aged = [[0.09, 0.19], [0.29, 0.39], [-0.060, 0.0009]]
    d = limit_of(aged, aged, fresh, fresh)
    assert d.figure < 0 and not d.over
    # aged/fresh of the negative entry is 1.11, which a ratio would have counted as 11 % slower
    assert -0.060 / -0.054 > 1 + LIMIT
    assert not dataclasses.replace(d, limit=-1.0).over

    # a negative fresh delay that slows down counts like any other entry
    slower = [[0.1, 0.2], [0.3, 0.4], [-0.054 + 0.08, 0.6]]
    d = limit_of(slower, FLAT, FLAT[:2] + [[-0.054, 0.6]])
    assert (d.edge, d.slew, d.load) == ("rise", 1.5, 0.001) and d.over
    assert d.figure == pytest.approx(0.08 / (1.5 - 0.054), rel=1e-9)


def test_a_near_zero_fresh_delay_counts_with_no_floor():
    fresh = [[0.001, 0.2], [0.3, 0.4], [0.5, 0.6]]
    aged = [[0.0016, 0.2], [0.3, 0.4], [0.5, 0.6]]
    d = limit_of(aged, FLAT, fresh)
    assert (d.edge, d.slew, d.load) == ("rise", 0.01, 0.001) and d.over
    assert d.figure == pytest.approx(0.0006 / 0.011, rel=1e-9)
    ratio, small = derate.arc_derate("c", "Y", TIMING, group(fresh, FLAT), group(aged, FLAT))
    assert ratio.derate == pytest.approx(1.0) and [(s.slew, s.load) for s in small] == [(0.01, 0.001)]


def test_s3_case_21_and_19_ps_that_age_equally_get_one_verdict():
    # fresh 21 ps and 19 ps at 0.01 ns, each 3 ps slower: the floor splits them, the limit does not
    verdicts = {}
    for fresh_ps in (21, 19):
        fresh = [[fresh_ps * 1e-3, 0.2], [0.3, 0.4], [0.5, 0.6]]
        aged = [[(fresh_ps + 3) * 1e-3, 0.2], [0.3, 0.4], [0.5, 0.6]]
        d = limit_of(aged, FLAT, fresh)
        ratio, small = derate.arc_derate("c", "Y", TIMING, group(fresh, FLAT), group(aged, FLAT))
        verdicts[fresh_ps] = (d.over, d.figure, ratio.derate, len(small))
        assert d.figure == pytest.approx(0.003 / (fresh_ps * 1e-3 + 0.01), rel=1e-9)
    print(verdicts)
    assert verdicts[21][0] and verdicts[19][0]
    assert verdicts[21][2] == pytest.approx(24 / 21) and verdicts[19][2] == pytest.approx(1.0)
    assert (verdicts[21][3], verdicts[19][3]) == (0, 1)


@pytest.mark.parametrize("first", ["rise", "fall"])
def test_the_worst_entry_is_picked_across_edges_in_both_orders(first):
    high = [[0.1, 0.2], [0.3, 0.4], [0.5, 0.66]]      # 60 ps at 1.5 ns: 0.06 / 2.1 = 0.0286
    low = [[0.1, 0.2], [0.3, 0.42], [0.5, 0.6]]       # 20 ps at 0.5 ns: 0.02 / 0.9 = 0.0222
    d = limit_of(high, low) if first == "rise" else limit_of(low, high)
    assert d.edge == first and (d.slew, d.load) == (1.5, 0.01)
    assert d.figure == pytest.approx(0.06 / 2.1, rel=1e-9)


@pytest.mark.parametrize("larger, smaller", [((0, 0), (2, 1)), ((2, 1), (0, 0))])
def test_the_worst_entry_is_picked_within_a_table_in_both_orders(larger, smaller):
    fresh = np.array(FLAT)
    base = fresh + np.array(I1)[:, None]
    aged = fresh.copy()
    aged[larger] += 0.07 * base[larger]
    aged[smaller] += 0.06 * base[smaller]
    d = limit_of(FLAT, aged.tolist(), FLAT, FLAT)
    assert d.edge == "fall" and (d.slew, d.load) == (I1[larger[0]], I2[larger[1]])
    assert d.figure == pytest.approx(0.07, rel=1e-9)


def test_a_missing_or_garbled_aged_table_fails(tmp_path):
    fresh = group(FLAT, FLAT)
    cases = [({"cell_rise": fresh["cell_rise"]}, "no cell_fall"),
             (group([[float("nan"), 0.2]] + FLAT[1:], FLAT), "finite"),
             (group(FLAT[:2], FLAT), "is not 3×2"),
             ({k: dict(v, index_2=[0.001, 0.02]) for k, v in fresh.items()}, "grids differ")]
    for aged, message in cases:
        with pytest.raises(derate.DerateError, match=message) as e:
            page.arc_limit("c", "Y", TIMING, fresh, aged, LIMIT)
        print(e.value)
    with pytest.raises(derate.DerateError, match="plus input transition is not positive"):
        page.arc_limit("c", "Y", TIMING, group(FLAT, FLAT[:2] + [[-1.6, 0.6]]), fresh, LIMIT)
    with pytest.raises(derate.DerateError, match="absent.lib is missing"):
        derate.load_library(tmp_path / "absent.lib", [NOR3])


def table(lib: Path, cell: str, related_pin: str, name: str) -> tuple[list, list, np.ndarray]:
    """index_1, index_2 and values of a table, read with liberty-parser alone."""
    library = parse_liberty(lib.read_text())
    found = next(g for g in library.get_groups("cell") if str(g.args[0]).strip('"') == cell)
    pin = next(g for g in found.get_groups("pin") if str(g.args[0]).strip('"') == "Y")
    timing = next(t for t in pin.get_groups("timing") if str(t["related_pin"]).strip('"') == related_pin)
    t = timing.get_groups(name)[0]
    numbers = lambda s: [float(x) for x in str(s).strip('"').split(",")]
    return numbers(t["index_1"][0]), numbers(t["index_2"][0]), np.array([numbers(r) for r in t["values"]])


def test_nor3_4_a_to_y_against_a_hand_calculation(monkeypatch):
    monkeypatch.chdir(ROOT)
    fresh_lib, aged_lib = (ROOT / p for p in page.libraries())
    kit_cell = kit_mod.kit(project.FRESH, [NOR3])["cells"][NOR3]
    fresh, aged = (derate.load_library(lib, [NOR3])[NOR3] for lib in (fresh_lib, aged_lib))
    d = next(r for r in page.cell_limits(NOR3, kit_cell, fresh, aged, LIMIT) if r.related_pin == "A")

    # (aged - fresh) / (fresh + input transition) at the entry the product names
    index_1, index_2, f = table(fresh_lib, NOR3, "A", f"cell_{d.edge}")
    _, _, a = table(aged_lib, NOR3, "A", f"cell_{d.edge}")
    i, j = index_1.index(d.slew), index_2.index(d.load)
    hand = (a[i, j] - f[i, j]) / (f[i, j] + index_1[i])
    print(f"nor3_4 A→Y cell_{d.edge} at {d.slew} ns, {d.load} pF: fresh {f[i, j]} ns, aged {a[i, j]} ns, "
          f"hand calculation {hand:.9f}, product {d.figure:.9f}")
    assert abs(hand - d.figure) < 1e-9

    # and no entry of either table is worse
    worst = max(((table(aged_lib, NOR3, "A", n)[2] - table(fresh_lib, NOR3, "A", n)[2])
                 / (table(fresh_lib, NOR3, "A", n)[2] + np.array(index_1)[:, None])).max()
                for n in ("cell_rise", "cell_fall"))
    assert abs(worst - d.figure) < 1e-9


# --- sorting ------------------------------------------------------------------------------------------

def arc_frame(rows):
    frame = pd.DataFrame(rows, columns=["cell", "related_pin", "figure"])
    frame["over"] = frame["figure"] > LIMIT
    frame["margin"] = frame["figure"] - LIMIT
    return frame


@pytest.mark.parametrize("swap", [False, True])
def test_arcs_and_cells_over_the_limit_come_first_by_how_far_over(swap):
    rows = [("nand2_1", "A", 0.03), ("nor3_4", "A", 0.06), ("fa_1", "B", 0.08), ("nor3_4", "B", 0.065),
            ("buf_1", "A", 0.04)]
    if swap:
        rows[1], rows[2] = rows[2], rows[1]
        rows[0], rows[4] = rows[4], rows[0]
    got = page.order(arc_frame(rows))
    print(got.to_string(index=False))
    assert list(got["cell"] + " " + got["related_pin"]) == (
        ["fa_1 B", "nor3_4 B", "nor3_4 A"] + (["buf_1 A", "nand2_1 A"] if swap else ["nand2_1 A", "buf_1 A"]))
    cells = page.cells_over(arc_frame(rows))
    assert list(cells["cell"] + " " + cells["related_pin"]) == ["fa_1 B", "nor3_4 B"]
    assert list(cells["arcs_over"]) == [1, 2]


# --- the page -----------------------------------------------------------------------------------------

def write_page(tmp_path, cells, derate_csv="reports/derate.csv", dominant_csv=DOMINANT, profile=PROFILE):
    out = tmp_path / "findings.md"
    page.main(["--profile", profile, "--derate", str(derate_csv), "--dominant", str(dominant_csv),
               "--out", str(out), *cells])
    return out


def arc_rows(page: Path) -> dict:
    """{(cell, arc, timing_sense): the row's cells} of the page's arc table."""
    rows = [line.strip("|").split(" | ") for line in page.read_text().splitlines()
            if line.startswith("| ") and line.count("|") == 14]
    return {(r[0].strip(), r[1], r[2]): [x.strip() for x in r] for r in rows[1:]}


def test_the_dominant_pmos_is_the_one_of_the_derate_edge(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    rows = arc_rows(write_page(tmp_path, [NOR3]))
    cases = pd.read_csv(DOMINANT, comment=None, skiprows=1)
    dominant = cases[cases["dominant"] & (cases["cell"] == "nor3_4")].set_index(["related_pin", "edge"])["transistor"]
    for related in "ABC":
        row = rows[("nor3_4", f"{related}→Y", "negative_unate")]
        print(row)
        assert row[7].startswith("rise,")
        assert dominant[(related, "rise")] != dominant[(related, "fall")]
        assert row[8].startswith(dominant[(related, "rise")] + " (")
    assert (tmp_path / "findings_derate.png").stat().st_size > 0


def test_the_largest_nmos_share_is_the_one_of_the_derate_edge(tmp_path, monkeypatch):
    """nor3_4's output rise: of the case's nMOS changes, X12's is the largest on every arc (0.18, 0.17
    and 0.16 ps on A, B and C)."""
    monkeypatch.chdir(ROOT)
    out = write_page(tmp_path, [NOR3])
    rows = arc_rows(out)
    for related, share in (("A", "0.008"), ("B", "0.008"), ("C", "0.009")):
        row = rows[("nor3_4", f"{related}→Y", "negative_unate")]
        print(f"{related}→Y largest nMOS {row[10]}, share {row[11]}")
        assert row[10] == "X12 (gate C, 4 fingers, 5.337 mV)" and row[11] == share
    top = out.read_text().split("## Cells over the limit")[0]
    print(top.splitlines()[-2])
    assert "NBTI: every pMOS. PBTI: every nMOS, by the profile's [pbti.trapping]" in top


def nmos_frame(changes):
    """One arc's output rise: a pMOS and the nMOS X3, X11, ... with the changes given, in that order."""
    rows = [("nor3_4", "Y", "A", "negative_unate", "rise", "pMOS", "X0", 10.0)]
    rows += [("nor3_4", "Y", "A", "negative_unate", "rise", "nMOS", f"X{3 + 8 * n}", c) for n, c in enumerate(changes)]
    return pd.DataFrame(rows, columns=["cell", "pin", "related_pin", "timing_sense", "edge", "kind", "transistor",
                                       "change_ps"])


@pytest.mark.parametrize("changes, larger", [((0.4, -0.2), "X3"), ((-0.2, 0.4), "X11"), ((0.2, -0.4), "X11"),
                                             ((0.3, 0.3), "X3")])
def test_the_largest_nmos_is_picked_in_both_orders(changes, larger):
    # unequal in both orders, a larger negative change, and equal ones (the first is kept)
    chosen = page.largest_nmos(nmos_frame(changes))
    print(f"nMOS changes {changes}: picked {list(chosen['transistor'])}")
    assert list(chosen["transistor"]) == [larger]


def test_an_arc_without_nmos_rows_has_no_largest_nmos():
    chosen = page.largest_nmos(nmos_frame(()))
    print(f"no nMOS rows: {len(chosen)} picked")
    assert chosen.empty


def without_pbti(lines, keep_nmos=False):
    """The case's lines as a profile without PBTI gives them: its PBTI line, and no nMOS rows."""
    head = lines[0].replace("PBTI: every nMOS, by the profile's [pbti.trapping], [pbti.interface] and [pbti.oxide] "
                            "tables.", "PBTI: none in the profile.")
    return [head] + [l for l in lines[1:] if keep_nmos or ",nMOS," not in l]


def test_a_profile_without_pbti_gives_no_nmos_on_the_page(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = write_page(tmp_path, [NOR3], dominant_csv=edited(tmp_path, DOMINANT, without_pbti), profile=NO_PBTI)
    rows = arc_rows(out)
    for row in rows.values():
        print(row[8:12])
        assert row[10:12] == ["none, the profile has no PBTI", "none"]
    assert "NBTI: every pMOS. PBTI: none in the profile." in out.read_text().split("## Cells over the limit")[0]


def test_nmos_rows_under_a_profile_without_pbti_fail(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    path = edited(tmp_path, DOMINANT, lambda ls: without_pbti(ls, keep_nmos=True))
    with pytest.raises(SystemExit, match="line 6: nMOS X3 has a share, but the profile has no PBTI") as e:
        write_page(tmp_path, [NOR3], dominant_csv=path, profile=NO_PBTI)
    print(e.value)
    with pytest.raises(SystemExit, match="line 1 does not carry the profile's PBTI line 'PBTI: none in the profile'"):
        write_page(tmp_path, [NOR3], dominant_csv=DOMINANT, profile=NO_PBTI)


def edited(tmp_path, source: Path, edit) -> Path:
    lines = source.read_text().splitlines()
    path = tmp_path / source.name
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


CLKINV = "sky130_fd_sc_hd__clkinv_8"
ROW = lambda lines: next(n for n, l in enumerate(lines) if l.startswith("clkinv_8,"))


def replace_row(lines, old, new):
    n = ROW(lines)
    return lines[:n] + [lines[n].replace(old, new, 1)] + lines[n + 1:]


@pytest.mark.parametrize("edit, message", [
    (None, "derate.csv is missing"),
    (lambda ls: ls[1:], "line 1 is not the comment line"),
    (lambda ls: [ls[0], ls[1].replace("derate", "ratio")] + ls[2:], "line 2 names the columns"),
    (lambda ls: replace_row(ls, ",1.32031,", ",1.32031x,"), "derate '1.32031x' is not a finite number"),
    (lambda ls: replace_row(ls, ",102.773,", ","), "holds 9 fields, not 10"),
    (lambda ls: replace_row(ls, ",1.32031,", ",1.2,"), "the merged libraries give 1.32031"),
    (lambda ls: [l for l in ls if not l.startswith("clkinv_8,")], "holds no row for clkinv_8 A→Y negative_unate"),
])
def test_a_missing_or_garbled_derate_csv_fails_naming_it(tmp_path, monkeypatch, edit, message):
    monkeypatch.chdir(ROOT)
    path = tmp_path / "derate.csv" if edit is None else edited(tmp_path, ROOT / "reports/derate.csv", edit)
    with pytest.raises(SystemExit, match=message) as e:
        write_page(tmp_path, [CLKINV], derate_csv=path)
    print(e.value)
    assert str(path) in str(e.value)


@pytest.mark.parametrize("offset, agrees", [(4e-6, True), (-4e-6, True), (7e-6, False), (-7e-6, False)])
def test_derate_csv_within_its_rounding_and_just_past(tmp_path, monkeypatch, offset, agrees):
    monkeypatch.chdir(ROOT)
    kit_cell = kit_mod.kit(project.FRESH, [CLKINV])["cells"][CLKINV]
    fresh, aged = (derate.load_library(lib, [CLKINV])[CLKINV] for lib in page.libraries())
    now = derate.cell_derates(CLKINV, kit_cell, fresh, aged)[0][0].derate
    written = f",{now + offset:.7f},"
    path = edited(tmp_path, ROOT / "reports/derate.csv", lambda ls: replace_row(ls, ",1.32031,", written))
    print(f"clkinv_8 derate {now:.7f} from the merged libraries, {now + offset:.7f} in derate.csv")
    if agrees:
        write_page(tmp_path, [CLKINV], derate_csv=path)
    else:
        with pytest.raises(SystemExit, match="the merged libraries give 1.32031"):
            write_page(tmp_path, [CLKINV], derate_csv=path)


def test_the_limit_is_the_profiles(tmp_path, monkeypatch):
    """nor3_4's worst figures are 0.06789 (A), 0.06847 (B) and 0.06932 (C): a limit of 0.069 leaves C alone over."""
    monkeypatch.chdir(ROOT)
    text = (ROOT / PROFILE).read_text()
    block = text.index("[mission.derate_limit]")
    profile = tmp_path / "limit_0p069.toml"
    profile.write_text(text[:block] + text[block:].replace("value  = 0.05", "value  = 0.069", 1))
    out = tmp_path / "findings.md"
    page.main(["--profile", str(profile), "--derate", "reports/derate.csv", "--dominant", str(DOMINANT),
               "--out", str(out), NOR3])
    rows = arc_rows(out)
    print(*rows.values(), sep="\n")
    assert [key[1] for key in rows] == ["C→Y", "A→Y", "B→Y"]
    assert [row[3] for row in rows.values()] == ["yes, by 0.00032", "no", "no"]
    assert "1 of 3 arcs in 1 of 1 cells are over the derate limit of 0.069" in out.read_text()


def set_field(lines, start, column, value):
    """The first row starting with `start`, its field `column` set to value."""
    n = next(n for n, l in enumerate(lines) if l.startswith(start))
    fields = next(csv.reader([lines[n]]))
    fields[lines[1].split(",").index(column)] = value
    row = io.StringIO()
    csv.writer(row, lineterminator="").writerow(fields)
    return lines[:n] + [row.getvalue()] + lines[n + 1:]


@pytest.mark.parametrize("edit, message", [
    (None, "dominant.csv is missing"),
    (lambda ls: [l for l in ls if not l.startswith("clkinv_8,Y,A,negative_unate,rise")],
     "holds no dominant pMOS of clkinv_8 A→Y negative_unate output rise"),
    (lambda ls: set_field(ls, "clkinv_8", "share", "garbled"), "share 'garbled' is not a finite number"),
    (lambda ls: set_field(ls, "clkinv_8", "dominant", "yes"), "dominant 'yes' is not True or False"),
    (lambda ls: set_field(ls, "nor3_4,Y,A,negative_unate,rise", "dominant", "False"), "has 0 rows marked dominant"),
    (lambda ls: set_field(ls, "nor3_4,Y,A,negative_unate,rise", "change_ps", "1.0"),
     "X0 is marked dominant, but another pMOS"),
    (lambda ls: set_field(set_field(ls, "nor3_4,Y,A,negative_unate,rise", "dominant", "False"),
                          "nor3_4,Y,A,negative_unate,rise,0.282311,0.0236811,\"A 1→0, B=0, C=0\",nMOS,X12", "dominant",
                          "True"),
     "line 8: nMOS X12 is marked dominant, but only a pMOS can be"),
    (lambda ls: [ls[0], ls[1].replace(",kind,", ",")] + [l.replace(",pMOS,", ",").replace(",nMOS,", ",") for l in ls[2:]],
     "line 2 names the columns"),
    (lambda ls: set_field(ls, "clkinv_8", "kind", "PMOS"), "kind 'PMOS' is not pMOS or nMOS"),
    (lambda ls: ls + [next(l for l in ls if l.startswith("clkinv_8,Y,A,negative_unate,rise")
                           and ",nMOS,X0," in l)], "clkinv_8 A→Y negative_unate rise X0 a second time"),
    (lambda ls: [ls[0].split(" PBTI: ")[0]] + ls[1:], "line 1 does not carry the profile's PBTI line"),
    (lambda ls: [l for l in ls if not l.startswith("clkinv_8,Y,A,negative_unate,fall,0.282311,0.093832,A 0→1,nMOS")],
     "clkinv_8 A→Y negative_unate output fall has no nMOS row, but the profile ages every nMOS by PBTI"),
])
def test_a_missing_or_garbled_dominant_csv_fails_naming_it(tmp_path, monkeypatch, edit, message):
    monkeypatch.chdir(ROOT)
    path = tmp_path / "dominant.csv" if edit is None else edited(tmp_path, DOMINANT, edit)
    with pytest.raises(SystemExit, match=message) as e:
        write_page(tmp_path, [NOR3, CLKINV], dominant_csv=path)
    print(e.value)
    assert str(path) in str(e.value)


@pytest.mark.parametrize("change, agrees", [("6.926", True), ("6.925", False)])
def test_the_dominant_pmos_tied_and_just_under_another(tmp_path, monkeypatch, change, agrees):
    """nor3_4 A→Y output rise: X2 changes the delay by 6.926 ps; X0, marked dominant, by `change`."""
    monkeypatch.chdir(ROOT)
    path = edited(tmp_path, DOMINANT, lambda ls: set_field(ls, "nor3_4,Y,A,negative_unate,rise", "change_ps", change))
    if agrees:
        print(write_page(tmp_path, [NOR3], dominant_csv=path))
    else:
        with pytest.raises(SystemExit, match="X0 is marked dominant, but another pMOS") as e:
            write_page(tmp_path, [NOR3], dominant_csv=path)
        print(e.value)


def test_differences_of_a_page_set_the_run_line_aside(tmp_path):
    a, b = tmp_path / "a.md", tmp_path / "b.md"
    a.write_text("# T\n\nRun: one.\n\nx\n")
    b.write_text("# T\n\nRun: two.\n\nx\n")
    assert page.differences(a, b) == []
    assert page.differences(a, tmp_path / "absent.md") == [
        f"{tmp_path / 'absent.md'} is missing: run 'make reports' and commit it"]
    b.write_text("# T\n\nRun: two.\n\ny\n")
    found = page.differences(a, b)
    print(found)
    assert "committed 'y', written now 'x'" in found[0] and found[0].endswith("run 'make reports' and commit it")


def test_differences_of_a_page_set_its_generators_name_aside(tmp_path):
    """A page names the module of the run that wrote it (design review Y1); every other line of it counts."""
    a, b = tmp_path / "a.md", tmp_path / "b.md"
    a.write_text("# T\n\nThe page is written by udagecheck/findings.py from these files.\n\n| derate.csv |\n")
    b.write_text("# T\n\nThe page is written by udagecheck/findings/page.py from these files.\n\n| derate.csv |\n")
    assert page.differences(a, b) == []
    b.write_text("# T\n\nThe page is written by udagecheck/findings/page.py from these files.\n\n| dominant.csv |\n")
    found = page.differences(a, b)
    print(found)
    assert "committed '| dominant.csv |', written now '| derate.csv |'" in found[0]


def test_the_committed_page_is_the_one_the_merged_libraries_and_csvs_give(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    written = write_page(tmp_path, project.CELLS, dominant_csv="reports/dominant.csv")
    found = page.differences(written, ROOT / "reports/findings.md")
    print(f"reports/findings.md written again: {found or 'equal'}")
    assert not found, "\n".join(found)
