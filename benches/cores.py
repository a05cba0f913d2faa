"""The project's one core budget: at most CORES simulators compute at once over every process of
a run (CI's, a bench's, a fault's copy), so that no core is oversubscribed.

The budget is $SRX_CORES, or the cores this process may run on (os.sched_getaffinity, which
`taskset -c 0,1` makes 2). It is a set of CORES lock files in $SRX_CORE_DIR (default
build/cores/<CORES> under the project's root); a simulator holds one (fcntl.flock, exclusive)
from its start to its exit, and the kernel frees it when the holder dies, so a crashed run never
keeps a core. The Makefile's signoff target sets both variables, so that signoff's runs, the
faults' copies and the benches' own worker pools all draw from the same files.

What holds a core: every ngspice process (spice_run.simulate), every logic simulator process and
a bench's worker process that computes (the plant, the model), and OpenROAD's threads (the flow
takes its threads' count of cores before it starts). A process that already holds a core runs its
own child simulators inside it ($SRX_CORE_HELD is set in the child's environment): it waits for
them, so the core stays busy with one thread. Such a process computes in its one inherited core
one thread at a time: where several of its threads simulate at once (a block's worker pool inside a
side job: the front end's four boost-code pulse decks, the ring's and the rotator's pairs of decks),
the first takes the inherited core and each other one takes a free core of the budget, or waits for
either (held), so that a side job's pool never runs more simulators than the budget has cores. Only the benches' Python drivers, which start
simulators and wait for them, hold none: they compute between runs for seconds, not minutes.

Who gets a freed core (_Ticket): the waiter whose run has used the fewest core seconds so far,
and among a run's own waiters the first to come. A run is a bench's run folder ($SIGNOFF_DIR: each
bench and corner under signoff, each fault's copy; one run outside signoff). A short hold is a
simulator run that its bench waits for before its next (a batch deck); a long hold (long=True) is
one that computes for its whole life beside its bench's own decks: a side job (benches/jobs.py), a
logic simulation under cocotb (a co-simulated trim, a training, a logic case), an analysis through
ngspice's shared library (a lane's transient), the flow. A waiter for a short hold ranks by its
run's short holds' seconds, a waiter for a long one by all its run's holds' seconds, finished
(folder/served/<run>) and still held (each core's lock file names its holder's run, the hold's
start and its kind), counted when the waiter joins the queue: a bench whose side jobs compute
(bench lane's dies' trims) keeps its own decks' place, and its next side job waits behind the
other runs' decks.
Why: bench channel (some 10 decks of about a second each) timed out after its 20 minutes in the
clean-clone CI run of 8d92ddd (2026-12-23T18:59Z), with waiters that polled (a bench that freed a
core and took the next one at once kept winning), and again in the clean-clone CI run of bb4c662
(started 2026-12-23T22:07Z, stopped at 22:42Z), with the waiters in one queue in the order they
came: each of its decks waited 5-7 minutes behind a queue of 14 that the long runs refilled, and
bench ring's decks waited as long. With every hold counted (the clean-clone CI run of 6c43717,
2026-12-23T22:44Z) bench channel ended in 2 minutes, but bench lane at ff, whose three dies' trims
held three cores for some 25 minutes, then waited 40 minutes for its first block deck and 22 for
its second. With the long holds counted to no run (the clean-clone CI run of 5736539,
2026-12-24T00:28Z) a side job ranked as early as its run's first deck: 18 minutes into the spec
group bench lane's three dies had held three cores from its start, two of slicer_offset's trims
two more and three rotator decks the rest, 24 waiters queued, and bench ring at tt had run 6 of
its 13 decks after 19 of its 30 minutes (all 13 by minute 17 in the run of 6c43717).
"""

import contextlib
import fcntl
import hashlib
import os
import pathlib
import threading
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORES_ENV = "SRX_CORES"
DIR_ENV = "SRX_CORE_DIR"
HELD_ENV = "SRX_CORE_HELD"
RUN_ENV = "SIGNOFF_DIR"           # the run whose core seconds a hold adds to (signoff's bench folder)
WAIT_S = 0.05                     # a process waiting for a free core looks again after this

_local = threading.local()        # this thread's cores held (a count: `held` nests)
_inherited_core = threading.Lock()  # the one core a parent handed this process: one thread computes in it


