"""The offset trim against the transistors, and the bisections of a seed's thresholds.

One seed's chain (SeedChain) runs inside the trim's co-simulation (tb/offset_trim_cosim.py: the
RTL offset_trim in Icarus under cocotb, one copy a seed): the front end's operating points, one
transistor trial each time the RTL's trial codes change (decide), then after done_o the lane's
and the units' bisections (after_trim, Bisection). Bench slicer_offset runs the whole chain of
each of its seeds (run_seed); bench lane's mismatched dies run the trim alone (run_trim). Why the
trim is co-simulated and not one closed deck, and the bisections' windows: benches/slicer_offset.py's
docstring ("Why not one closed deck", "Offsets").
"""

import concurrent.futures
import json
import pathlib
import shutil
import sys
import xml.etree.ElementTree as ET

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent

from benches import spice_run as sr  # noqa: E402
from benches import cores  # noqa: E402   (the project's core budget: how many seeds' processes at once)
from benches import jobs  # noqa: E402   (run_record, run_from_record: a job file's run)

from benches.mismatch import SLICERS  # noqa: E402
from benches.offset_decks import BUFFER_DELAY_MAX_S, GUESSES, TRIM_PREV, ZERO_CODE, delay_allowance_s, front_end, lane_clocks  # noqa: E402
from benches.offset_figures import resolution_mv  # noqa: E402
from benches.offset_spice import SeedSpice, cpu_self_s  # noqa: E402

ROOT = sr.ROOT

BEFORE_SPAN_V = 0.4             # before0: +-400 mV around 0 ...
BEFORE_STEPS = 11               # ... 0.39 mV (9 steps, 1.56 mV, put up to 0.8 mV of error into a memory of 0)
AFTER0_BELOW_V = 0.005          # after0 (lane): the offset sought from -5 mV ...
AFTER0_ABOVE_V = 0.002          # ... to +2 mV (the trim decks put it in [-1 code, 0)) ...
AFTER_STEPS = 4                 # ... 0.44 mV
HYST_SPAN_V = 0.002             # before1 and after1: T1 sought within T0 +-2 mV (the slicer has no
HYST_STEPS = 4                  # memory now, so T1 lies on both sides of T0) ... 0.25 mV
WIDE_STEPS = 10                 # a window's threshold at its end: +-BEFORE_SPAN_V again, 0.78 mV
# Narrow windows first, each at its pass's resolution (a threshold at a narrow window's end is
# sought again over the full window above): fewer trials a seed, the same resolutions.
# Each narrow window is a run of the full window's own final intervals (its ends on the full
# bisection's grid), so that a threshold inside it ends in the very interval that the full search
# would give: the same estimate.
AFTER0_NARROW_BELOW_V = 0.0028125  # after0: -2.8125 ... +0.6875 mV, 3 steps, 0.4375 mV (the trim puts
AFTER0_NARROW_ABOVE_V = 0.0006875  # it within one code, 2.0-2.3 mV, below 0)
AFTER_NARROW_STEPS = 3
HYST_NARROW_V = 0.0005            # before1 / after1: T0 +-0.5 mV, 2 steps, 0.25 mV (|T1 - T0| <= 0.125 mV
HYST_NARROW_STEPS = 2             # at tt and ff, one of 240 at 0.375 mV at ss, in the CI run of b8e8322
                                  # of 2026-12-23; T0 +-1 mV in 3 steps before 2026-12-23)
BEFORE_NARROW_SPAN_V = 0.0125     # before0: unit_threshold_guess_v +-12.5 mV (on the grid), 6 steps, 0.39 mV
BEFORE_NARROW_STEPS = 6           # (the guess was off by at most 5.4 mV there; +-50 mV in 8 steps before 2026-12-23)
DAC_STEP_GUESS_PER_VDD = 2 * 0.3843 / 256   # the DAC's step over vdd for the guess: 2 a / 256, the attenuation
                                  # a of circuits/thr_dac.sp (2.00 / 2.10 / 2.21 mV at ss / tt / ff; measured
                                  # at the slicer input 1.99 / 2.11 / 2.29, dac_step_mv of that run)

WORD_CLOCK_PS = 2000            # the logic's word clock (500 MHz)
MAX_WORD_CLOCKS = 1000          # the trim must finish within this (count)

