"""Design run: which mismatched dies bench lane should run, from a screen of bench slicer_offset's
seeds at tt, ss and ff.

Bench lane's dies (benches/mismatch_lane.py) are trained on the model of their own measured blocks
and then run on their transistors; their least sampling margin is what the dies' rows judge. This
screen predicts that margin for every seed at every corner at a fraction of a die's cost (36 CPU
s a seed and corner on average in build/dev/d6_screen of 2026-12-21, against 1300-1700 for a die's
lane), from the two parts of the die that set
it and that the training on the die's own model cannot take out:

  1. The die's front end (every transistor of its bias, rx_term and CTLE carrying the die's
     delvtrand draw, exactly as bench lane's die has them: mismatch.die_files): its PRBS7
     transient (benches/blocks/front_end.py pulse_run: the transmitter, the channel, the AC
     coupling, the eight slicers' inputs as their measured capacitance), and the pulse fitted to it
     (front_end.pulse_figures). The die's model places its data instants at the CDR's lock point on
     that pulse, t_L (model/pulse.py [L]), and its thresholds at the training's centring rule on the
     model's own samples there (the outer thresholds midway between the medians of their two levels,
     rtl/train_seq.sv, "Centring"; the middle midway between the outer ones: the middle and edge
     correction by the mean of the outer centres' offsets). The margins are then read on the
     transistor transient's own samples (its nonlinearity and the CTLE offset's compression of one
     side included), not on the fit.
  2. The die's clocking as far as the die's model cannot carry it. The model's phase A samples at
     c0, which also clocks div2 #1 and so times I (circuits/div2.sp: i changes after ckp = c0
     rises, and div2 #2 follows i), so the PLL's lock, and the die's model of it (the rotator
     measured on the die's own clock path), holds phase A's instants. Phase B samples at c180, which
     the model places exactly half a ring period after c0; on the die the ring's taps and the four
     clk_buf copies carry their own mismatch, so B samples at t_L + skew_B:
         skew_B = t(c180 rising) - t(c0 rising) - T_ring / 2                                   [K]
     from a held clock run of the die's ring, its four clk_buf, both dividers and the data path's
     clock loads (benches/blocks/pll_step.py's decks, part RING_PART), vctl held at the nominal
     ring's lock vctl in its lock band at this corner (ring_osc.measure_ring), over the last
     CLOCK_READ_PERIODS ring periods.
The prediction:
    margin_pred = min(margin_A(t_L), margin_B(t_L + skew_B)) - thr_v_per_code              [P]
margin_A, margin_B: the least one-sided distance of a compared sample to its threshold, over the
three eyes, on symbols SKIP_SYMBOLS ... of the transient; thr_v_per_code (the nominal slicer's,
this corner's, benches/blocks/slicer.py) for the trim's half code and the code rounding's half code.
What it leaves out (each the same kind of term on every die, or measured only by a die's whole
lane): the slicers' and DACs' own offsets beyond the trim's code (the trim takes them out to within
a code), the DACs' own step error on the outer thresholds, the outer thresholds' reach (bench
slicer_offset's outer_codes_spare_* rows), the slicers' own aperture mismatch, and the model's own
error in the die's PLL lock (the rotator law between measured codes). The nominal lane (seed 0, no
mismatch) is screened beside the seeds at every corner, against bench lane's own nominal margins.

Also read (op points of the die's bias, rx_term and CTLE, cal 0 and 1): ctle_data_offset_mv and
ctle_cal_offset_mv, the size of what the old die model counted twice.

Usage (a design run, fixed seeds, counts not seconds):
    .venv/bin/python benches/die_screen.py --out build/dev/screen [--corners ff,tt,ss] [--seeds 30]
        [--jobs 2] [--only 0,7,15]
(a second call with the same --out goes on from screen.jsonl: it screens what is not there yet.)
Writes <out>/screen.jsonl (one line a seed and corner, as each finishes) and <out>/screen.json
(all of it, the least prediction of each seed over the corners, and the three dies chosen: the three
seeds whose least prediction is lowest, each at its corner, at least one at ff); prints them.
"""

import argparse
import concurrent.futures
import json
import os
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent

from benches import spice_run as sr  # noqa: E402
from benches.blocks import common  # noqa: E402
from benches import wave  # noqa: E402

