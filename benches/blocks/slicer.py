"""Block bench of slicer (circuits/slicer.sp) with its threshold DAC thr_dac (circuits/thr_dac.sp).

Block under test: one StrongARM slicer whose auxiliary pair is driven by one thr_dac, the DAC's
nbias coming from a 5 uA ideal current into an nmos_lvt nfin=1 diode (the bias block's nbias, per
docs/design-conventions.md).  The slicer inputs are driven through 500 ohm per side (a stand-in for
the CTLE's output resistance, so that kick-back shows); q and qb carry 1 fF each (demux12 input).
The clock is rail-to-rail, 4 GHz, 20 ps edges (0-100 %), first rising edge at 100 ps, from a
generator behind 50 ohm (R_CLOCK_OHM: a real source impedance, not 0 ohm on the pin).
measure_slicer (below; --measure) gives the model's slicer record.

Figures (per corner, 'name = number'):
  thr_codeC_mv             threshold referred to the slicer input (inp - inn at which q flips), mV,
                           at input common mode 0.50 V, C = 0, 64, 128, 192, 255 (and 124, 132)
  thr_step_mv_per_code     (thr(132) - thr(124)) / 8, at 0.50 V common mode
  thr_offset_128_mv        thr at code 128 (zero nominally)
  thr_range_lo_mv / thr_range_hi_mv   thr at codes 0 and 255
  thr_step_cm040_mv_per_code, thr_step_cm060_mv_per_code  (thr(192) - thr(64)) / 128 at 0.40 / 0.60 V
  thr_offset_128_cm040_mv, thr_offset_128_cm060_mv
  tcq_5mv_cmXXX_ps         worst clk-rising-50 % to q-50 % over the alternating +-5 mV cycles
                           (around the code-128 threshold), common mode XXX = 040, 050, 060
  tcq_20mv_cm050_ps        the same at +-20 mV
  follow_errors_20mv       cycles (all three common modes, +-20 mV and +-5 mV) where q was wrong half
                           a cycle after clk rose, or changed before the next rising edge
  follow_cycles            cycles checked
  glitches                 extra q crossings (more than one a cycle) in the same cycles
  least_resolved_uv        the least alternating input (around the code-128 threshold) of the ladder
                           2000 ... 20 uV whose every decision crosses 50 % within half a cycle
                           (125 ps); noise-free, so it is a regeneration figure, not a sensitivity
  kickback_diff_mv, kickback_cm_mv   worst excursion of (inp - inn) and of the input common mode
                           from the source, +-20 mV run at 0.50 V, through 500 ohm per side
  slicer_supply_ua         average vdd current of one slicer at 4 GHz, +-20 mV alternating input
                           (clock driver not included; see clk_cap_ff)
  slicer_energy_fj         that current times vdd over one 4 GHz period
  cin_reset_ff, cin_eval_ff  small-signal capacitance into inp (1 GHz), clk low / clk high decided
  clk_cap_ff               the same into clk, clk low
  dac_current_ua_min / _max  supply current of one thr_dac over codes 0, 64, 128, 192, 255
  dac_cm_mv                (thp + thn) / 2 of the DAC at code 128
  mm_sens_NX_mv            threshold shift for delvtrand = +10 mV on slicer device NX alone (code 128)
  mm_sigma_mv              root sum of squares of those shifts: the untrimmed offset sigma for
                           10 mV sigma on each matched device
  mm_sigmas_covered        (smaller DAC range side, after removing the code-128 offset) / mm_sigma_mv
  hyst_cmXXX_mv            the slicer's memory: threshold after a previous 1 minus threshold after a
                           previous 0 (T1 - T0, the sign of bench slicer_offset's hysteresis figures),
                           code 128, common mode XXX = 040, 050, 060; hyst_code64_mv / hyst_code192_mv
                           the same at codes 64 / 192 and 0.50 V
  hyst_abs_max_mv          the largest |T1 - T0| of those

Bisection: each step is one deck holding every instance at its own trial input (lockstep), a
3-cycle transient; q is read 115 ps after the third rising clock edge.  Steps and instances are
counts fixed below.  The memory (hyst_*) decks are the same 3-cycle transient, but each input
sits HYST_PREV_MV beyond the threshold (below for a previous 0, above for a previous 1) for the
first two edges, so that the slicer really decided that before, and ramps to the trial input in
the reset phase before the third edge (HYST_STEPS over +-HYST_SPAN_MV about thr_offset_128).
"""

import argparse
import pathlib
import re
import sys

import numpy as np

from benches import spice_run as sr  # noqa: E402
from benches import wave  # noqa: E402
from benches.blocks import common as blocks_common  # noqa: E402