NARROW = {"first": True}        # --full-windows (a dev check): every bisection over its full window

# a run as JSON and back (a job file's record): benches/jobs.py, where every side process of a bench takes it
run_record = jobs.run_record
run_from_record = jobs.run_from_record


class SeedChain:
    """One seed's whole chain in one process and one ngspice (SeedSpice), inside the trim's
    co-simulation (tb/offset_trim_cosim.py, one offset_trim copy): at its start the front end's
    operating points (front_end); decide({tag: codes}) runs one trim trial at the RTL's trial
    codes and returns {tag: (8 decisions, cal-mode CTLE offset in V)}; after_trim(zero codes)
    runs the lane's and the units' bisections (after0, after1, before0, before1, Bisection) and
    returns their thresholds, resolutions, trial counts and CPU seconds by part (this process's
    own: its ngspice runs inside it)."""

    def __init__(self, job):
        self.run = run_from_record(job["run"])
        if len(job["seeds"]) != 1:
            raise ValueError(f"a seed's chain runs one seed, not {len(job['seeds'])}")
        self.tag = job["seeds"][0][0]
        self.tags = [self.tag]
        GUESSES["copy"] = bool(job.get("guesses", True))
        GUESSES["seed"] = job.get("guess_seed")
        NARROW["first"] = bool(job.get("narrow", True))
        self.clock_of, self.buffers = lane_clocks()
        self.spice = SeedSpice(self.run, self.tag, self.clock_of, self.buffers)
        self.fe = front_end(self.run, self.tag, self.spice)
        self.cpu = {"front_end": cpu_self_s()}
        self.count = 0
        self.delay = None
        self.decks = 0

    def decide(self, codes_by_tag):
        if set(codes_by_tag) != {self.tag}:
            raise ValueError(f"seed {self.tag}'s chain got codes of {sorted(codes_by_tag)}")
        codes = [int(c) for c in codes_by_tag[self.tag]]
        name = f"trim_{self.tag}_{self.count:02d}"
        delay = BUFFER_DELAY_MAX_S if self.delay is None else self.delay
        decisions, data, latest, runs = self.spice.trial("lane", TRIM_PREV, codes, [0.0] * SLICERS, None, True, name, delay,
                                                         ("v(sp)", "v(sn)"))
        if self.delay is None:
            self.delay = delay_allowance_s(latest)
        self.count += 1
        self.decks += runs
        return {self.tag: (decisions, float(data["v(sp)"][0] - data["v(sn)"][0]))}

    def after_trim(self, zero):
        """The bisections at this seed's zero codes (the RTL's): {thresholds V by pass, resolution_v
        by pass, decks by kind, cpu_s by part, front end}."""
        tag = self.tag
        self.cpu["trim"] = cpu_self_s() - self.cpu["front_end"]
        self.spice.decks["trim"] = self.spice.decks.pop("lane", 0)
        bis = Bisection(self.run, self.spice, self.clock_of, self.buffers)
        bis.delay[(tag, "lane")] = self.delay      # the trim's trials: the same circuit and clocks
        cpu0 = cpu_self_s()
        full = np.ones(SLICERS)
        a0 = bis.search_narrow_first("after0", "lane", 0, {tag: (zero, None, -AFTER0_NARROW_BELOW_V * full,
                                                                 AFTER0_NARROW_ABOVE_V * full)}, AFTER_NARROW_STEPS,
                                     {tag: (zero, None, -AFTER0_BELOW_V * full, AFTER0_ABOVE_V * full)}, AFTER_STEPS)
        a1 = bis.search_narrow_first("after1", "lane", 1, {tag: (zero, None, a0[tag] - HYST_NARROW_V, a0[tag] + HYST_NARROW_V)},
                                     HYST_NARROW_STEPS, {tag: (zero, None, a0[tag] - HYST_SPAN_V, a0[tag] + HYST_SPAN_V)},
                                     HYST_STEPS)
        cpu1 = cpu_self_s()
        self.cpu["lane"] = cpu1 - cpu0
        base = [ZERO_CODE] * SLICERS
        cm = self.fe["data_cm_v"]
        lo = on_grid_v(np.clip(unit_threshold_guess_v(self.fe["cal_offset_v"], zero, self.run.vdd) - BEFORE_NARROW_SPAN_V,
                               -BEFORE_SPAN_V,
                               BEFORE_SPAN_V - 2 * BEFORE_NARROW_SPAN_V), -BEFORE_SPAN_V, 2 * BEFORE_SPAN_V / 2 ** BEFORE_STEPS)
        b0 = bis.search_narrow_first("before0", "units", 0, {tag: (base, cm, lo, lo + 2 * BEFORE_NARROW_SPAN_V)},
                                     BEFORE_NARROW_STEPS,
                                     {tag: (base, cm, -BEFORE_SPAN_V * full, BEFORE_SPAN_V * full)}, BEFORE_STEPS)
        b1 = bis.search_narrow_first("before1", "units", 1, {tag: (base, cm, b0[tag] - HYST_NARROW_V, b0[tag] + HYST_NARROW_V)},
                                     HYST_NARROW_STEPS, {tag: (base, cm, b0[tag] - HYST_SPAN_V, b0[tag] + HYST_SPAN_V)},
                                     HYST_STEPS)
        self.cpu["units"] = cpu_self_s() - cpu1
        if self.spice.loaded is not None:
            self.spice.lib.command("remcirc")
            self.spice.loaded = None
        decks = dict(self.spice.decks)
        return {"front_end": self.fe, "after0_v": a0[tag].tolist(), "after1_v": a1[tag].tolist(),
                "before0_v": b0[tag].tolist(), "before1_v": b1[tag].tolist(), "resolution_v": bis.resolution_v,
                "decks": decks, "batch_decks": self.spice.batch_decks, "cpu_s": self.cpu}