CELLS = ["rx_term", "ctle", "slicer", "thr_dac", "demux12", "ring_osc", "clk_buf", "div2", "quad_mux", "cp_dac",
         "xor_cp", "loop_filter", "bias"]
SKIP_SYMBOLS = 24              # the first symbols of the transient (the pulse's 20 UI and the line's idle before)
CLOCK_PERIODS = 2.5            # the held clock run: reference periods (1 ns each) from its uic start
CLOCK_READ_PERIODS = 6         # ... the last this many ring periods read for [K]
LEVELS = (-3, -1, 1, 3)
CHOSEN = 3
NOMINAL = 0                    # seed 0: the nominal lane, no mismatch


# ----------------------------------------------------------------------------- one corner's shared part
def corner_part(corner, out):
    """The nominal pieces of a corner: the slicers' input capacitance (the nominal slicer, as every
    lane's front-end record has it), the nominal ring's lock band and vctl, the bias point."""
    from benches.blocks import front_end  # noqa: PLC0415
    from benches.blocks import ring_osc  # noqa: PLC0415
    from benches.blocks import slicer  # noqa: PLC0415
    run = sr.dev_run(corner, pathlib.Path(out) / corner / "nominal", CELLS)
    c_in, _ = front_end.slicer_input_capacitance(run)
    ring_osc.measure_ring(run)
    lock = ring_osc.measure_ring.detail
    record = slicer.measure_slicer(run, front_end.CM_NOMINAL_V)
    bias = common.bias_point(run)
    return {"corner": corner, "c_in_f": c_in, "lock_band": int(lock["lock_band"]), "lock_vctl_v": float(lock["lock_vctl_v"]),
            "thr_v_per_code": float(record["thr_v_per_code"]), "bias": bias,
            "header": str(run.header), "netlist": str(run.netlist)}


# ----------------------------------------------------------------------------- one die at one corner
def die_run(part, seed, folder):
    """(Run, lane file) of seed `seed`'s die at this corner (seed 0: the nominal lane)."""
    from benches import mismatch  # noqa: PLC0415
    corner = sr.corner(part["corner"])
    folder.mkdir(parents=True, exist_ok=True)
    if seed == NOMINAL:
        return sr.Run(part["corner"], folder, part["header"], part["netlist"], corner["vdd"], corner["temp"],
                      dict(corner.get("params", {}))), mismatch.LANE_SP
    tag = f"mm{seed:02d}"
    seed_cells, _ = mismatch.mismatch_cells(tag, seed, part["netlist"])
    cells, lane_text, _ = mismatch.die_files(part["netlist"], mismatch.LANE_SP, tag, seed, seed_cells)
    (folder / f"cells_{tag}.spice").write_text(cells)
    (folder / f"rx_lane_{tag}.sp").write_text(lane_text)
    return (sr.Run(part["corner"], folder, part["header"], folder / f"cells_{tag}.spice", corner["vdd"], corner["temp"],
                   dict(corner.get("params", {}))), folder / f"rx_lane_{tag}.sp")


def ctle_offsets(run):
    """(data-mode, cal-mode) differential output of the die's CTLE at its operating point (V)."""
    body = f"""
{common.parts_includes(["bias_source.sp"])}
{common.supplies()}
{common.bias_lines()}
{common.lane_lines(["Xterm", "Xctle"])}
Vcal cal 0 dc 0
{common.boost_ties()}
.control
op
let ofs_data = v(sp) - v(sn)
echo ofs_data_v = $&ofs_data
alter Vcal dc = {run.vdd}
op
let ofs_cal = v(sp) - v(sn)
echo ofs_cal_v = $&ofs_cal
.endc
"""
    got = sr.figures(sr.simulate(run, "ctle_ofs", body), ["ofs_data_v", "ofs_cal_v"], "ctle_ofs")
    return got["ofs_data_v"], got["ofs_cal_v"]