T_CLK_PS = 250.0          # 4 GHz
T_RISE0_PS = 100.0        # first rising clock edge starts here
T_EDGE_PS = 20.0          # clock edges, 0-100 %
R_SOURCE = 500.0          # stand-in for the CTLE output resistance, per side
C_LOAD = "1f"             # demux12 input stand-in on q and qb
R_CLOCK_OHM = 50.0        # the clock generator's source impedance (a real source, not 0 ohm on the pin)
BISECT_STEPS = 14         # +-400 mV interval -> 0.05 mV resolution
BISECT_SPAN_MV = 400.0
SENS_STEPS = 12           # +-150 mV interval -> 0.07 mV resolution
SENS_SPAN_MV = 150.0
BISECT_CYCLES = 3
DYN_CYCLES = 10
LADDER_UV = [2000, 1000, 500, 200, 100, 50, 20]
MATCHED = [f"N{k}" for k in range(1, 17)]   # pairs N1/N2 ... N15/N16 of circuits/slicer.sp
DV_MM = 0.01              # 10 mV delvtrand for the sensitivity runs
HYST_PREV_MV = 150.0      # the two decisions before the trial: +-150 mV from the threshold
HYST_SPAN_MV = 25.0       # trial interval about the code-128 threshold at that common mode
HYST_STEPS = 10           # 50 mV / 2^10 = 0.05 mV resolution


def bits(code):
    return " ".join("vdd" if (code >> k) & 1 else "0" for k in range(8))


def common(run):
    return (f"Vdd vdd 0 {{vdd}}\n"
            f"Ib vdd nbias 5u\nNbd nbias nbias 0 0 nmos_lvt nfin=1\n"
            f"Vck clk_src 0 pulse(0 {{vdd}} {T_RISE0_PS}p {T_EDGE_PS}p {T_EDGE_PS}p {T_CLK_PS / 2 - T_EDGE_PS}p {T_CLK_PS}p)\n"
            f"Rck clk_src clk {R_CLOCK_OHM:g}\n")


def instance(k, code, src_p, src_n, cell="slicer"):
    """One DAC + slicer pair; src_p/src_n are the source element values (dc or pwl)."""
    return (f"Vip{k} ip{k} 0 {src_p}\nVin{k} in{k} 0 {src_n}\n"
            f"Rsp{k} ip{k} inp{k} {R_SOURCE}\nRsn{k} in{k} inn{k} {R_SOURCE}\n"
            f"Vsl{k} vdd vsl{k} 0\nVda{k} vdd vda{k} 0\n"
            f"Xd{k} {bits(code)} thp{k} thn{k} nbias vda{k} 0 thr_dac\n"
            f"Xs{k} inp{k} inn{k} thp{k} thn{k} clk q{k} qb{k} vsl{k} 0 {cell}\n"
            f"Cq{k} q{k} 0 {C_LOAD}\nCqb{k} qb{k} 0 {C_LOAD}\n")


def mismatch_cells():
    """Copies of the slicer subcircuit, each with delvtrand=DV_MM on one matched device."""
    text = (sr.ROOT / "circuits" / "slicer.sp").read_text()
    body = text[text.index(".subckt slicer"):text.index(".ends slicer") + len(".ends slicer")]
    cells = []
    for dev in MATCHED:
        pattern = re.compile(rf"^({dev} .*nfin=\d+.*?)\s*$", re.M)   # junction areas may follow nfin
        if not pattern.search(body):
            raise sr.BenchError(f"device {dev} not found in circuits/slicer.sp")
        new = pattern.sub(rf"\1 delvtrand={DV_MM}", body)
        new = new.replace(".subckt slicer ", f".subckt slicer_mm_{dev} ").replace(".ends slicer", f".ends slicer_mm_{dev}")
        cells.append(new)
    return "\n".join(cells) + "\n"


def bisect(run, name, cases, steps, span_mv, extra=""):
    """Lockstep bisection: cases = [(code, cm, cell)]; returns the thresholds in mV."""
    lo = np.full(len(cases), -span_mv)
    hi = np.full(len(cases), span_mv)
    t_read = T_RISE0_PS + (BISECT_CYCLES - 1) * T_CLK_PS + T_EDGE_PS / 2 + 115.0
    vdd = run.vdd
    for step in range(steps):
        mid = (lo + hi) / 2
        body = extra + common(run)
        for k, (code, cm, cell) in enumerate(cases):
            v = mid[k] * 1e-3
            body += instance(k, code, f"dc {cm + v / 2:.7f}", f"dc {cm - v / 2:.7f}", cell)
        body += f".tran 0.5p {t_read + 5}p\n.control\nrun\n"
        for k in range(len(cases)):
            body += f"meas tran q{k} find v(q{k}) at={t_read}p\necho dec{k} = $&q{k}\n"
        body += ".endc\n"
        log = sr.simulate(run, f"{name}_{step:02d}", body)
        got = sr.figures(log, [f"dec{k}" for k in range(len(cases))], f"{name} step {step}")
        for k in range(len(cases)):
            q = got[f"dec{k}"]
            if abs(q - vdd / 2) < 0.2 * vdd:
                raise sr.BenchError(f"{name} step {step}: q{k} = {q:.3f} V is not a clean decision at the read time")
            if q > vdd / 2:   # q = 1: input above the threshold
                hi[k] = mid[k]
            else:
                lo[k] = mid[k]
    if np.any(hi >= span_mv) or np.any(lo <= -span_mv):
        raise sr.BenchError(f"{name}: a threshold lies outside +-{span_mv} mV")
    return (lo + hi) / 2


