"""Every block measurement of the model at one corner: blocks.json (docs/model-interface.md).

measure_blocks(run) -> dict calls the measurement functions of benches/blocks and writes
run.folder/blocks.json (exactly the keys of docs/model-interface.md) and
run.folder/blocks_detail.json (what each record rests on: lock band and vctl, thresholds a code,
fit errors, the CPU seconds of each part; not read by the model).

Order (one ngspice at a time, so that each part's CPU is its own): ring, ring_jitter (at the ring's
lock band and vctl; with the PLL step, bench model's: ring.jitter, the budget's ring term), front_end, slicer (at
the front end's common mode), slicer_noise (with the PLL step, bench model's: slicer.noise_*, the
budget's slicer noise and trim residual; benches/blocks/slicer_noise.py), loop_filter, rotator (at
the ring's lock vctl), rotator_law (bench model's, below), pll_step (at the
ring's lock band and vctl, the lock point from the rotator at pll_step.CODE).
measure_blocks(run, pll_step_response=False) leaves the last one out (bench lane: no lane row
reads the PLL's step response, and it cost about 125 CPU seconds a corner): its
blocks.json then holds "omitted": ["pll_step"] and no pll_step (model/blocks.py OMITTABLE).
measure_blocks(run, rotator_law=True) (bench model only: the budget's rotator INL and DNL) adds
the part "rotator_law" after the rotator, at the ring's lock vctl (the ring part's own, no second
ring search): bench rotator's 256-code deck (rotator.measure_rotator_law: the same functions,
settings and figures, one chunk), written as rotator.law; bench lane's record holds none (no lane
row reads the budget), and pays nothing for it. At tt it took 440 CPU s (108,797 time points) and
read inl_max_lsb 2.405, dnl_max_lsb 1.021 at vctl 0.3398 V, its leads within 0.04 ps of bench
rotator's at 0.3390 V after their common shift (signoff sim run build/dev/r256_model_tt of
2026-12-22 against bench rotator's signoff sim run /work/diag_timing/rot_tt of 2026-12-22).
measure_blocks(run, drift_corners=True) (bench model only: its drift tour) adds the "drift"
record last: the front end, the slicer's threshold law, the pump's current and the ring at the
corners of the operating box (benches/blocks/drift.py); no lane row reads it.
CPU: the ngspice children's user + system time (resource.getrusage) of each part, printed and
kept in blocks_detail.json: a benchmark against the model bench's target of 10 CPU minutes a
corner, written in the datasheet, not a timed test (the runs are sized by counts).

Measured (build/dev/h6/blocks_{tt,ss,ff}_final3, 2026-12-19, a loaded machine): 351 / 350 / 357
CPU seconds at tt / ss / ff (ring 65-77, front_end 43-46, slicer 22-24, loop_filter 0.1,
rotator 80-99, pll_step 122-127); the same runs have varied by up to 30 % a part with the load.
slicer_noise (bench model's) took 56 CPU seconds at tt in the signoff sim run build/dev/sn_model_tt
of 2026-12-22 (blocks 457 CPU seconds in all there), 57-58 at ss and ff in its design runs
build/dev/sn_dev/ss and ff of that day.

Usage (dev runs): measure_all.py --corner tt --out DIR [--pll-periods N]
Under signoff, a bench calls measure_blocks(spice_run.signoff_run(BENCH)).
"""

import argparse
import json
import pathlib
import sys
import time

BLOCKS = pathlib.Path(__file__).resolve().parent

from benches.blocks import common  # noqa: E402
from benches.blocks import drift  # noqa: E402
from benches.blocks import front_end  # noqa: E402
from benches.blocks import loop_filter  # noqa: E402
from benches.blocks import pll_step  # noqa: E402
from benches.blocks import ring_jitter  # noqa: E402
from benches.blocks import ring_osc  # noqa: E402
from benches.blocks import rotator  # noqa: E402
from benches.blocks import slicer  # noqa: E402
from benches.blocks import slicer_noise  # noqa: E402
from benches import spice_run  # noqa: E402

CELLS = common.MEASURE_CELLS


def _to_stderr(text):
    print(text, file=sys.stderr, flush=True)


