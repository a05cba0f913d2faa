"""Block bench of ring_osc: frequency against vctl for every band code, phases, swing, current, start-up.

Block under test: circuits/ring_osc.sp (four-stage pseudo-differential current-starved ring with
switched-capacitor bands). Each tap ck0 ck90 ck180 ck270 drives a stand-in for one clk_buf input
(an inverter nmos_slvt nfin=2 / pmos_slvt nfin=2 with cwire on its output), powered from its own
source so that the ring's supply current is read alone.

Every run is one transient from the DC operating point (no initial conditions), with a kick of
20 uA into ck0 for about 14 ps at its start standing for the noise that starts a real ring (the
op is the ring's symmetric point; see circuits/ring_osc.sp). The frequency is read from the period of ck0 over MEAS_CYCLES rising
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
  cm_start_oscillates  1 when the ring started from the common-mode latched state (all a_k = b_k,
                       set by initial conditions) oscillates with ck0/ck180 complementary
Usage: benches/blocks/ring_osc.py --corner tt|ss|ff [--out DIR] [--cwire F] [--full]
"""

import argparse
import pathlib
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from spice_run import ROOT, BenchError, dev_run, main_guard, simulate  # noqa: E402

F_TARGET_GHZ = 4.0
VCTL_ENDS = (0.15, 0.35, 0.55)
VCTL_SWEEP = tuple(round(0.15 + 0.05 * k, 2) for k in range(9))
CODES = tuple(range(32))
SETTLE_CYCLES = 4        # rising edges of ck0 skipped after the ring reaches full swing
MEAS_CYCLES = 4          # periods averaged
RETRIES = 3              # stop time doubled at most this many times
JOBS = 2                 # ngspice processes at once (the project's limit)
TAPS = ("ck0", "ck90", "ck180", "ck270")


def deck(run, code, vctl, tstop_ns, cm_start=False):
    """The transient deck of one (code, vctl) point; cm_start sets the common-mode latched state."""
    bits = "\n".join(f"Vb{i} b{i} 0 {run.vdd if (code >> i) & 1 else 0}" for i in range(5))
    loads = "\n".join(f"Nlp{t} o{t} {t} vddl vddl pmos_slvt nfin=2\nNln{t} o{t} {t} 0 0 nmos_slvt nfin=2\n"
                      f"Cw_o{t} o{t} 0 {{cwire}}" for t in TAPS)
    ic, uic = "", ""
    if cm_start:
        # both single-ended rings in the same state (a_k = b_k), the state the cross-couplers must break;
        # ck180 starts 10 mV below ck0, else the two rings stay bit-identical in the simulator for ever
        hi, lo = run.vdd, 0.0
        ic = (f".ic v(ck0)={hi} v(ck180)={hi - 0.01} v(x1.ra2)={lo} v(x1.rb2)={lo} "
              f"v(ck90)={hi} v(ck270)={hi} v(x1.ra4)={lo} v(x1.rb4)={lo}")
        uic = " uic"
    return f"""Vdd vdd 0 {run.vdd}
Vddl vddl 0 {run.vdd}
Vc vctl 0 {vctl}
{bits}
X1 vctl b0 b1 b2 b3 b4 ck0 ck90 ck180 ck270 vdd 0 ring_osc
* the noise that starts a real ring: 20 uA into ck0 for about 14 ps (see circuits/ring_osc.sp)
Ikick 0 ck0 pulse(0 20u 0 2p 2p 10p 1)
{loads}
{ic}
.control
op
print v(ck0) v(ck90) v(ck180) v(ck270)
tran 1p {tstop_ns:.3f}n{uic}
wrdata wave.txt v(ck0) v(ck90) v(ck180) v(ck270) i(vdd)
.endc
"""


def crossings(t, x, level, rising=True):
    """Times where x crosses level (linear interpolation)."""
    if rising:
        idx = np.where((x[:-1] < level) & (x[1:] >= level))[0]
    else:
        idx = np.where((x[:-1] > level) & (x[1:] <= level))[0]
    return t[idx] + (level - x[idx]) / (x[idx + 1] - x[idx]) * (t[idx + 1] - t[idx])


def analyse(path, vdd):
    """Figures of one waveform file, or None when it holds too few full-swing edges."""
    data = np.loadtxt(path)
    t = data[:, 0]
    waves = {tap: data[:, 1 + 2 * k] for k, tap in enumerate(TAPS)}
    ivdd = data[:, 9]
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
        self.folders = [dev_run(corner_name, pathlib.Path(out) / f"worker{w}", ["ring_osc"], cwire=cwire) for w in range(JOBS)]
        self.vdd = self.folders[0].vdd
        self.corner = corner_name
        self.free = list(range(JOBS))
        self.lock = threading.Lock()

    def guess_ns(self, code):
        """A first stop time: start-up plus settling and measured cycles at a pessimistic frequency."""
        f_guess_ghz = 7.5 / (1.0 + code / 3.5) * (0.8 if self.corner == "ss" else 1.0)
        return 0.3 + (SETTLE_CYCLES + MEAS_CYCLES + 3) / f_guess_ghz

    def point(self, code, vctl, cm_start=False):
        with self.lock:
            worker = self.free.pop()
        try:
            run = self.folders[worker]
            tstop = self.guess_ns(code)
            for attempt in range(RETRIES + 1):
                name = f"{'cm_' if cm_start else ''}c{code}_v{int(round(vctl * 100))}"
                simulate(run, name, deck(run, code, vctl, tstop, cm_start))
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
    # start from the common-mode latched state, at the best code and mid vctl
    cm = bench.point(best, round(v4 / 0.05) * 0.05, cm_start=True)
    figs["cm_start_oscillates"] = int(cm is not None and cm["complement_v"] > 0.5 * bench.vdd)
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main_guard(main, "ring_osc")
