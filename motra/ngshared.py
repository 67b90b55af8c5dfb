"""ngspice as a shared library, for benches that plan their input as the run goes."""

import ctypes
import ctypes.util
import threading

import numpy as np

_TEXT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SOURCE = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(ctypes.c_double), ctypes.c_double, ctypes.c_char_p,
                           ctypes.c_int, ctypes.c_void_p)


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


class Session:
    """One circuit in libngspice, its EXTERNAL sources set by source(name, time).

    The transient runs in ngspice's own thread and is halted once halt() is
    called from the source function, so a run can end before its .tran stop
    time. Everything ngspice prints goes to log.
    """

    def __init__(self, deck, log, source, setup=()):
        path = ctypes.util.find_library("ngspice") or "libngspice.so.0"
        self.lib = ctypes.CDLL(path)
        self.lib.ngSpice_SetBkpt.argtypes = [ctypes.c_double]
        self.lib.ngSpice_SetBkpt.restype = ctypes.c_bool
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]

        self.log = log
        self.source = source
        self.failure = None
        self.running = threading.Event()
        self.finished = threading.Event()
        self.stop = threading.Event()

        # ctypes frees a callback that Python no longer holds
        self._callbacks = [_TEXT(self._text), _TEXT(self._status), _EXIT(self._exit),
                           _RUNNING(self._running), _SOURCE(self._source)]
        self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2],
                              None, None, self._callbacks[3], None)
        ident = ctypes.c_int(0)
        self.lib.ngSpice_Init_Sync(self._callbacks[4], None, None, ctypes.byref(ident), None)
        for line in setup:
            self.command(line)
        self.command(f"source {deck}")

    def _text(self, text, ident, user):
        self.log.write(text.decode(errors="replace") + "\n")
        return 0

    def _status(self, text, ident, user):
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.failure = f"ngspice exited with status {status}"
        self.stop.set()
        return 0

    def _running(self, stopped, ident, user):
        # ngspice sends true while its thread is idle
        if stopped:
            self.finished.set()
        else:
            self.running.set()
        return 0

    def _source(self, value, time, name, ident, user):
        try:
            value[0] = self.source(name.decode().lower(), time)
        except Exception as error:  # noqa: BLE001 - reported once the run stops
            self.failure = self.failure or f"source {name.decode()} at {time * 1e9:.3f} ns: {error!r}"
            self.stop.set()
            value[0] = 0.0
        return 0

    def command(self, text):
        self.lib.ngSpice_Command(text.encode())

    def breakpoint(self, time):
        if not self.lib.ngSpice_SetBkpt(float(time)):
            raise RuntimeError(f"ngspice refused a breakpoint at {time * 1e9:.3f} ns")

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length <= 0:
            raise ValueError(f"no vector {name}")
        return np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()

    def halt(self):
        self.stop.set()

    def run(self):
        """Run the transient until it ends or halt() is called."""
        self.finished.clear()
        self.running.clear()
        self.command("bg_run")
        self.running.wait()
        while not self.finished.wait(0.05):
            if self.stop.is_set():
                self.command("bg_halt")
                self.finished.wait()
                break
        if self.failure:
            raise RuntimeError(self.failure)