def clock_skew_s(run, part):
    """[K] of the die's ring, clk_buf copies and dividers, vctl held at the corner's lock."""
    from benches.blocks import pll_step  # noqa: PLC0415
    start = ("\n".join([common.ring_start(run.vdd), pll_step.START_CLOCKS, common.bias_ic(part["bias"])]), True)
    sr.simulate(run, "clock_skew", pll_step._deck(part["lock_band"], 0, pll_step.RING_PART, part["lock_vctl_v"], 0.0,
                                                   CLOCK_PERIODS, start, "clock_skew", ["v(c0)", "v(c180)"]))
    data = common.read(run, "clock_skew.dat", ["v(c0)", "v(c180)"])
    t = data["time"]
    c0 = wave.crossings(t, data["v(c0)"], run.vdd / 2)
    c180 = wave.crossings(t, data["v(c180)"], run.vdd / 2)
    c0 = c0[-CLOCK_READ_PERIODS - 1:]
    if c0.size < CLOCK_READ_PERIODS + 1:
        raise sr.BenchError(f"clock_skew: c0 has {c0.size} rising edges; see {run.folder}")
    period_s = float(np.mean(np.diff(c0)))
    later = [c180[c180 > edge][0] - edge for edge in c0[:-1] if (c180 > edge).any()]
    return float(np.mean(later) - period_s / 2), period_s


class _Pulse:
    """The fitted pulse with the attributes model/pulse.py's functions read (no blocks record)."""

    def __init__(self, pulse_v, t0_s, dt_s, dc_v, ui_s=common.UI_S):
        from model.pulse import Pulse  # noqa: PLC0415
        self.ui_s, self.dt_s, self.t0_s, self.dc_v = ui_s, dt_s, t0_s, dc_v
        self.pulse_v = np.asarray(pulse_v, float)
        self.compress_per_v2 = 0.0                 # a linear pulse ([S] of model/pulse.py with c = 0)
        self.g = lambda x: Pulse.g(self, x)
        self.t_end_s = t0_s + (self.pulse_v.size - 1) * dt_s
        self.t_pulse_s = t0_s + np.arange(self.pulse_v.size) * dt_s
        self.t_peak_s = t0_s + int(np.argmax(self.pulse_v)) * dt_s
        self.p = lambda t: Pulse.p(self, t)
        self.tap_range = lambda t: Pulse.tap_range(self, t)
        self.cursors = lambda t: Pulse.cursors(self, t)


def centred_thresholds(levels, samples_v):
    """The training's centring (rtl/train_seq.sv) on noise-free samples: each outer threshold midway
    between the medians of its two levels, the middle midway between the outer two."""
    median = {level: float(np.median(samples_v[levels == level])) for level in LEVELS}
    low, high = (median[-3] + median[-1]) / 2, (median[1] + median[3]) / 2
    return np.array([low, (low + high) / 2, high])


def margin_v(levels, samples_v, thresholds_v):
    """The least one-sided distance of a sample to the threshold of each eye (model/pulse.py
    sampling_margin_v's definition)."""
    from model import pulse as model_pulse  # noqa: PLC0415
    return model_pulse.sampling_margin_v(levels, samples_v, thresholds_v)[0]


def screen_one(part, seed, out):
    """The screen's figures of one seed at one corner."""
    from benches.blocks import front_end  # noqa: PLC0415
    from model.pulse import lock_time_s  # noqa: PLC0415
    folder = pathlib.Path(out) / part["corner"] / f"seed{seed:02d}"
    run, lane_sp = die_run(part, seed, folder)
    common.LANE_SP = pathlib.Path(lane_sp)
    cpu0 = cpu_s()
    c_load = front_end.N_SLICERS * part["c_in_f"] + run.params["cwire"]
    data, levels = front_end.pulse_run(run, c_load)
    t = data["time"]
    v_diff = data["v(sp)"] - data["v(sn)"]
    pulse_v, t0_s, dc_v, rms_v = front_end.pulse_figures(t, v_diff, levels)
    pulse = _Pulse(pulse_v, t0_s, front_end.DT_S, dc_v)
    t_lock_s = lock_time_s(pulse)
    launch = front_end.launch_mid_s(levels.size)
    n = np.arange(SKIP_SYMBOLS, levels.size)
    sent = np.asarray(levels)[n]
    from model.pulse import samples_at  # noqa: PLC0415
    model_v = samples_at(pulse, list(levels), n * common.UI_S + t_lock_s)
    thresholds = centred_thresholds(sent, model_v)
    skew_s, ring_period_s = clock_skew_s(run, part)
    at_a = wave.sample(t, v_diff, launch[n] + t_lock_s)
    at_b = wave.sample(t, v_diff, launch[n] + t_lock_s + skew_s)
    margin_a, margin_b = margin_v(sent, at_a, thresholds), margin_v(sent, at_b, thresholds)
    margin_model = margin_v(sent, model_v, thresholds)
    ofs_data, ofs_cal = ctle_offsets(run)
    predicted = min(margin_a, margin_b) - part["thr_v_per_code"]
    return {"corner": part["corner"], "seed": seed, "t_lock_ps": t_lock_s * 1e12, "dc_mv": dc_v * 1e3,
            "fit_rms_mv": rms_v * 1e3, "skew_b_ps": skew_s * 1e12, "ring_period_ps": ring_period_s * 1e12,
            "margin_a_mv": margin_a * 1e3, "margin_b_mv": margin_b * 1e3, "margin_model_mv": margin_model * 1e3,
            "ctle_data_offset_mv": ofs_data * 1e3, "ctle_cal_offset_mv": ofs_cal * 1e3,
            "predicted_margin_mv": predicted * 1e3, "cpu_s": cpu_s() - cpu0}


