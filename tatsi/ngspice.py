"""One ngspice for many simulations: libngspice driven through ctypes.

The shared library stays loaded for the life of the Python process, so the kit's models are
parsed once per circuit, and a circuit keeps its mismatch draw across `alter`, `alterparam`
and `reset` (ngspice re-seeds its random draws from `.option seed` on each parse).

    s = Session(deck_text_or_path, init=SKY130_INIT)
    s.cmd("alter vtrim4 dc=1.8")            # alter, then run: `reset` would undo it
    s.run()
    s.cmd("alterparam rload=100e3"); s.cmd("reset")             # alterparam needs reset,
    s.cmd("alter vtrim4 dc=1.8"); s.run()                        # so alter again after it
    t, i = s.vector("time"), s.vector("i(vload)")

Every command's output is read. Any line that ngspice writes to stderr and that names an
error, a command ngspice does not know, a request to quit, or a failed `run` raises
NgspiceError, with the lines that ngspice printed. `set num_threads=1` is sent before every
run (the machine's cores are shared between simulations).
"""

from __future__ import annotations

import ctypes
import ctypes.util
import glob
import os
import re
from pathlib import Path

import numpy as np

__all__ = ["NgspiceError", "Session", "find_library", "SKY130_INIT"]

# What signoff's own .spiceinit sets for the sky130 kit: the same draw and the same numbers as
# `signoff sim` for the same deck and seed.
SKY130_INIT = ("set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue", "set numdgt=10")


class NgspiceError(RuntimeError):
    """ngspice reported an error; the message carries its output."""


class _VectorInfo(ctypes.Structure):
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
_BGThreadRunning = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# stderr lines that mean the command or the simulation failed
_ERROR = re.compile(r"error|no such command|not found|unknown|cannot|can't|could not|"
                    r"interrupted|aborted|singular|too small|no convergence|failed",
                    re.IGNORECASE)
# lines that fail a run whatever their stream or prefix: a vector that is not there, a failed meas
_ALWAYS = re.compile(r"is not available|measure.*failed|meas.*failed!", re.IGNORECASE)
# stderr lines that ngspice prints in normal runs
_BENIGN = re.compile(r"^(warning|note|using |doing analysis|option |reference value|"
                     r"no\. of data rows|total analysis time|circuit:|initial transient)",
                     re.IGNORECASE)


def find_library() -> str:
    """Path of libngspice: $NGSPICE_LIBRARY_PATH, ctypes' search, then the usual folders."""
    env = os.environ.get("NGSPICE_LIBRARY_PATH")
    if env:
        return env
    name = ctypes.util.find_library("ngspice")
    if name:
        return name
    for pattern in ("/usr/local/lib/libngspice.so*", "/usr/lib/x86_64-linux-gnu/libngspice.so*",
                    "/usr/lib/libngspice.so*", "/usr/lib64/libngspice.so*"):
        hits = sorted(glob.glob(pattern))
        if hits:
            return hits[0]
    raise NgspiceError("libngspice not found (set NGSPICE_LIBRARY_PATH)")


class _Lib:
    """The one libngspice of this process and its output, shared by every Session."""

    lib = None
    lines: list[str] = []
    exited: list[str] = []

    @classmethod
    def get(cls):
        if cls.lib is None:
            lib = ctypes.CDLL(find_library())
            lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
            lib.ngSpice_Command.restype = ctypes.c_int
            lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
            lib.ngSpice_Circ.restype = ctypes.c_int
            lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
            lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
            lib.ngSpice_CurPlot.restype = ctypes.c_char_p
            # the callbacks must outlive the library: keep them on the class
            cls._cb = (_SendChar(cls._send_char), _SendStat(cls._send_stat),
                       _ControlledExit(cls._exit), _BGThreadRunning(cls._bg))
            rc = lib.ngSpice_Init(cls._cb[0], cls._cb[1], cls._cb[2], None, None, cls._cb[3], None)
            if rc != 0:
                raise NgspiceError(f"ngSpice_Init returned {rc}")
            cls.lib = lib
        return cls.lib

    @classmethod
    def _send_char(cls, text, ident, user):
        cls.lines.append(text.decode("utf-8", "replace"))
        return 0

    @staticmethod
    def _send_stat(text, ident, user):
        return 0

    @classmethod
    def _exit(cls, status, unload, quit_, ident, user):
        cls.exited.append(f"ngspice asked to exit (status {status})")
        return 0

    @staticmethod
    def _bg(running, ident, user):
        return 0


