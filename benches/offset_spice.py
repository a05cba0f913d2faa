"""Running bench slicer_offset's trials: batch decks with their operating-point rescues, and a
seed's one ngspice (SeedSpice: every trial of a seed in the process's shared-library ngspice,
benches/ngspice_shared.py). Every simulation runs in one core of the project's budget
(benches/cores.py): a seed's process holds one from its start to its end (tb/cocotb_run.py), and
its ngspice, batch decks included, runs inside it."""

import os
import pathlib
import resource
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent

from benches import spice_run as sr  # noqa: E402
from benches.blocks import common as blocks_common  # noqa: E402
from benches.mismatch import SLICERS  # noqa: E402
from benches.offset_decks import BUFFER_DELAY_MAX_S, CODE_BITS, GUESSES, STEP_S, TRIM_PREV, Undecided, deck_vectors, lane_deck, make_nodeset, nodeset_lines, nodeset_path, read_decisions, stop_time_s, trim_deck, unit_deck  # noqa: E402


READ_AFTER_S = 70e-12           # decision read this long after the slicer's clock edge ...
READ_AFTER_LONG_S = 160e-12     # ... or, in a deck run again because one was not yet decided, this


def simulate(run, name, body):
    """spice_run.simulate: a batch deck in one core of the project's budget (benches/cores.py; inside
    a seed's process, which holds its core, in that one)."""
    return sr.simulate(run, name, body)


OP_RESCUE = ".options gminsteps=100 srcsteps=100"   # a deck whose operating point failed: once more with these
OP_FAILED = ("Transient op failed", "timestep too small", "gmin stepping failed", "source stepping failed")


def simulate_with_rescue(run, name, body):
    """spice_run.simulate; when the operating point was not found, once more (NAME_rescue) with
    OP_RESCUE, finer gmin and source stepping (the method only: the same tolerances), then once
    more (NAME_fresh) without the slicers' internal-node guesses (without_slicer_guesses) and
    without OP_RESCUE, and last (NAME_fresh_rescue) without the guesses and with OP_RESCUE.
    Returns the name of the deck that ran. The order is from seed mm25's after0 deck at ff (the
    bench's signoff sim run build/dev/so_ff13 of 2026-12-20): it failed with the guesses, with
    OP_RESCUE, and without the guesses but with OP_RESCUE, and converged without both."""
    rescued = body.replace(".control\n", OP_RESCUE + "\n.control\n", 1)
    attempts = [(name, lambda: body, f"once more with {OP_RESCUE}"),
                (f"{name}_rescue", lambda: rescued, "once more without the slicers' internal-node guesses"),
                (f"{name}_fresh", lambda: without_slicer_guesses(body),
                 f"once more without the slicers' internal-node guesses, with {OP_RESCUE}"),
                (f"{name}_fresh_rescue", lambda: without_slicer_guesses(rescued), None)]
    for deck, text, next_try in attempts:
        try:
            simulate(run, deck, text().replace(f"{name}.dat", f"{deck}.dat").replace(f"{name}_all.dat", f"{deck}_all.dat"))
            return deck
        except sr.BenchError as why:
            if next_try is None or not any(failed in str(why) for failed in OP_FAILED):
                raise
            print(f"{why}: {next_try}", file=sys.stderr)


def without_slicer_guesses(body):
    """The deck without its .nodeset line of the slicers' internal nodes (state_lines): the last
    rescue of an operating point (NAME_fresh). The .ic of q / qb (and of oa / ob where a clock is
    high) stays, so every slicer still starts in its stated decision. At ff one lane deck found
    no operating point with the guesses, even with OP_RESCUE, and found it without them and
    without OP_RESCUE (seed mm25's after0 deck in the clean-clone CI run of d146117 from
    2026-12-20T19:07Z; the same deck without that line, build/dev/opfix/c; with OP_RESCUE and
    without the line it failed again, signoff sim run build/dev/so_ff13)."""
    lines = body.split("\n")
    kept = [line for line in lines if not line.startswith(".nodeset v(xsl")]
    if len(kept) == len(lines):
        raise ValueError("without_slicer_guesses: the deck has no .nodeset line of the slicers' nodes")
    return "\n".join(kept)


