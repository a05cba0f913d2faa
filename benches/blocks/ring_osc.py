"""Block bench of ring_osc: frequency against vctl for every band code, phases, swing, current, start-up.

Block under test: circuits/ring_osc.sp (four-stage pseudo-differential current-starved ring with
switched-capacitor bands). Each tap ck0 ck90 ck180 ck270 drives a stand-in for one clk_buf input
(an inverter nmos_slvt nfin=2 / pmos_slvt nfin=2 with cwire on its output), powered from its own
source so that the ring's supply current is read alone.

Every run is one transient that starts with uic from an .ic of the four taps (ck0 at the supply,
ck180 at 0, ck90 and ck270 at half the supply: common.ring_start, the start of benches/lane.py's
clock training), every other node at 0 V: the ring's operating point is its symmetric point,
which a transient may hold for ever (docs/failures/ring_osc-startup-from-op.md), and no source
drives a node of the ring during the run. The frequency is read from the period of ck0 over MEAS_CYCLES rising
edges after SETTLE_CYCLES rising edges; a run that shows too few edges is repeated with a longer
stop time, at most RETRIES times (a count), and a ring that never reaches full swing counts as stuck.

Sweep: all 32 band codes at vctl = 0.15, 0.35, 0.55 V (the ends of the loop filter's range and its
middle), then the code whose 4.0 GHz point lies nearest mid-range at vctl 0.15 to 0.55 V in 0.05 V
steps; --full sweeps every code at every 0.05 V step.

Figures ('name = number'):
  covers_4ghz          1 when some band code reaches 4.0 GHz within vctl 0.15-0.55 V
  spare_low_pct        share of band codes whose whole vctl range lies below 4.0 GHz (%)
  spare_high_pct       share of band codes whose whole vctl range lies above 4.0 GHz (%)
  kvco_ghz_per_v       slope of frequency against vctl at 4.0 GHz, at the best code
  best_code            the band code used for the 4.0 GHz figures
  vctl_4ghz_v          vctl that gives 4.0 GHz at the best code
  f_min_ghz f_max_ghz  slowest (code 31, vctl 0.15) and fastest (code 0, vctl 0.55) frequency
  monotonic_vctl       1 when frequency rises with vctl at every code, 0 otherwise
  monotonic_code       1 when frequency falls with the code at every vctl, 0 otherwise
  stuck_runs           runs in which the ring did not oscillate at full swing
  startup_cycles_max   most ck0 periods from t=0 to the first full-swing edge, over all runs
  i_vdd_4ghz_ma        ring supply current at 4.0 GHz (best code; loads excluded)
  swing_min_v swing_max_v  lowest and highest level of ck0 at the 4.0 GHz point
  phase_ck90_deg phase_ck180_deg phase_ck270_deg  rising-edge lag after ck0 at the 4.0 GHz point
  phase_err_max_deg    worst deviation of the three from 90/180/270 degrees
  duty_ck0_pct         duty cycle of ck0 at vdd/2, at the 4.0 GHz point
The ring's start on mismatched dies, from power-ups and from the common-mode latched state as a
settled operating point, is bench ring_start's (benches/ring_start.py); this script starts every
point from the taps' .ic with uic.
Usage: benches/blocks/ring_osc.py --corner tt|ss|ff [--out DIR] [--cwire F] [--full]
"""

import argparse
import pathlib
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches.spice_run import ROOT, BenchError, dev_run, main_guard, simulate  # noqa: E402
from benches.wave import crossings  # noqa: E402
from benches import wave  # noqa: E402
from benches import spice_run  # noqa: E402
from benches.blocks import common  # noqa: E402

F_TARGET_GHZ = 4.0
VCTL_ENDS = (0.15, 0.35, 0.55)
VCTL_SWEEP = tuple(round(0.15 + 0.05 * k, 2) for k in range(9))
CODES = tuple(range(32))
SETTLE_CYCLES = 4        # rising edges of ck0 skipped after the ring reaches full swing
MEAS_CYCLES = 4          # periods averaged
RETRIES = 3              # stop time doubled at most this many times
JOBS = 2                 # ngspice processes at once (the project's limit)
TAPS = ("ck0", "ck90", "ck180", "ck270")


