"""ngspice's shared library (libngspice, ngspice 45) through ctypes: one ngspice that keeps its
circuits loaded between analyses, so that a bench can alter a source and rerun a transient
without parsing the decks, the model cards and the OSDI devices again (benches/slicer_offset.py).

One ngspice a process: the library holds its state in globals, so a process loads it once
(Library.get) and every circuit of that process lives in it; `setcirc` chooses among them.
Everything the library prints comes back through the output callback; a command's lines are
judged as spice_run judges a batch log (spice_run.error_lines: an error line, "Timestep too
small", a failed operating point), so that an analysis that failed is never read as one that
ran. The library's controlled-exit callback (ngspice asking to quit after a fatal error) is an
error too. Each command's lines go to the process's log file, as a batch run's log.

Settings as a batch run's: the lines of the .spiceinit that spice_run writes for a run folder
(one thread, no model check, no reference value lines, 10 digits, the ASAP7 BSIM-CMG OSDI model),
or under signoff of signoff's own in $SPICE_USERINIT_DIR, run as commands after the start (the
library reads a .spiceinit only from its working directory or HOME; calling ngSpice_nospiceinit
before ngSpice_Init crashed it here, ngspice 45).
"""

import ctypes
import os
import pathlib

import spice_run as sr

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
    lines (BenchError on an error line or a controlled exit); vector(name) copies a vector of the
    current plot."""

    _instance = None

    @classmethod
    def get(cls, log_path):
        """The process's ngspice, loaded and set up on the first call (its log: log_path)."""
        if cls._instance is None:
            cls._instance = cls(log_path)
        return cls._instance

    def __init__(self, log_path):
        if not LIBRARY.is_file():
            raise sr.BenchError(f"ngspice's shared library {LIBRARY} is not there")
        # RTLD_DEEPBIND: the library binds to its own symbols first, never to a namesake of the
        # host process (the trim's co-simulation loads it inside Icarus' vvp)
        self.lib = ctypes.CDLL(str(LIBRARY), mode=os.RTLD_NOW | os.RTLD_DEEPBIND)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self.lines = []
        self.exited = None
        self.log = open(log_path, "a")
        # the callbacks stay referenced by the object: ctypes would free them otherwise
        self._callbacks = (_SEND_CHAR(self._take), _SEND_STAT(lambda text, ident, user: 0),
                           _EXIT(self._exit), _BG_RUNNING(lambda running, ident, user: 0))
        if self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None,
                                 self._callbacks[3], None) != 0:
            raise sr.BenchError(f"ngspice's shared library {LIBRARY} did not start")
        # the settings of a batch run: the .spiceinit that spice_run writes for the folder (or
        # signoff's, in $SPICE_USERINIT_DIR), each line run as a command (the library reads a
        # .spiceinit only in its working directory or HOME, never $SPICE_USERINIT_DIR)
        init = pathlib.Path(sr._spiceinit(pathlib.Path(log_path).parent)) / ".spiceinit"
        for line in init.read_text().split("\n"):
            if line.strip() and not line.lstrip().startswith("*"):
                self.command(line.strip(), str(init))
        lines = self.command("set")
        if not any(line.split() and line.split()[0] == "num_threads" for line in lines):
            raise sr.BenchError(f"ngspice's shared library has no num_threads after {init}; see {self.log.name}")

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
        an error line (spice_run.error_lines) or ngspice asked to exit."""
        self.lines = []
        self.log.write(f"> {text}\n")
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
        """A copy (list of floats) of vector `name` of the current plot; BenchError when it is missing."""
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata:
            raise sr.BenchError(f"ngspice (shared library): no real vector {name} in plot "
                                f"{self.lib.ngSpice_CurPlot().decode()}; see {self.log.name}")
        length = info.contents.v_length
        return info.contents.v_realdata[:length]

    def vector_names(self):
        """The names of the current plot's vectors."""
        names = self.lib.ngSpice_AllVecs(self.lib.ngSpice_CurPlot())
        found = []
        while names and names[len(found)]:
            found.append(names[len(found)].decode())
        return found