def budget():
    """The cores of the budget: $SRX_CORES (a positive integer) or this process's affinity."""
    text = os.environ.get(CORES_ENV)
    if text is None or text == "":
        return len(os.sched_getaffinity(0))
    if not text.isdigit() or int(text) < 1:
        raise ValueError(f"${CORES_ENV} must be a positive integer (the cores of the budget), not {text!r}")
    return int(text)


def folder():
    """The budget's lock files' folder (made if missing), one lock file a core."""
    count = budget()
    path = pathlib.Path(os.environ.get(DIR_ENV) or ROOT / "build" / "cores" / str(count))
    path.mkdir(parents=True, exist_ok=True)
    for index in range(count):
        (path / f"core{index}").touch()
    return path


def inherited():
    """True when this process runs inside a core its parent holds ($SRX_CORE_HELD=1)."""
    return os.environ.get(HELD_ENV) == "1"


def _folder_of(handle):
    return pathlib.Path(handle.name).parent


def _try(path):
    handle = open(path, "a")
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        handle.close()
        return None
    return handle


def _try_any(path, total):
    """The open, locked lock file of the first free core of the budget, or None."""
    for index in range(total):
        handle = _try(path / f"core{index}")
        if handle is not None:
            return handle
    return None


def _run_key():
    """This process's run: the name of its file under folder/served and in the cores' lock files."""
    return hashlib.sha1(os.environ.get(RUN_ENV, "").encode()).hexdigest()[:12]


def _alive(pid):
    try:
        os.kill(pid, 0)
    except (ProcessLookupError, OverflowError):     # no such process (or no such pid at all)
        return False
    except PermissionError:
        pass
    return True


def _credit(path, key, seconds, long=False):
    """Add a finished hold's `seconds` of cores to run `key` (folder/served/<key>: its short holds'
    seconds, then all its holds' seconds)."""
    (path / "served").mkdir(exist_ok=True)
    with open(path / "served" / key, "a+") as served:
        fcntl.flock(served, fcntl.LOCK_EX)
        served.seek(0)
        try:
            short_s, all_s = (float(word) for word in served.read().split())
        except ValueError:
            short_s, all_s = 0.0, 0.0
        served.seek(0)
        served.truncate()
        served.write(f"{short_s + (0 if long else seconds):.3f} {all_s + seconds:.3f}")


def _holder(core_path):
    """(run key, start ns, long) that a core's lock file names (its last taker), or None."""
    try:
        fields = core_path.read_text().split()
        return fields[0], int(fields[1]), fields[2] == "long"
    except (OSError, ValueError, IndexError):
        return None


def _taken(path, handle, long=False):
    """A core just taken: the hold it names is over (a taker whose child held it until its end
    never released it: it is credited up to now), and it now names this run's hold and its kind."""
    core_path = pathlib.Path(handle.name)
    before = _holder(core_path)
    now = time.time_ns()
    if before is not None:
        _credit(path, before[0], max(0, now - before[1]) / 1e9, before[2])
    handle.truncate(0)
    handle.write(f"{_run_key()} {now} {'long' if long else 'short'}\n")
    handle.flush()
    return handle


def _served_s(path, key, long=False):
    """The core seconds of run `key` so far, finished and still held: of its short holds, or with
    `long` of all its holds."""
    try:
        short_s, all_s = (float(word) for word in (path / "served" / key).read_text().split())
    except (FileNotFoundError, ValueError):
        short_s, all_s = 0.0, 0.0
    total = all_s if long else short_s
    now = time.time_ns()
    for core_path in path.glob("core*"):
        holder = _holder(core_path)
        if holder is not None and holder[0] == key and (long or not holder[2]):
            total += max(0, now - holder[1]) / 1e9
    return total