def deck(run, code, vctl, tstop_ns):
    """The transient deck of one (code, vctl) point."""
    bits = "\n".join(f"Vb{i} b{i} 0 {run.vdd if (code >> i) & 1 else 0}" for i in range(5))
    loads = "\n".join(f"Nlp{t} o{t} {t} vddl vddl pmos_slvt nfin=2\nNln{t} o{t} {t} 0 0 nmos_slvt nfin=2\n"
                      f"Cw_o{t} o{t} 0 {{cwire}}" for t in TAPS)
    ic = common.ring_start(run.vdd, TAPS, buffers=None)   # the taps drive stand-in inverters, no clk_buf
    return f"""Vdd vdd 0 {run.vdd}
Vddl vddl 0 {run.vdd}
Vc vctl 0 {vctl}
{bits}
.include "{common.PARTS / 'bias_source.sp'}"
Xib ibias vdd bias_source
Xbias ibias nbias pbias vdd 0 bias
X1 vctl b0 b1 b2 b3 b4 ck0 ck90 ck180 ck270 nbias vdd 0 ring_osc
{loads}
* the start (uic): the .ic below, the bias block's nodes at their settled voltages, every other node at 0 V
{ic}
{common.bias_ic(run.bias_point)}
.control
tran 1p {tstop_ns:.3f}n uic
wrdata wave.txt v(ck0) v(ck90) v(ck180) v(ck270) i(vdd)
.endc
"""


def analyse(path, vdd):
    """Figures of one waveform file, or None when it holds too few full-swing edges."""
    data = wave.read_wrdata(path, [f"v({tap})" for tap in TAPS] + ["i(vdd)"])
    t = data["time"]
    waves = {tap: data[f"v({tap})"] for tap in TAPS}
    ivdd = data["i(vdd)"]
    x = waves["ck0"]
    rise = crossings(t, x, vdd / 2)
    lo_ok = crossings(t, x, 0.1 * vdd, rising=False)
    hi_ok = crossings(t, x, 0.9 * vdd)
    if len(lo_ok) == 0 or len(hi_ok) == 0:
        return None
    first_full = max(lo_ok[0], hi_ok[0])          # the ring has swung rail to rail once
    edges = rise[rise > first_full]
    need = SETTLE_CYCLES + MEAS_CYCLES + 1
    if len(edges) < need:
        return None
    window = edges[SETTLE_CYCLES:need]
    period = (window[-1] - window[0]) / MEAS_CYCLES
    sel = (t >= window[0]) & (t <= window[-1])
    out = {"f_ghz": 1e-9 / period, "t0": window[0], "period_s": period,
           "i_ma": -float(np.trapezoid(ivdd[sel], t[sel]) / (window[-1] - window[0])) * 1e3,
           "swing_min_v": float(x[sel].min()), "swing_max_v": float(x[sel].max()),
           "startup_cycles": first_full / period}
    for tap in TAPS[1:]:
        r = crossings(t, waves[tap], vdd / 2)
        lags = []
        for t0 in window[:-1]:
            after = r[r > t0]
            if len(after):
                lags.append(((after[0] - t0) / period * 360.0) % 360.0)
        out[f"phase_{tap}_deg"] = float(np.mean(lags))
    falls = crossings(t, x, vdd / 2, rising=False)
    highs = [falls[falls > t0][0] - t0 for t0 in window[:-1] if np.any(falls > t0)]
    out["duty_ck0_pct"] = 100.0 * float(np.mean(highs)) / period
    # complementary check for the common-mode start: ck180 must be low while ck0 is high
    mid = window[0] + np.arange(MEAS_CYCLES) * period
    comp = []
    for tm in mid:
        k = np.searchsorted(t, tm + 0.25 * period)
        comp.append(abs(waves["ck0"][k] - waves["ck180"][k]))
    out["complement_v"] = float(np.min(comp))
    return out


class Bench:
    def __init__(self, corner_name, out, cwire):
        self.folders = [dev_run(corner_name, pathlib.Path(out) / f"worker{w}", ["ring_osc", "bias"], cwire=cwire) for w in range(JOBS)]
        for folder in self.folders:
            folder.bias_point = common.bias_point(folder)
        self.vdd = self.folders[0].vdd
        self.corner = corner_name
        self.free = list(range(JOBS))
        self.lock = threading.Lock()

    def guess_ns(self, code):
        """A first stop time: start-up plus settling and measured cycles at a pessimistic frequency."""
        f_guess_ghz = 7.5 / (1.0 + code / 3.5) * (0.8 if self.corner == "ss" else 1.0)
        return 0.3 + (SETTLE_CYCLES + MEAS_CYCLES + 3) / f_guess_ghz

    def point(self, code, vctl):
        with self.lock:
            worker = self.free.pop()
        try:
            run = self.folders[worker]
            tstop = self.guess_ns(code)
            for attempt in range(RETRIES + 1):
                name = f"c{code}_v{int(round(vctl * 100))}"
                simulate(run, name, deck(run, code, vctl, tstop))
                wave = run.folder / f"{name}.txt"
                (run.folder / "wave.txt").replace(wave)
                res = analyse(wave, self.vdd)
                if res is not None:
                    return res
                tstop *= 2.0
            return None
        finally:
            with self.lock:
                self.free.append(worker)

    def sweep(self, points):
        with ThreadPoolExecutor(JOBS) as pool:
            futures = {p: pool.submit(self.point, *p) for p in points}
            return {p: f.result() for p, f in futures.items()}


