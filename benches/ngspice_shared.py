"""ngspice's shared library (libngspice) driven from Python through ctypes, for a transient that
the bench stops, reads and continues (benches/lane.py: the clock acquisition that stops at lock).

    session = Session(run, "lane")          # one ngspice in this process, its log run.folder/lane.log
    session.load(body)                      # writes run.folder/lane.sp (title, run.includes(), body, .end), sources it
    session.command("save v(c0) ...")
    t = session.run_to(10e-9, "tran 1p 60n 0 2p")   # runs until the first time point past 10 ns, halts
    c0 = session.vector("v(c0)")            # the vector so far (numpy copy)
    session.command("alter ...")            # what a halted transient allows
    t = session.run_to(12e-9)               # continues (resume) to the first time point past 12 ns

A halt is ngspice's own breakpoint, `stop when time > T` (src/frontend/breakp.c: checked at every
accepted time point, so the run halts at the first one past T), deleted before the next one is
set; so the same deck halts at the same time points in every run (nothing depends on wall time).
The run is one thread (set num_threads=1 in the .spiceinit of spice_run), in the foreground: its
CPU seconds are this process's own (resource.RUSAGE_SELF).
Errors as spice_run.simulate sees them: an error line of the log (spice_run._ERROR_LINE), ngspice
asking to exit, or a command that returns non-zero raise spice_run.BenchError naming the log.
One Session a process: libngspice keeps global state, so a second one is refused.
"""

import ctypes
import os
import pathlib

import numpy as np

import spice_run

LIBRARY = os.environ.get("NGSPICE_LIBRARY", "/usr/local/lib/libngspice.so")

_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


_opened = []


class Session:
    """One ngspice in this process (see the module's docstring)."""

    def __init__(self, run, name):
        if _opened:
            raise spice_run.BenchError(f"ngspice_shared: a session ({_opened[0]}) is open in this process already")
        if not pathlib.Path(LIBRARY).is_file():
            raise spice_run.BenchError(f"ngspice_shared: no shared ngspice at {LIBRARY}")
        self.run, self.name = run, name
        self.deck = pathlib.Path(run.folder) / f"{name}.sp"
        self.log_path = pathlib.Path(run.folder) / f"{name}.log"
        self._log = open(self.log_path, "w")
        self._exit_asked = None
        self._started = False
        self._checked_to = 0        # the log's characters already read for errors
        os.environ["SPICE_USERINIT_DIR"] = spice_run._spiceinit(run.folder)
        os.environ["OPENBLAS_NUM_THREADS"] = "1"
        self._lib = ctypes.CDLL(LIBRARY)
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_Command.restype = ctypes.c_int
        self._lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        # the callbacks stay referenced for the session's life (ctypes would free them)
        self._callbacks = (_SEND_CHAR(self._on_char), _SEND_STAT(self._on_stat), _EXIT(self._on_exit))
        self._lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, None, None)
        _opened.append(name)
        # the shared library does not read the .spiceinit that `ngspice -b` reads: its commands are sent
        init = pathlib.Path(os.environ["SPICE_USERINIT_DIR"]) / ".spiceinit"
        if not init.is_file():
            raise spice_run.BenchError(f"ngspice_shared: no {init} (the runs' settings and the OSDI models)")
        for line in init.read_text().split("\n"):
            if line.strip() and not line.lstrip().startswith(("*", "#")):
                self.command(line.strip())

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self._log.write(line + "\n")
        return 0

    def _on_stat(self, text, ident, user):
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self._exit_asked = status
        return 0

    def _check(self, what):
        self._log.flush()
        text = self.log_path.read_text(errors="replace")
        text, self._checked_to = text[self._checked_to:], len(text)
        errors = [line.strip() for line in text.split("\n") if spice_run._ERROR_LINE.search(line)]
        if errors or self._exit_asked is not None:
            why = errors[0] if errors else f"ngspice asked to exit (status {self._exit_asked})"
            raise spice_run.BenchError(f"ngspice failed on {self.deck} at {what}: {why}; see {self.log_path}")

    def command(self, text):
        self._log.write(f"** command: {text}\n")
        code = self._lib.ngSpice_Command(text.encode())
        self._check(text)
        if code != 0:
            raise spice_run.BenchError(f"ngspice refused {text!r} ({code}); see {self.log_path}")

    def load(self, body):
        """Write the deck (title, the run's includes, body, .end) and source it (no .control in body)."""
        if ".control" in body:
            raise ValueError("ngspice_shared: the deck's body holds a .control block; the session sends the commands")
        self.deck.write_text(f"* {self.name} at {self.run.corner}\n{self.run.includes()}{body}\n.end\n")
        self.command(f"source {self.deck}")

    def run_to(self, t_s, start=None):
        """Run (start: the tran command, the first time) or resume the transient until its first time
        point past t_s; returns that time point. BenchError when it ended before t_s."""
        self.command("delete all")
        self.command(f"stop when time > {t_s:.9e}")
        if not self._started:
            if start is None:
                raise ValueError("ngspice_shared: the first run_to needs the tran command")
            self.command(start)
            self._started = True
        else:
            self.command("resume")
        t = self.vector("time")
        if t.size == 0 or t[-1] <= t_s:
            raise spice_run.BenchError(f"ngspice_shared: the transient ended at {t[-1] if t.size else 0:.4g} s, before "
                                       f"{t_s:.4g} s; see {self.log_path}")
        return float(t[-1])

    def reset(self):
        """Remove the circuit and its results (after a failed run), for load() to start again."""
        self._exit_asked = None
        self._lib.ngSpice_Command(b"remcirc")
        self._lib.ngSpice_Command(b"destroy all")
        self._check("remcirc")
        self._started = False

    def vector(self, name):
        """A copy of the current plot's vector `name` (real), BenchError when there is none."""
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata:
            raise spice_run.BenchError(f"ngspice_shared: no real vector {name!r} in the current plot; see {self.log_path}")
        n = info.contents.v_length
        return np.ctypeslib.as_array(info.contents.v_realdata, shape=(n,)).copy()

    def vectors(self, names):
        """{name: vector} with 'time' first, as wave.read_wrdata gives them."""
        return {"time": self.vector("time"), **{name: self.vector(name) for name in names}}

    def close(self):
        self._log.close()