def run_deck(run, tag, kind, name, build, buffers, clock_of, quadrature, prev, delay_s, extra=()):
    """Run one deck, build(t_stop_s, deck name) its body, to the read READ_AFTER_S after the latest edge
    (delay_s after its tap); when a slicer has not decided by then, once more (NAME_long) with
    READ_AFTER_LONG_S and the full BUFFER_DELAY_MAX_S. The seed's first deck of a kind leaves the
    nodeset. Returns (decisions, waveform, latest clock delay, decks run)."""
    vectors = deck_vectors(buffers, extra)
    tries = [(name, delay_s, READ_AFTER_S), (f"{name}_long", BUFFER_DELAY_MAX_S, READ_AFTER_LONG_S)]
    runs = 0
    for attempt, (deck, delay, read_s) in enumerate(tries):
        done = simulate_with_rescue(run, deck, build(stop_time_s(buffers, quadrature, delay, read_s), deck))
        runs += 1 if done == deck else 2
        make_nodeset(run, tag, kind, done)
        data = blocks_common.read(run, f"{done}.dat", vectors)
        try:
            decisions, latest = read_decisions(run, data, done, clock_of, buffers, quadrature, prev, read_s)
        except Undecided as why:
            if attempt == len(tries) - 1:
                raise
            print(f"{why}: run again", file=sys.stderr)
            continue
        return decisions, data, latest, runs


# ----------------------------------------------------------------------------- one ngspice a seed
def cpu_self_s():
    """CPU seconds of this process alone (the seed's process: its ngspice runs inside it)."""
    me = resource.getrusage(resource.RUSAGE_SELF)
    return me.ru_utime + me.ru_stime


