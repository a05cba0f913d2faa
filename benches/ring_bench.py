"""Command bench ring: the ring oscillator's band codes against 4.0 GHz at both ends of its control range.

What it measures (specification: "The oscillator covers 4.0 GHz at every corner, with at least
10 % of its band codes spare at each end (block bench)"): for every band code 0..31, the ring's
frequency at the low and at the high end of vctl's control range, and from these 64 points
whether some band code reaches 4.0 GHz and how many band codes lie wholly below and wholly above it.

The control range, vctl 0.15-0.55 V (benches/blocks/ring_osc.py VCTL_RANGE_V): circuits/ring_osc.sp
gives its port vctl as 0.15-0.55 V from the loop filter; circuits/loop_filter.sp, a passive RC
filter, presets vctl to vdd/2 as the middle of the ring's 0.15-0.55 V control range; the charge
pump that drives it (circuits/xor_cp.sp) covers vctl 0.15-0.55 V with its input pairs, its pump
devices saturated down to vds 0.15 V at vctl 0.55 V.

The deck: ring_osc and its four clk_buf placed as circuits/rx_lane.sp places them (Xring, Xcb0,
Xcb90, Xcb180, Xcb270 by common.lane_lines, so the ring's taps carry the buffers' coupling
capacitors and every net its wire load); the buffers' outputs c0..c270 carry their own wire load
only (the ring sees a buffer through its coupling capacitor and first inverter alone). The
bench holds the band bits b0..b4, vctl and the supply (the stimulus: control inputs and ties).
The ring starts with uic from an .ic of its taps (common.ring_start: r0 at the supply, r180 at
0, r90 and r270 at half the supply, as benches/lane.py's clock training starts it) and of each
buffer's input x at its tap's voltage (its coupling capacitor uncharged, near its charge in
operation), every other node at 0 V; no source drives a node of the ring during a run.

How: ring_osc.ring_segments, one transient through many segments (band, vctl, supply held in
each, the steps ramped over 5 ps), each SEGMENT_PERIODS guessed periods long; a segment's
frequency is 1 / its last whole period of r0 at half the supply. Per end of the range three
runs: bands 0-7 at a largest step of T_STEP_FAST_S, bands 8-19 and 20-31 at T_STEP_SLOW_S
(the split of measure_ring's run A). The first run's guesses are measure_ring's first guesses
(END_GUESS times at each end); each later band's guess is the straight line through the last
four bands measured, GUESS_MARGIN longer; a run with a segment that holds fewer than two rising
edges is repeated with every segment longer (ring_segments; a band that still shows none fails
the bench). Counts: 2 ends x 32 bands, SEGMENT_PERIODS periods a segment, 6 runs.
Checked at ss (build/dev/h1/ring/ss against the same bench with 4.2 periods a segment,
build/dev/h1/ring/ss_seg4.2: every point within 0.018 %; against a 1 ps largest step in every
run, build/dev/h1/ring/ss_step1ps: within 0.23 %, the largest at the fastest bands (10.8 GHz at
2 ps), 0.02-0.14 % at the bands next to 4.0 GHz, the default steps reading slower); no figure
moved. Cost 27-40 CPU seconds a corner under signoff (tt 35, ss 40, ff 28; 27-46 with cwire
0.3 fF), 34-68 in dev runs on a loaded machine, before the lock point and the supply
sensitivity came in; with them 158-168 CPU seconds a corner and wire load under signoff on a
machine shared with other runs (build/dev/r21_tt, r21_ss, of 2026-12-21).

Figures (band_figures; 'name = number' on stdout, progress and cost on stderr):
  covers_4ghz        1 when some band code's range [f at the low end, f at the high end]
                     contains 4.0 GHz, else 0
  spare_low_pct      share of the 32 band codes whose whole range lies below 4.0 GHz (%)
  spare_high_pct     share of the 32 band codes whose whole range lies above 4.0 GHz (%)
  spare_low_codes, spare_high_codes   the same as counts
  f_min_ghz f_max_ghz   slowest and fastest of the 64 points
  codes_measured     band codes with both ends measured (32, or the bench fails)
  monotonic_code     1 when the frequency falls with the code at both ends, else 0
  lock_band, lock_vctl_v   the lock point: the band the logic's search picks and the vctl of 4 x
                     the reference there (ring_osc.lock_point: the steps of measure_ring that fix
                     them, as bench rotator takes them: every band at 0.35 V, the lock band
                     over vctl, one secant step)
  lock_found         1 when that band reaches 4 x the reference inside the control range; 0
                     when it does not (lock_vctl_v is then the range's end the loop would rest at)
  supply_sensitivity_ghz_per_v   df/dvdd at the lock point (ring_osc.supply_sensitivity: one run
                     with the supply at vdd, vdd (1 + 5 %) and vdd (1 - 5 %), each segment 12
                     periods long and read as the mean of its last 6; the slope between the two
                     outer segments), the figure measure_ring gives the model as df_dvdd_hz_per_v
A band whose frequency does not rise from the low to the high end has no range: the bench fails.
ring_bands.json in the run folder: each band's f_low_end_hz and f_high_end_hz, the corner, cwire,
the ends of the range and the figures (the datasheet's band plot).

Usage: under signoff (signoff sim signoff/shortreach_pam4_rx.toml ring --corner tt) with no
arguments; while designing: ring_bench.py --dev --corner tt|ss|ff --out DIR [--cwire F] and the
dev-only studies [--double-wires CELL,CELL] (copies of those cells with {cwire} written
{2*cwire}), [--segment-periods N], [--t-step S] (one largest step for every run).
"""

