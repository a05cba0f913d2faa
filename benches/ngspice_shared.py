"""ngspice's shared library (libngspice, ngspice 45) through ctypes: one ngspice in the process
that keeps its circuits loaded between analyses. Two layers, one loader:

  Library   the process's one ngspice (Library.get): loads the library, runs the settings of a
            batch run, runs commands and judges their printed lines, copies vectors. Bench
            slicer_offset drives it directly (benches/offset_spice.py SeedSpice: a seed's
            circuits loaded, their sources altered, their transients rerun, no deck parsed twice).
  Session   a deck on top of it that a bench stops, reads and continues (benches/lane.py: the
            clock acquisition that stops at lock, then the data run):

    session = Session(run, "lane")          # the process's ngspice, its log run.folder/lane.log
    session.load(body)                      # writes run.folder/lane.sp (title, run.includes(), body, .end), sources it
    session.command("save v(c0) ...")
    t = session.run_to(10e-9, "tran 1p 60n 0 2p")   # runs until the first time point past 10 ns, halts
    c0 = session.vector("v(c0)")            # the vector so far (numpy copy)
    session.command("alter ...")            # what a halted transient allows
    t = session.run_to(12e-9)               # continues (resume) to the first time point past 12 ns

One ngspice a process: the library holds its state in globals, so a process loads it once
(Library.get; its log is the first caller's) and every circuit of that process lives in it
(`setcirc` chooses among them); a second Session in a process is refused. The library is loaded
with RTLD_DEEPBIND: it binds to its own symbols first, never to a namesake of the host process
(slicer_offset's seeds load it inside Icarus' vvp, under cocotb).
Errors as spice_run.simulate sees a batch run's: every command's printed lines come back through
the output callback and are judged by spice_run.error_lines (an error line, "Timestep too small",
a failed operating point: ngspice on ASAP7 reports these and goes on, so the lines decide), and
ngspice asking to exit (its controlled-exit callback) or a command that returns non-zero fail
too; each raises spice_run.BenchError naming the log. Each command and its lines go to the log,
as a batch run's log.
Settings as a batch run's: the lines of the .spiceinit that spice_run writes for a run folder
(one thread, no model check, no reference value lines, 10 digits, the ASAP7 BSIM-CMG OSDI model),
or under signoff of signoff's own in $SPICE_USERINIT_DIR, run as commands after the start (the
library reads a .spiceinit only from its working directory or HOME; calling ngSpice_nospiceinit
before ngSpice_Init crashed it here, ngspice 45). Every analysis runs in the foreground, one
thread: its CPU seconds are this process's own (resource.RUSAGE_SELF).
A halt (Session.run_to) is ngspice's own breakpoint, `stop when time > T` (src/frontend/breakp.c:
checked at every accepted time point, so the run halts at the first one past T), deleted before
the next one is set; so the same deck halts at the same time points in every run (nothing
depends on wall time).
"""

import ctypes
import os
import pathlib

import numpy as np

from benches import cores
from benches import one_thread
from benches import spice_run as sr

# The commands that compute (an analysis, or a halted one continued): each runs inside one core of
# the project's budget (cores.py); the others (source, save, alter, vectors) are quick.
ANALYSES = ("tran", "op", "ac", "dc", "noise", "run", "resume", "pz", "tf", "sens")

LIBRARY = pathlib.Path(os.environ.get("NGSPICE_LIBRARY", "/usr/local/lib/libngspice.so"))

_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