def f4_crossing(vs, fs):
    """(vctl at 4 GHz, slope GHz/V) by linear interpolation of a rising sweep, or None."""
    for k in range(len(vs) - 1):
        if fs[k] <= F_TARGET_GHZ <= fs[k + 1] and fs[k + 1] > fs[k]:
            slope = (fs[k + 1] - fs[k]) / (vs[k + 1] - vs[k])
            return vs[k] + (F_TARGET_GHZ - fs[k]) / slope, slope, k
    return None


# ============================================================================= measure_ring
# The ring record of docs/model-interface.md ("ring"): the ring with its four clock buffers as
# circuits/rx_lane.sp places them (Xring, Xcb0..Xcb270), vctl, the band bits and (run C) the
# supply held by the bench; each frequency is one period of r0 (the ring tap that drives Xcb0) at
# half the supply, read at the end of a segment of SEGMENT_PERIODS periods in which the band,
# vctl or supply is held (the segment's first period carries the change). Runs:
#   A  every band at vctl MID_V (0.35 V): bands 0-7 with a 2 ps largest step (A_fast), 8-19 and
#      20-31 with 4 ps (A_mid, A_slow) (against one run a point at 2 ps: within 0.1 % / 0.3 %,
#      build/dev/h6/bandstep);
#   B  band 0, then band L (the band nearest 4 x the reference at the loop filter's preset vdd/2,
#      from A), at every TABLE_VCTL_V point, 2 ps; B31: band 31 at SLOW_VCTL_V, 4 ps, PCHIP in
#      vctl to the table points (band 31 is slow: its periods cost the most);
#   C  at band L and the lock vctl (where B's curve of band L, PCHIP-interpolated, gives 4 x the
#      reference): supply_sensitivity, the supply at vdd, vdd (1 + 5 %), vdd (1 - 5 %), each
#      segment 12 periods and read as the mean of its last 6 (df_dvdd from the last two; bench
#      ring prints the same function's figure at its lock point as supply_sensitivity_ghz_per_v).
#      Single last periods of 2.2-period segments scattered by +-0.3 GHz/V between steps of
#      5, 10 and 20 mV (build/dev/r21_probe/real2_*, 2026-12-21); with the mean of 6 periods the
#      figure moved by at most 0.03 GHz/V between steps of 2.5 and 5 % and segments of 12 and
#      24 periods at ss and tt (build/dev/r21_probe/sens_ss, sens_tt).
#   D  .temp 0 and .temp 105 (written after the header) at that point, nominal supply.
# How the table is filled (the ring is I(vctl)/C(band)-like: a period is a part set by the
# starving current plus a part proportional to the switched capacitance):
#   T(b, v) = T(A, v) + (T(B, v) - T(A, v)) * c(b),  c(b) = (T(b, MID) - T(A, MID)) / (T(B, MID) - T(A, MID))
# with (A, B) the anchor bands around b: (0, L) for b <= L, (L, 31) above; exact at vctl MID_V
# for every band and at every vctl for the anchors (bands 0 and L measured at every table point,
# band 31 at five), interpolated in between; f_hz = 1 / T.
# Checked at tt (build/dev/h6/ringval_tt: bands 4, 16 and 24 at every table point, 2 ps, against
# the table of build/dev/h6/ring2_tt): within 0.6 % from 0.25 V up, 1.07-1.21 % at 0.20 V
# (band 31's PCHIP between 0.15 and 0.25 V) and 1.40 % for band 4 at 0.15 V (between anchors
# 0 and L the period is not quite linear in c(b) there). Cost 64-96 CPU seconds a corner
# (build/dev/h6/blocks_{tt_final2,ss_final2,ff_final}). Its error elsewhere (bands far from L at the ends of the vctl range)
# was checked in build/dev/h6 against single runs.
# Start: every run starts with uic from common.ring_start (the taps set apart, each clk_buf's
# input x at its tap's voltage), no longer from the operating point with a 20 uA kick into r0 (the
# figures above were made with the kick). Against the kicked start (the same tree otherwise,
# build/dev/h1/before/{tt,ss,ff} against build/dev/h1/after/{tt,ss,ff}): lock band unchanged
# (13 / 8 / 19), lock vctl +0.04 / +0.37 / -0.00 mV, lock frequency -0.001 / -0.057 / -0.004 %,
# df_dvdd -0.42 / -0.07 / -0.28 %, df_dtemp +0.32 / +0.44 / +0.18 %; table points off MID_V
# within 0.26 / 0.26 / 0.16 %; at MID_V within 0.29 % at ss, while at tt and ff the low bands
# moved by up to 0.76 / 0.57 % (band 0, falling to 0.30 / 0.29 % by band 5): they are
# interpolated from run B's band-0 point at MID_V, one 12-15 GHz period read at a 2 ps step,
# which now agrees with run A's band 0 within 0.15 % (before within 0.9 %).
MID_V = 0.35
TABLE_VCTL_V = tuple(round(0.15 + 0.05 * k, 2) for k in range(9))
VCTL_RANGE_V = (0.15, 0.55)
BANDS = 32
FAST_BANDS = 8                    # bands 0..7 of run A at 2 ps
F_REF_HZ = 1e9 * (1 + 100e-6)     # the bench reference, +100 ppm (specification)
SEGMENT_PERIODS = 2.2             # periods a segment (the first carries the change)
START_S = 0.3e-9                  # the ring's start from common.ring_start (uic): added to the first segment
EDGE_S = 5e-12                    # ramps of the bench's control steps
TEMPS_C = (0.0, 105.0)
SLOW_VCTL_V = (0.15, 0.25, 0.35, 0.45, 0.55)   # band 31's points (run B31, 4 ps), PCHIP between
SUPPLY_STEP = 0.05
SENS_PERIODS = 12                 # guessed periods a segment of supply_sensitivity
SENS_AVERAGE = 6                  # periods averaged at the end of each (see supply_sensitivity)
SEGMENT_RETRIES = 2
GUESS_MARGIN = 1.15
SEGMENT_RETRY_SCALE = 1.6