class SeedSpice:
    """A seed's decks in the process's one ngspice (ngspice_shared.Library). Each trial loads the
    circuit of its kind ('lane': lane_deck's circuit, which serves the trim with cal = vdd and
    every series source at 0 V as well as after0 / after1; 'units': unit_deck's), stated previous
    decision and codes (circuit_<tag>_<kind><prev>.sp, in place of the one before, so that its
    operating point starts as a batch deck's), alters its sources
    (the code ties, cal, the series or unit sources: `alter`) and runs the transient, its own
    operating point included; the decisions are read from the vectors in memory as
    read_decisions reads a deck's file. The state (.ic / .nodeset of state_lines) and the DACs'
    bit guesses (dac_guess_lines) are the circuit's.
    Guesses (_guess): the seed's own of the kind ('trim' for the cal-mode trials, 'lane',
    'units') and state, else the run's first seed's of that kind and state, else the seed's own of
    the other state, else (a lane trial) the seed's trim's; the first trial of a seed, kind and
    state writes its node voltages at t = 0 (nodeset_path <tag>_<kind><prev>, as make_nodeset)
    for the trials after it. Each its
    own: with the trim's guesses every after0 trial, and with after0's every after1 trial, went
    to gmin stepping in the library (dev run build/dev/fix1_tt of 2026-12-21; the batch decks'
    after1 did too, CI run of a613b53 at tt).
    A trial whose operating point fails runs as a batch deck (run_deck, with simulate_with_rescue's
    rescues); one in which a slicer has not decided once more with READ_AFTER_LONG_S."""

    def __init__(self, run, tag, clock_of, buffers):
        from benches import ngspice_shared  # noqa: PLC0415
        self.run, self.tag, self.clock_of, self.buffers = run, tag, clock_of, buffers
        self.lib = ngspice_shared.Library.get(run.folder / f"spice_{tag}.log")
        self.loaded = None        # (kind, prev, codes, cm_v, guess file) of the circuit in ngspice
        self.decks = {}           # transient runs by kind (reruns included)
        self.batch_decks = 0      # trials run as batch decks (a failed operating point)

    def control_deck(self, name, body):
        """A deck with a control section of commands only (front_end_deck): its circuit loaded
        (NAME.sp), each control line run as a command, the circuit removed; the printed lines."""
        head, control = body.split("\n.control\n")
        commands = control.split("\n.endc")[0].split("\n")
        if self.loaded is not None:
            self.lib.command("remcirc")
            self.loaded = None
        path = self.run.folder / f"{name}.sp"
        path.write_text(f"* {name} at {self.run.corner}: loaded into the seed's ngspice (shared library)\n"
                        f"{self.run.includes()}{head}\n.end\n")
        self.lib.command(f"source {path}", path.name)
        printed = []
        for line in commands:
            if line.strip():
                printed += self.lib.command(line, path.name)
        self.lib.command("destroy all")
        self.lib.command("remcirc")
        return "\n".join(printed)

    def _circuit(self, kind, prev, codes, cm_v, cal):
        """Load the circuit of this kind, state and codes, with the seed's guesses."""
        guess = self._guess("trim" if cal else kind, prev) if GUESSES["copy"] else None
        key = (kind, prev, tuple(int(c) for c in codes), cm_v, guess)
        if self.loaded is not None:
            self.lib.command("remcirc")
        zeros = [0.0] * SLICERS
        if kind == "lane":
            text = lane_deck(self.run, self.tag, codes, zeros, prev, None, self.buffers, self.clock_of, None, circuit_only=True)
        else:
            text = unit_deck(self.run, self.tag, codes, zeros, cm_v, prev, None, self.buffers, self.clock_of, None,
                             circuit_only=True)
        path = self.run.folder / f"circuit_{self.tag}_{kind}{prev}.sp"
        path.write_text(f"* {path.stem} at {self.run.corner}: loaded into the seed's ngspice (shared library)\n"
                        f"{self.run.includes()}{text}\n" + (f'.include "{guess}"\n' if guess else "") + ".end\n")
        self.lib.command(f"source {path}", path.name)
        self.loaded = key

    def _guess(self, kind, prev):
        """The guesses of this kind ('trim': the lane circuit in cal mode, 'lane', 'units') and
        stated state: the seed's own, else the run's guess seed's (GUESSES["seed"]) of this kind
        and state, else the seed's own of the other state, else (a lane trial) the seed's trim's,
        else the guess seed's of the other state; or None. (Before 2026-12-23 the seed's own of the
        other state and its trim's came before the guess seed's of this kind and state: the first
        after0 trial, from the trim's guesses (the CTLE in cal mode), went to gmin stepping in 23
        of the 30 seeds at tt, the first after1 trial, from after0's, in 26-30 at every corner,
        CI run of b8e8322 of 2026-12-23; a seed's first trim trial, from the guess seed's trim
        guesses, in 1-3 of 30.)"""
        other = GUESSES["seed"] is not None and GUESSES["seed"] != self.tag
        tries = [(self.tag, f"{kind}{prev}")]
        tries += [(GUESSES["seed"], f"{kind}{prev}")] if other else []
        tries += [(self.tag, f"{kind}{1 - prev}")]
        tries += [(self.tag, f"trim{TRIM_PREV}")] if kind == "lane" else []
        tries += [(GUESSES["seed"], f"{kind}{1 - prev}")] if other else []
        for tag, name in tries:
            path = nodeset_path(self.run, tag, name)
            if path.is_file():
                return path
        return None

    def _write_guesses(self, kind, prev, name):
        """The first trial's node voltages at t = 0 as the seed's guesses of this kind, as
        make_nodeset does from a batch deck's file (the guess seed's are the other seeds' too)."""
        nodeset = nodeset_path(self.run, self.tag, f"{kind}{prev}")
        if not GUESSES["copy"] or nodeset.is_file():
            return
        names = [n for n in self.lib.vector_names() if n != "time"]
        values = [self.lib.vector(n)[0] for n in names]
        text = (f"* node voltages at t = 0 of {name}: a starting guess for the operating point\n"
                + nodeset_lines("time " + " ".join(names), "0 " + " ".join(f"{v:.12g}" for v in values)))
        nodeset.parent.mkdir(exist_ok=True)
        spare = nodeset.with_name(f"{nodeset.name}.{os.getpid()}")   # whole or not at all: others may read it
        spare.write_text(text)
        os.replace(spare, nodeset)

    def _alter(self, kind, codes, vin_v, cm_v, cal):
        vdd = self.run.vdd
        for k, code in enumerate(codes):
            for b, bit in enumerate(blocks_common.bits_of(int(code), CODE_BITS)):
                self.lib.command(f"alter vtie_t{k}_{b} dc = {vdd * bit:.9g}")
        if kind == "lane":
            self.lib.command(f"alter vcal dc = {vdd if cal else 0.0:.9g}")
            for k, v in enumerate(vin_v):
                self.lib.command(f"alter vofp{k} dc = {float(v) / 2:.7f}")
                self.lib.command(f"alter vofn{k} dc = {float(v) / 2:.7f}")
        else:
            for k, v in enumerate(vin_v):
                self.lib.command(f"alter vup{k} dc = {cm_v + float(v) / 2:.7f}")
                self.lib.command(f"alter vun{k} dc = {cm_v - float(v) / 2:.7f}")

    def _transient(self, kind, prev, codes, vin_v, cm_v, cal, name, t_stop_s, vectors):
        """One trial: the circuit (loaded if need be), the sources altered, the transient; the
        vectors {name: array}. The seed's first trial of a kind writes its guesses and the
        circuit is loaded again with them before the next."""
        self._circuit(kind, prev, codes, cm_v, cal)
        guesses = "trim" if cal else kind      # the cal-mode trials' guesses apart: their CTLE differs
        first = GUESSES["copy"] and not nodeset_path(self.run, self.tag, f"{guesses}{prev}").is_file()
        self._alter(kind, codes, vin_v, cm_v, cal)
        self.lib.command(f"tran {STEP_S:.1e} {t_stop_s:.6e} 0 {STEP_S:.1e}", name)
        data = {"time": np.array(self.lib.vector("time"))}
        for vector in vectors:
            data[vector] = np.array(self.lib.vector(vector))
        if first:
            self._write_guesses(guesses, prev, name)
        self.lib.command("destroy all")
        return data

    def trial(self, kind, prev, codes, vin_v, cm_v, cal, name, delay_s, extra=()):
        """(decisions, waveform, latest clock delay, runs) of one trial, as run_deck returns them."""
        quadrature = kind == "lane"
        vectors = deck_vectors(self.buffers, extra)
        tries = [(name, delay_s, READ_AFTER_S), (f"{name}_long", BUFFER_DELAY_MAX_S, READ_AFTER_LONG_S)]
        runs = 0
        for attempt, (deck, delay, read_s) in enumerate(tries):
            t_stop_s = stop_time_s(self.buffers, quadrature, delay, read_s)
            try:
                data = self._transient(kind, prev, codes, vin_v, cm_v, cal, deck, t_stop_s, vectors)
                runs += 1
            except sr.BenchError as why:
                if not any(failed in str(why) for failed in OP_FAILED):
                    raise
                print(f"{why}: the trial runs as a batch deck", file=sys.stderr)
                self.lib.command("destroy all")
                return self._batch(kind, prev, codes, vin_v, cm_v, cal, deck, delay, extra, runs + 1)
            try:
                decisions, latest = read_decisions(self.run, data, deck, self.clock_of, self.buffers, quadrature, prev, read_s)
            except Undecided as why:
                if attempt == len(tries) - 1:
                    raise
                print(f"{why}: run again", file=sys.stderr)
                continue
            self.decks[kind] = self.decks.get(kind, 0) + runs
            return decisions, data, latest, runs

    def _batch(self, kind, prev, codes, vin_v, cm_v, cal, name, delay_s, extra, runs_before):
        """A trial whose operating point failed in the seed's ngspice: a batch deck with
        simulate_with_rescue's rescues (run_deck)."""
        quadrature = kind == "lane"

        def build(t_stop_s, deck):
            if kind == "units":
                return unit_deck(self.run, self.tag, codes, vin_v, cm_v, prev, deck, self.buffers, self.clock_of, t_stop_s)
            if cal:
                return trim_deck(self.run, self.tag, codes, deck, self.buffers, self.clock_of, t_stop_s)
            return lane_deck(self.run, self.tag, codes, vin_v, prev, deck, self.buffers, self.clock_of, t_stop_s)
        decisions, data, latest, runs = run_deck(self.run, self.tag, "trim" if cal else kind, f"{name}_batch", build,
                                                 self.buffers, self.clock_of, quadrature, prev, delay_s, extra)
        self.batch_decks += runs
        self.decks[kind] = self.decks.get(kind, 0) + runs_before + runs
        return decisions, data, latest, runs_before + runs