def hysteresis(run, th_mv):
    """T1 - T0 (mV) for cases th_mv = {(code, cm): threshold}: lockstep bisection after a 0 and a 1."""
    cases = [(code, cm, prev) for (code, cm) in th_mv for prev in (0, 1)]
    lo = np.array([th_mv[(c, cm)] - HYST_SPAN_MV for c, cm, _ in cases])
    hi = np.array([th_mv[(c, cm)] + HYST_SPAN_MV for c, cm, _ in cases])
    t_switch = T_RISE0_PS + 2 * T_CLK_PS - 100.0          # in the reset phase before edge 3
    t_read = T_RISE0_PS + 2 * T_CLK_PS + T_EDGE_PS / 2 + 115.0
    vdd = run.vdd
    for step in range(HYST_STEPS):
        mid = (lo + hi) / 2
        body = common(run)
        for k, (code, cm, prev) in enumerate(cases):
            v_prev = (th_mv[(code, cm)] + (HYST_PREV_MV if prev else -HYST_PREV_MV)) * 1e-3
            v = mid[k] * 1e-3

            def pwl(sign):
                a, b = cm + sign * v_prev / 2, cm + sign * v / 2
                return f"pwl(0 {a:.7f} {t_switch:.2f}p {a:.7f} {t_switch + 20:.2f}p {b:.7f})"
            body += instance(k, code, pwl(1), pwl(-1))
        body += f".tran 0.5p {t_read + 5}p\n.control\nrun\n"
        for k in range(len(cases)):
            body += (f"meas tran p{k} find v(q{k}) at={t_switch - 5}p\necho prev{k} = $&p{k}\n"
                     f"meas tran q{k} find v(q{k}) at={t_read}p\necho dec{k} = $&q{k}\n")
        body += ".endc\n"
        log = sr.simulate(run, f"hyst_{step:02d}", body)
        got = sr.figures(log, [f"{x}{k}" for k in range(len(cases)) for x in ("prev", "dec")], f"hyst step {step}")
        for k, (_, _, prev) in enumerate(cases):
            if (got[f"prev{k}"] > vdd / 2) != bool(prev):
                raise sr.BenchError(f"hyst step {step}: instance {k} did not hold its previous decision {prev}")
            q = got[f"dec{k}"]
            if abs(q - vdd / 2) < 0.2 * vdd:
                raise sr.BenchError(f"hyst step {step}: q{k} = {q:.3f} V is not a clean decision at the read time")
            if q > vdd / 2:
                hi[k] = mid[k]
            else:
                lo[k] = mid[k]
    found = (lo + hi) / 2
    for k, (code, cm, _) in enumerate(cases):
        if hi[k] >= th_mv[(code, cm)] + HYST_SPAN_MV or lo[k] <= th_mv[(code, cm)] - HYST_SPAN_MV:
            raise sr.BenchError(f"hyst: a threshold lies outside +-{HYST_SPAN_MV} mV of code {code}'s at {cm} V")
    t0 = {(c, cm): found[k] for k, (c, cm, prev) in enumerate(cases) if prev == 0}
    t1 = {(c, cm): found[k] for k, (c, cm, prev) in enumerate(cases) if prev == 1}
    return {key: t1[key] - t0[key] for key in th_mv}


def memory(run, th_mv):
    """The hyst_* figures from the thresholds th_mv at (128, 0.40 / 0.50 / 0.60) and (64 / 192, 0.50)."""
    hyst = hysteresis(run, th_mv)
    out = {f"hyst_cm{int(round(cm * 100)):03d}_mv": hyst[(128, cm)] for cm in (0.40, 0.50, 0.60)}
    out["hyst_code64_mv"], out["hyst_code192_mv"] = hyst[(64, 0.50)], hyst[(192, 0.50)]
    out["hyst_abs_max_mv"] = float(max(abs(h) for h in hyst.values()))
    return out


