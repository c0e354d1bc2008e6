"""Module names and source paths that the code, the Makefile and the README spell out"""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MODULE = re.compile(r'(?:-m\s+|"-m",\s*")(udagecheck(?:\.\w+)*)')
SOURCE = re.compile(r"(?<![\w/.])udagecheck/[\w/.*]*[\w*]")


def spelled_files() -> list[Path]:
    """Every file that names a module to run or a source path, this test aside."""
    code = [p for p in sorted((ROOT / "udagecheck").rglob("*.py")) + sorted((ROOT / "tests").rglob("*.py"))
            if p != Path(__file__).resolve()]
    return code + [ROOT / "Makefile", ROOT / "README.md", ROOT / ".ci/run"]


def module_names(files) -> dict:
    """{module name: the first file:line that spells it after `-m`}."""
    found = {}
    for path in files:
        for n, line in enumerate(Path(path).read_text().splitlines(), 1):
            for name in MODULE.findall(line):
                found.setdefault(name, f"{Path(path).relative_to(ROOT) if Path(path).is_relative_to(ROOT) else path}:{n}")
    return found


def starts(name: str) -> tuple[bool, str]:
    """`python -m NAME --help` from the project's root: whether it prints its usage and exits 0."""
    env = {**os.environ, "PYTHONPATH": str(ROOT)}
    r = subprocess.run([sys.executable, "-m", name, "--help"], cwd=ROOT, env=env, capture_output=True, text=True,
                       timeout=120)
    return r.returncode == 0 and r.stdout.lstrip().startswith("usage:"), (r.stdout + r.stderr)[-600:]


def missing_sources(text: str, root: Path) -> list[str]:
    """Every udagecheck/ path or wildcard of `text` that names no file under root."""
    return [f"{token} names no file" for token in dict.fromkeys(SOURCE.findall(text))
            if not (list(root.glob(token)) if "*" in token else (root / token).exists())]


# --- python -m NAME (design review Y5) -----------------------------------------------------------

NAMES = module_names(spelled_files())


def test_the_names_include_those_the_bench_runs():
    print(f"{len(NAMES)} module names: {sorted(NAMES)}")
    assert {"udagecheck.studies.baseline", "udagecheck.studies.step_cost", "udagecheck.cli"} <= set(NAMES)


@pytest.mark.parametrize("name", sorted(NAMES))
def test_each_module_name_starts(name):
    ok, out = starts(name)
    print(f"python -m {name} --help ({NAMES[name]}): {'starts' if ok else 'fails'}")
    assert ok, f"{NAMES[name]}: python -m {name} --help does not start:\n{out}"


def test_a_name_of_no_module_fails():
    ok, out = starts("udagecheck.nomodule")
    assert not ok and "No module named udagecheck.nomodule" in out


def test_a_name_is_read_from_both_spellings(tmp_path):
    (tmp_path / "a.py").write_text('run(["x", "-m", "udagecheck.one"])\nprog="python -m udagecheck.two.three"\n')
    assert list(module_names([tmp_path / "a.py"])) == ["udagecheck.one", "udagecheck.two.three"]


# --- source paths and wildcards (design review Y6) -----------------------------------------------

def test_every_source_path_and_wildcard_names_a_file():
    for name in ("Makefile", "README.md"):
        text = (ROOT / name).read_text()
        print(f"{name}: {len(set(SOURCE.findall(text)))} udagecheck/ paths")
        assert missing_sources(text, ROOT) == [], name


def test_a_wildcard_that_matches_nothing_is_named(tmp_path):
    (tmp_path / "udagecheck/timing").mkdir(parents=True)
    (tmp_path / "udagecheck/timing/paths.py").write_text("")
    text = "SRC := $(wildcard udagecheck/*path*.py) $(wildcard udagecheck/timing/*.py) udagecheck/gates.py\n"
    assert missing_sources(text, tmp_path) == ["udagecheck/*path*.py names no file", "udagecheck/gates.py names no file"]
