"""Running ngspice the way every bench of shortreach_pam4_rx does.

Under signoff (`signoff sim signoff/shortreach_pam4_rx.toml BENCH --corner tt`) a command bench
gets its corner through SIGNOFF_* variables, the model header in $SIGNOFF_HEADER and the cells'
netlist in $SIGNOFF_NETLIST; `signoff_run()` reads and checks them.  While a block is designed,
`dev_run()` builds the same header from the corners of the limits file, so that a designer's own
run folder gets the very models, temperature and corner parameters that signoff would give.

Every run is `ngspice -b` with one thread, inside one core of the project's budget (cores.py),
and its CPU seconds go to deck_cpu.tsv in the run folder (record_deck_cpu).  A run is failed (BenchError) when ngspice exits
non-zero, when its log holds an error line, or when an asked-for figure is missing: ngspice on
ASAP7 can abort with exit code 0, and a failed `meas` only prints an error.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import threading
import tomllib

from benches import cores

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "shortreach_pam4_rx.limits.toml"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "asap7" / "models" / "osdi" / "bsimcmg.osdi"

# Lines of an ngspice log that make its results worthless.
_ERROR_LINE = re.compile(
    r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|^\s*error:|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|^Too (few|many) parameters for subcircuit|doAnalyses: .*failed|"
    r"Transient solution failed", re.M)
# Not an error: "Warning: singular matrix" during an operating point that gmin or source stepping
# then finds (OSDI mirrors show it on their first Newton step); a point that is never found ends
# in "doAnalyses: ... failed" or an error line, which stay errors.
_FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


class BenchError(Exception):
    """A bench could not produce its figures; the message says why and where to look."""


def corners():
    """{name: corner table} from the limits file: process, vdd, temp and params."""
    with open(LIMITS, "rb") as handle:
        return {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}


def corner(name):
    known = corners()
    if name not in known:
        raise BenchError(f"unknown corner {name!r}; the specification's corners are {', '.join(known)}")
    return known[name]


def dev_header(name, cwire=None):
    """The model header that signoff writes for corner `name` (optionally with another cwire)."""
    entry = corner(name)
    params = dict(entry.get("params", {}))
    if cwire is not None:
        params["cwire"] = cwire
    lines = [f".include {PDK_ROOT}/asap7/models/ngspice/7nm_{entry['process'].upper()}.pm",
             ".option seed=1", f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


class Run:
    """One bench run: its corner, its folder, and the header and cell netlist that its decks include."""

    def __init__(self, corner_name, folder, header, netlist, vdd, temp, params):
        self.corner, self.folder, self.header, self.netlist = corner_name, pathlib.Path(folder), header, netlist
        self.vdd, self.temp, self.params = vdd, temp, params

    def includes(self):
        """The two lines every deck of this run starts with."""
        return f'.include "{self.header}"\n.include "{self.netlist}"\n'


def signoff_run(bench):
    """The Run that signoff hands a command bench, or BenchError when its environment is missing."""
    missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
               if not os.environ.get(name)]
    if missing:
        raise BenchError(f"bench {bench} runs under signoff, which sets {', '.join(missing)}: "
                         f"signoff sim signoff/shortreach_pam4_rx.toml {bench} --corner tt")
    name = os.environ["SIGNOFF_CORNER"]
    entry = corner(name)
    params = {key: float(os.environ.get(f"SIGNOFF_{key.upper()}", value)) for key, value in entry.get("params", {}).items()}
    for path in (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]):
        if not pathlib.Path(path).is_file():
            raise BenchError(f"bench {bench}: signoff named {path}, which does not exist")
    return Run(name, os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
               float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), params)


def dev_run(corner_name, folder, cells, cwire=None, views=None):
    """A Run in a designer's own folder: the corner's header and the named circuits/CELL.sp files
    (or, for a cell named in views, the file given there)."""
    entry = corner(corner_name)
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text(f"* {corner_name} (dev run)\n" + dev_header(corner_name, cwire))
    texts = []
    for cell in cells:
        path = pathlib.Path((views or {}).get(cell, ROOT / "circuits" / f"{cell}.sp"))
        if not path.is_file():
            raise BenchError(f"no circuit {path}")
        texts.append(path.read_text())
    netlist.write_text("* cells of a dev run\n" + "\n".join(texts))
    params = dict(entry.get("params", {}))
    if cwire is not None:
        params["cwire"] = cwire
    return Run(corner_name, folder, header, netlist, entry["vdd"], entry["temp"], params)


def doubled_wire_views(folder, cells, allowed, bench):
    """A design study's views (for dev_run): copies of circuits/CELL.sp in folder with every
    {cwire} written {2*cwire}, so that one cell's wire loads alone are doubled; ValueError on a
    cell outside `allowed` or one with no {cwire} load."""
    views = {}
    for cell in cells:
        if cell not in allowed:
            raise ValueError(f"--double-wires names {cell}, which is not one of this bench's cells {allowed}")
        text = (ROOT / "circuits" / f"{cell}.sp").read_text()
        if "{cwire}" not in text:
            raise ValueError(f"circuits/{cell}.sp has no {{cwire}} load")
        path = pathlib.Path(folder) / f"{cell}_wires_doubled.sp"
        path.write_text(f"* {cell} with its wire loads doubled ({bench} --double-wires)\n"
                        + text.replace("{cwire}", "{2*cwire}"))
        views[cell] = path
    return views


def block_bench_parser(description):
    """The argument parser of a block bench that bench_or_dev_run serves: --dev, --corner, --out,
    --cwire and --double-wires (a bench adds its own dev-only studies)."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--dev", action="store_true", help="a designer's run on circuits/ (else: under signoff)")
    parser.add_argument("--corner", choices=("tt", "ss", "ff"))
    parser.add_argument("--out")
    parser.add_argument("--cwire", type=float, help="dev: wire load per net in F (default: the corner's)")
    parser.add_argument("--double-wires", default="", help="dev: cells (comma-separated) whose {cwire} loads are doubled")
    return parser