def dynamic(run, th128, cms):
    """Alternating inputs: +-5 mV and +-20 mV at each cm, and the ladder at 0.50 V."""
    cases = []   # (label, cm, amplitude_v, centre_v)
    for cm in cms:
        cases.append((f"5mv_cm{int(round(cm * 100)):03d}", cm, 5e-3, th128[cm] * 1e-3))
        cases.append((f"20mv_cm{int(round(cm * 100)):03d}", cm, 20e-3, th128[cm] * 1e-3))
    for uv in LADDER_UV:
        cases.append((f"lad{uv}", 0.50, uv * 1e-6, th128[0.50] * 1e-3))
    t_stop = T_RISE0_PS + DYN_CYCLES * T_CLK_PS + 20
    body = common(run)
    for k, (_, cm, amp, centre) in enumerate(cases):
        def pwl(sign):
            pts = []
            for i in range(DYN_CYCLES + 1):
                vin = centre + (amp if i % 2 == 0 else -amp)
                t0 = T_RISE0_PS + i * T_CLK_PS - 100.0
                value = cm + sign * vin / 2
                if i == 0:
                    pts.append((0.0, value))
                else:
                    pts.append((t0, prev[sign]))
                    pts.append((t0 + 20.0, value))
                prev[sign] = value
            return "pwl(" + " ".join(f"{t:.2f}p {v:.7f}" for t, v in pts) + ")"
        prev = {}
        body += instance(k, 128, pwl(1), pwl(-1))
    body += f".tran 0.5p {t_stop}p\n.control\nset wr_singlescale\nrun\n"
    vecs = " ".join(f"v(q{k})" for k in range(len(cases)))
    body += f"wrdata dyn_q.txt v(clk) {vecs}\n"
    i20 = [k for k, c in enumerate(cases) if c[0] == "20mv_cm050"][0]
    body += f"wrdata dyn_in.txt v(ip{i20}) v(in{i20}) v(inp{i20}) v(inn{i20})\n"
    t_from = T_RISE0_PS + 2 * T_CLK_PS
    t_to = t_from + 8 * T_CLK_PS
    body += f"meas tran isl avg i(Vsl{i20}) from={t_from}p to={t_to}p\necho isl_a = $&isl\n.endc\n"
    log = sr.simulate(run, "dynamic", body)
    isl = sr.figures(log, ["isl_a"], "dynamic")["isl_a"]
    d = np.loadtxt(run.folder / "dyn_q.txt")
    t = d[:, 0] * 1e12
    vdd = run.vdd
    out = {"slicer_supply_ua": -isl * 1e6 if isl < 0 else isl * 1e6}
    out["slicer_energy_fj"] = out["slicer_supply_ua"] * 1e-6 * vdd * T_CLK_PS * 1e-12 * 1e15
    follow_err = glitches = checked = 0
    least = None
    for k, (label, cm, amp, centre) in enumerate(cases):
        q = d[:, 2 + k]
        times = wave.crossings(t, q, vdd / 2, rising=None)
        tcq = []
        ok_half = True
        for i in range(1, DYN_CYCLES):   # cycle 0 starts from the DC operating point
            t_clk = T_RISE0_PS + i * T_CLK_PS + T_EDGE_PS / 2
            want = 1 if i % 2 == 0 else 0
            inside = (times > t_clk) & (times <= t_clk + T_CLK_PS)
            mine = times[inside]
            q_half = np.interp(t_clk + T_CLK_PS / 2, t, q) > vdd / 2
            q_next = np.interp(t_clk + T_CLK_PS, t, q) > vdd / 2
            good = (int(q_half) == want) and (int(q_next) == want) and len(mine) >= 1
            if good:
                tcq.append(mine[0] - t_clk)
            if mine.size == 0 or mine[0] - t_clk > T_CLK_PS / 2 or not good:
                ok_half = False
            if not label.startswith("lad"):
                checked += 1
                follow_err += 0 if good else 1
                glitches += max(0, len(mine) - 1)
        if label.startswith("lad"):
            if ok_half:
                least = amp * 1e6 if least is None else min(least, amp * 1e6)
        else:
            out[f"tcq_{label}_ps"] = max(tcq) if tcq else float("nan")
    out["follow_errors_20mv"] = follow_err
    out["follow_cycles"] = checked
    out["glitches"] = glitches
    out["least_resolved_uv"] = least if least is not None else -1.0
    for key in list(out):   # only the +-5 mV figures at every cm, +-20 mV at 0.50 V
        if key.startswith("tcq_20mv") and key != "tcq_20mv_cm050_ps":
            del out[key]
    w = np.loadtxt(run.folder / "dyn_in.txt")
    sel = w[:, 0] * 1e12 > T_RISE0_PS + T_CLK_PS
    src_d = w[sel, 1] - w[sel, 2]
    node_d = w[sel, 3] - w[sel, 4]
    out["kickback_diff_mv"] = float(np.max(np.abs(node_d - src_d)) * 1e3)
    out["kickback_cm_mv"] = float(np.max(np.abs((w[sel, 3] + w[sel, 4]) / 2 - (w[sel, 1] + w[sel, 2]) / 2)) * 1e3)
    return out


