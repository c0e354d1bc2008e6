"""Fixtures of the timed-path tests"""
from pathlib import Path

import pytest

from udagecheck import project
from udagecheck.timing.design import read

ROOT = Path(__file__).resolve().parent.parent
PATHS_UNIT = Path(__file__).parent / "cases" / "paths_unit"


@pytest.fixture(scope="module")
def kit_lib():
    path = project.kit_liberty(project.CORNERS[project.FRESH][0])
    assert path.is_file(), f"kit Liberty not found: {path}"
    return path


@pytest.fixture(scope="module")
def in_root():
    # read() keeps its cell outlines under build/kit of the working folder
    with pytest.MonkeyPatch.context() as mp:
        mp.chdir(ROOT)
        yield


@pytest.fixture(scope="module")
def tiny(kit_lib, in_root):
    print("reading tiny.v")
    return read(PATHS_UNIT / "tiny.v", "tiny", kit_lib)


@pytest.fixture(scope="module")
def datapath(kit_lib, in_root):
    print("reading sta/mapped.v")
    return read(ROOT / "sta/mapped.v", "datapath", kit_lib)