class _Ticket:
    """A waiter's place in the budget's queue (folder/queue/<served ms>-<ns>-<pid>-<thread>): a
    freed core goes to the waiter whose run had used the fewest core seconds when it joined, and
    among equals to the first to come (the module's docstring says why). Without an order a bench
    that frees a core and takes the next one at once kept winning, and a short bench waited on:
    bench channel, 15 CPU s, timed out after 20 minutes in the clean-clone CI run of 8d92ddd
    (2026-12-23T18:59Z) with 16 benches on 8 cores. A ticket of a process that died is dropped."""

    def __init__(self, path, long=False):
        self.queue = path / "queue"
        self.queue.mkdir(exist_ok=True)
        served_ms = int(_served_s(path, _run_key(), long) * 1e3)
        self.path = self.queue / f"{served_ms:015d}-{time.time_ns():020d}-{os.getpid()}-{threading.get_ident()}"
        self.path.touch()

    def first(self):
        """True when no living waiter stands before this one. A name of another form (a ticket of
        another version of this module) is passed over, neither obeyed nor removed."""
        if not self.path.exists():            # removed by another waiter: this one keeps its place
            self.path.touch()
        for name in sorted(os.listdir(self.queue)):
            if name == self.path.name:
                return True
            fields = name.split("-")
            if len(fields) != 4 or not all(field.isdigit() for field in fields):
                continue
            if not _alive(int(fields[2])):
                try:
                    (self.queue / name).unlink()
                except FileNotFoundError:
                    pass
                continue
            return False
        return False

    def done(self):
        try:
            self.path.unlink()
        except FileNotFoundError:
            pass


def take(count=1, long=False):
    """Open, locked lock files of `count` cores (waits until they are free, in the order of
    _Ticket: the least served run first), a long hold with `long` (the module's docstring). One core: the first free one. More (OpenROAD's threads): cores 0, 1,
    ... count-1 in that order, each waited for, so that two takers of several never hold parts of
    each other's sets (no deadlock; a taker of one never waits while holding)."""
    path = folder()
    total = budget()
    if isinstance(count, bool) or not isinstance(count, int) or not 1 <= count <= total:
        raise ValueError(f"cores.take: count must be 1 ... {total} (the budget), not {count!r}")
    ticket = _Ticket(path, long)
    try:
        while not ticket.first():
            time.sleep(WAIT_S)
        if count == 1:
            while True:
                handle = _try_any(path, total)
                if handle is not None:
                    return [_taken(path, handle, long)]
                time.sleep(WAIT_S)
        handles = []
        for index in range(count):
            while True:
                handle = _try(path / f"core{index}")
                if handle is not None:
                    handles.append(handle)
                    break
                time.sleep(WAIT_S)
        return [_taken(path, handle, long) for handle in handles]
    finally:
        ticket.done()


def release(handles):
    """Free the cores of `handles`; each hold's core seconds go to its run."""
    for handle in handles:
        holder = _holder(pathlib.Path(handle.name))
        if holder is not None:
            _credit(_folder_of(handle), holder[0], max(0, time.time_ns() - holder[1]) / 1e9, holder[2])
        handle.truncate(0)
        handle.flush()
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()


@contextlib.contextmanager
def held(count=1, long=False):
    """Hold `count` cores of the budget for the block (a no-op inside a core this thread already
    holds); `long`: a long hold (the module's docstring). Inside a core the parent process holds ($SRX_CORE_HELD=1), one core: that inherited core
    when no other thread of this process computes in it, else a free core of the budget (waited
    for); several (OpenROAD's threads): a no-op there. Yields the environment's additions for a
    child process started inside: {SRX_CORE_HELD: "1"}."""
    depth = getattr(_local, "depth", 0)
    if depth or (inherited() and count != 1):
        _local.depth = depth + 1
        try:
            yield {HELD_ENV: "1"}
        finally:
            _local.depth = depth
        return
    handles = _take_inherited_or_one(long) if inherited() else take(count, long)
    _local.depth = 1
    try:
        yield {HELD_ENV: "1"}
    finally:
        _local.depth = 0
        if handles is None:
            _inherited_core.release()
        else:
            release(handles)


def _take_inherited_or_one(long=False):
    """Inside an inherited core: None when this thread takes that core (no other thread of this
    process computes in it), else the open, locked lock file of a free core of the budget; waits
    until one of the two is free (a taker of one never waits while holding: no deadlock)."""
    path = folder()
    total = budget()
    ticket = _Ticket(path, long)
    try:
        while True:
            if _inherited_core.acquire(blocking=False):
                return None
            if ticket.first():
                handle = _try_any(path, total)
                if handle is not None:
                    return [_taken(path, handle, long)]
            time.sleep(WAIT_S)
    finally:
        ticket.done()


def child_env(extra=None):
    """os.environ with the budget's variables fixed (so a child and its children share this
    process's lock files even where the affinity differs) and `extra` added."""
    env = dict(os.environ, **{CORES_ENV: str(budget()), DIR_ENV: str(folder())})
    env.update(extra or {})
    return env