import json
import math
import pathlib
import resource
import sys

BENCHES = pathlib.Path(__file__).resolve().parent
from benches import spice_run as sr  # noqa: E402
from benches.blocks import ring_osc  # noqa: E402

BENCH = "ring"
CELLS = ["ring_osc", "clk_buf", "bias"]
BANDS = ring_osc.BANDS                      # 32 band codes
VCTL_ENDS_V = ring_osc.VCTL_RANGE_V         # (0.15, 0.55): the loop filter's control range
F_TARGET_HZ = 4.0e9
RUNS = ((0, 8), (8, 20), (20, 32))          # bands of the runs at each end: [first, last + 1)
T_STEP_FAST_S = 2e-12                       # bands 0-7 (measure_ring's run A_fast)
T_STEP_SLOW_S = 4e-12                       # bands 8-31 (measure_ring's A_mid and A_slow)
SEGMENT_PERIODS = ring_osc.SEGMENT_PERIODS  # guessed periods a segment
END_GUESS = {VCTL_ENDS_V[0]: 1.5, VCTL_ENDS_V[1]: 1.0}   # first guesses against measure_ring's (at 0.35 V)
GUESS_MARGIN = ring_osc.GUESS_MARGIN


def _children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _say(text):
    print(text, file=sys.stderr, flush=True)


def first_guess_s(band, vctl_v):
    """measure_ring's first guess of a band's period (tt, vctl 0.35 V), END_GUESS times."""
    return END_GUESS[vctl_v] * (1 / 10e9 + (1 / 1.5e9 - 1 / 10e9) * band / (BANDS - 1))


def next_guesses_s(periods_s, bands):
    """Guesses for `bands` from the periods measured so far (bands 0..len-1): the straight line
    through the last four, GUESS_MARGIN longer (the period grows faster than linearly with the code)."""
    slope = (periods_s[-1] - periods_s[-4]) / 3
    return [GUESS_MARGIN * (periods_s[-1] + slope * (band - len(periods_s) + 1)) for band in bands]


def measure_end(run, vctl_v, segment_periods=SEGMENT_PERIODS, t_step_s=None):
    """The frequency (Hz) of every band code at vctl_v, in RUNS runs of ring_osc.ring_segments."""
    periods = []
    for first, stop in RUNS:
        bands = range(first, stop)
        guesses = [first_guess_s(b, vctl_v) for b in bands] if not periods else next_guesses_s(periods, bands)
        step = t_step_s or (T_STEP_FAST_S if first == 0 else T_STEP_SLOW_S)
        name = f"ring_v{round(vctl_v * 100)}_b{first}_{stop - 1}"
        periods += ring_osc.ring_segments(run, name, [(b, vctl_v, run.vdd, g) for b, g in zip(bands, guesses)], step,
                                          segment_periods=segment_periods)
        _say(f"ring: {name} done ({len(periods)} bands at vctl {vctl_v} V)")
    return [1.0 / t for t in periods]


def band_figures(f_low_end_hz, f_high_end_hz, target_hz=F_TARGET_HZ, bands=BANDS):
    """The bench's figures from each band code's frequency at the low and the high end of the
    control range (lists indexed by code). BenchError when a band is missing or not a positive
    finite number, or when a band's frequency does not rise from the low to the high end."""
    for what, values in (("low", f_low_end_hz), ("high", f_high_end_hz)):
        if len(values) != bands:
            raise sr.BenchError(f"{len(values)} band codes measured at the {what} end of the control range, not {bands}")
        bad = [b for b, f in enumerate(values) if f is None or not math.isfinite(f) or f <= 0]
        if bad:
            raise sr.BenchError(f"band code(s) {bad} not measured at the {what} end of the control range")
    flat = [b for b in range(bands) if not f_high_end_hz[b] > f_low_end_hz[b]]
    if flat:
        raise sr.BenchError(f"band code(s) {flat}: the frequency does not rise from the low to the high end of the "
                            f"control range, so the band has no range")
    low = [b for b in range(bands) if f_high_end_hz[b] < target_hz]
    high = [b for b in range(bands) if f_low_end_hz[b] > target_hz]
    covers = any(f_low_end_hz[b] <= target_hz <= f_high_end_hz[b] for b in range(bands))
    monotonic = all(f[b + 1] < f[b] for f in (f_low_end_hz, f_high_end_hz) for b in range(bands - 1))
    everything = list(f_low_end_hz) + list(f_high_end_hz)
    return {"covers_4ghz": int(covers), "spare_low_pct": 100.0 * len(low) / bands,
            "spare_high_pct": 100.0 * len(high) / bands, "spare_low_codes": len(low), "spare_high_codes": len(high),
            "f_min_ghz": min(everything) / 1e9, "f_max_ghz": max(everything) / 1e9, "codes_measured": bands,
            "monotonic_code": int(monotonic)}