class Library:
    """The process's one ngspice (get()): command(text) runs one command and returns its printed
    lines (BenchError on an error line, a controlled exit or a non-zero return); vector(name)
    copies a vector of the current plot."""

    _instance = None

    @classmethod
    def get(cls, log_path):
        """The process's ngspice, loaded and set up on the first call (its log: that call's
        log_path, written afresh; later calls share it)."""
        if cls._instance is None:
            cls._instance = cls(log_path)
        return cls._instance

    def __init__(self, log_path):
        if not LIBRARY.is_file():
            raise sr.BenchError(f"ngspice's shared library {LIBRARY} is not there")
        # one thread, as spice_run's batch runs: numpy's BLAS (its thread count set before numpy
        # loaded, benches/one_thread.py) and ngspice's own (num_threads, read back below)
        threads = one_thread.blas_threads()
        if threads not in (None, 1):
            raise sr.BenchError(f"numpy's BLAS runs {threads} threads in this process: import benches.one_thread before numpy "
                                f"(benches/one_thread.py), or set {', '.join(one_thread.BLAS_THREAD_VARIABLES)} to 1")
        self.lib = ctypes.CDLL(str(LIBRARY), mode=os.RTLD_NOW | os.RTLD_DEEPBIND)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Command.restype = ctypes.c_int
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self.lines = []
        self.exited = None
        self.log = open(log_path, "w")
        # the callbacks stay referenced by the object: ctypes would free them otherwise
        self._callbacks = (_SEND_CHAR(self._take), _SEND_STAT(lambda text, ident, user: 0),
                           _EXIT(self._exit), _BG_RUNNING(lambda running, ident, user: 0))
        if self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None,
                                 self._callbacks[3], None) != 0:
            raise sr.BenchError(f"ngspice's shared library {LIBRARY} did not start")
        # the settings of a batch run: the .spiceinit that spice_run writes for the folder (or
        # signoff's, in $SPICE_USERINIT_DIR), each line run as a command
        init = pathlib.Path(sr._spiceinit(pathlib.Path(log_path).parent)) / ".spiceinit"
        if not init.is_file():
            raise sr.BenchError(f"ngspice's shared library: no {init} (the runs' settings and the OSDI models)")
        for line in init.read_text().split("\n"):
            if line.strip() and not line.lstrip().startswith(("*", "#")):
                self.command(line.strip(), str(init))
        lines = self.command("set")
        values = [line.split()[1:] for line in lines if line.split() and line.split()[0] == "num_threads"]
        if values != [["1"]]:
            raise sr.BenchError(f"ngspice's shared library runs num_threads {values or 'unset'} after {init}, not 1; "
                                f"see {self.log.name}")

    def _take(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        return 0

    def _exit(self, status, unload, on_quit, ident, user):
        self.exited = status
        return 0

    def command(self, text, where=None):
        """Run one ngspice command (synchronously); its printed lines, or BenchError when any is
        an error line (spice_run.error_lines), ngspice asked to exit or the command returned
        non-zero."""
        self.lines = []
        self.log.write(f"> {text}\n")
        words = text.split(maxsplit=1)
        if words and words[0].lower() in ANALYSES:
            with cores.held(long=True):      # a long hold (benches/cores.py)
                code = self.lib.ngSpice_Command(text.encode())
        else:
            code = self.lib.ngSpice_Command(text.encode())
        lines = self.lines
        self.log.write("\n".join(lines) + ("\n" if lines else ""))
        self.log.flush()
        errors = sr.error_lines("\n".join(lines))
        if self.exited is not None or code != 0 or errors:
            why = errors[0] if errors else (f"ngspice asked to exit ({self.exited})" if self.exited is not None
                                            else f"command returned {code}")
            raise sr.BenchError(f"ngspice (shared library) failed on '{text}'{f' in {where}' if where else ''}: {why}; "
                                f"see {self.log.name}")
        return lines

    def vector(self, name):
        """A copy (numpy array) of vector `name` of the current plot; BenchError when it is missing."""
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata:
            raise sr.BenchError(f"ngspice (shared library): no real vector {name} in plot "
                                f"{self.lib.ngSpice_CurPlot().decode()}; see {self.log.name}")
        return np.ctypeslib.as_array(info.contents.v_realdata, shape=(info.contents.v_length,)).copy()

    def vector_names(self):
        """The names of the current plot's vectors."""
        names = self.lib.ngSpice_AllVecs(self.lib.ngSpice_CurPlot())
        found = []
        while names and names[len(found)]:
            found.append(names[len(found)].decode())
        return found


_opened = []


class Session:
    """A deck in the process's ngspice that is run, halted and continued (see the module's
    docstring); one a process."""

    def __init__(self, run, name):
        if _opened:
            raise sr.BenchError(f"ngspice_shared: a session ({_opened[0]}) is open in this process already")
        self.run, self.name = run, name
        self.deck = pathlib.Path(run.folder) / f"{name}.sp"
        self.lib = Library.get(pathlib.Path(run.folder) / f"{name}.log")
        self.log_path = pathlib.Path(self.lib.log.name)
        self._started = False
        _opened.append(name)

    def command(self, text):
        """One command (Library.command); its printed lines."""
        return self.lib.command(text, str(self.deck))

    def load(self, body):
        """Write the deck (title, the run's includes, body, .end) and source it (no .control in body)."""
        if ".control" in body:
            raise ValueError("ngspice_shared: the deck's body holds a .control block; the session sends the commands")
        self.deck.write_text(f"* {self.name} at {self.run.corner}\n{self.run.includes()}{body}\n.end\n")
        self.command(f"source {self.deck}")

    def run_to(self, t_s, start=None):
        """Run (start: the tran command, the first time) or resume the transient until its first time
        point past t_s; returns that time point. BenchError when it ended before t_s."""
        # the stop as ngspice reads it: the command's 10 digits, not t_s itself, so that a time point
        # that lands on t_s (a source's breakpoint there: the noisy lane at ff with every wire doubled
        # halted at 24 reference periods on its reference's edge, signoff sim run build/dev/k21_lane_ff2
        # of 2026-12-21 in branch i21-ring's worktree) counts as past it, as it does for ngspice
        t_stop = float(f"{t_s:.9e}")
        self.command("delete all")
        self.command(f"stop when time > {t_stop:.9e}")
        if not self._started:
            if start is None:
                raise ValueError("ngspice_shared: the first run_to needs the tran command")
            self.command(start)
            self._started = True
        else:
            self.command("resume")
        t = self.vector("time")
        if t.size == 0 or t[-1] <= t_stop:
            raise sr.BenchError(f"ngspice_shared: the transient ended at {t[-1] if t.size else 0:.10g} s, before "
                                f"{t_stop:.10g} s; see {self.log_path}")
        return float(t[-1])

    def reset(self):
        """Remove the circuit and its results (after a failed run), for load() to start again."""
        self.lib.exited = None
        self.command("remcirc")
        self.command("destroy all")
        self._started = False

    def vector(self, name):
        """A copy of the current plot's vector `name` (real), BenchError when there is none."""
        return self.lib.vector(name)

    def vectors(self, names):
        """{name: vector} with 'time' first, as wave.read_wrdata gives them."""
        return {"time": self.vector("time"), **{name: self.vector(name) for name in names}}

    def close(self):
        """The session's end: its log written out (the process's ngspice stays loaded)."""
        self.lib.log.flush()