def measure_blocks(run, pll_periods=pll_step.STEP_PERIODS, say=_to_stderr, pll_step_response=True, drift_corners=False,
                   ring_jitter_run=None, slicer_noise_run=None, rotator_law=False):
    """blocks.json of this run (its corner, header and netlist) in run.folder; returns the dict.
    say: where the progress lines go (stderr by default: a command bench's stdout carries its
    'name = number' figures only). pll_step_response False: no PLL step run, and the record
    says so ("omitted": ["pll_step"]). drift_corners: the "drift" record too (drift.py).
    ring_jitter_run: the ring's random jitter at the lock point (ring_jitter.py, ring.jitter, a
    budget term); None: with the PLL step (bench model's record holds both, bench lane's neither:
    no lane row reads the budget). slicer_noise_run: the slicer's input-referred noise
    (slicer_noise.py, slicer.noise_*, the budget's slicer and trim terms), right after the slicer
    at its threshold and the front end's common mode; None: with the PLL step, as ring_jitter_run.
    rotator_law: the part rotator_law, rotator.law (the budget's rotator INL and DNL from all 256
    codes; rotator.measure_rotator_law)."""
    records, detail, cpu = {}, {}, {}
    wall_start = time.time()

    def part(name, function, what):
        before = common.children_cpu_s()
        records[name] = function()
        detail[name] = getattr(what, "detail", {})
        cpu[name] = common.children_cpu_s() - before
        say(f"{name}: {cpu[name]:.0f} CPU seconds")

    part("ring", lambda: ring_osc.measure_ring(run), ring_osc.measure_ring)
    lock = detail["ring"]
    if pll_step_response if ring_jitter_run is None else ring_jitter_run:
        part("ring_jitter", lambda: ring_jitter.measure_ring_jitter(run, lock["lock_band"], lock["lock_vctl_v"],
                                                                    1 / lock["lock_f_hz"]), ring_jitter.measure_ring_jitter)
        records["ring"]["jitter"] = records.pop("ring_jitter")
    part("front_end", lambda: front_end.measure_front_end(run), front_end.measure_front_end)
    part("slicer", lambda: slicer.measure_slicer(run, records["front_end"]["cm_v"]), slicer.measure_slicer)
    if pll_step_response if slicer_noise_run is None else slicer_noise_run:
        part("slicer_noise", lambda: slicer_noise.measure_slicer_noise(run, records["front_end"]["cm_v"],
                                                                       records["slicer"]["thr_offset_v"]),
             slicer_noise.measure_slicer_noise)
        records["slicer"].update(records.pop("slicer_noise"))
    part("loop_filter", lambda: loop_filter.measure_loop_filter(run), loop_filter.measure_loop_filter)
    part("rotator", lambda: rotator.measure_rotator(run, lock["lock_vctl_v"]), rotator.measure_rotator)
    if rotator_law:
        part("rotator_law", lambda: rotator.measure_rotator_law(run, lock["lock_vctl_v"]), rotator.measure_rotator_law)
        records["rotator"]["law"] = records.pop("rotator_law")
    if pll_step_response:
        part("pll_step", lambda: pll_step.measure_pll_step(run, lock["lock_band"], lock["lock_vctl_v"], records["rotator"],
                                                           detail["rotator"], periods=pll_periods), pll_step.measure_pll_step)
    blocks = {"corner": run.corner, "vdd_v": float(run.vdd), "temp_c": float(run.temp),
              "cwire_f": float(run.params["cwire"]), "ui_s": common.UI_S}
    if drift_corners:
        part("drift", lambda: drift.measure_drift(run, {**blocks, **records}, detail, say=say), drift.measure_drift)
    total_cpu = sum(cpu.values())
    for key in ("front_end", "slicer", "ring", "rotator", "loop_filter", "pll_step", "drift"):
        if key in records:
            blocks[key] = records[key]
    if not pll_step_response:
        blocks["omitted"] = ["pll_step"]
    detail["cpu_s"] = {"total": total_cpu, **cpu}
    detail["wall_s"] = time.time() - wall_start
    (run.folder / "blocks.json").write_text(json.dumps(_plain(blocks), indent=1) + "\n")
    (run.folder / "blocks_detail.json").write_text(json.dumps(_plain(detail), indent=1) + "\n")
    say(f"blocks: {total_cpu:.0f} CPU seconds of ngspice in all")
    return blocks


def _plain(value):
    """numpy scalars and arrays as plain JSON numbers and lists."""
    import numpy as np
    if isinstance(value, dict):
        return {str(k): _plain(v) for k, v in value.items()}
    if isinstance(value, (list, tuple)):
        return [_plain(v) for v in value]
    if isinstance(value, np.ndarray):
        return [_plain(v) for v in value.tolist()]
    if isinstance(value, np.generic):
        return value.item()
    return value


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", required=True)
    parser.add_argument("--pll-periods", type=int, default=pll_step.STEP_PERIODS)
    args = parser.parse_args()
    run = spice_run.dev_run(args.corner, pathlib.Path(args.out), CELLS)
    blocks = measure_blocks(run, args.pll_periods)
    print(f"wrote {run.folder / 'blocks.json'} ({', '.join(k for k in blocks)})")


if __name__ == "__main__":
    spice_run.main_guard(main, "measure_all")