def capacitance(run):
    """AC capacitance into inp (clk low, clk high with a decided latch) and into clk (clk low)."""
    out = {}
    for label, clk, nodeset in (("reset", "0", ""), ("eval", "{vdd}", f".nodeset v(xs0.oa)=0 v(xs0.ob)={run.vdd} v(xs0.da)=0\n")):
        body = (f"Vdd vdd 0 {{vdd}}\nIb vdd nbias 5u\nNbd nbias nbias 0 0 nmos_lvt nfin=1\n"
                f"Vck clk 0 dc {clk} ac {1 if label == 'reset' else 0}\n"
                f"Vip0 inp0 0 dc 0.5 ac {0 if label == 'reset' else 1}\nVin0 inn0 0 dc 0.5\n"
                f"Xd0 {bits(128)} thp0 thn0 nbias vdd 0 thr_dac\n"
                f"Xs0 inp0 inn0 thp0 thn0 clk q0 qb0 vdd 0 slicer\nCq0 q0 0 {C_LOAD}\nCqb0 qb0 0 {C_LOAD}\n"
                f"{nodeset}.control\nac lin 1 1e9 1e9\n"
                f"let cin = abs(imag(i(Vip0)))/(2*3.14159265*1e9)*1e15\n"
                f"let cck = abs(imag(i(Vck)))/(2*3.14159265*1e9)*1e15\n"
                f"echo cin = $&cin\necho cck = $&cck\n.endc\n")
        got = sr.figures(sr.simulate(run, f"cap_{label}", body), ["cin", "cck"], f"cap_{label}")
        if label == "reset":
            out["clk_cap_ff"] = got["cck"]
        else:
            out["cin_eval_ff"] = got["cin"]
    # inp at clk low needs its own run (ac on inp only)
    body = (f"Vdd vdd 0 {{vdd}}\nIb vdd nbias 5u\nNbd nbias nbias 0 0 nmos_lvt nfin=1\nVck clk 0 dc 0\n"
            f"Vip0 inp0 0 dc 0.5 ac 1\nVin0 inn0 0 dc 0.5\nXd0 {bits(128)} thp0 thn0 nbias vdd 0 thr_dac\n"
            f"Xs0 inp0 inn0 thp0 thn0 clk q0 qb0 vdd 0 slicer\nCq0 q0 0 {C_LOAD}\nCqb0 qb0 0 {C_LOAD}\n"
            f".control\nac lin 1 1e9 1e9\nlet cin = abs(imag(i(Vip0)))/(2*3.14159265*1e9)*1e15\necho cin = $&cin\n.endc\n")
    out["cin_reset_ff"] = sr.figures(sr.simulate(run, "cap_inp_reset", body), ["cin"], "cap_inp_reset")["cin"]
    return out


def dac_op(run, codes):
    body = f"Vdd vdd 0 {{vdd}}\nIb vdd nbias 5u\nNbd nbias nbias 0 0 nmos_lvt nfin=1\n"
    for k, code in enumerate(codes):
        body += f"Vda{k} vdd vda{k} 0\nXd{k} {bits(code)} thp{k} thn{k} nbias vda{k} 0 thr_dac\n"
    body += ".control\nop\n"
    for k in range(len(codes)):
        body += (f"let i{k} = -i(Vda{k})*1e6\nlet d{k} = (v(thp{k})-v(thn{k}))*1e3\nlet c{k} = (v(thp{k})+v(thn{k}))*500\n"
                 f"echo dac_i{k} = $&i{k}\necho dac_d{k} = $&d{k}\necho dac_c{k} = $&c{k}\n")
    body += ".endc\n"
    names = [f"dac_{x}{k}" for k in range(len(codes)) for x in "idc"]
    return sr.figures(sr.simulate(run, "dac_op", body), names, "dac_op")


# ============================================================================= measure_slicer
# The slicer record of docs/model-interface.md: one slicer with its thr_dac at the bias (the bias
# block and the bench's 20 uA, benches/parts/bias_source.sp), the slicer's clock from a clk_buf
# of circuits/ driven by a 4 GHz sine behind 50 ohm (a ring tap's stand-in; the buffer gives the
# real edges and the real source impedance), the inputs from DC sources through 500 ohm a side
# (the CTLE's output resistance), q and qb loaded with 1 fF + cwire (a demux12 input). The
# operating point has the clock low (.ic; the slicer in reset), the sine rises from its mean at
# t = 0, so the first rising edge (edge 1) comes one buffer delay later and decides. Decks:
#   sl_thr_NN   codes THR_CODES (three slicers with their DACs on one clk_buf, as a clock phase
#               drives three data slicers), bisection in lockstep, THR_STEPS steps over
#               THR_SPAN_V either side of zero (not of the DAC's nominal 2 mV a code: the
#               measurement takes whatever step the DAC has, so a DAC far off its design is
#               measured and judged by the rows, not stopped here); q > qb read
#               THR_READ_AFTER_S after edge 1. thr_v_per_code and thr_offset_v: the line fitted
#               through the three thresholds (offset at code 128).
#   sl_ap_NN    code 128, input -APERTURE_STEP_V from the code-128 threshold until t_s, then
#               +APERTURE_STEP_V (a 2 ps ramp at the source): edge 1 decides 0 (q low), edge 2
#               decides 1 when t_s lies before the slicer's sampling instant; bisection on t_s
#               (APERTURE_STEPS steps over +-APERTURE_SPAN_S around edge 2). aperture_s = that
#               instant after edge 2's mid-level crossing at the slicer's clk pin.
#               Deck sl_ap_check: the step APERTURE_EARLY_S before edge 2 (must decide 1) and no
#               step (must decide 0); clk_to_q_s = q's mid-level crossing after edge 2's, at
#               APERTURE_STEP_V of overdrive.
THR_CODES = (64, 128, 192)
THR_SPAN_V = 0.4                  # the slicer's input range either side of zero
THR_STEPS = 11                    # 2 x 400 mV / 2^11 = 0.39 mV
THR_READ_AFTER_S = 150e-12
APERTURE_STEP_V = 0.010
APERTURE_SPAN_S = 50e-12
APERTURE_STEPS = 7                # 100 ps / 2^7 = 0.8 ps
APERTURE_EARLY_S = 100e-12
APERTURE_READ_AFTER_S = 150e-12
SOURCE_OHM = 500.0
F_CLK_HZ = 4e9
CM_NOMINAL_V = 0.50