def run_seed(run, tag, seed, folder, chain=True):
    """Seed `tag`'s chain (SeedChain: the front end, offset_trim in Icarus under cocotb against the
    seed's trim trials, with `chain` the bisections) in one process, which holds one core of the
    project's budget from its start to its end (tb/cocotb_run.py run_test; its ngspice runs inside
    it); the co-simulation's record, its "chain" the bisections' results."""
    job = {"run": run_record(run), "seeds": [[tag, seed]], "jobs": 1, "guesses": GUESSES["copy"], "guess_seed": GUESSES["seed"],
           "narrow": NARROW["first"], "chain": chain}
    return cosim(job, folder)


def run_chains(run, seeds):
    """Each seed's chain in one process and one ngspice (run_seed: the front end, the trim, the RTL
    against the seed's trial codes, the lane's and the units' bisections); {tag: the
    co-simulation's record}. As many seeds' processes run at once as the project's core budget
    has free cores (benches/cores.py: each waits for one, and the model's process holds one).
    The guess seed, the list's first, runs alone before the others: its guesses of every kind and
    state are written before any other seed's first trial takes them (GUESSES["seed"]), so that no
    seed's decks start from a state that depends on the order of the processes."""
    def chain(item):
        tag, seed = item
        return tag, run_seed(run, tag, seed, run.folder / "cosim" / tag)
    GUESSES["seed"] = seeds[0][0]
    records = dict([chain(seeds[0])])
    with concurrent.futures.ThreadPoolExecutor(max_workers=cores.budget()) as pool:
        records.update(pool.map(chain, seeds[1:]))
    return records


def run_trim(run, seeds, jobs, folder):
    """The trim alone of one seed (seeds: [(tag, seed)], jobs: 1; benches/mismatch_lane.py's
    step 1): run_seed without the bisections; the co-simulation's record ("seeds": {tag:
    {"zero", "fail", "steps"}}, "decks")."""
    if len(seeds) != 1 or jobs != 1:
        raise ValueError(f"the trim runs one seed in one process (SeedChain), not {len(seeds)} seeds on {jobs} jobs")
    (tag, seed), = seeds
    return run_seed(run, tag, seed, folder, chain=False)


