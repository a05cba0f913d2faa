"""Block bench of the phase-rotating PLL's analog core: quad_mux, cp_dac, xor_cp, loop_filter.

Reference: "A Reference-Less Clock and Data Recovery Circuit Using Phase-Rotating Phase-Locked
Loop", section IV-A (Figs. 6-8).

Part 1, transfer (the rotator rows of the specification): ideal 1 GHz I/Q sources (15 ps edges)
through quad_mux, the transistor cp_dac and xor_cp, nbias from an nmos_lvt diode (nfin=4) fed by
an ideal 20 uA, vctl held by an ideal source at 0.35 V. For each code the reference phase is set
at two points 5 ps either side of the ideal law (ref lags I by (0.25 + code/256) periods) and the
average current into vctl over a fixed count of reference periods is measured after a fixed
count of settling periods; the zero-current phase is the linear interpolation of the two points.
Codes and phases are stepped inside one transient (segments of SETTLE + MEASURE periods).
Prints: codes_per_period (codes per 4 GHz clock period = per quadrant, rounded),
codes_per_period_raw, nonmonotonic_steps, inl_max_lsb, dnl_max_lsb, lsb_ps, pd_gain_ua_per_period,
lock_offset_ps (mean zero-current phase against the ideal law), codes_measured,
i_cp_dac_xor_cp_ua (supply current of cp_dac + xor_cp).

Part 2, closed loop: loop_filter + xor_cp + cp_dac + quad_mux with the behavioural VCO
(benches/blocks/pll_behav_vco.sp: 4 GHz, Kvco 8 GHz/V by default, ideal /4 to I/Q). hold is high
at the start (vctl at the preset vdd/2) and falls after HOLD_NS; the VCO is free-running
DF_PCT off 4.0004 GHz at the preset (the bench reference is 1 GHz + 100 ppm). Prints, per run:
lock_time_periods (reference periods from the release of hold until the phase of I against ref
stays within 2 codes of its final value), vctl_final_v, vctl_ripple_mv (peak-to-peak over the
last 10 periods), ripple_phase_ps (peak-to-peak deviation of the VCO phase from a straight line
over the last 10 periods, at 4 GHz), static_phase_codeN_periods (phase of I ahead of ref, in
reference periods) and static_phase_err_codeN_lsb against the law 0.25 + N/256.

Usage: rotator.py --corner tt|ss|ff [--out DIR] [--step 1|8] [--part transfer|loop|both]
       [--loop-runs full|short] [--jobs 1|2] [--cwire F]
"""

import argparse
import concurrent.futures
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import spice_run as sr  # noqa: E402

BENCH = "rotator"
CELLS_TRANSFER = ["quad_mux", "cp_dac", "xor_cp"]
CELLS_LOOP = ["quad_mux", "cp_dac", "xor_cp", "loop_filter"]
VCO = pathlib.Path(__file__).resolve().parent / "pll_behav_vco.sp"
T_NS = 1.0            # reference period
TR_NS = 0.015         # edge of the ideal sources
SETTLE = 2            # settling periods per segment (count)
MEASURE = 1           # measured periods per segment (count)
LEAD = 2              # lead-in segments before the first code (count)
DELTA_NS = 0.005      # the two phase points sit this far either side of the ideal law
VCTL_V = 0.35         # vctl held here in the transfer bench
CHUNK = 32            # codes per ngspice run
JOBS = 2              # ngspice runs at once (project rule: at most two)
LOOP_CODES = (0, 40, 100, 200)
HOLD_NS = 3.0
LOOP_NS = 110.0
KVCO = 8e9
DF_PCT = -1.0         # free-running error at the preset, percent (lock needs vctl above the preset)


def ideal_delay_ns(code):
    """Ref delay after I at the zero-current phase: (0.25 + code/256) periods (xor_cp header)."""
    return (0.25 + code / 256.0) * T_NS


