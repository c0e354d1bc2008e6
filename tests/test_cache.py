import json
import math
import os
import shutil
from pathlib import Path

import pytest

from udagecheck.engine import cache

ALTERS = ["alter @vin_a[pwl] = [ 0 0 5.0e-11 0 7.0e-11 1.8 ]", "alter cload_y = 5.000000e-16"]
MEAS = ["meas tran delay_1 TRIG v(a) VAL=0.9 TD=5e-11 RISE=1 TARG v(y) VAL=0.9 TD=5e-11 FALL=1"]
NETLIST = (Path(__file__).parent / "cases" / "inv.spice").read_text()


def project(folder):
    folder.mkdir()
    (folder / "cell.spice").write_text(NETLIST)
    (folder / "models.lib").write_text(".lib tt\n.param sky130_fd_pr__nfet_01v8__toxe_mult=1.0\n.endl tt\n")
    return [folder / "models.lib", folder / "cell.spice"]


def deck_key(models, netlist):
    text = f".lib {models} tt\n.include {netlist}\n.temp 100\nXdut A VGND VNB VPB VPWR Y inv\n.end\n"
    return cache.key(cache.deck_identity(text, [models, netlist]), ALTERS, MEAS, "ngspice-45")


def test_key_unchanged_when_the_project_is_copied(tmp_path):
    k1 = deck_key(*project(tmp_path / "dir1"))
    shutil.copytree(tmp_path / "dir1", tmp_path / "dir2")
    cache._file_hashes.clear()
    k2 = deck_key(tmp_path / "dir2" / "models.lib", tmp_path / "dir2" / "cell.spice")
    assert k1 == k2


def test_key_changes_with_the_netlist_content(tmp_path):
    models, netlist = project(tmp_path / "dir1")
    k1 = deck_key(models, netlist)
    netlist.write_text(NETLIST.replace("1.25589e-15", "1.3e-15"))
    cache._file_hashes.clear()
    assert deck_key(models, netlist) != k1


def test_key_changes_with_the_measure_and_version(tmp_path):
    models, netlist = project(tmp_path / "dir1")
    identity = cache.deck_identity(f".lib {models} tt\n.include {netlist}\n", [models, netlist])
    k = cache.key(identity, ALTERS, MEAS, "ngspice-45")
    assert cache.key(identity, ALTERS, [MEAS[0].replace("0.9", "0.8")], "ngspice-45") != k
    assert cache.key(identity, ALTERS, MEAS, "ngspice-44") != k


def test_key_changes_with_the_entry_format(tmp_path, monkeypatch):
    models, netlist = project(tmp_path / "dir1")
    k = deck_key(models, netlist)
    monkeypatch.setattr(cache, "FORMAT", "1")
    assert deck_key(models, netlist) != k


def test_put_then_get(tmp_path):
    c = cache.Cache(tmp_path)
    c.put("ab" * 32, {"delay_1": 1.5e-11, "slew_1": 9e-12})
    assert c.get("ab" * 32) == {"delay_1": 1.5e-11, "slew_1": 9e-12}
    assert c.get("cd" * 32) is None


def test_truncated_entry_is_an_error_naming_the_file(tmp_path):
    c = cache.Cache(tmp_path)
    k = "ab" * 32
    c.path(k).parent.mkdir(parents=True)
    c.path(k).write_text(json.dumps({"delay_1": 1.5e-11, "slew_1": 9e-12})[:15])
    with pytest.raises(cache.CacheError, match=f"{k}.json"):
        c.get(k)


def leftovers(root):
    return [p.name for p in root.rglob("*") if p.suffix == ".json" or p.name.startswith(".tmp-")]


def test_unencodable_value_leaves_no_entry(tmp_path):
    c = cache.Cache(tmp_path)
    with pytest.raises(TypeError):
        c.put("ab" * 32, {"delay_1": 1.5e-11, "slew_1": object()})
    assert leftovers(tmp_path) == []


def test_interrupted_replace_leaves_no_entry(tmp_path, monkeypatch):
    def interrupted(src, dst):
        raise KeyboardInterrupt

    monkeypatch.setattr(os, "replace", interrupted)
    with pytest.raises(KeyboardInterrupt):
        cache.Cache(tmp_path).put("ab" * 32, {"delay_1": 1.5e-11})
    assert leftovers(tmp_path) == []


def test_put_of_nan_raises(tmp_path):
    with pytest.raises(cache.CacheError, match="delay_1"):
        cache.Cache(tmp_path).put("ab" * 32, {"delay_1": math.nan})
    assert leftovers(tmp_path) == []
