"""ngspice as a shared library, for benches that change the circuit between windows of one transient."""

import ctypes
import math
import re
from pathlib import Path

_TEXT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_FATAL = re.compile(r"(?i)^stderr\s*(error|fatal)|error:|timestep too small|simulation\(s\) aborted|"
                    r"no such vector|unable to open|could not find")


class SimulationError(Exception):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("realdata", ctypes.POINTER(ctypes.c_double)), ("compdata", ctypes.c_void_p),
                ("length", ctypes.c_int)]


class Session:
    """One ngspice instance. Output lines are kept in log; an error line makes the next call raise."""

    def __init__(self, library="libngspice.so"):
        self.log = []
        self._dead = None
        self._library = ctypes.CDLL(library)
        self._library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        # keep the callbacks alive as long as the session
        self._callbacks = (_TEXT(self._text), _TEXT(lambda text, ident, user: 0), _EXIT(self._exit))
        self._library.ngSpice_Init(*self._callbacks, None, None, None, None)
        self.started = False

    def _text(self, text, ident, user):
        line = text.decode(errors="replace")
        self.log.append(line)
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self._dead = f"ngspice exited with status {status}"
        return 0

    def command(self, text):
        before = len(self.log)
        code = self._library.ngSpice_Command(text.encode())
        errors = [line for line in self.log[before:] if _FATAL.search(line)]
        if code or errors or self._dead:
            raise SimulationError(f"'{text}': " + (errors[0] if errors else self._dead or f"returned {code}"))

    def start_up(self, folder):
        """Run the .spiceinit of a folder, which the shared library does not read by itself."""
        for line in (Path(folder) / ".spiceinit").read_text().split("\n"):
            if line.strip() and not line.lstrip().startswith("*"):
                self.command(line.strip())

    def load(self, path):
        """Make the deck at path the current circuit, with no transient run yet."""
        self.command(f"source {path}")
        self.started = False

    def vector(self, name):
        pointer = self._library.ngGet_Vec_Info(name.encode())
        if not pointer:
            raise SimulationError(f"no vector {name}")
        info = pointer.contents
        if not info.realdata or info.length < 1:
            raise SimulationError(f"vector {name} is empty or complex")
        values = [info.realdata[index] for index in range(info.length)]
        if not all(map(math.isfinite, values)):
            raise SimulationError(f"vector {name} is not finite")
        return values

    def run_until(self, stop_s, tran):
        """Run the transient (tran: 'tran STEP END ...') up to stop_s, the first time with tran, then by resume."""
        self.command("delete all")
        self.command(f"stop when time > {stop_s:.6e}")
        self.command("resume" if self.started else tran)
        self.started = True
        reached = self.vector("time")[-1]
        if reached < stop_s:
            raise SimulationError(f"the transient stopped at {reached:.4g} s, short of {stop_s:.4g} s")