def bench_or_dev_run(bench, cells, args, studies):
    """The Run of a block bench: under signoff (no arguments: the corner and cwire come from
    signoff) or, with args.dev, a designer's run of circuits/ in args.out at args.corner with
    args.cwire and the cells of args.double_wires (comma-separated) with their wire loads
    doubled. studies: the dev-only options given (a ValueError under signoff)."""
    if args.dev:
        if not args.corner or not args.out:
            raise ValueError("--dev needs --corner and --out")
        folder = pathlib.Path(args.out).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        doubled = [cell for cell in args.double_wires.split(",") if cell]
        return dev_run(args.corner, folder, cells, cwire=args.cwire,
                       views=doubled_wire_views(folder, doubled, cells, f"{bench} bench"))
    if any(studies) or args.corner or args.out or args.cwire is not None:
        raise ValueError("under signoff the bench takes no arguments (the corner and cwire come from signoff); "
                         "a designer's run is --dev --corner C --out DIR")
    return signoff_run(bench)


def _spiceinit(folder):
    """SPICE_USERINIT_DIR for ngspice: signoff's under signoff, else a .spiceinit in the run folder."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return os.environ["SPICE_USERINIT_DIR"]
    folder = pathlib.Path(folder)
    text = f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nosdi {OSDI}\n"
    path = folder / ".spiceinit"
    if not path.is_file() or path.read_text() != text:
        # written whole under another name and renamed: ngspice runs of other threads in the
        # same folder never read a half-written file (they once loaded no models so)
        spare = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        spare.write_text(text)
        os.replace(spare, path)
    return str(folder)


def simulate(run, name, body):
    """Write DECK `name`.sp in the run folder (title, includes, body, .end), run ngspice -b, return its log."""
    deck = run.folder / f"{name}.sp"
    log = run.folder / f"{name}.log"
    deck.write_text(f"* {name} at {run.corner}\n{run.includes()}{body}\n.end\n")
    with cores.held() as held, open(log, "w") as out:
        env = cores.child_env(dict(held, SPICE_USERINIT_DIR=_spiceinit(run.folder), OPENBLAS_NUM_THREADS="1"))
        child = subprocess.Popen(["ngspice", "-b", deck.name], cwd=run.folder, stdout=out, stderr=subprocess.STDOUT,
                                 stdin=subprocess.DEVNULL, env=env)
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = returncode = os.waitstatus_to_exitcode(status)
    record_deck_cpu(run.folder, name, usage)
    text = log.read_text(errors="replace")
    errors = error_lines(text)
    if returncode != 0 or errors:
        why = errors[0] if errors else f"exit code {returncode}"
        raise BenchError(f"ngspice failed on {deck}: {why}; see {log}")
    return text


DECK_CPU = "deck_cpu.tsv"        # in a run folder: one line a deck run, "name<TAB>user s<TAB>system s"


def record_deck_cpu(folder, name, usage):
    """Append a deck's CPU seconds (the kernel's accounting of the ngspice process, os.wait4) to
    DECK_CPU in its run folder: where a bench's CPU goes, deck by deck."""
    with open(pathlib.Path(folder) / DECK_CPU, "a") as out:
        out.write(f"{name}\t{usage.ru_utime:.2f}\t{usage.ru_stime:.2f}\n")


def error_lines(text):
    """The lines of an ngspice log (a batch run's, or a shared-library command's) that make its
    results worthless (_ERROR_LINE), stripped."""
    return [line.strip() for line in text.split("\n") if _ERROR_LINE.search(line)]


def figures(text, names, where="the log"):
    """{name: value} of the lines 'name = number' in text; BenchError if any of names is missing."""
    found = {match[1].lower(): float(match[2]) for match in _FIGURE_LINE.finditer(text)}
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise BenchError(f"{where} lacks the figure(s) {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def main_guard(function, bench):
    """Run a bench's main(); print a clear message and exit 1 on BenchError or ValueError."""
    try:
        function()
    except (BenchError, ValueError) as error:
        print(f"bench {bench} failed: {error}", file=sys.stderr)
        sys.exit(1)