def _clock_lines(run, clocks=("",)):
    """The slicers' clocks: for each suffix s of clocks a clk_buf (circuits/) fed by the one sine
    behind 50 ohm, its output clk<s>, starting at its mean, falling (one clock, clk, by default;
    benches/blocks/slicer_noise.py drives its slicers from clk0, ...)."""
    amplitude = 0.45 * run.vdd
    lines = [f"Vcks cks 0 SIN({{vdd/2}} {amplitude:.5f} {F_CLK_HZ:.6g} 0 0 0)"]
    for s in clocks:
        lines += [f"Rcks{s} cks ckin{s} {blocks_common.R_CLOCK_SOURCE_OHM:g}", f"Xcb{s} ckin{s} clk{s} vdd vss clk_buf"]
    # the AC-coupled, self-biased buffer sits at mid-supply at the operating point: start its output
    # low (the slicer in reset); the sine rises from its mean at t = 0, so the first rising edge
    # (edge 1) comes one buffer delay after t = 0
    lines.append(".ic " + " ".join(f"v(clk{s})=0" for s in clocks))
    return "\n".join(lines)


def _unit(k, code, vp, vn, clk="clk", series=None):
    """A slicer with its DAC at code on clock net clk; vp, vn the source values of its inputs.
    series: {pin: value} of a voltage source in series with each of the slicer's pins inp, inn,
    thp and thn (between the 500 ohm source or the DAC and the pin: slicer_noise.py's noise
    sources); None: the pins wired straight."""
    bits_k = " ".join("vdd" if bit else "vss" for bit in blocks_common.bits_of(code, 8))
    pin = {name: f"{name}{k}" for name in ("inp", "inn", "thp", "thn")}
    fed = pin if series is None else {name: f"r{name}{k}" for name in pin}
    lines = [f"Vip{k} sp{k} 0 {vp}", f"Vin{k} sn{k} 0 {vn}",
             f"Rip{k} sp{k} {fed['inp']} {SOURCE_OHM:g}", f"Rin{k} sn{k} {fed['inn']} {SOURCE_OHM:g}",
             f"Xdac{k} {bits_k} {fed['thp']} {fed['thn']} nbias vdd vss thr_dac"]
    if series is not None:
        lines += [f"Vs{k}_{name} {fed[name]} {pin[name]} {series[name]}" for name in pin]
    lines += [f"Xsl{k} inp{k} inn{k} thp{k} thn{k} {clk} q{k} qb{k} vdd vss slicer",
              f"Cq{k} q{k} 0 {{1f+cwire}}", f"Cqb{k} qb{k} 0 {{1f+cwire}}"]
    return "\n".join(lines)


def _deck(run, units, t_stop_s, name, vectors, clocks=("",), seed=None):
    """A transient of the units on their clocks, vectors written to name.dat; seed: ngspice's
    setseed before the run (the trnoise / trrandom sources of slicer_noise.py), None: none."""
    seeded = "" if seed is None else f"setseed {seed}\n"
    return f"""
{blocks_common.parts_includes(["bias_source.sp"])}
{blocks_common.supplies()}
{blocks_common.bias_lines()}
{_clock_lines(run, clocks)}
{chr(10).join(units)}
.control
{seeded}save {' '.join(vectors)}
tran 1p {t_stop_s:.6e} 0 1p
set wr_singlescale
set wr_vecnames
wrdata {name}.dat {' '.join(vectors)}
.endc
"""


def _run(run, name, units, t_stop_s, count):
    vectors = ["v(clk)"] + [f"v({q}{k})" for k in range(count) for q in ("q", "qb")]
    sr.simulate(run, name, _deck(run, units, t_stop_s, name, vectors))
    return blocks_common.read(run, f"{name}.dat", vectors)


def _decision(run, data, k, at_s):
    q, qb = (float(wave.sample(data["time"], data[f"v({n}{k})"], at_s)) for n in ("q", "qb"))
    if abs(q - qb) < 0.5 * run.vdd:
        raise sr.BenchError(f"slicer {k}: q {q:.3f} V and qb {qb:.3f} V at {at_s * 1e12:.1f} ps are no decision; see {run.folder}")
    return q > qb


def _clock_edges(run, data, least):
    return blocks_common.rising_edges(run, data, "clk", least=least)


