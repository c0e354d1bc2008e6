"""libngspice through ctypes"""
from __future__ import annotations

import ctypes
import ctypes.util
import math
import os
import re
import time
from pathlib import Path


class SpiceError(RuntimeError):
    """A simulation or measurement that failed; never cached, never defaulted."""

    def __init__(self, message: str, deck: Path | None = None, log: list[str] | None = None):
        self.deck = deck
        self.log = list(log or [])
        tail = "\n".join(self.log[-40:])
        where = f" (deck {deck})" if deck else ""
        super().__init__(f"{message}{where}\n--- ngspice log (last lines) ---\n{tail}")


class _VecInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)
_SendData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SendInitData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BGThreadRunning = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# ngspice prints these on stderr for real errors; warnings and notes pass.
_ERROR = re.compile(r"^(stderr )?(Error|ERROR|.*\berror\b:|.*\bfatal\b)|line, ignored|not a valid .* line"
                    r"|timestep too small|simulation\(s\) aborted", re.IGNORECASE)
_HARMLESS = re.compile(r"(Using SPARSE|no error|Note:|fopen:|can't find init file|^stderr\s*$)", re.IGNORECASE)

_instance: "Ngspice | None" = None


def library_path() -> str:
    """The libngspice to load: $NGSPICE_LIBRARY, else the system's."""
    lib = os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice")
    if not lib:
        raise SpiceError("libngspice not found (install ngspice's shared library or set NGSPICE_LIBRARY)")
    return lib


class Ngspice:
    """The process's one ngspice, in its own run folder. Use `get()`; never construct two, because
    the shared library is a singleton per process. Every line ngspice prints lands in `self.log`;
    an error line, a failed `meas` or ngspice asking to exit raises SpiceError naming the deck."""

    def __init__(self, run_dir: Path):
        self.run_dir = Path(run_dir)
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self.log: list[str] = []
        self.exited = False
        self.deck: Path | None = None
        self.loads = 0
        self.transients = 0
        self.sweeps = 0                  # `dc` and `op` analyses
        self.tran_cpu = 0.0              # process CPU seconds spent in `tran`
        self._lib = ctypes.CDLL(library_path())
        self._cb = (_SendChar(self._on_char), _SendStat(self._on_stat), _ControlledExit(self._on_exit),
                    _SendData(0), _SendInitData(0), _BGThreadRunning(0))
        self._lib.ngSpice_Init.argtypes = [_SendChar, _SendStat, _ControlledExit, _SendData,
                                           _SendInitData, _BGThreadRunning, ctypes.c_void_p]
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VecInfo)
        self._lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        cwd = os.getcwd()
        os.chdir(self.run_dir)   # ngspice writes nothing of its own elsewhere
        try:
            self._lib.ngSpice_Init(*self._cb, None)
        finally:
            os.chdir(cwd)
        self.version = self._version()
        # One thread per ngspice run. ngspice 45 takes its thread count from this variable, not
        # from OMP_NUM_THREADS; with two threads a run, runs that share few cores slow each other
        # many times over.
        self.command("set num_threads=1")

    # --- callbacks -------------------------------------------------------------------------
    def _on_char(self, text, _ident, _user):
        self.log.append(text.decode(errors="replace"))
        return 0

    def _on_stat(self, _text, _ident, _user):
        return 0

    def _on_exit(self, status, _unload, _quit, _ident, _user):
        self.exited = True
        self.log.append(f"ngspice asked to exit with status {status}")
        return 0

    # --- commands --------------------------------------------------------------------------
    def _version(self) -> str:
        mark = len(self.log)
        self._lib.ngSpice_Command(b"version -s")
        m = re.search(r"ngspice-\d+\S*", " ".join(self.log[mark:]))
        if not m:
            raise SpiceError("ngspice did not print its version", None, self.log)
        return m.group(0)

    def command(self, line: str) -> list[str]:
        """Run one ngspice command; raise on an error line. Returns what it printed."""
        if self.exited:
            raise SpiceError("ngspice has exited and cannot run further commands", self.deck, self.log)
        mark = len(self.log)
        rc = self._lib.ngSpice_Command(line.encode())
        out = self.log[mark:]
        errors = [l for l in out if _ERROR.search(l) and not _HARMLESS.search(l)]
        if rc != 0 or errors or self.exited:
            raise SpiceError(f"ngspice failed on '{line}': {'; '.join(errors) or f'return code {rc}'}",
                             self.deck, self.log)
        return out

    def load(self, deck: Path) -> None:
        """Source a deck file (models and one cell): the costly step, done once per job part."""
        if self.deck is not None:
            self.command("destroy all")
            self.command("remcirc")
        self.deck = Path(deck)
        if not self.deck.is_file():
            raise SpiceError("deck file not found", self.deck, self.log)
        out = self.command(f"source {self.deck.resolve()}")
        if not any(l.split(None, 1)[-1].startswith("Circuit:") for l in out):
            raise SpiceError("the deck defines no circuit", self.deck, self.log)
        self.loads += 1

    def tran(self, line: str) -> None:
        """Run a `tran` control line as written: the cache key holds this text, so the run must too.
        A tstop reformatted to fewer digits moves trap's last steps (1.5e-6 of a slew)."""
        if not line.startswith("tran "):
            raise SpiceError(f"not a tran line: '{line}'", self.deck, self.log)
        self.command("destroy all")
        start = time.process_time()
        self.command(line)
        self.tran_cpu += time.process_time() - start
        self.transients += 1

    def dc(self, line: str) -> None:
        """Run a `dc` sweep or an `op` line as written, in a plot of its own."""
        if not (line.startswith("dc ") or line == "op"):
            raise SpiceError(f"not a dc or op line: '{line}'", self.deck, self.log)
        self.command("destroy all")
        self.command(line)
        self.sweeps += 1

    def meas(self, line: str) -> float:
        """`meas tran NAME ...`: the measured number, or SpiceError if it failed or is not finite."""
        name = line.split()[2]
        out = self.command(line)
        text = " ".join(out)
        if "fail" in text.lower() or "out of interval" in text.lower():
            raise SpiceError(f"measure '{name}' failed: {text.strip()}", self.deck, self.log)
        value = self.scalar(name)
        if not math.isfinite(value):
            raise SpiceError(f"measure '{name}' is not finite", self.deck, self.log)
        return value

    def vector(self, name: str) -> list[float]:
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata:
            raise SpiceError(f"no real vector '{name}' in plot {self._lib.ngSpice_CurPlot().decode()}",
                             self.deck, self.log)
        n = info.contents.v_length
        return [info.contents.v_realdata[i] for i in range(n)]

    def scalar(self, name: str) -> float:
        values = self.vector(name)
        if len(values) != 1:
            raise SpiceError(f"vector '{name}' has {len(values)} values, expected one", self.deck, self.log)
        return values[0]


def get(run_dir: Path) -> Ngspice:
    """This process's ngspice, started on first use in its own run folder."""
    global _instance
    if _instance is None:
        _instance = Ngspice(run_dir)
    return _instance
