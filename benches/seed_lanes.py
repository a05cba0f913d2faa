"""Bench lane's seed lanes: which mismatched dies run at which corner (MISMATCH_LANES), the
offsets and blocks a die's training gets from its trim ([O], [S], [C] of benches/mismatch_lane.py's
docstring), and the dies' side processes (start, finish, stop: each runs benches/mismatch_lane.py
--seed-job in a process of its own, benches/jobs.py)."""

import pathlib

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent

from benches import spice_run as sr  # noqa: E402
from benches import jobs  # noqa: E402   (the seed lanes as side processes)

SEED_SCRIPT = HERE / "mismatch_lane.py"   # the die's steps, run as a process (never imported)


THR_ZERO_CODE = 128
OUTER_SLICERS = (0, 2, 4, 6)     # k = 4 ph + s: s = 0 the low, 2 the high data slicer
# The seeds, from bench slicer_offset's 30, chosen by the lane's own least margin over the corners:
# the design run benches/die_screen.py (build/dev/d6_screen of 2026-12-21, on main's circuits at
# a2cd2dc) predicted each seed's least sampling margin at ff, tt and ss from the die's own front end
# and the skew of its phase-B clock, and every seed predicted least at ff (32.99-35.07 mV over the
# 30 seeds there; the nominal lane 34.38); these are the three lowest, each at ff: (tag, seed, corner).
# (Before the die screen: mm15, mm24 and mm01 at ss, the largest CTLE offsets of each sign and the largest
# slicer offset, chosen by the codes left beyond the outer thresholds.)
MISMATCH_LANES = (("mm07", 7, "ff"),    # 32.99 mV predicted: phase B 3.07 ps late of c0 + T/2
                  ("mm01", 1, "ff"),    # 33.25 mV: 2.96 ps; also the largest slicer-and-DAC offset
                  ("mm10", 10, "ff"))   # 33.41 mV: 2.51 ps


def seeds_at(run):
    """[(tag, seed)] of MISMATCH_LANES at this run's corner; none when the run's wire load is not the
    corner's own (the run with every wire load doubled is a stretch row of the nominal lane)."""
    nominal = sr.corner(run.corner).get("params", {}).get("cwire")
    if nominal is not None and float(run.params.get("cwire", nominal)) != float(nominal):
        return []
    return [(tag, seed) for tag, seed, corner in MISMATCH_LANES if corner == run.corner]


def plant_offsets_v(zero_codes, thr_offset_v, thr_v_per_code):
    """[O]: the plant's slicer offsets that put its trimmed state at the transistors' zero codes."""
    if len(zero_codes) != 8 or not all(isinstance(z, (int, np.integer)) and 0 <= z <= 255 for z in zero_codes):
        raise ValueError(f"zero_codes must be 8 codes 0 ... 255, not {zero_codes!r}")
    if not thr_v_per_code > 0:
        raise ValueError(f"thr_v_per_code must be positive, not {thr_v_per_code!r}")
    return [thr_offset_v + (int(z) - THR_ZERO_CODE + 0.5) * thr_v_per_code for z in zero_codes]


def trim_cal_offset_v(trim_record, tag):
    """v_cal of [S]: the CTLE's cal-mode output offset, v(sp) - v(sn) at t = 0 of each of the trim's
    trials (tb/offset_trim_cosim.py records it a step), their median."""
    steps = trim_record["seeds"][tag].get("steps", [])
    values = [float(step["cal_offset_mv"]) * 1e-3 for step in steps if "cal_offset_mv" in step]
    if not values or not all(np.isfinite(values)):
        raise sr.BenchError(f"seed {tag}: the trim's record holds no cal-mode CTLE offset (steps: {len(steps)})")
    return float(np.median(values))


def own_offsets_v(trim_offsets_v, cal_offset_v):
    """[S]: the slicers' own offsets, the trim's [O] less the CTLE's cal-mode offset."""
    if len(trim_offsets_v) != 8 or not np.isfinite(cal_offset_v):
        raise ValueError(f"own_offsets_v needs 8 offsets and a finite cal offset, not {trim_offsets_v!r}, {cal_offset_v!r}")
    return [float(o) - float(cal_offset_v) for o in trim_offsets_v]


def training_blocks(blocks, cal_offset_v):
    """[C]: the die's blocks for its training, the pulse's DC term less the CTLE's cal-mode offset
    (which the plant's slicers hold, [O]) at every boost code the record holds: the top level's
    (front_end.dc_v, at the record's own code) and each front_end.boosts entry's, which the plant's
    boost tables and the training's boost search read (model/pulse.py boost_record); every other
    record as measured. Correcting the top level alone left codes 0, 1 and 3 with the CTLE's offset
    twice (dc_v_k + v_cal + s_k at the model's slicers; failure note "Mismatched lanes: the CTLE's
    offset twice at the other boost codes"). A record with a drift record is refused: its nodes'
    DC terms are at other supplies and temperatures, where the trim's v_cal is not measured."""
    if not np.isfinite(cal_offset_v):
        raise ValueError(f"training_blocks needs a finite cal-mode offset, not {cal_offset_v!r}")
    if blocks.get("drift") is not None:
        raise ValueError("training_blocks: the die's record holds a drift record, whose DC terms [C] cannot correct")
    fe = blocks["front_end"]
    front = dict(fe, dc_v=float(fe["dc_v"]) - float(cal_offset_v))
    if "boosts" in fe:
        front["boosts"] = [dict(record, dc_v=float(record["dc_v"]) - float(cal_offset_v)) for record in fe["boosts"]]
    return dict(blocks, front_end=front)


def outer_spare(thr_codes):
    """The least number of DAC codes beyond an outer data slicer's threshold (either end)."""
    return min(min(thr_codes[k], 255 - thr_codes[k]) for k in OUTER_SLICERS)


def start(run):
    """Start the seed processes of this run's corner (seeds_at), each in its folder <tag>/ of the
    run (benches/jobs.py); [(tag, process, out path)]."""
    started = []
    for tag, seed in seeds_at(run):
        process, out = jobs.start(run, tag, SEED_SCRIPT, "--seed-job", {"tag": tag, "seed": seed}, "seed.json")
        started.append((tag, process, out))
    return started


def finish(started):
    """Wait for the seed processes; {<tag>_<figure>: value}. A seed that failed raises BenchError."""
    return jobs.finish(started, "the lane on a mismatched die")


def stop(started):
    """End the seed processes that still run (the bench failed before collecting them)."""
    jobs.stop(started)