def slicer_thresholds(run, cm_v, codes=THR_CODES, centres_v=None, span_v=THR_SPAN_V, steps=THR_STEPS, name="sl_thr"):
    """Input-referred thresholds (V) at the codes, by lockstep bisection on edge 1, over span_v
    either side of centres_v[code] (zero by default); decks name_NN."""
    centre = {c: 0.0 if centres_v is None else float(centres_v[c]) for c in codes}
    low = {c: centre[c] - span_v for c in codes}
    high = {c: centre[c] + span_v for c in codes}
    t_stop = 60e-12 + THR_READ_AFTER_S + 10e-12
    for step in range(steps):
        vin = {c: (low[c] + high[c]) / 2 for c in codes}
        units = [_unit(k, c, f"{cm_v + vin[c] / 2:.7f}", f"{cm_v - vin[c] / 2:.7f}") for k, c in enumerate(codes)]
        data = _run(run, f"{name}_{step:02d}", units, t_stop, len(codes))
        edge = _clock_edges(run, data, 1)[0]
        if edge + THR_READ_AFTER_S > data["time"][-1]:
            raise sr.BenchError(f"{name}_{step:02d}: clk rises at {edge * 1e12:.1f} ps, too late to read; see {run.folder}")
        for k, c in enumerate(codes):
            if _decision(run, data, k, edge + THR_READ_AFTER_S):
                high[c] = vin[c]        # decided 'above': the threshold lies below vin
            else:
                low[c] = vin[c]
    found = {}
    resolution = 2 * span_v / 2 ** steps
    for c in codes:
        if high[c] >= centre[c] + span_v - resolution or low[c] <= centre[c] - span_v + resolution:
            raise sr.BenchError(f"code {c}: the threshold lies outside {centre[c] * 1e3:+.1f} +- {span_v * 1e3:.0f} mV")
        found[c] = (low[c] + high[c]) / 2
    return found


def slicer_aperture(run, cm_v, thr128_v):
    """(aperture_s, clk_to_q_s): see the comment above."""
    period = 1 / F_CLK_HZ
    t_stop = period + 60e-12 + APERTURE_READ_AFTER_S + 10e-12
    lo_v, hi_v = thr128_v - APERTURE_STEP_V, thr128_v + APERTURE_STEP_V

    def source(t_step_s, sign):
        if t_step_s is None:
            return f"dc {cm_v + sign * lo_v / 2:.7f}"
        a, b = cm_v + sign * lo_v / 2, cm_v + sign * hi_v / 2
        return f"PWL(0 {a:.7f} {t_step_s - 1e-12:.6e} {a:.7f} {t_step_s + 1e-12:.6e} {b:.7f})"

    # bracket check and clock-to-q: the step well before edge 2, and no step; edge 2 from this deck
    probe = _run(run, "sl_ap_probe", [_unit(0, 128, source(None, 1), source(None, -1))], t_stop, 1)
    edges = _clock_edges(run, probe, 2)
    edge2 = edges[1]
    check = _run(run, "sl_ap_check", [_unit(0, 128, source(edge2 - APERTURE_EARLY_S, 1), source(edge2 - APERTURE_EARLY_S, -1)),
                                      _unit(1, 128, source(None, 1), source(None, -1))], t_stop, 2)
    edge2_check = _clock_edges(run, check, 2)[1]
    read = edge2_check + APERTURE_READ_AFTER_S
    if not (_decision(run, check, 0, read) and not _decision(run, check, 1, read)
            and not _decision(run, check, 0, edges[0] + APERTURE_READ_AFTER_S)):
        raise sr.BenchError(f"sl_ap_check: the slicer did not decide 0 at edge 1 and 1 / 0 at edge 2 with and without "
                            f"the step; see {run.folder}")
    q_up = wave.crossings(check["time"], check["v(q0)"], run.vdd / 2)
    q_up = q_up[q_up > edge2_check]
    if q_up.size == 0:
        raise sr.BenchError(f"sl_ap_check: q does not rise after edge 2; see {run.folder}")
    clk_to_q = float(q_up[0] - edge2_check)
    early, late = edge2 - APERTURE_SPAN_S, edge2 + APERTURE_SPAN_S
    for step in range(APERTURE_STEPS):
        t_s = (early + late) / 2
        data = _run(run, f"sl_ap_{step:02d}", [_unit(0, 128, source(t_s, 1), source(t_s, -1))], t_stop, 1)
        e2 = _clock_edges(run, data, 2)[1]
        if _decision(run, data, 0, e2 + APERTURE_READ_AFTER_S):
            early = t_s                 # the step came before the sampling instant
        else:
            late = t_s
    if early <= edge2 - APERTURE_SPAN_S + 1e-13 or late >= edge2 + APERTURE_SPAN_S - 1e-13:
        raise sr.BenchError(f"the sampling instant lies outside edge 2 +- {APERTURE_SPAN_S * 1e12:.0f} ps; see {run.folder}")
    return float((early + late) / 2 - edge2), clk_to_q


