"""One ngspice session in this process, through the shared library.

A deck is loaded once; a caller then alters sources or parameters, runs transients and reads node
voltages at given times. We keep the session because loading the SKY130 models costs seconds, while a
transient of a few cells costs a fraction of that.
"""
import ctypes
import ctypes.util
import math
import os

import numpy


class NgspiceError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# Lines on ngspice's stderr that mean the run can't be trusted
_FATAL_WORDS = ("error", "aborted", "too small", "singular", "not found", "no such", "unknown")


def _library_path():
    explicit = os.environ.get("NGSPICE_LIBRARY")
    if explicit:
        return explicit
    found = ctypes.util.find_library("ngspice")
    if not found:
        raise NgspiceError("libngspice not found (set NGSPICE_LIBRARY)")
    return found


class NgSession:
    """The ngspice shared library holds one global simulator, so a process has one session at a time."""

    _active = None

    def __init__(self, log_path=None):
        if NgSession._active is not None:
            raise NgspiceError("an ngspice session is already open in this process")
        self._lib = ctypes.CDLL(_library_path())
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_Command.restype = ctypes.c_int
        self._lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self._lines = []
        self._errors = []
        self._exited = False
        self._folder = None
        self._log = open(log_path, "w") if log_path else None
        # keep the callbacks referenced, or ctypes frees them under ngspice
        self._callbacks = (_SEND_CHAR(self._on_char), _SEND_STAT(self._on_stat), _EXIT(self._on_exit))
        status = self._lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, None, None)
        if status != 0:
            raise NgspiceError("ngSpice_Init failed")
        NgSession._active = self
        self.command("set num_threads=1")

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        self._lines.append(line)
        if self._log:
            self._log.write(line + "\n")
        if line.startswith("stderr"):
            lowered = line.lower()
            if any(word in lowered for word in _FATAL_WORDS):
                self._errors.append(line[7:])
        return 0

    def _on_stat(self, text, ident, user):
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self._exited = True
        self._errors.append("ngspice exited with status %d" % status)
        return 0

    def command(self, text):
        if self._exited:
            raise NgspiceError("the ngspice session has ended")
        self._errors = []
        start = len(self._lines)
        previous = os.getcwd()
        if self._folder:
            os.chdir(self._folder)
        try:
            status = self._lib.ngSpice_Command(text.encode())
        finally:
            os.chdir(previous)
        if status != 0 or self._errors or self._exited:
            detail = "; ".join(self._errors) or "status %d" % status
            raise NgspiceError("ngspice command '%s' failed: %s" % (text[:80], detail))
        return self._lines[start:]

    def load(self, deck_path):
        """Source a deck (no .control block); its title line must be its first line.

        ngspice writes side files such as bsim4v5.out into the working folder, so from here on every command
        runs in the deck's folder, which keeps them out of the project's root.
        """
        if not os.path.isfile(deck_path):
            raise NgspiceError("deck not found: %s" % deck_path)
        deck_path = os.path.abspath(deck_path)
        self._folder = os.path.dirname(deck_path)
        self.command("source %s" % deck_path)
        if self._lib.ngSpice_CurPlot() is None:
            raise NgspiceError("no circuit after loading %s" % deck_path)

    def alter(self, target, value):
        """alter DEVICE = VALUE, or @DEVICE[PARAM] = [ v1 v2 ... ] when value is a sequence."""
        if isinstance(value, (list, tuple)):
            text = "[ " + " ".join("%.6g" % float(v) for v in value) + " ]"
        else:
            text = "%.6g" % float(value)
        self.command("alter %s = %s" % (target, text))

    def transient(self, step, stop, max_step=None, save=None):
        """Run a transient from the deck's .ic (no uic). Returns the name of the plot it made."""
        # drop the last run's plots and save list, so memory stays flat and saves don't pile up
        self.command("destroy all")
        self.command("delete all")
        if save:
            self.command("save time " + " ".join(save))
        line = "tran %.6g %.6g 0" % (step, stop)
        if max_step:
            line += " %.6g" % max_step
        self.command(line)
        plot = self._lib.ngSpice_CurPlot()
        if plot is None or not plot.decode().startswith("tran"):
            raise NgspiceError("the transient made no plot")
        return plot.decode()

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise NgspiceError("no vector %s" % name)
        vec = info.contents
        if vec.v_length <= 0 or not vec.v_realdata:
            raise NgspiceError("vector %s is empty or not real" % name)
        data = numpy.ctypeslib.as_array(vec.v_realdata, shape=(vec.v_length,)).copy()
        if not numpy.all(numpy.isfinite(data)):
            raise NgspiceError("vector %s holds a value that is not a number" % name)
        return data

    def values_at(self, names, times):
        """Each named vector interpolated at each time: {name: [value, ...]}."""
        time = self.vector("time")
        result = {}
        for name in names:
            data = self.vector(name)
            if len(data) != len(time):
                raise NgspiceError("vector %s does not match the time axis" % name)
            for t in times:
                if not time[0] <= t <= time[-1]:
                    raise NgspiceError("time %g is outside the run (%g to %g)" % (t, time[0], time[-1]))
            result[name] = [float(numpy.interp(t, time, data)) for t in times]
        return result

    def close(self):
        if NgSession._active is self:
            if not self._exited:
                try:
                    self._lib.ngSpice_Command(b"remcirc")
                except OSError:
                    pass
            NgSession._active = None
        if self._log:
            self._log.close()
            self._log = None