def _pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def _steps(values, starts, edge_s=EDGE_S):
    """PWL points of a control that takes values[j] from starts[j] on (ramps of edge_s)."""
    points = [(0.0, values[0])]
    for j in range(1, len(values)):
        if values[j] != values[j - 1]:
            points += [(starts[j], values[j - 1]), (starts[j] + edge_s, values[j])]
    return points


def ring_segments(run, name, segments, t_step_s, temp_c=None, segment_periods=SEGMENT_PERIODS, average_periods=1):
    """One transient of the ring and its buffers through segments (band, vctl_v, supply_v,
    period_guess_s), each segment_periods guessed periods long; returns the period measured at
    the end of each segment (its last whole period of r0, or the mean of its last
    average_periods whole periods). The ring starts with uic from
    common.ring_start (the first segment START_S longer). A segment found holding fewer than two
    rising edges makes the run repeat with every segment SEGMENT_RETRY_SCALE times longer
    (SEGMENT_RETRIES times at most)."""
    for attempt in range(SEGMENT_RETRIES + 1):
        try:
            return _ring_segments(run, name, [(b, v, s, g * SEGMENT_RETRY_SCALE ** attempt) for b, v, s, g in segments],
                                  t_step_s, temp_c, segment_periods, average_periods)
        except _ShortSegment as error:
            why = error
    raise spice_run.BenchError(f"{why}; see {run.folder}")


class _ShortSegment(spice_run.BenchError):
    pass


def _bias_point(run):
    """common.bias_point of this run, simulated once a run (the bias block's nodes for the .ic)."""
    if getattr(run, "_ring_bias_point", None) is None:
        run._ring_bias_point = common.bias_point(run)
    return run._ring_bias_point


