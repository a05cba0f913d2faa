"""One cocotb test run from a script (tb/run_logic.py, benches/slicer_offset.py).

cocotb's runner behaves differently when PYTEST_CURRENT_TEST is set (it would report into the
calling pytest), and it ends a failed test with SystemExit: run_test takes the variable out for
the run, puts it back, and lets the caller judge the run from the files it wrote (results.xml
and the test's own record), so that a failure is read, never lost in an exit. The simulator runs
in one core of the project's budget (benches/cores.py), which its own children share.
"""

import os

from benches import cores  # noqa: E402


def run_test(runner, **kwargs):
    """runner.test(**kwargs) outside pytest's marker; a SystemExit of the runner is no verdict."""
    saved = os.environ.pop("PYTEST_CURRENT_TEST", None)
    try:
        with cores.held(long=True) as held:      # a long hold (benches/cores.py)
            runner.test(**dict(kwargs, extra_env=dict(kwargs.get("extra_env") or {}, **held)))
    except SystemExit:
        pass
    finally:
        if saved is not None:
            os.environ["PYTEST_CURRENT_TEST"] = saved
