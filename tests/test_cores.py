"""The project's one core budget (benches/cores.py): its count, its lock files, nesting and the
hand-over to a child process."""

import fcntl
import os
import pathlib
import subprocess
import sys
import threading
import time

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
from benches import cores  # noqa: E402


@pytest.fixture
def budget(tmp_path, monkeypatch):
    monkeypatch.setenv(cores.CORES_ENV, "2")
    monkeypatch.setenv(cores.DIR_ENV, str(tmp_path / "cores"))
    monkeypatch.delenv(cores.HELD_ENV, raising=False)
    return tmp_path / "cores"


def locked(path):
    """True when another open file description holds path's flock."""
    with open(path, "a") as handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            return True
        fcntl.flock(handle, fcntl.LOCK_UN)
        return False


def test_budget_from_environment_or_affinity(monkeypatch):
    monkeypatch.setenv(cores.CORES_ENV, "3")
    assert cores.budget() == 3
    monkeypatch.delenv(cores.CORES_ENV)
    assert cores.budget() == len(os.sched_getaffinity(0))
    for bad in ("0", "-1", "two", "1.5"):
        monkeypatch.setenv(cores.CORES_ENV, bad)
        with pytest.raises(ValueError):
            cores.budget()


def test_held_takes_one_core_and_nests(budget):
    with cores.held() as extra:
        assert extra == {cores.HELD_ENV: "1"}
        assert [locked(budget / f"core{i}") for i in range(2)] == [True, False]
        with cores.held():                     # nested in this thread: no second core
            assert locked(budget / "core1") is False
    assert not locked(budget / "core0")


def test_a_third_taker_waits_for_a_free_core(budget):
    first, second = cores.take(), cores.take()
    got = []
    waiter = threading.Thread(target=lambda: got.append(cores.take()))
    waiter.start()
    time.sleep(3 * cores.WAIT_S)
    assert not got                             # both cores busy: it waits
    cores.release(first)
    waiter.join(timeout=5)
    assert got
    cores.release(second)
    cores.release(got[0])


def test_several_cores_in_order_and_count_checked(budget):
    handles = cores.take(2)
    assert all(locked(budget / f"core{i}") for i in range(2))
    cores.release(handles)
    for bad in (0, 3, True, 1.0):
        with pytest.raises(ValueError):
            cores.take(bad)


def test_child_inside_a_held_core_takes_none(budget):
    code = ("import sys; from benches import cores\n"
            "with cores.held():\n    print(cores.inherited())")
    with cores.held() as extra:
        done = subprocess.run([sys.executable, "-c", code], env=cores.child_env(extra), capture_output=True,
                              text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "True"


def test_cores_go_to_the_waiters_in_the_order_they_came(tmp_path, monkeypatch):
    """A freed core goes to the first waiter, not to whoever looks next (a bench that frees a core
    and takes one again at once must queue behind the others)."""
    monkeypatch.setenv(cores.CORES_ENV, "1")
    monkeypatch.setenv(cores.DIR_ENV, str(tmp_path / "cores"))
    monkeypatch.delenv(cores.HELD_ENV, raising=False)
    first = cores.take()
    order = []

    def wait(name):
        handles = cores.take()
        order.append(name)
        time.sleep(2 * cores.WAIT_S)
        cores.release(handles)

    a = threading.Thread(target=wait, args=("a",))
    a.start()
    time.sleep(3 * cores.WAIT_S)
    b = threading.Thread(target=wait, args=("b",))
    b.start()
    time.sleep(3 * cores.WAIT_S)
    cores.release(first)
    again = cores.take()                      # the releaser asks again at once: it comes last
    order.append("releaser")
    cores.release(again)
    a.join(timeout=5)
    b.join(timeout=5)
    assert order == ["a", "b", "releaser"]


def test_a_dead_waiters_ticket_is_dropped(tmp_path, monkeypatch):
    monkeypatch.setenv(cores.CORES_ENV, "1")
    monkeypatch.setenv(cores.DIR_ENV, str(tmp_path / "cores"))
    queue = cores.folder() / "queue"
    queue.mkdir()
    dead = subprocess.run([sys.executable, "-c", "import os; print(os.getpid())"], capture_output=True, text=True)
    (queue / f"{0:015d}-{1:020d}-{int(dead.stdout)}-1").touch()       # came first, then died
    cores.release(cores.take())
    assert list(queue.iterdir()) == []


def test_a_freed_core_goes_to_the_least_served_run_first(tmp_path, monkeypatch):
    """A waiter of a run that has used fewer core seconds in short holds stands before one of a
    run that came first but has used more (a bench of short decks waits only for the next free
    core, not behind the long runs' queue); a short hold's seconds go to its run, while held and
    when it ends; a long hold's go to none."""
    monkeypatch.setenv(cores.CORES_ENV, "1")
    monkeypatch.setenv(cores.DIR_ENV, str(tmp_path / "cores"))
    monkeypatch.delenv(cores.HELD_ENV, raising=False)
    path = cores.folder()
    monkeypatch.setenv(cores.RUN_ENV, "long")
    held = cores.take()                                   # a short hold of run "long" ...
    time.sleep(2 * cores.WAIT_S)
    assert cores._served_s(path, cores._run_key()) >= 2 * cores.WAIT_S      # ... counts while held
    cores.release(held)
    short_s, all_s = (float(word) for word in (path / "served" / cores._run_key()).read_text().split())
    assert short_s == all_s >= 2 * cores.WAIT_S                              # ... and when it ends
    assert (path / "core0").read_text() == ""             # a released core names no hold
    long_ticket = cores._Ticket(path)                     # run "long" joins the queue first
    monkeypatch.setenv(cores.RUN_ENV, "short")
    short_ticket = cores._Ticket(path)                    # a fresh run joins later
    assert short_ticket.first() and not long_ticket.first()
    short_ticket.done()
    assert long_ticket.first()
    long_ticket.done()
    held = cores.take(long=True)                          # a long hold of run "short" ...
    time.sleep(2 * cores.WAIT_S)
    assert cores._served_s(path, cores._run_key()) == 0                 # ... no short seconds
    assert cores._served_s(path, cores._run_key(), long=True) >= 2 * cores.WAIT_S   # ... but seconds
    cores.release(held)
    short_s, all_s = (float(word) for word in (path / "served" / cores._run_key()).read_text().split())
    assert short_s == 0 and all_s >= 2 * cores.WAIT_S
    long_waiter = cores._Ticket(path, long=True)          # run "short" waits for another long hold
    monkeypatch.setenv(cores.RUN_ENV, "fresh")
    deck_waiter = cores._Ticket(path)                     # a fresh run's deck, joined later, goes first
    assert deck_waiter.first() and not long_waiter.first()
    deck_waiter.done()
    long_waiter.done()


def test_a_ticket_of_another_form_is_passed_over(tmp_path, monkeypatch):
    """A name in the queue that is not this version's ticket (another version of cores.py sharing
    the folder) neither crashes a waiter nor blocks it, and is left in place."""
    monkeypatch.setenv(cores.CORES_ENV, "1")
    monkeypatch.setenv(cores.DIR_ENV, str(tmp_path / "cores"))
    monkeypatch.delenv(cores.HELD_ENV, raising=False)
    queue = cores.folder() / "queue"
    queue.mkdir()
    older = queue / f"{1:020d}-{os.getpid()}-{2**63 - 1}"      # <ns>-<pid>-<thread>: three fields
    odd = queue / f"{0:015d}-{1:020d}-{2**70}-1"                # a pid past any pid_t
    older.touch()
    odd.touch()
    cores.release(cores.take())
    assert older.exists() and not odd.exists()