def _ring_segments(run, name, segments, t_step_s, temp_c, segment_periods, average_periods=1):
    lengths = [segment_periods * guess for *_, guess in segments]
    lengths[0] += START_S
    starts = np.concatenate([[0.0], np.cumsum(lengths)])
    lines = []
    for k in range(5):
        values = [f"{{{supply:.6f}*{(band >> k) & 1}}}" for band, _, supply, _ in segments]
        lines.append(f"Vtie_b{k} b{k} 0 {_pwl(_steps(values, starts))}")
    lines.append(f"Vctl vctl 0 {_pwl(_steps([f'{v:.6f}' for _, v, _, _ in segments], starts))}")
    lines.append(f"Vdd vdd 0 {_pwl(_steps([f'{s:.6f}' for _, _, s, _ in segments], starts))}")
    body = f"""
{f".temp {temp_c:g}" if temp_c is not None else "* temperature: the header's"}
{chr(10).join(lines)}
Vss vss 0 0
* the bias block with the bench's 20 uA (the ring's floor and cascode gates are on its nbias)
{common.parts_includes(["bias_source.sp"])}
{common.bias_lines()}
{common.lane_lines(["Xring", "Xcb0", "Xcb90", "Xcb180", "Xcb270"])}
* the start (uic): the taps set apart, each clk_buf input x at its tap, the bias block's nodes at
* their settled voltages (common.bias_point), every other node at 0 V
{common.ring_start(segments[0][2])}
{common.bias_ic(_bias_point(run))}
.control
save v(r0) v(c0)
tran 1p {starts[-1]:.6e} 0 {t_step_s:.1e} uic
set wr_singlescale
set wr_vecnames
wrdata {name}.dat v(r0)
.endc
"""
    spice_run.simulate(run, name, body)
    data = common.read(run, f"{name}.dat", ["v(r0)"])
    periods = []
    for j, (band, vctl, supply, _) in enumerate(segments):
        edges = wave.crossings(data["time"], data["v(r0)"], supply / 2)
        inside = edges[(edges > starts[j]) & (edges <= starts[j + 1])]
        if inside.size < 1 + average_periods:
            raise _ShortSegment(f"{name}: segment {j} (band {band}, vctl {vctl} V, supply {supply} V) holds "
                                f"{inside.size} rising edges of r0 (at least {1 + average_periods} wanted) after "
                                f"{SEGMENT_RETRIES} longer tries: the ring does not run there")
        periods.append(float(inside[-1] - inside[-1 - average_periods]) / average_periods)
    return periods


def _pchip(x, y, at):
    from scipy.interpolate import PchipInterpolator
    return PchipInterpolator(np.asarray(x, float), np.asarray(y, float))(np.asarray(at, float))


def ring_table(t_mid, anchors):
    """f_hz[band][k] at TABLE_VCTL_V[k]: t_mid[b] the periods of every band at MID_V, anchors
    {band: [period at each TABLE_VCTL_V point]} (bands 0, L and 31); between two anchor bands
    the period is linear in c(b) (the formula in the comment above)."""
    bands = sorted(anchors)
    table = []
    for band in range(BANDS):
        k = max(j for j in range(len(bands) - 1) if bands[j] <= band) if band < bands[-1] else len(bands) - 2
        lo, hi = bands[k], bands[k + 1]
        step = t_mid[hi] - t_mid[lo]
        if not step > 0:
            raise spice_run.BenchError(f"band {hi} is not slower than band {lo} at {MID_V} V")
        share = (t_mid[band] - t_mid[lo]) / step
        table.append([float(1.0 / (a + (b - a) * share)) for a, b in zip(anchors[lo], anchors[hi])])
    return table


def nearest_band(f_mid_hz, target_hz):
    """The logic's band search: the largest code still at or above the target, or the next one,
    whichever is nearer (frequency falls with the code)."""
    above = [band for band in range(BANDS) if f_mid_hz[band] >= target_hz]
    candidates = [b for b in ((above[-1], above[-1] + 1) if above else (0,)) if b < BANDS]
    return min(candidates, key=lambda b: abs(f_mid_hz[b] - target_hz))


def vctl_for(f_by_v, target_hz, grid=TABLE_VCTL_V):
    fine = np.linspace(grid[0], grid[-1], 1601)
    f_fine = _pchip(grid, f_by_v, fine)
    if not f_fine[0] <= target_hz <= f_fine[-1]:
        raise spice_run.BenchError(f"the lock band reaches {f_fine[0] / 1e9:.4f}-{f_fine[-1] / 1e9:.4f} GHz over vctl "
                                   f"{grid[0]}-{grid[-1]} V, not {target_hz / 1e9:.4f} GHz")
    return float(np.interp(target_hz, f_fine, fine))


