"""ngspice session through the shared library."""

import ctypes
import ctypes.util
import os

import numpy as np

OSDI_MODELS = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")

# ngspice reports an aborted or unstarted analysis without the word error
FAILURE_MARKS = ("error", "timestep too small", "aborted", "not started", "no job")


class SimulationError(RuntimeError):
    """ngspice reported an error or a result is missing."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("realdata", ctypes.POINTER(ctypes.c_double)),
        ("compdata", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                         ctypes.c_void_p)


def _library_path():
    for folder in ("/usr/local/lib", "/usr/lib", "/usr/lib/x86_64-linux-gnu"):
        path = os.path.join(folder, "libngspice.so")
        if os.path.exists(path):
            return path
    found = ctypes.util.find_library("ngspice")
    if not found:
        raise SimulationError("libngspice is not installed")
    return found


class Session:
    """One ngspice instance in this process.

    Output lines are kept in `log`. Any line that ngspice marks as an error makes the next
    command raise, so a failed analysis is never read as a result.
    """

    _instance = None

    def __init__(self, log_path=None):
        if Session._instance is not None:
            raise SimulationError("only one ngspice session can run in a process")
        Session._instance = self
        self.log = []
        self._errors = []
        self._exited = False
        self._log_file = open(log_path, "w") if log_path else None
        self._lib = ctypes.CDLL(_library_path())

        # Keep the callbacks referenced, or ctypes frees them under ngspice
        self._send_char = _SEND_CHAR(self._on_char)
        self._send_stat = _SEND_STAT(lambda *args: 0)
        self._exit = _EXIT(self._on_exit)
        self._lib.ngSpice_Init(self._send_char, self._send_stat, self._exit, None, None, None, None)
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.command("set num_threads=1")

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.log.append(line)
        if self._log_file:
            self._log_file.write(line + "\n")
            self._log_file.flush()
        lowered = line.lower()
        if any(mark in lowered for mark in FAILURE_MARKS) and "no error" not in lowered:
            self._errors.append(line)
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self._exited = True
        self._errors.append("ngspice exited with status %d" % status)
        return 0

    def _check(self, what):
        if self._errors:
            errors, self._errors = self._errors, []
            raise SimulationError("%s: %s" % (what, "; ".join(errors[:5])))

    def load_osdi(self, pdk_root):
        folder = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
        for model in OSDI_MODELS:
            self.command("osdi %s" % os.path.join(folder, model))

    def command(self, text):
        if self._exited:
            raise SimulationError("ngspice has exited")
        self._lib.ngSpice_Command(text.encode())
        self._check(text)

    def load(self, deck):
        lines = [line.encode() for line in deck.splitlines()]
        if not lines or not lines[-1].strip().lower() == b".end":
            lines.append(b".end")
        array = (ctypes.c_char_p * (len(lines) + 1))(*lines, None)
        self._lib.ngSpice_Circ(array)
        self._check("loading the circuit")

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.realdata or info.contents.length <= 0:
            raise SimulationError("no vector %s" % name)
        length = info.contents.length
        return np.ctypeslib.as_array(info.contents.realdata, shape=(length,)).copy()

    def current_plot(self):
        self._lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        name = self._lib.ngSpice_CurPlot()
        if not name:
            raise SimulationError("ngspice has no current plot")
        return name.decode()

    def vector_names(self, plot):
        """Names of the vectors in `plot`."""
        self._lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        array = self._lib.ngSpice_AllVecs(plot.encode())
        names = []
        index = 0
        while array and array[index]:
            names.append(array[index].decode(errors="replace"))
            index += 1
        if not names:
            raise SimulationError("plot %s has no vectors" % plot)
        return names

    def run(self, analysis):
        """Run an analysis in the foreground and fail on any error it printed."""
        self.command(analysis)
