"""benches/ngspice_shared.py: the shared ngspice that bench lane stops at lock and continues."""

import os
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

from benches import ngspice_shared  # noqa: E402

SESSION = """
import pathlib, sys
from benches import one_thread  # the BLAS thread counts at 1, before numpy
import numpy as np
from benches import ngspice_shared, spice_run
run = spice_run.dev_run("tt", pathlib.Path({folder!r}), ["bias"])
session = ngspice_shared.Session(run, "rc")
session.load('''
Vref ref_src 0 PULSE(0 0.7 1.2n 25p 25p 475p 1n)
R1 ref_src ref 50
C1 ref 0 100f
''')
session.command("save v(ref)")
first = session.run_to(1.0e-9, "tran 1p 4n 0 2p uic")
before = session.vector("v(ref)").max()
points = session.vector("time").size
second = session.run_to(3.0e-9)
t, v = session.vector("time"), session.vector("v(ref)")
print(f"first = {{first:.6e}}")
print(f"second = {{second:.6e}}")
print(f"before = {{before:.6g}}")
print(f"continued = {{int(np.all(np.diff(t) > 0) and t.size > points)}}")
print(f"high_at = {{np.interp(1.4e-9, t, v):.6g}}")
print(f"low_at = {{np.interp(1.9e-9, t, v):.6g}}")
try:
    ngspice_shared.Session(run, "second")
except spice_run.BenchError as error:
    print("second_session_refused = 1")
"""


def _session(tmp_path):
    code = SESSION.format(folder=str(tmp_path))
    done = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, cwd=ROOT, timeout=120)
    assert done.returncode == 0, done.stderr
    return {m[1]: float(m[2]) for m in re.finditer(r"^(\w+) = (\S+)$", done.stdout, re.M)}


@pytest.mark.skipif(not pathlib.Path(ngspice_shared.LIBRARY).is_file(), reason="no shared ngspice on this machine")
def test_a_halted_run_continues_where_it_stopped(tmp_path):
    """For the acquisition that stops at lock: a run halts at its first time point
    past the asked time (stop when time > T, at most one largest step later) and continues from
    there (resume: the same vectors, time rising on), its sources going on as in one run: a pulse
    that starts after the halt is idle before it, high 200 ps after its start, low at 700 ps;
    one session a process."""
    found = _session(tmp_path)
    assert 1.0e-9 < found["first"] <= 1.0e-9 + 2e-12
    assert 3.0e-9 < found["second"] <= 3.0e-9 + 2e-12
    assert found["before"] < 1e-6 and found["continued"] == 1
    assert found["high_at"] == pytest.approx(0.7, abs=1e-3)
    assert found["low_at"] == pytest.approx(0.0, abs=1e-3)
    assert found["second_session_refused"] == 1


LIBRARY_START = """
import os, pathlib, sys
{first}
from benches import ngspice_shared, spice_run
try:
    ngspice_shared.Library.get(pathlib.Path({folder!r}) / "spice.log")
except spice_run.BenchError as error:
    print("refused:", error)
else:
    print("started")
"""


def _start(tmp_path, first, env=None):
    code = LIBRARY_START.format(first=first, folder=str(tmp_path))
    done = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, cwd=ROOT, timeout=120,
                          env=dict(os.environ, **(env or {})))
    assert done.returncode == 0, done.stderr
    return done.stdout


@pytest.mark.skipif(not pathlib.Path(ngspice_shared.LIBRARY).is_file(), reason="no shared ngspice on this machine")
def test_library_refuses_numpy_blas_of_more_than_one_thread(tmp_path):
    """OPENBLAS_NUM_THREADS set after numpy loaded (as Library once set it) changes nothing: numpy
    loaded with 4 threads keeps 4, and the library refuses to start; with benches/one_thread.py
    imported before numpy the count reads 1 and it starts."""
    refused = _start(tmp_path, "import numpy", {"OPENBLAS_NUM_THREADS": "4", "OMP_NUM_THREADS": "4", "SPICE_USERINIT_DIR": ""})
    assert "refused:" in refused and "runs 4 threads" in refused
    started = _start(tmp_path, "from benches import one_thread; import numpy",
                     {"OPENBLAS_NUM_THREADS": "4", "OMP_NUM_THREADS": "4", "SPICE_USERINIT_DIR": ""})
    assert started.strip().endswith("started"), started


@pytest.mark.skipif(not pathlib.Path(ngspice_shared.LIBRARY).is_file(), reason="no shared ngspice on this machine")
def test_library_reads_num_threads_back(tmp_path):
    """The library's settings must leave ngspice's num_threads at 1, read back after them (its
    presence alone was checked): a .spiceinit that sets 2 is refused."""
    from benches import spice_run
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text(f"set num_threads=2\nset ng_nomodcheck\nosdi {spice_run.OSDI}\n")
    out = _start(tmp_path, "", {"SPICE_USERINIT_DIR": str(init)})
    assert "refused:" in out and "num_threads [['2']]" in out, out


def test_bench_entry_points_set_blas_threads_before_numpy():
    """Every entry point that runs ngspice's shared library in its own process imports
    benches/one_thread.py before any module that loads numpy (its first project or numpy import; a
    project module by its package, `from benches import one_thread`)."""
    import ast
    packages = ("benches", "model", "tb", "design", "docs")
    for script in ("lane.py", "slicer_offset.py", "mismatch_lane.py"):
        tree = ast.parse((ROOT / "benches" / script).read_text())
        names = []
        for node in tree.body:
            if isinstance(node, ast.Import):
                names += [alias.name for alias in node.names]
            elif isinstance(node, ast.ImportFrom) and node.module and node.module.split(".")[0] in packages:
                names += [f"{node.module}.{alias.name}" for alias in node.names]
        first = next(name for name in names if name not in ("argparse", "concurrent.futures", "json", "math", "os", "pathlib",
                                                           "resource", "shutil", "subprocess", "sys", "time"))
        assert first == "benches.one_thread", f"benches/{script}: {first} imported before benches.one_thread"