def lock_point(run):
    """(band, vctl_v, found): the steps of measure_ring that fix its lock band and lock vctl, with
    its functions and counts and nothing else (bench ring's lock point and bench rotator's lock
    vctl): the ring with its four clk_buf at MID_V over every band (2 ps for the FAST_BANDS, 4 ps
    for the rest, each run's guesses the straight line through the last four periods,
    GUESS_MARGIN longer), the band the logic's search picks (nearest_band, kept off the two end
    bands), that band at every TABLE_VCTL_V point, vctl_for and one secant step on a run at that
    vctl; found = 1. BenchError when the band's frequency does not rise with vctl. When the band
    does not reach 4 x the reference inside the control range (a ring too slow or too fast for
    any lock, as with the planted fault of tests/faults/clk_buf_coupling_cap_to_vss.patch) the
    loop filter would sit at the end of its range nearest the target: vctl_v is that end and
    found = 0. measure_ring's other runs and its refusal of a band whose period does not rise
    with the code are the ring's rows, not the lock point's."""
    vdd = run.vdd
    guess = [1 / 10e9 + (1 / 1.5e9 - 1 / 10e9) * b / 31 for b in range(BANDS)]   # measure_ring's first guesses
    t_mid = ring_segments(run, "ring_a_fast", [(b, MID_V, vdd, guess[b]) for b in range(FAST_BANDS)], 2e-12)
    for name, bands in (("ring_a_mid", range(FAST_BANDS, 20)), ("ring_a_slow", range(20, BANDS))):
        slope = (t_mid[-1] - t_mid[-4]) / 3
        guesses = [GUESS_MARGIN * (t_mid[-1] + slope * (b - len(t_mid) + 1)) for b in bands]
        t_mid = t_mid + ring_segments(run, name, [(b, MID_V, vdd, g) for b, g in zip(bands, guesses)], 4e-12)
    target = 4 * F_REF_HZ
    band = min(max(nearest_band([1 / t for t in t_mid], target), 1), BANDS - 2)
    t_v = ring_segments(run, "ring_b_vctl", [(band, v, vdd, t_mid[band] * (1.6 if v < MID_V else 1.0))
                                             for v in TABLE_VCTL_V], 2e-12)
    f_v = [1 / t for t in t_v]
    if any(b <= a for a, b in zip(f_v, f_v[1:])):
        raise spice_run.BenchError(f"the ring's frequency at its lock band {band} does not rise with vctl: "
                                   f"{[round(f / 1e9, 4) for f in f_v]} GHz; see {run.folder}")
    if not f_v[0] <= target <= f_v[-1]:
        return band, (TABLE_VCTL_V[-1] if f_v[-1] < target else TABLE_VCTL_V[0]), 0
    vctl_table = vctl_for(f_v, target)
    f_lock = 1 / ring_segments(run, "ring_c_lock", [(band, vctl_table, vdd, 1 / target)], 2e-12)[0]
    # one secant step on the sweep's local slope (as measure_ring refines its lock vctl)
    slope = (np.interp(vctl_table + 0.01, TABLE_VCTL_V, f_v) - np.interp(vctl_table - 0.01, TABLE_VCTL_V, f_v)) / 0.02
    return band, float(vctl_table + (target - f_lock) / slope), 1


def supply_sensitivity(run, name, band, vctl_v, step=SUPPLY_STEP, temp_c=None):
    """The ring's supply sensitivity at (band, vctl_v): one run of ring_segments with the supply at
    vdd, vdd (1 + step) and vdd (1 - step), each segment SENS_PERIODS guessed periods long and
    read as the mean of its last SENS_AVERAGE whole periods (the bias nodes settle over the
    segment's first periods after the step). Returns (df/dvdd in Hz/V from the two outer
    segments, f at vdd, f at vdd (1 + step), f at vdd (1 - step)) in Hz."""
    vdd = run.vdd
    nominal, high, low = ring_segments(run, name, [(band, vctl_v, vdd * s, 1 / (4 * F_REF_HZ)) for s in (1.0, 1 + step, 1 - step)],
                                       2e-12, temp_c=temp_c, segment_periods=SENS_PERIODS, average_periods=SENS_AVERAGE)
    return float((1 / high - 1 / low) / (2 * step * vdd)), 1 / nominal, 1 / high, 1 / low