def pwl_bits(values, seg_ns, vdd):
    """PWL text of a control bit that takes values[j] during segment j (20 ps transitions)."""
    pts = [(0.0, values[0])]
    for j in range(1, len(values)):
        if values[j] != values[j - 1]:
            t = j * seg_ns
            pts += [(t, values[j - 1]), (t + 0.02, values[j])]
    pts.append((len(values) * seg_ns + 1.0, values[-1]))
    return "PWL(" + " ".join(f"{t:.4f}n {v * vdd:.4f}" for t, v in pts) + ")"


def pwl_ref(delays_ns, seg_ns, vdd):
    """PWL of a 50 % square wave at 1 GHz whose delay is delays_ns[j] during segment j."""
    def level(t, d):
        return 1 if ((t - d) % T_NS) < T_NS / 2 else 0
    edges = []  # (time, new level)
    cur = level(0.0, delays_ns[0])
    first = cur
    for j, d in enumerate(delays_ns):
        t0, t1 = j * seg_ns, (j + 1) * seg_ns
        if level(t0, d) != cur:
            edges.append((t0, level(t0, d)))
            cur = level(t0, d)
        k0 = int(np.floor((t0 - d) / (T_NS / 2))) + 1
        t = d + k0 * T_NS / 2
        while t < t1:
            if t > t0:
                nl = level(t + 1e-6, d)
                if nl != cur:
                    edges.append((t, nl))
                    cur = nl
            t += T_NS / 2
    # drop edges closer than 3 edge times to the previous one (a glitch at a segment start)
    kept = []
    for t, v in edges:
        if kept and t - kept[-1][0] < 3 * TR_NS:
            kept.pop()
            continue
        kept.append((t, v))
    pts = [(0.0, first)]
    lev = first
    for t, v in kept:
        if v == lev:
            continue
        pts += [(t, lev), (t + TR_NS, v)]
        lev = v
    pts.append((len(delays_ns) * seg_ns + 1.0, lev))
    text, last = [], -1.0
    for t, v in pts:
        if t <= last:
            t = last + 1e-4
        text.append(f"{t:.5f}n {v * vdd:.4f}")
        last = t
    return "PWL(" + " ".join(text) + ")"