def cosim(job, folder):
    """Build tb/offset_trim_lockstep.sv (one offset_trim a seed of job["seeds"]) and run
    tb/offset_trim_cosim.py in folder (emptied first); the record it writes, checked."""
    from cocotb_tools.runner import get_runner  # noqa: PLC0415
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise sr.BenchError(f"{tool} is not on PATH: the RTL offset_trim cannot run")
    if not job.get("seeds"):
        raise ValueError("the co-simulation needs at least one seed")
    folder = pathlib.Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    job = dict(job, word_clock_ps=WORD_CLOCK_PS, max_word_clocks=MAX_WORD_CLOCKS, out=str(folder / "trim.json"))
    job_path = folder / "job.json"
    job_path.write_text(json.dumps(job, indent=1))
    seeds = job["seeds"]
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / "offset_trim.sv", ROOT / "tb" / "offset_trim_lockstep.sv"],
                 hdl_toplevel="offset_trim_lockstep", parameters={"Seeds": len(seeds)}, build_dir=folder / "sim_build",
                 timescale=("1ps", "1ps"), always=True, log_file=folder / "build.log")
    from tb.cocotb_run import run_test
    xml = folder / "results.xml"
    run_test(runner, test_module="tb.offset_trim_cosim", hdl_toplevel="offset_trim_lockstep", test_dir=folder,
             results_xml=str(xml), extra_env={"SLICER_OFFSET_JOB": str(job_path)}, log_file=folder / "sim.log",
             timescale=("1ps", "1ps"))
    path = pathlib.Path(job["out"])
    record = json.loads(path.read_text()) if path.is_file() else None
    if record is None or record.get("error"):
        why = record["error"] if record else "it wrote no trim.json"
        raise sr.BenchError(f"the offset_trim co-simulation failed: {why}; see {folder / 'sim.log'}")
    if not xml.is_file():
        raise sr.BenchError(f"the offset_trim co-simulation wrote no {xml}; see {folder / 'sim.log'}")
    cases = ET.parse(xml).getroot().findall(".//testcase")
    if len(cases) != 1 or cases[0].find("failure") is not None or cases[0].find("error") is not None:
        raise sr.BenchError(f"the offset_trim co-simulation test failed; see {folder / 'sim.log'}")
    missing = [tag for tag, _ in seeds if tag not in record.get("seeds", {})]
    if missing:
        raise sr.BenchError(f"the co-simulation has no result for seeds {missing}")
    return record