def measure_ring(run):
    """The ring record (docs/model-interface.md) of this run's netlist; see the comment above."""
    vdd = run.vdd
    guess = [1 / 10e9 + (1 / 1.5e9 - 1 / 10e9) * b / 31 for b in range(BANDS)]   # first guesses (tt)
    t_mid = ring_segments(run, "ring_a_fast", [(b, MID_V, vdd, guess[b]) for b in range(FAST_BANDS)], 2e-12)
    # the slow bands in two runs, each band's segment from the periods measured so far (the
    # period grows faster than linearly with the code: a straight line through the last four
    # measured bands, GUESS_MARGIN longer), so that no segment is too short (a run with a short
    # segment is repeated whole, SEGMENT_RETRY_SCALE times longer)
    for name, bands in (("ring_a_mid", range(FAST_BANDS, 20)), ("ring_a_slow", range(20, BANDS))):
        slope = (t_mid[-1] - t_mid[-4]) / 3
        guesses = [GUESS_MARGIN * (t_mid[-1] + slope * (b - len(t_mid) + 1)) for b in bands]
        t_mid = t_mid + ring_segments(run, name, [(b, MID_V, vdd, g) for b, g in zip(bands, guesses)], 4e-12)
    if any(b <= a for a, b in zip(t_mid, t_mid[1:])):
        raise spice_run.BenchError(f"the ring's period does not rise with the band code at {MID_V} V: "
                                   f"{[round(t * 1e12, 1) for t in t_mid]} ps")
    target = 4 * F_REF_HZ
    f_preset = [float(np.interp(vdd / 2, [MID_V - 1e-9, MID_V + 1e-9], [1 / t, 1 / t])) for t in t_mid]
    band_l = nearest_band(f_preset, target)
    band_l = min(max(band_l, 1), BANDS - 2)     # an anchor between bands 0 and 31
    # the period at low vctl: at most 1.28 (band 0) and 1.36 (band 31) times the one at MID_V at
    # tt (build/dev/h6/blocks_tt); the guesses leave some room over that
    vsweep = [(0, v, vdd, t_mid[0] * (1.5 if v < MID_V else 1.0)) for v in TABLE_VCTL_V] + \
             [(band_l, v, vdd, t_mid[band_l] * (1.6 if v < MID_V else 1.0)) for v in TABLE_VCTL_V]
    swept = ring_segments(run, "ring_b_vctl", vsweep, 2e-12)
    t0_v, tl_v = swept[:len(TABLE_VCTL_V)], swept[len(TABLE_VCTL_V):]
    for what, values in (("band 0", t0_v), (f"band {band_l}", tl_v)):
        if any(b >= a for a, b in zip(values, values[1:])):
            raise spice_run.BenchError(f"the ring's period at {what} does not fall with vctl: "
                                       f"{[round(t * 1e12, 1) for t in values]} ps")
    # band 31 at SLOW_VCTL_V (and MID_V from run A), PCHIP in vctl to the table points
    slow_v = [v for v in SLOW_VCTL_V if v != MID_V]
    t31 = dict(zip(slow_v, ring_segments(run, "ring_b_vctl31", [(BANDS - 1, v, vdd, t_mid[-1] * (1.5 if v < MID_V else 1.0))
                                                                 for v in slow_v], 4e-12)))
    t31[MID_V] = t_mid[-1]
    t31_v = [float(x) for x in _pchip(sorted(t31), [t31[v] for v in sorted(t31)], TABLE_VCTL_V)]
    if any(b >= a for a, b in zip(t31_v, t31_v[1:])):
        raise spice_run.BenchError(f"the ring's period at band 31 does not fall with vctl: {t31_v}")
    anchors = {0: t0_v, band_l: tl_v, BANDS - 1: t31_v}
    table = ring_table(t_mid, anchors)
    vctl_lock = vctl_for([1 / t for t in tl_v], target)
    t_lock_guess = 1 / target
    df_dvdd, f_nominal, f_high, f_low = supply_sensitivity(run, "ring_c_supply", band_l, vctl_lock)
    nominal, high, low = 1 / f_nominal, 1 / f_high, 1 / f_low
    cold, hot = (ring_segments(run, f"ring_d_temp{round(temp)}", [(band_l, vctl_lock, vdd, t_lock_guess)], 2e-12,
                               temp_c=temp)[0] for temp in TEMPS_C)
    f_lock = 1 / nominal
    # the vctl of 4 x the reference, refined by one secant step on the table's local slope
    slope = (np.interp(vctl_lock + 0.01, TABLE_VCTL_V, [1 / t for t in tl_v]) -
             np.interp(vctl_lock - 0.01, TABLE_VCTL_V, [1 / t for t in tl_v])) / 0.02
    vctl_refined = float(vctl_lock + (target - f_lock) / slope)
    record = {"bands": BANDS, "vctl_v": list(TABLE_VCTL_V), "f_hz": table, "vctl_range_v": list(VCTL_RANGE_V),
              "df_dvdd_hz_per_v": df_dvdd,
              "df_dtemp_hz_per_c": float((1 / hot - 1 / cold) / (TEMPS_C[1] - TEMPS_C[0]))}
    common.finite({k: v for k, v in record.items() if k.startswith("df_")}, "ring")
    measure_ring.detail = {"lock_band": band_l, "lock_vctl_v": vctl_refined, "lock_vctl_table_v": vctl_lock,
                           "lock_f_hz": f_lock, "f_vdd_hi_hz": 1 / high, "f_vdd_lo_hz": 1 / low,
                           "f_temp0_hz": 1 / cold, "f_temp105_hz": 1 / hot,
                           "f_mid_hz": [1 / t for t in t_mid]}
    return record


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out")
    parser.add_argument("--cwire", type=float, help="wire load per net in F (default: the corner's)")
    parser.add_argument("--full", action="store_true", help="every code at every 0.05 V step")
    args = parser.parse_args()
    if args.corner not in ("tt", "ss", "ff"):
        raise ValueError(f"corner must be tt, ss or ff, not {args.corner!r}")
    out = pathlib.Path(args.out) if args.out else ROOT / "build" / "dev" / "ring_osc" / args.corner
    bench = Bench(args.corner, out, args.cwire)

    vctls = VCTL_SWEEP if args.full else VCTL_ENDS
    res = bench.sweep([(c, v) for c in CODES for v in vctls])
    stuck = sum(1 for r in res.values() if r is None)
    freq = {p: (r["f_ghz"] if r else 0.0) for p, r in res.items()}

    # best code: its 4 GHz point nearest the middle of the range (from the three-point sweep)
    candidates = []
    for c in CODES:
        fs = [freq[(c, v)] for v in VCTL_ENDS] if not args.full else [freq[(c, v)] for v in VCTL_SWEEP]
        vs = VCTL_ENDS if not args.full else VCTL_SWEEP
        hit = f4_crossing(vs, fs)
        if hit:
            candidates.append((abs(hit[0] - 0.35), c))
    if not candidates:
        best = None
    else:
        best = min(candidates)[1]
        extra = [(best, v) for v in VCTL_SWEEP if (best, v) not in res]
        res.update(bench.sweep(extra))
        for p in extra:
            freq[p] = res[p]["f_ghz"] if res[p] else 0.0
            stuck += res[p] is None

    print(f"# ring_osc at {args.corner}, cwire = {bench.folders[0].params['cwire']:g} F: frequency (GHz) per band code")
    print("# code " + " ".join(f"{v:6.2f}V" for v in vctls))
    for c in CODES:
        print(f"# {c:4d} " + " ".join(f"{freq[(c, v)]:7.3f}" for v in vctls))
    if best is not None:
        print(f"# best code {best}: " + " ".join(f"{v:.2f}V:{freq[(best, v)]:.3f}" for v in VCTL_SWEEP))

    ok = {c: all(res[(c, v)] is not None for v in vctls) for c in CODES}
    lo = [c for c in CODES if ok[c] and max(freq[(c, v)] for v in vctls) < F_TARGET_GHZ]
    hi = [c for c in CODES if ok[c] and min(freq[(c, v)] for v in vctls) > F_TARGET_GHZ]
    covers = any(ok[c] and min(freq[(c, v)] for v in vctls) <= F_TARGET_GHZ <= max(freq[(c, v)] for v in vctls)
                 for c in CODES)
    mono_v = all(all(freq[(c, a)] < freq[(c, b)] for a, b in zip(vctls, vctls[1:])) for c in CODES)
    mono_c = all(all(freq[(a, v)] > freq[(b, v)] for a, b in zip(CODES, CODES[1:])) for v in vctls)
    starts = [r["startup_cycles"] for r in res.values() if r]

    figs = {"covers_4ghz": int(covers), "spare_low_pct": 100.0 * len(lo) / len(CODES),
            "spare_high_pct": 100.0 * len(hi) / len(CODES), "spare_low_codes": len(lo), "spare_high_codes": len(hi),
            "f_min_ghz": freq[(31, 0.15)], "f_max_ghz": freq[(0, 0.55)],
            "monotonic_vctl": int(mono_v), "monotonic_code": int(mono_c), "stuck_runs": stuck,
            "startup_cycles_max": max(starts) if starts else -1}
    if best is None:
        raise BenchError("no band code crosses 4.0 GHz inside vctl 0.15-0.55 V; the figures above show where the bands lie")
    fs = [freq[(best, v)] for v in VCTL_SWEEP]
    hit = f4_crossing(VCTL_SWEEP, fs)
    if hit is None:
        raise BenchError(f"the fine sweep of code {best} does not cross 4.0 GHz: {fs}")
    v4, slope, k = hit
    a, b = res[(best, VCTL_SWEEP[k])], res[(best, VCTL_SWEEP[k + 1])]
    w = (v4 - VCTL_SWEEP[k]) / (VCTL_SWEEP[k + 1] - VCTL_SWEEP[k])
    near = a if w < 0.5 else b
    figs.update({"best_code": best, "vctl_4ghz_v": v4, "kvco_ghz_per_v": slope,
                 "i_vdd_4ghz_ma": a["i_ma"] + w * (b["i_ma"] - a["i_ma"]),
                 "swing_min_v": near["swing_min_v"], "swing_max_v": near["swing_max_v"],
                 "phase_ck90_deg": near["phase_ck90_deg"], "phase_ck180_deg": near["phase_ck180_deg"],
                 "phase_ck270_deg": near["phase_ck270_deg"], "duty_ck0_pct": near["duty_ck0_pct"]})
    figs["phase_err_max_deg"] = max(abs(near[f"phase_{tap}_deg"] - 90.0 * (k + 1)) for k, tap in enumerate(TAPS[1:]))
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main_guard(main, "ring_osc")