def transfer_deck(codes, vdd):
    seg_ns = (SETTLE + MEASURE) * T_NS
    # two lead-in segments at the first code's first point let the balancing loop and the DAC
    # bias settle from the operating point; their charges are not used
    seg_codes = [codes[0]] * LEAD
    seg_delays = [(ideal_delay_ns(codes[0]) - DELTA_NS) % T_NS] * LEAD
    for c in codes:
        for sgn in (-1, +1):
            seg_codes.append(c)
            seg_delays.append((ideal_delay_ns(c) + sgn * DELTA_NS) % T_NS)
    n = len(seg_codes)
    bits = {f"d{k}": [(c % 64 >> k) & 1 for c in seg_codes] for k in range(6)}
    bits["s0"] = [(c // 64) & 1 for c in seg_codes]
    bits["s1"] = [(c // 64) >> 1 & 1 for c in seg_codes]
    lines = [f"VDD vdd 0 {vdd}", "VDM vddm 0 {vdd}".replace("{vdd}", str(vdd)), "VSS vss 0 0",
             f"VI  pi  0 PULSE(0 {vdd} 0 {TR_NS}n {TR_NS}n {T_NS / 2 - TR_NS}n {T_NS}n)",
             f"VIB pib 0 PULSE(0 {vdd} {T_NS / 2}n {TR_NS}n {TR_NS}n {T_NS / 2 - TR_NS}n {T_NS}n)",
             f"VQ  pq  0 PULSE(0 {vdd} {T_NS / 4}n {TR_NS}n {TR_NS}n {T_NS / 2 - TR_NS}n {T_NS}n)",
             f"VQB pqb 0 PULSE(0 {vdd} {3 * T_NS / 4}n {TR_NS}n {TR_NS}n {T_NS / 2 - TR_NS}n {T_NS}n)",
             f"VREF ref 0 {pwl_ref(seg_delays, seg_ns, vdd)}"]
    for name, vals in bits.items():
        lines.append(f"V{name.upper()} {name} 0 {pwl_bits(vals, seg_ns, vdd)}")
    lines += ["INB vdd nbias 20u", "NBD nbias nbias vss vss nmos_lvt nfin=4",
              "XM pi pib pq pqb s0 s1 pa pb vddm vss quad_mux",
              "XD d0 d1 d2 d3 d4 d5 dia dib nbias vdd vss cp_dac",
              "XC pa pb ref dia dib vctl vdd vss xor_cp",
              f"VCTL vctl 0 {VCTL_V}",
              f".tran 1p {n * seg_ns}n", ".control", "run", "let ivc = -i(VCTL)", "let idd = -i(VDD)"]
    for j in range(n):
        a, b = j * seg_ns + SETTLE * T_NS, (j + 1) * seg_ns
        lines.append(f"meas tran q{j} integ ivc from={a:.4f}n to={b:.4f}n")
        lines.append(f"echo seg{j}_q = $&q{j}")
    a = SETTLE * T_NS
    lines.append(f"meas tran idda avg idd from={a}n to={n * seg_ns}n")
    lines.append("echo idd_a = $&idda")
    lines.append(".endc")
    return "\n".join(lines), seg_codes, seg_delays


def run_transfer_chunk(corner, out, index, codes, cwire=None):
    run = sr.dev_run(corner, out / f"transfer_{index:02d}", CELLS_TRANSFER, cwire=cwire)
    body, seg_codes, seg_delays = transfer_deck(codes, run.vdd)
    log = sr.simulate(run, "transfer", body)
    names = [f"seg{j}_q" for j in range(len(seg_codes))] + ["idd_a"]
    f = sr.figures(log, names, where=f"{run.folder}/transfer.log")
    zeros, slopes = {}, {}
    for k, c in enumerate(codes):
        j = LEAD + 2 * k
        q1, q2 = f[f"seg{j}_q"], f[f"seg{j + 1}_q"]
        d1, d2 = seg_delays[j], seg_delays[j + 1]
        if d2 < d1:
            d2 += T_NS
        if q1 == q2:
            raise sr.BenchError(f"code {c}: equal charge at both phases, no zero crossing")
        zeros[c] = d1 + (d2 - d1) * q1 / (q1 - q2)
        slopes[c] = (q2 - q1) / (MEASURE * T_NS * 1e-9) / ((d2 - d1) / T_NS)  # A per period
    return zeros, slopes, f["idd_a"]


def transfer(corner, out, step, cwire=None):
    codes = list(range(0, 256, step))
    chunks = [codes[i:i + CHUNK] for i in range(0, len(codes), CHUNK)]
    zeros, slopes, idd = {}, {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        jobs = [pool.submit(run_transfer_chunk, corner, out, i, ch, cwire) for i, ch in enumerate(chunks)]
        for job in jobs:
            z, s, i = job.result()
            zeros.update(z)
            slopes.update(s)
            idd.append(i)
    c = np.array(codes, float)
    law = np.array([ideal_delay_ns(k) for k in codes])
    raw = np.array([zeros[k] for k in codes])
    # unwrap against the ideal law (the zero is within a few codes of it)
    err = (raw - law + T_NS / 2) % T_NS - T_NS / 2
    tau = law + err
    fit = np.polyfit(c, tau, 1)
    lsb_ns = fit[0]
    inl = (tau - np.polyval(fit, c)) / lsb_ns
    steps = np.diff(np.concatenate([tau, [tau[0] + T_NS]]))          # includes the wrap 255 -> 0
    gaps = np.diff(np.concatenate([c, [c[0] + 256]]))
    dnl = steps / (gaps * lsb_ns) - 1.0
    out_fig = {
        "codes_measured": len(codes),
        "codes_per_period": round(0.25 * T_NS / lsb_ns),
        "codes_per_period_raw": 0.25 * T_NS / lsb_ns,
        "lsb_ps": lsb_ns * 1e3,
        "nonmonotonic_steps": int(np.sum(steps <= 0)),
        "inl_max_lsb": float(np.max(np.abs(inl))),
        "dnl_max_lsb": float(np.max(np.abs(dnl))),
        "lock_offset_ps": float(np.mean(err) * 1e3),
        "pd_gain_ua_per_period": float(np.mean([abs(slopes[k]) for k in codes]) * 1e6),
        "i_cp_dac_xor_cp_ua": float(np.mean(idd) * 1e6),
    }
    table = out / "transfer_table.txt"
    with open(table, "w") as fh:
        fh.write("code zero_delay_ns law_ns err_ps inl_lsb slope_ua_per_period\n")
        for k, code in enumerate(codes):
            fh.write(f"{code} {tau[k]:.6f} {law[k]:.6f} {err[k] * 1e3:.3f} {inl[k]:.3f} {slopes[code] * 1e6:.2f}\n")
    return out_fig


def loop_deck(vdd, code, kvco, df_pct):
    q, w = code // 64, code % 64
    vpre = vdd / 2
    f_lock = 4e9 * (1 + 100e-6)
    dfhz = f_lock * df_pct / 100 + (f_lock - 4e9)  # free-running frequency at vpre: f_lock (1 + df)
    lines = [f".include \"{VCO}\"", f"VDD vdd 0 {vdd}", "VDM vddm 0 " + str(vdd), "VSS vss 0 0",
             f"VREF ref 0 PULSE(0 {vdd} 0 {TR_NS}n {TR_NS}n {{0.5/1.0001e9-{TR_NS}e-9}} {{1/1.0001e9}})",
             f"VHOLD hold 0 PWL(0 {vdd} {HOLD_NS}n {vdd} {HOLD_NS + 0.02}n 0)",
             f"VS0 s0 0 {vdd * (q & 1)}", f"VS1 s1 0 {vdd * (q >> 1)}"]
    lines += [f"VD{k} d{k} 0 {vdd * ((w >> k) & 1)}" for k in range(6)]
    lines += ["INB vdd nbias 20u", "NBD nbias nbias vss vss nmos_lvt nfin=4",
              f"XV vctl pi pib pq pqb th vddm vss pll_behav_vco fc=4e9 kvco={kvco} vpre={vpre} dfhz={dfhz}",
              "XM pi pib pq pqb s0 s1 pa pb vddm vss quad_mux",
              "XD d0 d1 d2 d3 d4 d5 dia dib nbias vdd vss cp_dac",
              "XC pa pb ref dia dib vctl vdd vss xor_cp",
              "XF vctl hold vdd vss loop_filter",
              f".tran 1p {LOOP_NS}n", ".control", "run",
              "wrdata loop.txt v(pi) v(ref) v(vctl) v(th)", ".endc"]
    return "\n".join(lines)


def crossings(t, v, level):
    """Times of rising crossings of v through level (linear interpolation)."""
    idx = np.where((v[:-1] < level) & (v[1:] >= level))[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def run_loop(corner, out, code, kvco, df_pct, tag, cwire=None):
    run = sr.dev_run(corner, out / f"loop_{tag}", CELLS_LOOP, cwire=cwire)
    sr.simulate(run, "loop", loop_deck(run.vdd, code, kvco, df_pct))
    data = np.loadtxt(run.folder / "loop.txt")
    t, vi, vr, vc, th = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    ti, tr = crossings(t, vi, run.vdd / 2), crossings(t, vr, run.vdd / 2)
    t_ref = 1e-9 / 1.0001
    # phase of I ahead of ref, in periods, at each ref edge: ref edge minus the last I edge before it
    lead = []
    for e in tr:
        prior = ti[ti <= e]
        if len(prior):
            lead.append(((e - prior[-1]) / t_ref, e))
    if len(lead) < 20:
        raise sr.BenchError(f"loop run {tag}: too few edges in {run.folder}/loop.txt")
    lead = np.array(lead)
    final = np.mean(lead[-10:, 0])
    tol = 2.0 / 256
    dev = np.abs((lead[:, 0] - final + 0.5) % 1.0 - 0.5)
    bad = np.where(dev > tol)[0]
    if len(bad) and bad[-1] >= len(lead) - 10:
        raise sr.BenchError(f"loop run {tag}: not locked within {LOOP_NS} ns (see {run.folder}/loop.txt)")
    t_lock = lead[bad[-1] + 1, 1] if len(bad) else lead[0, 1]
    last = t >= t[-1] - 10 * t_ref
    fit = np.polyfit(t[last], th[last], 1)
    ripple_phase_ps = np.ptp(th[last] - np.polyval(fit, t[last])) * 250.0  # 4 GHz cycles -> ps
    law = (0.25 + code / 256.0) % 1.0
    return {
        f"lock_time_periods_{tag}": (t_lock - HOLD_NS * 1e-9) / t_ref,
        f"vctl_final_v_{tag}": float(np.mean(vc[last])),
        f"vctl_ripple_mv_{tag}": float(np.ptp(vc[last]) * 1e3),
        f"ripple_phase_ps_{tag}": float(ripple_phase_ps),
        f"static_phase_code{code}_periods_{tag}": float(final),
        f"static_phase_err_code{code}_lsb_{tag}": float(((final - law + 0.5) % 1.0 - 0.5) * 256),
    }


def main():
    global JOBS
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", default=None)
    parser.add_argument("--step", type=int, default=1, help="measure every STEP-th code (1 = all 256)")
    parser.add_argument("--part", default="both", choices=("transfer", "loop", "both"))
    parser.add_argument("--loop-runs", default="full", choices=("full", "short"),
                        help="full: 6 closed-loop runs (3 Kvco, 4 codes); short: 2 (Kvco 8 GHz/V, codes 0 and 100)")
    parser.add_argument("--jobs", type=int, default=JOBS, choices=(1, 2), help="ngspice runs at once")
    parser.add_argument("--cwire", type=float, default=None, help="override the corner's wire load (F)")
    args = parser.parse_args()
    sr.corner(args.corner)  # BenchError on a bad corner
    JOBS = args.jobs
    if args.step < 1 or 256 % args.step:
        raise ValueError("--step must divide 256")
    out = pathlib.Path(args.out or sr.ROOT / "build" / "dev" / BENCH / args.corner).resolve()
    out.mkdir(parents=True, exist_ok=True)
    figs = {}
    if args.part in ("transfer", "both"):
        figs.update(transfer(args.corner, out, args.step, args.cwire))
    if args.part in ("loop", "both"):
        runs = [(LOOP_CODES[0], KVCO, DF_PCT, "k8_df-1"), (LOOP_CODES[2], KVCO, 0.0, f"k8_c{LOOP_CODES[2]}")]
        if args.loop_runs == "full":
            runs += [(c, KVCO, 0.0, f"k8_c{c}") for c in (LOOP_CODES[1], LOOP_CODES[3])]
            runs += [(LOOP_CODES[0], 3e9, DF_PCT * 3 / 8, "k3_df-0p375"), (LOOP_CODES[0], 15e9, DF_PCT * 15 / 8, "k15_df-1p875")]
        with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
            jobs = [pool.submit(run_loop, args.corner, out, c, k, d, tag, args.cwire) for c, k, d, tag in runs]
            for job in jobs:
                figs.update(job.result())
    for name, value in figs.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    sr.main_guard(main, BENCH)
