"""ngspice's shared library, one instance a process.

A circuit is loaded from its lines and run with commands in the foreground, or, for a transient that a
caller steers as it goes, in ngspice's background thread: a source named EXTERNAL takes its value from
a Python function of time, and every accepted time point is handed to Python, which holds the thread
at a target time until the caller sets the next one. So the transient never stops and resumes, which
would restart its integration and kick the circuit's charge (about 35 fC on XI at each resume in the
Pierce bench). Any error that ngspice prints raises NgspiceError.
"""

import ctypes
import os
import threading
from pathlib import Path

import numpy as np

LIBRARY = os.environ.get("ROCKSALT_LIBNGSPICE", "libngspice.so.0")


class NgspiceError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_INIT_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_GET_SOURCE = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(ctypes.c_double), ctypes.c_double, ctypes.c_char_p,
                               ctypes.c_int, ctypes.c_void_p)


class _VecValues(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("real", ctypes.c_double), ("imag", ctypes.c_double),
                ("is_scale", ctypes.c_bool), ("is_complex", ctypes.c_bool)]


class _VecValuesAll(ctypes.Structure):
    _fields_ = [("count", ctypes.c_int), ("index", ctypes.c_int), ("values", ctypes.POINTER(ctypes.POINTER(_VecValues)))]


_SEND_DATA_T = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(_VecValuesAll), ctypes.c_int, ctypes.c_int,
                                ctypes.c_void_p)

# Lines that ngspice prints on stderr without an error
_HARMLESS = ("Note:", "Warning:", "warning:", "Using SPARSE", "Using KLU", "Doing analysis", "Reference value",
             "No. of Data Rows", "stderr Note", "Circuit:")