def cpu_s():
    import resource  # noqa: PLC0415
    me, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return me.ru_utime + me.ru_stime + kids.ru_utime + kids.ru_stime


def choose(rows, count=CHOSEN, must="ff"):
    """The seeds whose least prediction over the screened corners is lowest, each at that corner;
    when none of them is at `must`, the last is replaced by the lowest seed there."""
    worst = {}
    for row in rows:
        if row["seed"] == NOMINAL:
            continue
        if row["seed"] not in worst or row["predicted_margin_mv"] < worst[row["seed"]]["predicted_margin_mv"]:
            worst[row["seed"]] = row
    ranked = sorted(worst.values(), key=lambda row: row["predicted_margin_mv"])
    chosen = ranked[:count]
    if chosen and not any(row["corner"] == must for row in chosen):
        at_must = [row for row in ranked[count:] if row["corner"] == must]
        if at_must:
            chosen[-1] = at_must[0]
    return [{"seed": row["seed"], "corner": row["corner"], "predicted_margin_mv": row["predicted_margin_mv"]}
            for row in chosen], ranked


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", required=True)
    parser.add_argument("--corners", default="ff,tt,ss")
    parser.add_argument("--seeds", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", default=None,
                        help="screen only these seeds (comma-separated numbers, 0 the nominal lane) at --corners")
    args = parser.parse_args()
    out = pathlib.Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    corners = args.corners.split(",")
    lines = out / "screen.jsonl"
    rows = [json.loads(line) for line in lines.read_text().split("\n") if line.strip()] if lines.is_file() else []
    done = {(row["corner"], row["seed"]) for row in rows if "error" not in row}
    seeds = [int(seed) for seed in args.only.split(",")] if args.only else list(range(0, args.seeds + 1))
    jobs = [(corner, seed) for corner in corners for seed in seeds if (corner, seed) not in done]
    corners = [corner for corner in corners if any(job[0] == corner for job in jobs)]
    with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
        parts = dict(zip(corners, pool.map(corner_part, corners, [out] * len(corners))))
        futures = {pool.submit(screen_one, parts[corner], seed, out): (corner, seed) for corner, seed in jobs}
        for future in concurrent.futures.as_completed(futures):
            corner, seed = futures[future]
            try:
                row = future.result()
            except Exception as error:  # noqa: BLE001 (kept and reported: the screen says what it missed)
                row = {"corner": corner, "seed": seed, "error": f"{type(error).__name__}: {error}"}
            rows.append(row)
            with open(lines, "a") as handle:
                handle.write(json.dumps(row) + "\n")
            print(json.dumps(row), flush=True)
    good = [row for row in rows if "error" not in row]
    chosen, ranked = choose(good)
    (out / "screen.json").write_text(json.dumps({"rows": rows, "chosen": chosen,
                                                 "ranked": [{k: r[k] for k in ("seed", "corner", "predicted_margin_mv")}
                                                            for r in ranked]}, indent=1))
    for row in chosen:
        print(f"chosen: mm{row['seed']:02d} at {row['corner']}: predicted margin {row['predicted_margin_mv']:.2f} mV")
    missing = [row for row in rows if "error" in row]
    if missing:
        print(f"{len(missing)} seed-corners failed (screen.jsonl)", file=sys.stderr)
        raise SystemExit(1)


if __name__ == "__main__":
    main()