def supply_figures(lock_band, lock_vctl_v, lock_found, df_dvdd_hz_per_v):
    """The lock point's figures: the lock band and vctl (lock_point), whether a lock point was
    found (1) or vctl is the end of the range the loop would rest at (0), and the supply
    sensitivity there (ring_osc.supply_sensitivity) in GHz/V. BenchError on a figure that is not
    a finite number."""
    figures = {"lock_band": lock_band, "lock_vctl_v": lock_vctl_v, "lock_found": lock_found,
               "supply_sensitivity_ghz_per_v": df_dvdd_hz_per_v / 1e9}
    bad = [k for k, v in figures.items() if v is None or not math.isfinite(v)]
    if bad:
        raise sr.BenchError(f"the lock point's figure(s) {bad} not measured")
    return figures


def main():
    parser = sr.block_bench_parser(__doc__.split("\n")[0])
    parser.add_argument("--segment-periods", type=float, default=SEGMENT_PERIODS, help="dev: guessed periods a segment")
    parser.add_argument("--t-step", type=float, help="dev: one largest time step (s) for every run")
    args = parser.parse_args()
    studies = [bool(args.double_wires), args.segment_periods != SEGMENT_PERIODS, args.t_step is not None]
    run = sr.bench_or_dev_run(BENCH, CELLS, args, studies)
    cwire_f = float(run.params["cwire"])
    _say(f"ring: {run.corner}, cwire {cwire_f:g} F, {BANDS} band codes at vctl {VCTL_ENDS_V[0]} and {VCTL_ENDS_V[1]} V")
    start = _children_cpu_s()
    f_low = measure_end(run, VCTL_ENDS_V[0], args.segment_periods, args.t_step)
    f_high = measure_end(run, VCTL_ENDS_V[1], args.segment_periods, args.t_step)
    lock_band, lock_vctl_v, lock_found = ring_osc.lock_point(run)
    if not lock_found:
        _say(f"ring: band {lock_band} does not reach 4 x the reference over vctl: no lock point; the supply "
             f"sensitivity is read at vctl {lock_vctl_v} V, the end the loop would rest at")
    df_dvdd_hz_per_v, f_lock_hz, f_vdd_high_hz, f_vdd_low_hz = ring_osc.supply_sensitivity(run, "ring_supply", lock_band,
                                                                                          lock_vctl_v)
    _say(f"ring: lock band {lock_band}, vctl {lock_vctl_v:.6f} V: {f_vdd_low_hz / 1e9:.5f} / {f_lock_hz / 1e9:.5f} / "
         f"{f_vdd_high_hz / 1e9:.5f} GHz at vdd (1 - {ring_osc.SUPPLY_STEP:g}) / vdd / vdd (1 + {ring_osc.SUPPLY_STEP:g})")
    cpu_s = _children_cpu_s() - start
    for band in range(BANDS):
        _say(f"ring: band {band:2d}  {f_low[band] / 1e9:7.4f} - {f_high[band] / 1e9:7.4f} GHz")
    record = {"corner": run.corner, "cwire_f": cwire_f, "vctl_ends_v": list(VCTL_ENDS_V), "target_hz": F_TARGET_HZ,
              "segment_periods": args.segment_periods, "t_step_s": args.t_step, "double_wires": args.double_wires,
              "bands": [{"band": b, "f_low_end_hz": f_low[b], "f_high_end_hz": f_high[b]} for b in range(BANDS)],
              "lock": {"band": lock_band, "vctl_v": lock_vctl_v, "found": lock_found, "f_hz": f_lock_hz, "supply_step": ring_osc.SUPPLY_STEP,
                       "f_vdd_high_hz": f_vdd_high_hz, "f_vdd_low_hz": f_vdd_low_hz, "df_dvdd_hz_per_v": df_dvdd_hz_per_v},
              "cpu_s": cpu_s}
    (pathlib.Path(run.folder) / "ring_bands.json").write_text(json.dumps(record, indent=1) + "\n")
    figures = band_figures(f_low, f_high)
    figures.update(supply_figures(lock_band, lock_vctl_v, lock_found, df_dvdd_hz_per_v))
    record["figures"] = figures
    (pathlib.Path(run.folder) / "ring_bands.json").write_text(json.dumps(record, indent=1) + "\n")
    _say(f"ring: {cpu_s:.1f} CPU seconds of ngspice")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sr.main_guard(main, BENCH)