def measure_slicer(run, cm_v=CM_NOMINAL_V):
    """The slicer record (docs/model-interface.md) of this run's netlist at input common mode cm_v."""
    found = slicer_thresholds(run, cm_v)
    codes = np.array(sorted(found), float)
    volts = np.array([found[c] for c in sorted(found)])
    slope, offset = np.polyfit(codes - 128, volts, 1)
    if slope <= 0:
        raise sr.BenchError(f"the threshold does not rise with the thr_dac code ({slope * 1e3:.4f} mV a code)")
    aperture, clk_to_q = slicer_aperture(run, cm_v, float(found.get(128, offset)))
    record = {"thr_v_per_code": float(slope), "thr_offset_v": float(offset), "aperture_s": aperture, "clk_to_q_s": clk_to_q}
    blocks_common.finite(record, "slicer")
    measure_slicer.detail = {f"thr_code{int(c)}_v": float(found[c]) for c in found}
    measure_slicer.detail["fit_residual_max_v"] = float(np.max(np.abs(volts - np.polyval([slope, offset], codes - 128))))
    return record


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", default=None)
    parser.add_argument("--no-mismatch", action="store_true", help="skip the delvtrand sensitivity runs")
    parser.add_argument("--measure", action="store_true", help="only the model's record (measure_slicer)")
    parser.add_argument("--memory", action="store_true", help="only the thresholds and the memory figures hyst_*")
    args = parser.parse_args()
    if args.corner not in ("tt", "ss", "ff"):
        raise ValueError(f"bad corner {args.corner!r}: use tt, ss or ff")
    out = pathlib.Path(args.out) if args.out else sr.ROOT / "build" / "dev" / "slicer" / args.corner
    run = sr.dev_run(args.corner, out, ["thr_dac", "slicer"] + (["bias", "clk_buf"] if args.measure else []))
    if args.measure:
        for key, value in {**measure_slicer(run), **measure_slicer.detail}.items():
            print(f"{key} = {value:.6g}")
        return
    fig = {}
    if args.memory:
        cases = [(128, cm, "slicer") for cm in (0.40, 0.50, 0.60)] + [(64, 0.50, "slicer"), (192, 0.50, "slicer")]
        th = bisect(run, "thr", cases, BISECT_STEPS, BISECT_SPAN_MV)
        fig.update(memory(run, {(c, cm): th[k] for k, (c, cm, _) in enumerate(cases)}))
        for name, value in fig.items():
            print(f"{name} = {value:.6g}")
        return

    codes = [0, 64, 128, 192, 255]
    dac = dac_op(run, codes)
    currents = [abs(dac[f"dac_i{k}"]) for k in range(len(codes))]
    fig["dac_current_ua_min"], fig["dac_current_ua_max"] = min(currents), max(currents)
    fig["dac_cm_mv"] = dac[f"dac_c{codes.index(128)}"]
    for k, code in enumerate(codes):
        fig[f"dac_diff_code{code}_mv"] = dac[f"dac_d{k}"]

    cases = [(c, 0.50, "slicer") for c in (0, 64, 124, 128, 132, 192, 255)]
    cases += [(c, cm, "slicer") for cm in (0.40, 0.60) for c in (64, 128, 192)]
    th = bisect(run, "thr", cases, BISECT_STEPS, BISECT_SPAN_MV)
    by = {(c, cm): th[k] for k, (c, cm, _) in enumerate(cases)}
    for c in (0, 64, 124, 128, 132, 192, 255):
        fig[f"thr_code{c}_mv"] = by[(c, 0.50)]
    fig["thr_step_mv_per_code"] = (by[(132, 0.50)] - by[(124, 0.50)]) / 8
    fig["thr_offset_128_mv"] = by[(128, 0.50)]
    fig["thr_range_lo_mv"], fig["thr_range_hi_mv"] = by[(0, 0.50)], by[(255, 0.50)]
    fig["thr_step_cm050_mv_per_code"] = (by[(192, 0.50)] - by[(64, 0.50)]) / 128
    for cm in (0.40, 0.60):
        tag = f"cm{int(round(cm * 100)):03d}"
        fig[f"thr_step_{tag}_mv_per_code"] = (by[(192, cm)] - by[(64, cm)]) / 128
        fig[f"thr_offset_128_{tag}_mv"] = by[(128, cm)]

    th128 = {cm: by[(128, cm)] for cm in (0.40, 0.50, 0.60)}
    fig.update(memory(run, {key: by[key] for key in ((128, 0.40), (128, 0.50), (128, 0.60), (64, 0.50), (192, 0.50))}))
    fig.update(dynamic(run, th128, (0.40, 0.50, 0.60)))
    fig.update(capacitance(run))

    if not args.no_mismatch:
        mm_cases = [(128, 0.50, "slicer")] + [(128, 0.50, f"slicer_mm_{dev}") for dev in MATCHED]
        mm = bisect(run, "mm", mm_cases, SENS_STEPS, SENS_SPAN_MV, extra=mismatch_cells())
        shifts = mm[1:] - mm[0]
        for dev, s in zip(MATCHED, shifts):
            fig[f"mm_sens_{dev}_mv"] = s
        fig["mm_sigma_mv"] = float(np.sqrt(np.sum(shifts ** 2)))
        reach = min(fig["thr_range_hi_mv"] - fig["thr_offset_128_mv"], fig["thr_offset_128_mv"] - fig["thr_range_lo_mv"])
        fig["mm_sigmas_covered"] = reach / fig["mm_sigma_mv"]

    bad = [name for name, value in fig.items() if not np.isfinite(value)]
    if bad:
        raise sr.BenchError(f"figure(s) not measured: {', '.join(bad)}")
    if fig["follow_errors_20mv"] != 0:
        print(f"note: {int(fig['follow_errors_20mv'])} cycles where q did not follow", file=sys.stderr)
    for name, value in fig.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sr.main_guard(main, "slicer")
