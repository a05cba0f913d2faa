"""The core budget inside a side job (benches/cores.py held): a process that runs in a core its
parent holds ($SRX_CORE_HELD=1) computes in it one thread at a time, and a worker pool's other
threads take free cores of the budget or wait. Guards the side jobs' pools (the front end's four
boost-code pulse decks in a host channel's or a die's job) that ran four ngspice processes in the
one core their job held, beyond the budget."""

import fcntl
import threading
import time


from benches import cores  # noqa: E402


def _concurrency(threads=4, hold_s=0.15):
    """The most threads inside cores.held() at once, of `threads` that each hold it hold_s."""
    inside, most, lock = [0], [0], threading.Lock()

    def work():
        with cores.held():
            with lock:
                inside[0] += 1
                most[0] = max(most[0], inside[0])
            time.sleep(hold_s)
            with lock:
                inside[0] -= 1

    pool = [threading.Thread(target=work) for _ in range(threads)]
    for thread in pool:
        thread.start()
    for thread in pool:
        thread.join()
    return most[0]


def _budget(monkeypatch, tmp_path, count):
    monkeypatch.setenv(cores.CORES_ENV, str(count))
    monkeypatch.setenv(cores.DIR_ENV, str(tmp_path))
    monkeypatch.setenv(cores.HELD_ENV, "1")
    cores.folder()


def _lock(path):
    handle = open(path, "a")
    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    return handle


def test_pool_inside_an_inherited_core_uses_the_free_cores_only(monkeypatch, tmp_path):
    """Budget 2, the parent holding core0 for this process: two of four threads compute at once
    (the inherited core and core1), never four."""
    _budget(monkeypatch, tmp_path, 2)
    parent = _lock(tmp_path / "core0")
    try:
        assert _concurrency() == 2
    finally:
        cores.release([parent])


def test_pool_inside_an_inherited_core_runs_one_at_a_time_when_the_budget_is_taken(monkeypatch, tmp_path):
    """Budget 2, core0 the parent's and core1 another job's: one thread at a time."""
    _budget(monkeypatch, tmp_path, 2)
    parent, other = _lock(tmp_path / "core0"), _lock(tmp_path / "core1")
    try:
        assert _concurrency() == 1
    finally:
        cores.release([parent, other])


def test_nested_hold_inside_an_inherited_core_does_not_wait(monkeypatch, tmp_path):
    """A thread inside its hold holds again without waiting (spice_run.simulate inside a bench's hold)."""
    _budget(monkeypatch, tmp_path, 1)
    parent = _lock(tmp_path / "core0")
    try:
        with cores.held():
            with cores.held() as env:
                assert env == {cores.HELD_ENV: "1"}
    finally:
        cores.release([parent])
