"""One ngspice session through libngspice"""

import ctypes
import re
import shutil
from pathlib import Path

import numpy as np

from measure import tones

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"[Tt]imestep too small|no such command|Unable to open|^\s*Undefined parameter|"
                   r"Too (few|many) parameters for subcircuit|is not a valid .* line, ignored")
# tran step, largest step and the end that no window reaches
STEP = 5e-12
MAX_STEP = 10e-12
END = 20e-6


class SessionError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


_TEXT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def library_path():
    binary = shutil.which("ngspice")
    if binary is None:
        raise SessionError("ngspice is not on PATH")
    path = Path(binary).resolve().parent.parent / "lib" / "libngspice.so"
    if not path.is_file():
        raise SessionError(f"{path} is missing")
    return path


class Session:
    """A transient that stops at given times, so that sources can be altered between windows.

    libngspice keeps one circuit a process, so a process holds one session.
    """

    def __init__(self, log_path, init_path=None):
        self.log = open(log_path, "w", encoding="utf-8")
        self.lines = []
        self.exit_status = None
        self.now = 0.0
        self.started = False
        self.library = ctypes.CDLL(str(library_path()))
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        # keep the callbacks alive as long as the library may call them
        self.callbacks = [_TEXT(self._text), _TEXT(lambda *_: 0), _EXIT(self._exit), _DATA(lambda *_: 0),
                          _INIT(lambda *_: 0), _RUNNING(lambda *_: 0)]
        self.library.ngSpice_Init(*self.callbacks, None)
        self._check("start-up")

        # the library reads no .spiceinit, so its commands (model loads, threads) are given here
        if init_path is not None:
            for line in Path(init_path).read_text().splitlines():
                if line.strip() and not line.lstrip().startswith(("*", "#")):
                    self.command(line.strip())

    def _text(self, text, ident, user):
        line = text.decode(errors="replace")
        line = re.sub(r"^(stdout|stderr) ?", "", line)
        self.log.write(line + "\n")
        self.lines.append(line)
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self.exit_status = status
        return 0

    def _check(self, what, status=0):
        errors = [line.strip() for line in self.lines if ERROR.search(line)]
        self.lines = []
        self.log.flush()
        if status or errors or self.exit_status is not None:
            cause = (errors or [f"status {status}" if status else f"ngspice quit with {self.exit_status}"])[0]
            raise SessionError(f"ngspice failed on '{what}': {cause}")

    def command(self, text):
        self.log.write(f"> {text}\n")
        self._check(text, self.library.ngSpice_Command(text.encode()))

    def load(self, deck):
        self.command(f"source {deck}")

    def run_to(self, time):
        """Simulate on to the given time and stop there."""
        if time <= self.now:
            raise SessionError(f"cannot run back to {time * 1e9:.4g} ns from {self.now * 1e9:.4g} ns")
        self.command(f"stop when time = {time:.12g}")
        self.command("resume" if self.started else f"tran {STEP:g} {END:g} 0 {MAX_STEP:g}")
        self.started = True
        reached = self.vector("time")[-1]
        if abs(reached - time) > MAX_STEP:
            raise SessionError(f"the run stopped at {reached * 1e9:.4g} ns, not at {time * 1e9:.4g} ns")
        self.now = time

    def vector(self, name, first=0):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 1:
            raise SessionError(f"ngspice has no real vector {name!r}")
        return np.ctypeslib.as_array(info.contents.real, (info.contents.length,))[first:].copy()

    def waves(self, names, since=None):
        """The named vectors so far, or from the last point before since; a time point that a stop repeats is
        kept once."""
        time = self.vector("time")
        first = 0 if since is None else max(int(np.searchsorted(time, since, side="right")) - 1, 0)
        time = time[first:]
        keep = np.append(np.diff(time) > 0, True)
        columns = [time[keep]] + [self.vector(name, first)[keep] for name in names]
        return tones.Waveforms(["time", *names], np.column_stack(columns), source=f"session at {self.now * 1e9:.4g} ns")
