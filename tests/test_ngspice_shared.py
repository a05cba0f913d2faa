"""benches/ngspice_shared.py: the shared ngspice that bench lane stops at lock and continues."""

import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "parts"))

import ngspice_shared  # noqa: E402

SESSION = """
import pathlib, sys
sys.path.insert(0, {benches!r}); sys.path.insert(0, {parts!r})
import numpy as np
import ngspice_shared, spice_run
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
    code = SESSION.format(benches=str(ROOT / "benches"), parts=str(ROOT / "benches" / "parts"), folder=str(tmp_path))
    done = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, cwd=ROOT, timeout=120)
    assert done.returncode == 0, done.stderr
    return {m[1]: float(m[2]) for m in re.finditer(r"^(\w+) = (\S+)$", done.stdout, re.M)}


@pytest.mark.skipif(not pathlib.Path(ngspice_shared.LIBRARY).is_file(), reason="no shared ngspice on this machine")
def test_a_halted_run_continues_where_it_stopped(tmp_path):
    """Issue 14, part 2 (the acquisition that stops at lock): a run halts at its first time point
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