class Ngspice:
    """The one ngspice of this process. log is a file that receives everything ngspice prints."""

    _loaded = None

    def __init__(self, log):
        if Ngspice._loaded is not None:
            raise NgspiceError("ngspice's shared library holds one instance a process")
        try:
            self.lib = ctypes.CDLL(LIBRARY)
        except OSError as error:
            raise NgspiceError(f"ngspice's shared library {LIBRARY} cannot be loaded: {error}") from None
        Ngspice._loaded = self
        self.log = open(log, "w")
        self.errors = []
        self.exited = None
        self.source = None  # function of time for EXTERNAL sources
        self.names = None
        self.points = []
        self.target = None
        self.running = False
        self.failure = None
        self.thread_calls = []
        self._time = None
        self._held = threading.Event()
        self._go = threading.Event()
        self._callbacks = (_SEND_CHAR(self._char), _SEND_STAT(lambda *_: 0), _EXIT(self._exit),
                           _SEND_DATA_T(self._data), _INIT_DATA(lambda *_: 0), _BG_RUNNING(self._thread))
        self.lib.ngSpice_Init(*self._callbacks, None)
        self._sources = (_GET_SOURCE(self._source), _GET_SOURCE(self._source))
        self._ident = ctypes.c_int(0)
        self.lib.ngSpice_Init_Sync(self._sources[0], self._sources[1], None, ctypes.byref(self._ident), None)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]

    def _char(self, text, _ident, _data):
        line = text.decode(errors="replace")
        self.log.write(line + "\n")
        body = line.split(" ", 1)[1] if line.startswith(("stdout ", "stderr ")) else line
        if line.startswith("stderr ") and body.strip() and not body.lstrip().startswith(_HARMLESS):
            if "error" in body.lower() or "fatal" in body.lower() or "abort" in body.lower() \
                    or "singular" in body.lower() or "too small" in body.lower():
                self.errors.append(body.strip())
        elif "timestep too small" in body.lower() or "error" in body.lower().split(":")[0]:
            self.errors.append(body.strip())
        return 0

    def _exit(self, status, _unload, _quit, _ident, _data):
        self.exited = status
        self._held.set()
        return 0

    def _source(self, value, time, _name, _ident, _data):
        try:
            value[0] = self.source(time) if self.source else 0.0
        except Exception as error:  # noqa: BLE001 - a failure of the caller's function ends the run
            self.failure = self.failure or f"the source function failed at {time!r}: {error}"
            value[0] = 0.0
        return 0

    def _data(self, values, count, _ident, _data):
        try:
            row = values.contents
            if self.names is None:
                self.names = [row.values[k].contents.name.decode().lower() for k in range(row.count)]
                self._time = self.names.index("time")
            self.points.append([row.values[k].contents.real for k in range(row.count)])
            if self.target is not None and self.points[-1][self._time] >= self.target:
                self.target = None
                self._go.clear()
                self._held.set()
                self._go.wait()
        except Exception as error:  # noqa: BLE001
            self.failure = self.failure or f"reading a time point failed: {error}"
            self._held.set()
        return 0

    def _thread(self, flag, _ident, _data):
        self.thread_calls.append(bool(flag))
        # ngspice calls this with False as its background thread starts and True as it ends
        if flag:
            self.running = False
            self._held.set()
        else:
            self.running = True
        return 0

    def background(self, command):
        """Starts command (bg_tran ... or bg_run) in ngspice's thread, held at its first time point."""
        self.names, self.points, self._time = None, [], None
        self.target = 0.0
        self._held.clear()
        self._go.clear()
        self.command(command)
        self._held.wait()
        self._after_hold("the start of the transient")

    def run_to(self, time_s):
        """Lets the background transient run to the first time point at or after time_s, and holds it
        there. Returns {name: values} of every time point so far."""
        self.target = time_s
        self._held.clear()
        self._go.set()
        self._held.wait()
        self._after_hold(f"the run to {time_s * 1e3:.4f} ms")
        data = np.array(self.points)
        return {name: data[:, index] for index, name in enumerate(self.names)}

    def _after_hold(self, what):
        if self.failure:
            raise NgspiceError(f"ngspice failed on {what}: {self.failure}")
        self._raise(what)
        if not self.points or (self.target is not None and not self.running):
            raise NgspiceError(f"ngspice's transient ended before {what} (see {self.log.name})")

    def halt(self):
        """Ends a background transient."""
        self.target = None
        self._go.set()
        self.lib.ngSpice_Command(b"bg_halt")

    def command(self, text):
        self.log.write(f"> {text}\n")
        self.log.flush()
        status = self.lib.ngSpice_Command(text.encode())
        self._raise(f"command '{text}'", status)

    def _raise(self, what, status=0):
        if status or self.errors or self.exited is not None:
            found = "; ".join(self.errors[:3]) or f"status {status}, exit {self.exited}"
            raise NgspiceError(f"ngspice failed on {what}: {found} (see {self.log.name})")

    def load(self, lines):
        """Loads a circuit from its lines, title first and .end last."""
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        self.log.write("> circuit of %d lines\n" % len(lines))
        status = self.lib.ngSpice_Circ(array)
        self._raise("the circuit", status)

    def values(self):
        """{name: last value} of every real vector of the current plot."""
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        plot = self.lib.ngSpice_CurPlot()
        names = self.lib.ngSpice_AllVecs(plot)
        found, index = {}, 0
        while names[index]:
            name = names[index].decode()
            info = self.lib.ngGet_Vec_Info(f"{plot.decode()}.{name}".encode())
            if info and info.contents.real and info.contents.length > 0:
                found[name.lower()] = info.contents.real[info.contents.length - 1]
            index += 1
        if not found:
            raise NgspiceError(f"ngspice's plot {plot.decode()} holds no real vector")
        return found

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length <= 0:
            raise NgspiceError(f"ngspice holds no real vector {name}")
        return np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()

    def close(self):
        self.log.close()


def init_lines(pdk_root=None):
    """The commands of signoff's .spiceinit: one thread, and the kit's compiled models."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", ""))
    osdi = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    if not osdi.is_dir():
        raise NgspiceError(f"the kit's compiled models are not at {osdi}; PDK_ROOT is {str(root)!r}")
    return ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"] + \
        [f"osdi {osdi / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]


def start_in(folder):
    """An ngspice for a bench's run folder: the folder becomes the working directory, holds the
    .spiceinit of init_lines (the only one that ngspice reads), and receives ngspice.log."""
    folder = Path(folder)
    os.chdir(folder)
    (folder / ".spiceinit").write_text("\n".join(init_lines()) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    ng = Ngspice(folder / "ngspice.log")
    for line in init_lines():
        ng.command(line)
    return ng