class Session:
    """One circuit in the process's libngspice.

    deck: the text of a deck (several lines) or the path of a deck file; a file is `source`d, so
    its relative `.include` lines are read from its own folder. init: commands sent before the
    deck is read (for example SKY130_INIT). workdir: ngspice's working folder (its `cd`, which
    is the whole process's), where relative paths in the deck and wrdata files land.
    """

    def __init__(self, deck: str | os.PathLike, init: tuple[str, ...] | list[str] = (),
                 workdir: str | os.PathLike | None = None):
        self._lib = _Lib.get()
        self._closed = False
        deck_path = None
        if "\n" not in str(deck) and Path(str(deck)).is_file():
            deck_path = Path(str(deck)).resolve()  # before any change of folder
        if workdir is not None:
            if not Path(workdir).is_dir():
                raise NgspiceError(f"no such folder: {workdir}")
            self.cmd(f"cd {Path(workdir).resolve()}")
        for line in ("set num_threads=1", *init):
            self.cmd(line)
        if deck_path is not None:
            self.cmd(f"source {deck_path}")
        else:
            self._load_text(str(deck))

    # commands
    def _take(self) -> list[str]:
        out, _Lib.lines[:] = list(_Lib.lines), []
        return out

    def _check(self, what: str, rc: int, out: list[str]) -> list[str]:
        bad = [ln for ln in out if _ALWAYS.search(ln) or (
            ln.startswith("stderr") and _ERROR.search(ln) and not _BENIGN.search(ln[7:].strip()))]
        if _Lib.exited:
            bad += _Lib.exited
            _Lib.exited[:] = []
        if rc != 0 or bad:
            raise NgspiceError(f"{what}: " + "; ".join(bad or [f"returned {rc}"])
                               + "\n" + "\n".join(out[-40:]))
        return [ln[7:] if ln.startswith("stdout ") else ln for ln in out]

    def cmd(self, command: str) -> list[str]:
        """Send one ngspice command; return its output lines; raise on any error."""
        if self._closed:
            raise NgspiceError("session is closed")
        self._take()
        rc = self._lib.ngSpice_Command(command.encode())
        return self._check(command, rc, self._take())

    def _load_text(self, text: str) -> None:
        lines = text.splitlines()
        if not lines or not any(ln.strip() for ln in lines):
            raise NgspiceError("empty deck")
        if lines[-1].strip().lower() != ".end":
            lines.append(".end")
        arr = (ctypes.c_char_p * (len(lines) + 1))(*[ln.encode() for ln in lines], None)
        self._take()
        rc = self._lib.ngSpice_Circ(arr)
        self._check("loading the deck", rc, self._take())

    def run(self) -> None:
        """Run the circuit's analyses (.tran, .op, ...) in this thread; raise on failure."""
        self.cmd("set num_threads=1")
        before = self.plot()
        self.cmd("run")
        if self.plot() == before:
            raise NgspiceError("run made no new plot")

    # results
    def plot(self) -> str:
        """Name of the current plot (tran1, op2, const...)."""
        return self._lib.ngSpice_CurPlot().decode()

    def vector(self, name: str) -> np.ndarray:
        """A copy of a real vector of the current plot (or plot.vector); raise when missing."""
        info = self._lib.ngGet_Vec_Info(name.encode())
        self._take()
        if not info:
            raise NgspiceError(f"no such vector: {name}")
        v = info.contents
        if not v.v_realdata:
            raise NgspiceError(f"vector {name} is complex or empty")
        n = v.v_length
        if n <= 0:
            raise NgspiceError(f"vector {name} is empty")
        return np.ctypeslib.as_array(v.v_realdata, shape=(n,)).copy()

    def close(self) -> None:
        """Remove the circuit and its plots from the library (it stays loaded for the next)."""
        if not self._closed:
            for c in ("destroy all", "remcirc"):
                self._take()
                self._lib.ngSpice_Command(c.encode())
            self._take()
            self._closed = True

    def __enter__(self) -> "Session":
        return self

    def __exit__(self, *exc) -> None:
        self.close()
