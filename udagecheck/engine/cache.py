"""Cache of measured points"""
from __future__ import annotations

import hashlib
import json
import math
import os
import tempfile
from pathlib import Path


class CacheError(RuntimeError):
    pass


# Entry format. 2: the edge's `tran` line runs as written (format 1 ran tstop rounded to six
# digits, so its values do not belong to the lines that key them).
FORMAT = "2"


_file_hashes: dict[tuple, str] = {}     # (path, size, mtime_ns) → sha256


def spice_text_sha256(data: bytes) -> str:
    """sha256 of SPICE text as ngspice reads it: every line but the comment lines ('*' first)."""
    kept = [line for line in data.splitlines(keepends=True) if not line.lstrip().startswith(b"*")]
    return hashlib.sha256(b"".join(kept)).hexdigest()


def file_sha256(path: str | Path) -> str:
    """spice_text_sha256 of a SPICE file, remembered per (path, size, mtime) within a process.

    A comment line never moves a key, so an aged netlist's header or a netlist's title can be
    reworded without making a cache entry or a grid file stale."""
    path = str(path)
    try:
        st = os.stat(path)
        ident = (path, st.st_size, st.st_mtime_ns)
        if ident not in _file_hashes:
            with open(path, "rb") as f:
                _file_hashes[ident] = spice_text_sha256(f.read())
    except OSError as e:
        raise CacheError(f"cannot hash {path}: {e}") from e
    return _file_hashes[ident]


def deck_identity(deck_text: str, files: list[str | Path]) -> str:
    """The deck text with each named file path replaced by the sha256 of what ngspice reads of it."""
    text = deck_text
    for path in sorted({str(p) for p in files}, key=len, reverse=True):
        text = text.replace(path, "sha256:" + file_sha256(path))
    return text


def key(deck_identity_text: str, alter_lines: list[str], measure_lines: list[str], version: str) -> str:
    """sha256 of the deck's identity, the point's alter and tran lines, its measures, the ngspice
    version and the entry format. Paths never enter, so a copy of the project hits the same entries."""
    h = hashlib.sha256()
    for part in (deck_identity_text, "\n".join(alter_lines), "\n".join(measure_lines), version, FORMAT):
        h.update(part.encode())
        h.update(b"\0")
    return h.hexdigest()


class Cache:
    """Entries as JSON under ROOT/ab/abcdef….json, written to a temporary name and renamed into
    place, so a killed worker leaves an entry whole or absent. An entry that does not parse is an
    error naming its file."""

    def __init__(self, root: str | Path):
        self.root = Path(root)
        self.hits = 0
        self.misses = 0

    def path(self, k: str) -> Path:
        return self.root / k[:2] / f"{k}.json"

    def get(self, k: str) -> dict | None:
        p = self.path(k)
        if not p.exists():
            self.misses += 1
            return None
        try:
            value = json.loads(p.read_text())
        except (OSError, ValueError) as e:
            raise CacheError(f"cache entry {p} does not parse ({e}); delete it to rerun the point") from e
        if not isinstance(value, dict):
            raise CacheError(f"cache entry {p} is not a JSON object; delete it to rerun the point")
        self.hits += 1
        return value

    def put(self, k: str, value: dict) -> None:
        for name, v in value.items():
            if isinstance(v, float) and not math.isfinite(v):
                raise CacheError(f"refusing to cache a non-finite {name} for key {k}")
        p = self.path(k)
        p.parent.mkdir(parents=True, exist_ok=True)
        fd, tmp = tempfile.mkstemp(dir=p.parent, prefix=".tmp-", suffix=".json")
        try:
            with os.fdopen(fd, "w") as f:
                json.dump(value, f, sort_keys=True)
            os.replace(tmp, p)
        except BaseException:
            if os.path.exists(tmp):
                os.unlink(tmp)
            raise
