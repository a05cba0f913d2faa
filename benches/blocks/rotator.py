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

Part 3, measure_rotator (below): the model's rotator record, with the clock path in transistors
(clk_buf, div2 #1 and #2 from 4 GHz sines behind 50 ohm) and vctl held at the ring's lock vctl.
Every bench clock and the reference reach the IP through R_CLOCK_OHM (a real source impedance).

Part 4, the 256-code law (below measure_rotator): the zero-current phase of every code in one deck
(zero_phases with the LAW_ settings), the lead table and its figures (rotator_figures: endpoint
LSB, INL against the endpoint line, DNL with the wrap step, steps that do not advance). Bench
rotator (benches/rotator_bench.py) prints them; bench model's blocks record holds them as
rotator.law (measure_rotator_law, at the ring's lock vctl), the budget's rotator INL and DNL.

Usage: rotator.py --corner tt|ss|ff [--out DIR] [--step 1|8] [--part transfer|loop|both]
       [--loop-runs full|short] [--jobs 1|2] [--cwire F]
"""

import argparse
import concurrent.futures
import pathlib
import re

import numpy as np

from benches import spice_run as sr  # noqa: E402
from benches import wave  # noqa: E402
from benches.blocks import common  # noqa: E402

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
R_CLOCK_OHM = 50.0    # source impedance of every bench clock (a generator's 50 ohm)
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
             f"VI  pi_s  0 PULSE(0 {vdd} 0 {TR_NS}n {TR_NS}n {T_NS / 2 - TR_NS}n {T_NS}n)",
             f"VIB pib_s 0 PULSE(0 {vdd} {T_NS / 2}n {TR_NS}n {TR_NS}n {T_NS / 2 - TR_NS}n {T_NS}n)",
             f"VQ  pq_s  0 PULSE(0 {vdd} {T_NS / 4}n {TR_NS}n {TR_NS}n {T_NS / 2 - TR_NS}n {T_NS}n)",
             f"VQB pqb_s 0 PULSE(0 {vdd} {3 * T_NS / 4}n {TR_NS}n {TR_NS}n {T_NS / 2 - TR_NS}n {T_NS}n)",
             f"VREF ref_s 0 {pwl_ref(seg_delays, seg_ns, vdd)}"]
    # every bench clock through a real source impedance (R_CLOCK_OHM), not 0 ohm on a pin
    lines += [f"R{n} {n}_s {n} {R_CLOCK_OHM:g}" for n in ("pi", "pib", "pq", "pqb", "ref")]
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
             f"VREF ref_s 0 PULSE(0 {vdd} 0 {TR_NS}n {TR_NS}n {{0.5/1.0001e9-{TR_NS}e-9}} {{1/1.0001e9}})",
             f"RREF ref_s ref {R_CLOCK_OHM:g}",
             f"VHOLD hold 0 PWL(0 {vdd} {HOLD_NS}n {vdd} {HOLD_NS + 0.02}n 0)",
             f"VS0 s0 0 {vdd * (q & 1)}", f"VS1 s1 0 {vdd * (q >> 1)}"]
    lines += [f"VD{k} d{k} 0 {vdd * ((w >> k) & 1)}" for k in range(6)]
    lines += ["INB vdd nbias 20u", "NBD nbias nbias vss vss nmos_lvt nfin=4",
              f"XV vctl pi_s pib_s pq_s pqb_s th vddm vss pll_behav_vco fc=4e9 kvco={kvco} vpre={vpre} dfhz={dfhz}",
              # the behavioural VCO's clocks reach quad_mux through a real source impedance
              *[f"R{n} {n}_s {n} {R_CLOCK_OHM:g}" for n in ("pi", "pib", "pq", "pqb")],
              "XM pi pib pq pqb s0 s1 pa pb vddm vss quad_mux",
              "XD d0 d1 d2 d3 d4 d5 dia dib nbias vdd vss cp_dac",
              "XC pa pb ref dia dib vctl vdd vss xor_cp",
              "XF vctl hold vdd vss loop_filter",
              f".tran 1p {LOOP_NS}n", ".control", "run",
              "wrdata loop.txt v(pi) v(ref) v(vctl) v(th)", ".endc"]
    return "\n".join(lines)


def run_loop(corner, out, code, kvco, df_pct, tag, cwire=None):
    run = sr.dev_run(corner, out / f"loop_{tag}", CELLS_LOOP, cwire=cwire)
    sr.simulate(run, "loop", loop_deck(run.vdd, code, kvco, df_pct))
    data = wave.read_wrdata(run.folder / "loop.txt", ["v(pi)", "v(ref)", "v(vctl)", "v(th)"])
    t, vi, vr, vc, th = data["time"], data["v(pi)"], data["v(ref)"], data["v(vctl)"], data["v(th)"]
    ti, tr = wave.crossings(t, vi, run.vdd / 2), wave.crossings(t, vr, run.vdd / 2)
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


# ============================================================================= measure_rotator
# The rotator record of docs/model-interface.md: the rotator's zero-current reference phase per
# code with the clock path in transistors. Deck: the bench's 20 uA and the bias block; c0 / c180
# from two clk_buf (circuits/) fed by 4 GHz sines (4 x the reference, 180 degrees apart) behind
# 50 ohm, standing for the ring taps; div2 #1, div2 #2, quad_mux, cp_dac and xor_cp placed as
# circuits/rx_lane.sp places them, vctl held by the bench at the lock vctl (the ring's; a block
# characterisation, not a lane figure), the lane's clock loads on c0/c180 and the 2 GHz nets (as
# benches/lane.py's clock training), the reference a PWL with 25 ps edges behind 50 ohm whose
# delay is held for a segment of ROT_SETTLE + ROT_MEASURE reference periods, the code (p0..p7)
# likewise. The net current into the loop filter is i(Vctl_held), integrated over the last
# ROT_MEASURE periods of a segment. Settling (build/dev/h6/rot_settle, tt): after a 12 ps step of
# the reference the first period's mean current is 2.2 times its final change, the second 1.23
# times, the third 1.04 times (the balancing loop of xor_cp); so ROT_SETTLE = 2.
#   rot_probe: the first ROT_PROBE_PERIODS periods at code 0 (the same deck up to there: the
#     dividers' start does not see the reference or the code): the phase of I (net i1) against
#     the 4 GHz sines, which fixes where the zero of each code lies (the dividers start in any of
#     their four states).
#   rot_codes: ROT_LEAD_PERIODS at the first code's first point (the operating point's transient:
#     several uA for three periods at tt, build/dev/h6/rot_settle; with one period of lead the
#     first point was 1.8 uA off, build/dev/h6/rot2_tt_s2; at ss the current settles within 1 %
#     only after about 10 periods, build/dev/h2/diag/ss_c255, and the 4 periods of lead this
#     bench had gave icp_a_per_s 51.4e3 against 67.2e3 A/s and ref_after_c0_s up to 3.7 ps late,
#     build/dev/h2/diag/mr_ss; at tt 68.7e3 against 70.9e3, within 0.3 ps, mr_tt; at ff 71.5e3
#     against 71.7e3, within 0.14 ps, mr_ff), then code ROT_CODES[0] at two reference delays
#     ROT_DELTA_S either side of the law's zero (ref lags I by (1/4 + code/256) periods,
#     circuits/xor_cp.sp), the later one held for ROT_SLOPE_HOLD segments and read in the last
#     (a 12 ps step settles slower than a code's step), linear interpolation -> its zero and the
#     slope icp_a_per_s; then every other code at one delay, the law's zero, its zero = delay -
#     Q / (slope x ROT_MEASURE periods) (the characteristic is linear with slope 4 I around every zero,
#     circuits/xor_cp.sp; the one point lies within a few codes' INL of the zero; after ROT_SETTLE
#     periods the error of the one-point zero is about 4 % of its distance from the law).
# Largest step ROT_T_STEP_S. The stable zero is where the current into vctl falls as the
# reference is delayed (a late c0 raises vctl and speeds the ring); icp_a_per_s is reported as
# the current per second of c0 lateness, positive.
# ref_after_c0_s: the reference's rising mid-edge at the zero after the nearest earlier c0 rising
# mid-edge, modulo a quarter reference period; ref_after_i_s (detail): the same after I's rising
# mid-edge, modulo a reference period (for the PLL step's start).
ROT_CODES = tuple(range(0, 256, 32))
ROT_SETTLE, ROT_MEASURE = 2, 1
ROT_LEAD_PERIODS = 12         # before the first segment (the first segment's own ROT_SETTLE follow)
ROT_SLOPE_HOLD = 3            # segments the first code's later point is held
ROT_PROBE_PERIODS = 1.5
ROT_DELTA_S = 6e-12
ROT_EDGE_S = 25e-12               # the reference's edges (benches/parts/refclk.py)
ROT_T_STEP_S = 3e-12             # 3 ps against 2 ps: charges within 0.03 fC (0.4 ps of phase), build/dev/h6/rot2_tt_s2, _s3
F_REF_HZ = 1e9 * (1 + 100e-6)
ROT_INSTANCES = ["Xcb0", "Xcb180", "Xdiv1", "Xdiv2", "Xqmux", "Xcpdac", "Xxorcp"]
# clock loads of the data path on the nets of this deck, counted from circuits/rx_lane.sp's
# instance lines as benches/blocks/pll_step.py counts them (common.data_path_clock_loads): c0 four
# slicers' clk, c180 three; clk_2g/i2b three demux12 clock inputs, q2/q2b six (the edge slicer
# A's and the eye monitor's demux12 among them)
CLOCK_LOADS = common.data_path_clock_loads(("c0", "c180", "clk_2g", "i2b", "q2", "q2b"))


def ring_stand_in(run, f_hz):
    """4 GHz sines behind 50 ohm at r0 / r180 (the ring taps' stand-in for the clock buffers)."""
    amplitude = 0.45 * run.vdd
    # The clock buffers are AC-coupled and self-biased, so at the operating point their outputs
    # sit at mid-supply and both divider clocks are half on: an operating point that gmin and
    # source stepping failed to find (tt, build/dev/h6/rot2_tt_s2). The .ic puts c0 high and c180
    # low, the levels the sines (r0 rising from its mean, r180 falling) give right after t = 0.
    return "\n".join(f"Vr{phase} r{phase}_s 0 SIN({{vdd/2}} {amplitude:.5f} {f_hz:.9e} 0 0 {phase})\n"
                      f"Rr{phase} r{phase}_s r{phase} {R_CLOCK_OHM:g}" for phase in (0, 180)) + \
        "\n.ic v(c0)={vdd} v(c180)=0"


def _ref_pwl(delays_s, seg_s, vdd, t_ref_s):
    """PWL of the reference (50 % duty at mid-level, ROT_EDGE_S edges) whose rising edges start at
    delays_s[j] + m t_ref during segment j (all seg_s long); at a change the edges closest to the
    boundary are dropped so that no pulse is shorter than a quarter period."""
    return _ref_pwl_var(delays_s, [seg_s] * len(delays_s), vdd, t_ref_s)


def _ref_pwl_var(delays_s, lengths_s, vdd, t_ref_s):
    """_ref_pwl with segment j lengths_s[j] long."""
    starts = np.concatenate([[0.0], np.cumsum(lengths_s)])
    edges = []          # (start of ramp, new level)
    for j, delay in enumerate(delays_s):
        t0, t1 = starts[j], starts[j + 1]
        m = int(np.floor((t0 - delay) / t_ref_s)) - 1
        while True:
            rise = delay + m * t_ref_s
            fall = rise + t_ref_s / 2
            for t_e, level in ((rise, 1), (fall, 0)):
                if t0 <= t_e < t1:
                    edges.append((t_e, level))
            if rise > t1:
                break
            m += 1
    edges.sort()
    kept, level = [], 0
    for t_e, new in edges:
        if new == level:
            continue
        if kept and t_e - kept[-1][0] < t_ref_s / 4:
            kept.pop()
            level = 1 - level
            continue
        kept.append((t_e, new))
        level = new
    points = [(0.0, 0)]
    level = 0
    for t_e, new in kept:
        points += [(t_e, level), (t_e + ROT_EDGE_S, new)]
        level = new
    points.append((starts[-1] + 1e-9, level))
    text, last = [], -1.0
    for t_e, v in points:
        t_e = max(t_e, last + 1e-14)
        text.append(f"{t_e:.6e} {v * vdd:.5f}")
        last = t_e
    return "PWL(" + " ".join(text) + ")", [t for t, lvl in kept if lvl == 1]


def _ref_pwl_lead(delays_s, seg_s, lead_s, vdd, t_ref_s):
    """_ref_pwl with a lead of lead_s before segment 0 at segment 0's delay (lead_s a whole number
    of periods, so segment 0's edges keep their delay)."""
    periods = lead_s / t_ref_s
    if abs(periods - round(periods)) > 1e-9:
        raise ValueError(f"the lead {lead_s} s is no whole number of reference periods")
    # a PWL of segments of length seg_s cannot hold a lead of another length: build it from the
    # lead as its own segment (same delay as segment 0) and shift the other segments' delays
    text, rises = _ref_pwl_var([delays_s[0]] + list(delays_s), [lead_s] + [seg_s] * len(delays_s), vdd, t_ref_s)
    return text, rises


def _code_pwl(codes, seg_s, lead_s=0.0):
    """Ties of p0..p7 that take codes[j] during segment j (20 ps ramps), to the supply net."""
    lines = []
    for k in range(8):
        values = [(c >> k) & 1 for c in codes]
        points = [(0.0, values[0])]
        for j in range(1, len(values)):
            if values[j] != values[j - 1]:
                points += [(lead_s + j * seg_s, values[j - 1]), (lead_s + j * seg_s + 20e-12, values[j])]
        lines.append(f"Vtie_p{k} p{k} 0 PWL(" + " ".join(f"{t:.6e} {{vdd*{v}}}" for t, v in points) + ")")
    return "\n".join(lines)


def rotator_deck(run, name, codes, delays_s, vctl_v, seg_s, measure_from_s, lead_s=0.0, t_step_s=ROT_T_STEP_S,
                 rusage=False):
    """The deck: segment j (code codes[j], reference delay delays_s[j]) spans lead_s + j seg_s to
    lead_s + (j + 1) seg_s; the lead holds segment 0's code and delay. Returns the charges into
    vctl over [segment start + measure_from_s, segment end] and the waveforms. rusage: the log
    also gets ngspice's own count of time points, iterations and seconds (for a bench's cost)."""
    t_ref = 1 / F_REF_HZ
    if lead_s:
        # the lead as a whole number of periods' worth of segment 0: shift every later segment
        ref_pwl, rises = _ref_pwl_lead(delays_s, seg_s, lead_s, run.vdd, t_ref)
    else:
        ref_pwl, rises = _ref_pwl(delays_s, seg_s, run.vdd, t_ref)
    t_stop = lead_s + len(codes) * seg_s
    meas = "\n".join(f"meas tran q{j} integ ivc from={lead_s + j * seg_s + measure_from_s:.6e} to={lead_s + (j + 1) * seg_s:.6e}\n"
                     f"echo seg{j}_q = $&q{j}" for j in range(len(codes)))
    usage = "\nrusage time trantime tranpoints traniter rejected loadtime" if rusage else ""
    body = f"""
{common.parts_includes(["bias_source.sp"])}
{common.supplies()}
{common.bias_lines()}
{ring_stand_in(run, 4 * F_REF_HZ)}
{common.lane_lines(ROT_INSTANCES)}
{CLOCK_LOADS}
{_code_pwl(codes, seg_s, lead_s)}
Vctl_held vctl 0 {vctl_v:.6f}
Vref ref_s 0 {ref_pwl}
Rref ref_s ref {R_CLOCK_OHM:g}
.control
save v(c0) v(i1) v(ref) i(vctl_held)
tran 1p {t_stop:.6e} 0 {t_step_s:.1e}
let ivc = i(vctl_held)
{meas}
set wr_singlescale
set wr_vecnames
wrdata {name}.dat v(c0) v(i1) v(ref){usage}
.endc
"""
    text = sr.simulate(run, name, body)
    charges = sr.figures(text, [f"seg{j}_q" for j in range(len(codes))], name)
    return [charges[f"seg{j}_q"] for j in range(len(codes))], common.read(run, f"{name}.dat", ["v(c0)", "v(i1)", "v(ref)"])


def _phase(times_s, period_s):
    """Mean phase (s, in [0, period)) of a set of event times on a circle of period_s."""
    angle = np.angle(np.exp(2j * np.pi * np.asarray(times_s) / period_s).mean())
    return float((angle / (2 * np.pi) * period_s) % period_s)


def zero_phases(run, vctl_v, codes, tag="", settle=ROT_SETTLE, t_step_s=ROT_T_STEP_S, rusage=False,
                slope_hold=ROT_SLOPE_HOLD, lead_periods=ROT_LEAD_PERIODS, resettle=0, rehold=()):
    """The zero-current reference phase of each of `codes` (in this order, one deck): the probe
    rot_probe<tag> and the deck rot_codes<tag> of the comment above, with `settle` settling
    periods a segment and largest step t_step_s. Returns a dict: zero_s (the reference's PWL edge
    start at each code's zero, in the deck's absolute time), offset_s (zero against the law),
    law_s, slope_c_per_s (charge per ROT_MEASURE periods, per second of reference delay, at
    codes[0]), charge_c, c0_phase_s (c0's rising mid-edges modulo a quarter reference period),
    i1_phase_s (I's modulo a period), i_phase_probe_s; BenchError when the current does not fall
    with the delay or a one-point zero lies far from the law.
    slope_hold: segments (a count) for which the first code's later point is held, its charge read
    in the last, so that the slope rests on two settled points (the step of 2 ROT_DELTA_S between
    them is larger than a code's); lead_periods: the lead-in (periods, a count); resettle: segments
    (a count) that codes[1] is held before its own, their charges unread (the step from the later
    slope point to codes[1] is a code and a half, larger than the one-code steps after it), and
    so is every later code in rehold (codes whose step settles slower: a quadrant change)."""
    t_ref = 1 / F_REF_HZ
    seg = (settle + ROT_MEASURE) * t_ref
    # probe: I's phase against the clocks (the same deck, code codes[0], for the first periods)
    _, probe = rotator_deck(run, f"rot_probe{tag}", [codes[0]], [0.0], vctl_v, ROT_PROBE_PERIODS * t_ref, 0.0,
                            t_step_s=t_step_s, rusage=rusage)
    late = probe["time"][-1] - t_ref
    i_rises = common.rising_edges(run, probe, "i1", after_s=late)
    t_i = _phase(i_rises[-1:], t_ref)
    # the law's zero: ref rises (1/4 + code/256) periods after I; a PWL delay is the start of the edge
    law = {c: (t_i + (0.25 + c / 256) * t_ref - ROT_EDGE_S / 2) % t_ref for c in codes}
    first = codes[0]
    if slope_hold < 1:
        raise ValueError(f"slope_hold {slope_hold}: the later point needs at least one segment")
    seg_codes = [first] * (1 + slope_hold)
    seg_delays = [law[first] - ROT_DELTA_S] + [law[first] + ROT_DELTA_S] * slope_hold
    later = len(seg_codes) - 1          # the segment whose charge is the slope's later point
    # the other codes at one delay each, the design's law's zero (the deck is one run: the first
    # code's offset is not known yet; a zero far from the law is refused below); codes[1] and the
    # codes in rehold first held resettle segments whose charges are not read
    own = []                            # the segment read for codes[1:]
    for j, c in enumerate(codes[1:]):
        if j == 0 or c in rehold:
            seg_codes += [c] * resettle
            seg_delays += [law[c]] * resettle
        own.append(len(seg_codes))
        seg_codes.append(c)
        seg_delays.append(law[c])
    name = f"rot_codes{tag}"
    charges, data = rotator_deck(run, name, seg_codes, seg_delays, vctl_v, seg, settle * t_ref,
                                 lead_s=lead_periods * t_ref, t_step_s=t_step_s, rusage=rusage)
    q1, q2 = charges[0], charges[later]
    if not q2 < q1:
        raise sr.BenchError(f"{name}: the net current into vctl does not fall as the reference is delayed at code {first} "
                            f"({q1:.4g} C, {q2:.4g} C); see {run.folder}")
    slope_c_per_s = (q2 - q1) / (2 * ROT_DELTA_S)          # charge per ROT_MEASURE periods, per second of delay
    # by position in codes, not by code: a deck may measure its first code again at its end (one
    # chunk of all 256 codes led by code 255), once by two points and once by one
    zero = [law[first] - ROT_DELTA_S + (-q1) / slope_c_per_s]
    zero += [seg_delays[k] - charges[k] / slope_c_per_s for k in own]
    offset = [z - law[c] for z, c in zip(zero, codes)]
    far = [(c, o) for c, o in zip(codes, offset) if abs(o - offset[0]) > 4 * ROT_DELTA_S + 20e-12]
    if far:
        raise sr.BenchError(f"{name}: the zero of code(s) {sorted(c for c, _ in far)} lies more than {(4 * ROT_DELTA_S + 20e-12) * 1e12:.0f} ps "
                            f"from the law (offsets {[round(o * 1e12, 1) for _, o in far]} ps): one point is not enough; see {run.folder}")
    # c0's phase (its rising mid-edges; the clocks are periodic at t_ref / 4)
    c0 = common.rising_edges(run, data, "c0", after_s=lead_periods * t_ref, least=8)
    i1 = common.rising_edges(run, data, "i1", after_s=lead_periods * t_ref, least=2)
    return {"zero_s": [float(z) for z in zero], "offset_s": [float(o) for o in offset],
            "law_s": [float(law[c]) for c in codes], "slope_c_per_s": float(slope_c_per_s), "charge_c": charges,
            "c0_phase_s": _phase(c0, t_ref / 4), "i1_phase_s": _phase(i1, t_ref), "i_phase_probe_s": t_i}


def measure_rotator(run, vctl_v, codes=ROT_CODES):
    """The rotator record (docs/model-interface.md) at this vctl (the ring's lock vctl)."""
    t_ref = 1 / F_REF_HZ
    found = zero_phases(run, vctl_v, codes)
    c0_phase, i1_phase = found["c0_phase_s"], found["i1_phase_s"]
    ref_mid = {c: z + ROT_EDGE_S / 2 for c, z in zip(codes, found["zero_s"])}
    ref_after_c0 = [float((ref_mid[c] - c0_phase) % (t_ref / 4)) for c in codes]
    ref_after_i = [float((ref_mid[c] - i1_phase) % t_ref) for c in codes]
    # net current into the loop filter per second of c0 lateness (a late c0 is a reference that
    # comes early against I: it raises the current, which raises vctl and speeds the ring)
    measure_s = ROT_MEASURE * t_ref
    icp = -found["slope_c_per_s"] / measure_s
    record = {"codes": [int(c) for c in codes], "ref_after_c0_s": ref_after_c0, "icp_a_per_s": float(icp)}
    common.finite({"icp_a_per_s": record["icp_a_per_s"]}, "rotator")
    # lead against the code, unwrapped by quarter periods around the ideal law (as model/cdr.py
    # rotator_lead_s does): its steps between the measured codes
    lead = unwrap_lead(codes, ref_after_c0, t_ref)
    steps = np.diff(np.concatenate([lead, [lead[0] + t_ref]]))
    measure_rotator.detail = {"ref_after_i_s": ref_after_i, "offset_from_law_s": found["offset_s"],
                              "step_s": [float(x) for x in steps], "vctl_v": vctl_v,
                              "charge_c": found["charge_c"], "i_phase_probe_s": found["i_phase_probe_s"]}
    return record


def unwrap_lead(codes, ref_after_c0_s, t_ref_s):
    """The reference's lag after c0 at each code's zero (each given modulo a quarter period),
    unwrapped by quarter periods around the ideal law (1/256 of a period a code from codes[0]):
    a lead that rises with the code (as model/cdr.py rotator_lead_s does)."""
    quarter = t_ref_s / 4
    after = np.asarray(ref_after_c0_s, float)
    ideal = (np.asarray(codes, float) - codes[0]) * t_ref_s / 256 + after[0]
    return after + quarter * np.round((ideal - after) / quarter)



# ============================================================================= the 256-code law
# The zero-current phase of every one of the 256 codes in one deck (zero_phases with the settings
# below): bench rotator's figures (benches/rotator_bench.py) and bench model's rotator.law record
# (measure_rotator_law, docs/model-interface.md), the same function, settings and figures.
# Lead-in, slope and settling. From the operating point the current into vctl settles within
# 1 % in about 10 periods at ss (build/dev/h2/diag/ss_c255: code 255 held at one delay, 40
# periods; the change falls about 3 times a period after the fourth), so the 4 periods of
# lead-in that measure_rotator had left the first code's two points unsettled at ss: one chunk's
# slope came out at 0.36 of the others' and its first 16 codes up to 28 ps late, seams of 1.1 LSB
# (build/dev/h2/signoff_runs/ss). Hence LAW_LEAD_PERIODS 12 and the first code's later point held for
# LAW_SLOPE_HOLD segments (its charge read in the last), now measure_rotator's too. Settling periods a code, studied on codes 44..75 (two chunks; a segment
# boundary of cp_dac at 48 and the quadrant boundary 63 -> 64) against 3 periods:
#   tt (vctl 0.3737 V; one held segment, lead 4): 2 periods within 0.045 ps (0.01 LSB), steps
#     within 0.06 ps; 1 period within 0.26 ps (0.07 LSB), steps 0.36 ps (build/dev/h2/study/
#     tt_s3h, tt_s2h, tt_s1h);
#   ss (vctl 0.363 V; lead 12, held 3): 2 periods within 0.12 ps (0.03 LSB), steps 0.12 ps;
#     1 period within 0.47 ps (0.12 LSB), steps 0.46 ps, at 74 % of the CPU of 2 (ss_s3, ss_s2,
#     ss_s1). Step: 4 ps against 3 ps at tt shifted every zero by 1.0 ps and spread them by 0.55 ps
#     (0.14 LSB), steps 0.68 ps (tt_s2t4 against tt_s2). measure_rotator keeps 2 periods and 3 ps.
# The law: 1 period and 4 ps, for half the CPU (CI had outgrown its 120 minutes: the failure
# note signoff-ci-time). Against the release attempt's runs at 2 periods and 3 ps
# (2026-12-19 21:18Z, the same netlists), whole-code runs of 2026-12-20 (build/dev/rotstudy):
# at 1 period the first one-point code of a chunk (codes 0, 64, 128, 192) came out up to 1.6 ps
# early at ss (its step from the later slope point is a code and a half), so LAW_RESETTLE holds that
# code one segment more before its own (ss_r1, ss_cwire_r1); then every zero lies within 0.6 ps
# (0.15 LSB) of the 2-period, 3-ps zero after their common shift of 0.3-0.4 ps, INL within 0.18
# LSB (4.04 against 4.02 at ss, 4.90 against 4.88 at ss with the wire loads doubled), 1465 CPU
# seconds of chunks against 2958 at ss. Without LAW_RESETTLE (tt, ff): INL 2.70 / 2.80 against
# 2.73 / 2.75, zeros within 0.9 / 1.4 ps.
# At most 600 CPU s a corner for bench rotator: half a period of settling, one chunk, each quadrant's
# first code held one segment more (the failure note "rotator: 910-954 CPU s a corner against
# the aim of 600", attempts 1-3). On codes 40..80 at ss against 2 periods (build/dev/study/
# ss_set2, ss_set1, ss_set0.5, ss_set0.25 of 2026-12-21): 1 period within 0.38 ps, 0.5 within
# 0.92 ps, 0.25 within 1.24 ps, the largest after the steps of cp_dac's segments and of the
# quadrant. In one chunk at 0.5 code 128 (both quadrant bits and every DAC bit switch) read 2.8-
# 3.5 ps early (build/dev/rc2_ss); held one segment more (LAW_REHOLD), every zero lies within 0.93 ps
# of the CI run of f51576d (4 chunks, 1 period) and DNL within 0.07 LSB (build/dev/rc3_ss).
# The slope from the one chunk's code 255 serves every code: the four chunk slopes of that CI
# run differed by up to 3.4 % (code 63's the largest), which moves a one-point zero by 3.4 % of
# its distance from the law (8-26 ps here), up to about 0.6 ps (codes 64..127 against the CI run).
# A 5 ps step: 19 % fewer time points and 13 % fewer CPU s, but every zero 0.78 ps later and
# spread by up to 0.81 ps about that, INL 2.486 against 2.399 and DNL 1.112 against 1.023 LSB at tt
# (design runs build/dev/r256_law_step5e-12 and r256_law_step4e-12 of 2026-12-22; the failure
# note "rotator_law: a 5 ps step reads a different law"): not taken.
LAW_CODES = 256               # codes a reference period (the whole circle)
LAW_MIN_CODES = 16            # the fewest codes a figure rests on (every 16th code)
LAW_SETTLE = 0.5              # settling periods a code (measure_rotator: ROT_SETTLE, 2)
LAW_T_STEP_S = 4e-12          # largest step (measure_rotator: ROT_T_STEP_S, 3 ps)
LAW_SLOPE_HOLD = 4            # segments the first code's later point is held (6 periods; measure_rotator: 3 of 3)
LAW_LEAD_PERIODS = ROT_LEAD_PERIODS    # lead-in periods before the first code (12)
LAW_RESETTLE = 1              # segments a chunk's second code is held before its own (its step is larger)
LAW_REHOLD = tuple(range(0, LAW_CODES, 64))   # codes held LAW_RESETTLE segments more too: each quadrant's first
T_REF_S = 1 / F_REF_HZ


def chunks_of(codes, count):
    """codes (evenly spaced, in order) in `count` contiguous chunks, each led by the code before
    it: chunk 0 by the code one step below the first on the circle (for all 256 codes, code 255),
    the others by the previous chunk's last code: [[c_-1, c_0, ..., c_a], [c_a, ...], ...]."""
    codes = list(codes)
    if count < 1 or len(codes) < 2 * count:
        raise ValueError(f"{len(codes)} codes do not make {count} chunks of two or more")
    step = codes[1] - codes[0]
    bounds = [round(k * len(codes) / count) for k in range(count + 1)]
    leaders = [(codes[0] - step) % LAW_CODES] + [codes[b - 1] for b in bounds[1:-1]]
    return [[leaders[k]] + codes[bounds[k]:bounds[k + 1]] for k in range(count)]


def one_point_zeros(results):
    """({code: lag after c0}, {code: lag after I}, seams) from the chunks' results (measure_chunk):
    every code from the chunk that measures it at one point (each chunk's codes after its first);
    each chunk's leading code (two points) against the same code's one-point zero is a seam (with
    one chunk of all 256 codes: code 255, led by two points and measured again at the end)."""
    after_c0, after_i, seams = {}, {}, []
    for result in results:
        for c, a0, ai in list(zip(result["codes"], result["after_c0_s"], result["after_i_s"]))[1:]:
            after_c0[c], after_i[c] = a0, ai
    for result in results:
        seam_code, seam_after = result["codes"][0], result["after_c0_s"][0]
        if seam_code in after_c0:
            seams.append({"code": seam_code, "two_point_minus_one_point_s": float(wrap(seam_after - after_c0[seam_code], T_REF_S / 4))})
    return after_c0, after_i, seams


def wrap(x_s, period_s):
    """x modulo period_s, in [-period/2, period/2)."""
    return (x_s + period_s / 2) % period_s - period_s / 2


def law_zeros(results, codes):
    """(lead_s, offsets_s, seams) of `codes` from the chunks' results: each code's lag after c0
    unwrapped into a lead that rises with the code (unwrap_lead), its lag after I against the
    design's law (ref lags I's rising mid-edge by (1/4 + code/256) periods), and the seams."""
    after_c0, after_i, seams = one_point_zeros(results)
    lead = unwrap_lead(codes, [after_c0[c] for c in codes], T_REF_S)
    offsets = [wrap(after_i[c] - (0.25 + c / 256) * T_REF_S, T_REF_S) for c in codes]
    return lead, offsets, seams


def rotator_figures(codes, lead_s, t_ref_s=T_REF_S):
    """The figures of a lead table (codes evenly spaced over the whole circle, 0 first, leads in s
    rising with the code). Returns (figures, inl_lsb, dnl_lsb); ValueError on too few codes, codes
    that do not cover the circle evenly, or a non-finite lead."""
    codes = np.asarray(codes)
    lead = np.asarray(lead_s, float)
    if codes.size != lead.size:
        raise ValueError(f"{codes.size} codes but {lead.size} leads")
    if codes.size < LAW_MIN_CODES:
        raise ValueError(f"{codes.size} codes measured, at least {LAW_MIN_CODES} wanted")
    if not np.all(np.isfinite(lead)):
        raise ValueError(f"code(s) {codes[~np.isfinite(lead)].tolist()} have no finite zero-current phase")
    step = LAW_CODES // codes.size
    if LAW_CODES % codes.size or not np.array_equal(codes, np.arange(0, LAW_CODES, step)):
        raise ValueError(f"the codes are not every {step}th code from 0 to {LAW_CODES - 1}")
    # the endpoint line: through the zeros of the first and the last code
    slope = (lead[-1] - lead[0]) / (codes[-1] - codes[0])
    if not slope > 0:
        raise ValueError(f"the lead does not rise with the code (endpoint slope {slope:.4g} s a code)")
    inl = (lead - (lead[0] + slope * (codes - codes[0]))) / slope
    # steps into each code, code 0's from the last code one reference period earlier (the wrap)
    steps = lead - np.concatenate([[lead[-1] - t_ref_s], lead[:-1]])
    dnl = steps / (step * slope) - 1
    # the least-squares line beside it (details: its slope is tilted by the INL's shape)
    fit_slope, fit_intercept = np.polyfit(codes, lead, 1)
    figures = {"codes_per_period": int(round(0.25 * t_ref_s / slope)),
               "codes_per_period_raw": float(0.25 * t_ref_s / slope),
               "nonmonotonic_steps": int(np.sum(steps <= 0)),
               "inl_max_lsb": float(np.max(np.abs(inl))),
               "dnl_max_lsb": float(np.max(np.abs(dnl))),
               "codes_measured": int(codes.size),
               "lsb_ps": float(slope * 1e12),
               "wrap_step_lsb": float(steps[0] / slope),
               "codes_per_period_fit": float(0.25 * t_ref_s / fit_slope),
               "inl_fit_max_lsb": float(np.max(np.abs((lead - (fit_intercept + fit_slope * codes)) / fit_slope)))}
    return figures, inl, dnl


def seam_max_lsb(seams, lsb_ps):
    """The largest seam (two-point zero less one-point zero of the same code) in LSB; NaN with none."""
    return max(abs(s["two_point_minus_one_point_s"]) for s in seams) / (lsb_ps * 1e-12) if seams else float("nan")


def ngspice_usage(text):
    """ngspice's own counts from a log's rusage lines (rotator_deck with rusage=True)."""
    keys = {"analysis_s": r"Total analysis time \(seconds\) = ([\d.eE+-]+)", "tran_s": r"Transient analysis time = ([\d.eE+-]+)",
            "points": r"Transient timepoints = (\d+)", "iterations": r"Transient iterations = (\d+)",
            "rejected": r"Rejected timepoints = (\d+)", "load_s": r"Matrix load time = ([\d.eE+-]+)"}
    found = {}
    for key, pattern in keys.items():
        match = re.search(pattern, text)
        if match is None:
            raise sr.BenchError(f"the log lacks ngspice's rusage line for {key}")
        found[key] = float(match[1])
    return found


def measure_chunk(run, vctl_v, codes, tag, settle=LAW_SETTLE, t_step_s=LAW_T_STEP_S, slope_hold=LAW_SLOPE_HOLD,
                  lead_periods=LAW_LEAD_PERIODS, resettle=LAW_RESETTLE, rehold=LAW_REHOLD):
    """One chunk's zeros (the decks rot_probe<tag> and rot_codes<tag>) as the reference's mid-edge
    lag after c0 (modulo a quarter period) and after I (modulo a period), with ngspice's counts
    of its two decks."""
    found = zero_phases(run, vctl_v, codes, tag=tag, settle=settle, t_step_s=t_step_s, rusage=True,
                        slope_hold=slope_hold, lead_periods=lead_periods, resettle=resettle, rehold=rehold)
    mid = np.asarray(found["zero_s"]) + ROT_EDGE_S / 2
    after_c0 = (mid - found["c0_phase_s"]) % (T_REF_S / 4)
    after_i = (mid - found["i1_phase_s"]) % T_REF_S
    usage = {name: ngspice_usage((pathlib.Path(run.folder) / f"{name}.log").read_text(errors="replace"))
             for name in (f"rot_probe{tag}", f"rot_codes{tag}")}
    return {"codes": list(codes), "after_c0_s": after_c0.tolist(), "after_i_s": after_i.tolist(),
            "slope_c_per_s": found["slope_c_per_s"], "usage": usage}


LAW_TAG = "_law"              # bench model's decks: rot_probe_law, rot_codes_law


def measure_rotator_law(run, vctl_v):
    """The rotator.law record (docs/model-interface.md) at this vctl (the ring's lock vctl): the
    256 codes in one chunk led by code 255 (chunks_of), measured as bench rotator measures them
    (measure_chunk with the LAW_ settings), and bench rotator's figures of its lead table
    (rotator_figures: the endpoint LSB, the INL against the endpoint line, the DNL with the wrap
    step 255 -> 0, the steps that do not advance). BenchError or ValueError when a deck fails or
    a zero is not finite."""
    codes = list(range(LAW_CODES))
    (chunk,) = chunks_of(codes, 1)
    result = measure_chunk(run, vctl_v, chunk, LAW_TAG)
    lead, offsets, seams = law_zeros([result], codes)
    figures, inl, dnl = rotator_figures(codes, lead, T_REF_S)
    record = {"codes_measured": figures["codes_measured"], "lead_s": [float(x) for x in lead],
              "lsb_s": figures["lsb_ps"] * 1e-12, "inl_max_lsb": figures["inl_max_lsb"],
              "dnl_max_lsb": figures["dnl_max_lsb"], "nonmonotonic_steps": figures["nonmonotonic_steps"]}
    common.finite({k: v for k, v in record.items() if k != "lead_s"}, "rotator_law")
    measure_rotator_law.detail = {
        "vctl_v": float(vctl_v), "figures": figures, "lock_offset_ps": float(np.mean(offsets) * 1e12),
        "seam_max_lsb": seam_max_lsb(seams, figures["lsb_ps"]), "seams": seams,
        "inl_lsb": [float(x) for x in inl], "dnl_lsb": [float(x) for x in dnl],
        "offset_from_law_s": [float(x) for x in offsets], "slope_c_per_s": result["slope_c_per_s"],
        "usage": result["usage"],
        "settings": {"settle_periods": LAW_SETTLE, "t_step_s": LAW_T_STEP_S, "slope_hold_segments": LAW_SLOPE_HOLD,
                     "lead_periods": LAW_LEAD_PERIODS, "resettle_segments": LAW_RESETTLE, "rehold": list(LAW_REHOLD)}}
    return record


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