# ----------------------------------------------------------------------------- thresholds
class Bisection:
    """Bisections of one seed's eight slicers in lockstep, each trial one transient of the seed's
    ngspice (spice: a SeedSpice, or anything with its trial()): kind 'units' (unit_deck's circuit:
    the window is of the units' input differential) or 'lane' (lane_deck's, cal = 0: of the series
    offset sources, cm_v unused)."""

    def __init__(self, run, spice, clock_of, buffers):
        self.run, self.spice, self.clock_of, self.buffers = run, spice, clock_of, buffers
        self.decks = {}
        self.delay = {}
        self.resolution_v = {}

    def search(self, name, kind, prev, windows, steps):
        """windows: {tag: (codes, cm_v, lo_v (8), hi_v (8))}. Returns {tag: (thresholds V (8),
        at_end bool (8): the search never left one end of its window)}."""
        if kind not in ("units", "lane"):
            raise ValueError(f"kind must be 'units' or 'lane', not {kind!r}")
        extra = ("v(sp)", "v(sn)") if kind == "lane" else ()
        if steps < 1:
            raise ValueError(f"a bisection needs at least one step, not {steps}")
        lo = {tag: np.array(w[2], float) for tag, w in windows.items()}
        hi = {tag: np.array(w[3], float) for tag, w in windows.items()}
        lo0 = {tag: v.copy() for tag, v in lo.items()}
        hi0 = {tag: v.copy() for tag, v in hi.items()}
        for tag in windows:
            if lo[tag].shape != (SLICERS,) or hi[tag].shape != (SLICERS,) or np.any(hi[tag] <= lo[tag]):
                raise ValueError(f"{name}: seed {tag} needs {SLICERS} windows with hi > lo")
        for step in range(steps):
            for tag in windows:
                codes, cm_v, _, _ = windows[tag]
                mid = (lo[tag] + hi[tag]) / 2
                deck = f"{name}_{tag}_{step:02d}"
                decisions, _, latest, runs = self.spice.trial(kind, prev, codes, mid, cm_v, False, deck,
                                                              self.delay.get((tag, kind), BUFFER_DELAY_MAX_S), extra)
                above = np.array(decisions)
                hi[tag] = np.where(above, mid, hi[tag])     # decided 1: the threshold lies below mid
                lo[tag] = np.where(above, lo[tag], mid)
                self.delay.setdefault((tag, kind), delay_allowance_s(latest))
                self.decks[kind] = self.decks.get(kind, 0) + runs
            print(f"{name}: step {step + 1}/{steps}", file=sys.stderr)
        out = {}
        for tag in windows:
            out[tag] = ((lo[tag] + hi[tag]) / 2, (hi[tag] == hi0[tag]) | (lo[tag] == lo0[tag]))
            width = float(np.max(hi0[tag] - lo0[tag])) / 2 ** steps
            self.resolution_v[name] = max(self.resolution_v.get(name, 0.0), width)
        return out

    def search_with_fallback(self, name, kind, prev, windows, steps):
        """search(); seeds with a threshold at a window's end are searched again over
        +-BEFORE_SPAN_V (WIDE_STEPS); a threshold still at the end is an error."""
        found = self.search(name, kind, prev, windows, steps)
        again = [tag for tag in windows if np.any(found[tag][1])]
        if again:
            print(f"{name}: seeds {again} searched again over +-{BEFORE_SPAN_V * 1e3:.0f} mV", file=sys.stderr)
            wide = {tag: (windows[tag][0], windows[tag][1], np.full(SLICERS, -BEFORE_SPAN_V), np.full(SLICERS, BEFORE_SPAN_V))
                    for tag in again}
            found.update(self.search(f"{name}wide", kind, prev, wide, WIDE_STEPS))
            ends = [tag for tag in again if np.any(found[tag][1])]
            if ends:
                raise sr.BenchError(f"{name}: seeds {ends} have a slicer threshold beyond +-{BEFORE_SPAN_V * 1e3:.0f} mV")
        return {tag: value[0] for tag, value in found.items()}

    def search_narrow_first(self, name, kind, prev, narrow, narrow_steps, windows, steps):
        """search() over the narrow windows first (narrow_steps, the same resolution as the full
        windows' `steps`); a seed with a threshold at a narrow window's end is searched again over
        its full window (NAME_full, search_with_fallback: and then wide). {tag: thresholds V}.
        With NARROW["first"] false (--full-windows) search_with_fallback over the full windows."""
        if not NARROW["first"]:
            return self.search_with_fallback(name, kind, prev, windows, steps)
        found = self.search(name, kind, prev, narrow, narrow_steps)
        again = [tag for tag in narrow if np.any(found[tag][1])]
        out = {tag: value[0] for tag, value in found.items()}
        if again:
            print(f"{name}: seeds {again} searched again over their full windows", file=sys.stderr)
            out.update(self.search_with_fallback(f"{name}_full", kind, prev, {tag: windows[tag] for tag in again}, steps))
        return out

    def resolution_mv(self, *names):
        """The coarsest resolution of these passes (and of their wide searches), mV."""
        return resolution_mv([self.resolution_v], names)


def unit_threshold_guess_v(cal_offset_v, zero_codes, vdd_v):
    """The centre of before0's narrow windows: each unit's threshold at code 128 as the trim's zero
    code z_k predicts it. The trim keeps the largest code that decides 1 in cal mode, so the
    slicer's threshold after trim lies about half a step below the cal-mode CTLE offset, and
    code 128 moves it by (128 - z_k) steps of the DAC at this vdd:
    T_k = cal_offset + DAC_STEP_GUESS_PER_VDD vdd (127.5 - z_k). Off by the step's error at the
    slicer input (up to 0.08 mV x 50 codes at ff) plus the units' and lane's difference (up to
    5 mV): -3.6 ... +3.8 / -2.9 ... +3.6 / -5.4 ... +5.4 mV at ss / tt / ff over the 240 slicers
    of the CI run of b8e8322 (2026-12-23), inside BEFORE_NARROW_SPAN_V."""
    if len(zero_codes) != SLICERS:
        raise ValueError(f"need {SLICERS} zero codes, got {len(zero_codes)}")
    if not vdd_v > 0:
        raise ValueError(f"vdd must be positive, not {vdd_v!r}")
    step_v = DAC_STEP_GUESS_PER_VDD * vdd_v
    return cal_offset_v + step_v * (ZERO_CODE - 0.5 - np.array(zero_codes, float))


def on_grid_v(v, origin_v, width_v):
    """v moved down to the nearest boundary origin_v + i width_v of a full bisection's intervals."""
    return origin_v + np.floor((np.asarray(v, float) - origin_v) / width_v + 1e-9) * width_v
