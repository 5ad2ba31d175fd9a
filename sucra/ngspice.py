import ctypes
import ctypes.util
import os

import numpy as np


class SimulationError(RuntimeError):
    pass


class _Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.POINTER(_Complex)),
        ("length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                         ctypes.c_void_p)

# Lines that void a run. ngspice reports most faults on stderr but goes on.
_FATAL = ("error", "fatal", "singular matrix", "timestep too small", "could not find",
          "no such vector", "unknown subckt", "unable to find definition", "transient op")
_HARMLESS = ("warning", "error(s) in the netlist are ignored")

# d_cosim reports a co-simulation that did not start or lost its time on stdout, some of it as a warning.
_FATAL_COSIMULATION = ("mismatched xspice/co-simulator", "d_cosim failed", "time is behind vtime",
                       "event is in the past", "impossible delay", "output in the past")


def _library():
    for candidate in (os.environ.get("NGSPICE_LIBRARY"), "/usr/local/lib/libngspice.so.0",
                      ctypes.util.find_library("ngspice")):
        if candidate and (os.path.exists(candidate) or not candidate.startswith("/")):
            try:
                return ctypes.CDLL(candidate)
            except OSError:
                continue
    raise SimulationError("libngspice not found (set NGSPICE_LIBRARY)")


class Session:
    def __init__(self, log_path=None):
        self.lib = _library()
        self.lines = []
        self.errors = []
        self.exited = False
        self.log = open(log_path, "w") if log_path else None

        # CALLBACKS
        self._send_char = _SEND_CHAR(self._on_char)
        self._send_stat = _SEND_STAT(lambda text, ident, user: 0)
        self._exit = _EXIT(self._on_exit)
        self.lib.ngSpice_Init.argtypes = [_SEND_CHAR, _SEND_STAT, _EXIT, ctypes.c_void_p,
                                          ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p]
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib.ngSpice_Init(self._send_char, self._send_stat, self._exit, None, None, None, None)

        # SAME SETTINGS AS THE SIGN-OFF DECKS
        for setting in ("set num_threads=1", "set ng_nomodcheck", "set norefvalue",
                        "set numdgt=10", "set ngbehavior=hsa"):
            self.command(setting)

        # ngspice cuts trtol from 7 to 1 in a circuit with XSPICE devices, such as the wakeup bench's
        # logic. Its analog part keeps the time-step control of every other bench.
        self.command("set xtrtol=7")

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
            self.log.flush()
        lowered = line.lower()
        if lowered.startswith("stderr"):
            lowered = lowered[6:].strip()
            if any(word in lowered for word in _FATAL) and not any(
                    word in lowered for word in _HARMLESS):
                self.errors.append(line)
        if any(words in lowered for words in _FATAL_COSIMULATION):
            self.errors.append(line)
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = True
        self.errors.append(f"ngspice exited with status {status}")
        return 0

    def command(self, text):
        if self.exited:
            raise SimulationError("ngspice has exited: " + "; ".join(self.errors))
        status = self.lib.ngSpice_Command(text.encode())
        if status != 0:
            self.errors.append(f"command '{text}' returned {status}")
        self.check(text)

    def check(self, what):
        if self.errors:
            found = "; ".join(self.errors[:5])
            raise SimulationError(f"ngspice failed during '{what}': {found}")

    def load(self, path):
        self.command(f"source {path}")

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SimulationError(f"no vector '{name}' in plot {self.plot()}")
        vector = info.contents
        if vector.length <= 0:
            raise SimulationError(f"vector '{name}' is empty")
        if vector.real:
            return np.ctypeslib.as_array(vector.real, shape=(vector.length,)).copy()
        data = np.ctypeslib.as_array(ctypes.cast(vector.complex, ctypes.POINTER(ctypes.c_double)),
                                     shape=(2 * vector.length,)).copy()
        return data[0::2] + 1j * data[1::2]

    def plot(self):
        return self.lib.ngSpice_CurPlot().decode()

    def plots(self):
        self.lib.ngSpice_AllPlots.restype = ctypes.POINTER(ctypes.c_char_p)
        names = self.lib.ngSpice_AllPlots()
        found = []
        while names and names[len(found)]:
            found.append(names[len(found)].decode())
        return found

    def close(self):
        if self.log:
            self.log.close()
            self.log = None
