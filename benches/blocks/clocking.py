"""Block characterisation of clk_buf, div2 and demux12 (transistors, one corner a run).

Decks (all in the run folder, one ngspice at a time, one thread):
  chain_s60, chain_s100, chain_s60_off: four clk_buf fed by 4 GHz sines 90 degrees apart (60 % or
      100 % of vdd peak to peak, centred on vdd/2, or on vdd/2 - 35 mV for _off), with the lane's
      loads: c0 drives four slicer clock inputs (phase A's three data slicers and the eye
      monitor's; 2 fF + cwire each), c180 three, each with div2 #1; c90/c270 one slicer each.
      div2 #1 drives nine real demux12 clock pairs (three on i/ib, six on q/qb: phase A's edge
      demux12 and the eye monitor's are on q/qb; counted from circuits/rx_lane.sp),
      div2 #2 (ckp/ckn = i/ib) and the logic's clk_2g input (1 fF + cwire) on i; div2 #2 drives
      2 fF a output (quad_mux).
  div2_fmax_<GHz>: div2 #1 with the same loads, ideal rail-to-rail clocks, input frequency stepped
      over F_LIST_GHZ; a step passes when every output toggles once per input period with the
      right i-to-q order and full swing.
  div2_start_<case>: div2 #1 (4 GHz ideal clocks, lane loads) started from each of the four forced
      states of its storage nodes (.ic), from a supply ramp 0 -> vdd in 100 ps, and from that ramp
      with both clocks parked at vdd/2 for 1 ns (the ring not yet running); prints the input
      period from which the division is correct to the end of the run.
  demux_prbs: demux12 with a PRBS7 decision stream at 4 GHz, each clock edge 115 ps after d
      changes; q0/q1 read 150 ps after each ck2 rising edge against the expected pairs.
  demux_sweep_ck2, demux_sweep_ck2b: d toggles once a 2 GHz period at an offset that steps by
      1 ps a period from -45 ps to +35 ps around the rising edge of ck2 (caught value read on q1)
      or of ck2b (read on q0; push-out read on the intermediate ma): gives setup (the least lead
      of d for which clock-to-q grows by at most 10 %) and hold (the least time d must stay after
      the edge for the old value still to be caught; negative = it may change before the edge).

Figures (name = number): see FIGURES below; delays in ps, currents in uA (average from the
block's own supply over whole periods), duty in percent of the period at vdd/2.
Usage: clocking.py --corner tt|ss|ff [--out DIR]
"""

import argparse
import pathlib

import numpy as np

from benches import spice_run  # noqa: E402
from benches import wave  # noqa: E402
from benches.blocks import common  # noqa: E402

ROOT = spice_run.ROOT
F_CLK = 4e9                      # ring / clk_buf frequency
F_LIST_GHZ = [4, 8, 12, 16, 20, 24, 28, 32]  # div2 input frequency steps
T_STEP = "0.5p"                  # ASAP7 needs <= 1 ps steps
C_SLICER = "2f"                  # a slicer clock input until the slicer exists
PRBS_SEED = "all_ones"           # the transmitter's PRBS7 (benches/wave.py), a named seed (0b1111111)
R_SOURCE_OHM = 50.0              # source impedance of every bench clock and data source
N_PRBS_BITS = 128
O_MIN_PS, O_MAX_PS = -45, 35       # demux12 data-to-clock offsets swept, 1 ps a 2 GHz period


# ----------------------------------------------------------------------------- waveform helpers
def load_wrdata(path, names):
    """Columns of a wrdata file as {name: array}, 'time' first (benches/wave.py's reader)."""
    try:
        return wave.read_wrdata(path, names)
    except ValueError as error:
        raise spice_run.BenchError(str(error)) from None


next_after = wave.next_after


def behind_resistor(line, r_ohm=R_SOURCE_OHM):
    """A bench source line 'Vname node 0 spec' moved behind a series resistor r_ohm: every bench
    clock and data source reaches a pin of the IP through a real source impedance."""
    name, node, ref, spec = line.split(None, 3)
    return f"{name} {node}_src {ref} {spec}\nR{name[1:]} {node}_src {node} {r_ohm:g}"


def mean_delay(t_from, t_to, window):
    """Mean of (first t_to after each t_from) - t_from over t_from in window."""
    lo, hi = window
    d = [next_after(t_to, t) - t for t in t_from if lo <= t <= hi]
    d = np.array([x for x in d if np.isfinite(x)])
    if d.size == 0:
        raise spice_run.BenchError("no edge pair found for a delay")
    return float(np.mean(d))


def duty(t, v, level, window):
    """Mean high fraction (percent) over whole periods in window, from rising to rising edge."""
    r = wave.crossings(t, v, level)
    f = wave.crossings(t, v, level, rising=False)
    r = r[(r >= window[0]) & (r <= window[1])]
    vals = []
    for a, b in zip(r[:-1], r[1:]):
        fall = next_after(f, a)
        if fall < b:
            vals.append((fall - a) / (b - a))
    if not vals:
        raise spice_run.BenchError("no whole period for a duty cycle")
    return 100.0 * float(np.mean(vals))


def avg_current_ua(t, i, window):
    """Average current drawn from a supply (ngspice's i(V) is negative when it delivers)."""
    m = (t >= window[0]) & (t <= window[1])
    return float(-np.trapezoid(i[m], t[m]) / (t[m][-1] - t[m][0]) * 1e6)


# ----------------------------------------------------------------------------- deck pieces
def demux_loads(ck_i, ck_ib, ck_q, ck_qb, supply):
    """The nine demux12 whose clocks are div2 #1's outputs, as many on i/ib and on q/qb as
    circuits/rx_lane.sp clocks from clk_2g and from q2 (common.clock_pin_counts: three on i/ib,
    Xdm4..Xdm6; six on q/qb, Xdm0..Xdm3, Xdm7 and the eye monitor's Xmdmx), d parked."""
    counts = common.clock_pin_counts()
    lines = ["Vd_load dload 0 0"]
    for k in range(counts.get(("demux12", "clk_2g"), 0)):
        lines.append(f"Xdli{k} dload {ck_i} {ck_ib} nli0_{k} nli1_{k} {supply} 0 demux12")
    for k in range(counts.get(("demux12", "q2"), 0)):
        lines.append(f"Xdlq{k} dload {ck_q} {ck_qb} nlq0_{k} nlq1_{k} {supply} 0 demux12")
    return "\n".join(lines)


def div2_load_block(ckp, ckn, supply_d1="vdd_d1", supply_d2="vdd_d2", supply_dm="vdd_dm"):
    """div2 #1 on (ckp, ckn) with its lane loads, and div2 #2 with its 2 fF loads."""
    return f"""
Xd1 {ckp} {ckn} i ib q qb {supply_d1} 0 div2
{demux_loads('i', 'ib', 'q', 'qb', supply_dm)}
* logic clk_2g input on i
Clogic i 0 {{1f*cscale}}
Cw_logic i 0 {{cwire}}
Xd2 i ib i2 i2b q2 q2b {supply_d2} 0 div2
Ci2 i2 0 {{2f*cscale}}
Ci2b i2b 0 {{2f*cscale}}
Cq2 q2 0 {{2f*cscale}}
Cq2b q2b 0 {{2f*cscale}}
"""


def slicer_load(node, n, tag):
    lines = []
    for k in range(n):
        lines.append(f"Csl_{tag}{k} {node} cl_{tag}{k} {{{C_SLICER}*cscale}}")
        lines.append(f"Rsl_{tag}{k} cl_{tag}{k} 0 1")   # 1 ohm: keeps a node for the wire load
        lines.append(f"Cw_sl_{tag}{k} {node} 0 {{cwire}}")
    return "\n".join(lines)


def supplies(names):
    return "\n".join(f"V{n} {n} 0 {{vdd}}" for n in names)


# ----------------------------------------------------------------------------- chain deck
CHAIN_VECS = ["v(r0)", "v(r90)", "v(c0)", "v(c90)", "v(c180)", "v(i)", "v(ib)", "v(q)", "v(qb)",
              "v(i2)", "v(i2b)", "v(q2)", "v(q2b)", "i(vvdd_b0)", "i(vvdd_b90)", "i(vvdd_d1)", "i(vvdd_d2)", "i(vvdd_dm)"]


def chain(run, tag, swing, offset_v, t_stop_ns=8.0):
    vdd = run.vdd
    amp = swing * vdd / 2
    mid = vdd / 2 + offset_v
    srcs = "\n".join(behind_resistor(f"Vr{p} r{p} 0 SIN({mid:.5f} {amp:.5f} {F_CLK:.4g} 0 0 {-p})") for p in (0, 90, 180, 270))
    body = f"""
{supplies(['vdd_b0', 'vdd_b90', 'vdd_b180', 'vdd_b270', 'vdd_d1', 'vdd_d2', 'vdd_dm'])}
{srcs}
Xb0 r0 c0 vdd_b0 0 clk_buf
Xb90 r90 c90 vdd_b90 0 clk_buf
Xb180 r180 c180 vdd_b180 0 clk_buf
Xb270 r270 c270 vdd_b270 0 clk_buf
* c0: three data slicers and the eye monitor's; c180: three data slicers; each plus div2 #1;
* c90 and c270: one edge slicer each
{slicer_load('c0', 4, 'a')}
{slicer_load('c180', 3, 'b')}
{slicer_load('c90', 1, 'e')}
{slicer_load('c270', 1, 'f')}
{div2_load_block('c0', 'c180')}
* a definite operating point: the self-biased inputs start 0.1 V off their switching point, so
* c0 starts low and c180 high and the divider has a static state (the input bias settles in the
* first nanosecond; figures come from the second half of the run)
.ic v(xb0.x)={vdd / 2 - 0.1:.4f} v(xb180.x)={vdd / 2 + 0.1:.4f} v(xb90.x)={vdd / 2 - 0.1:.4f} v(xb270.x)={vdd / 2 + 0.1:.4f}
.control
set wr_singlescale
set wr_vecnames
tran {T_STEP} {t_stop_ns}n 0 {T_STEP}
wrdata {tag}.dat {' '.join(CHAIN_VECS)}
.endc
"""
    spice_run.simulate(run, tag, body)
    w = load_wrdata(run.folder / f"{tag}.dat", CHAIN_VECS)
    t = w["time"]
    win = (t_stop_ns * 1e-9 / 2, t_stop_ns * 1e-9 - 0.3e-9)
    half = vdd / 2
    res = {}
    r0_r, r0_f = wave.crossings(t, w["v(r0)"], mid), wave.crossings(t, w["v(r0)"], mid, rising=False)
    r90_r = wave.crossings(t, w["v(r90)"], mid)
    c0_r, c0_f = wave.crossings(t, w["v(c0)"], half), wave.crossings(t, w["v(c0)"], half, rising=False)
    c90_r, c90_f = wave.crossings(t, w["v(c90)"], half), wave.crossings(t, w["v(c90)"], half, rising=False)
    r90_f = wave.crossings(t, w["v(r90)"], mid, rising=False)
    res["delay_rise_heavy_ps"] = mean_delay(r0_r, c0_r, win) * 1e12
    res["delay_fall_heavy_ps"] = mean_delay(r0_f, c0_f, win) * 1e12
    res["delay_rise_light_ps"] = mean_delay(r90_r, c90_r, win) * 1e12
    res["delay_fall_light_ps"] = mean_delay(r90_f, c90_f, win) * 1e12
    res["duty_heavy_pct"] = duty(t, w["v(c0)"], half, win)
    res["duty_light_pct"] = duty(t, w["v(c90)"], half, win)
    # c0 to c90 spacing against the ideal 62.5 ps (skew from the unequal loads)
    res["c0_to_c90_ps"] = mean_delay(c0_r, c90_r, win) * 1e12
    res["i_heavy_ua"] = avg_current_ua(t, w["i(vvdd_b0)"], win)
    res["i_light_ua"] = avg_current_ua(t, w["i(vvdd_b90)"], win)
    # div2 #1 (4 GHz in, real clk_buf clocks) and div2 #2 (2 GHz in)
    res.update(div2_figures(t, w, "v(c0)", "v(c180)", "v(i)", "v(ib)", "v(q)", "v(qb)", half, win, "d1"))
    res["d1_i_ua"] = avg_current_ua(t, w["i(vvdd_d1)"], win)
    res["d2_i_ua"] = avg_current_ua(t, w["i(vvdd_d2)"], win)
    res["demux_loads_i_ua"] = avg_current_ua(t, w["i(vvdd_dm)"], win)
    d2 = div2_figures(t, w, "v(i)", "v(ib)", "v(i2)", "v(i2b)", "v(q2)", "v(q2b)", half, (win[0] - 1e-9, win[1]), "d2")
    res.update({k: v for k, v in d2.items() if not k.endswith(("_skew_ps", "_q_to_ib_ps"))})
    return res


def div2_figures(t, w, ckp, ckn, i, ib, q, qb, half, win, pre):
    res = {}
    ckp_r = wave.crossings(t, w[ckp], half)
    ckn_r = wave.crossings(t, w[ckn], half)
    i_r, i_f = wave.crossings(t, w[i], half), wave.crossings(t, w[i], half, rising=False)
    q_r, q_f = wave.crossings(t, w[q], half), wave.crossings(t, w[q], half, rising=False)
    ib_r = wave.crossings(t, w[ib], half)
    qb_r = wave.crossings(t, w[qb], half)
    ir = i_r[(i_r >= win[0]) & (i_r <= win[1])]
    period = float(np.mean(np.diff(ir)))
    res[f"{pre}_f_out_ghz"] = 1e-9 / period
    res[f"{pre}_i_to_q_ps"] = mean_delay(i_r, q_r, win) * 1e12
    res[f"{pre}_q_to_ib_ps"] = mean_delay(q_r, ib_r, win) * 1e12
    res[f"{pre}_quarter_period_ps"] = period / 4 * 1e12
    res[f"{pre}_duty_i_pct"] = duty(t, w[i], half, win)
    res[f"{pre}_duty_q_pct"] = duty(t, w[q], half, win)
    # clock-to-out: ckp rising to the next i (or ib) edge, ckn rising to the next q edge
    i_any = np.sort(np.concatenate([i_r, i_f]))
    q_any = np.sort(np.concatenate([q_r, q_f]))
    res[f"{pre}_ckp_to_i_ps"] = mean_delay(ckp_r, i_any, win) * 1e12
    res[f"{pre}_ckn_to_q_ps"] = mean_delay(ckn_r, q_any, win) * 1e12
    # i/ib skew: i rising to ib falling (positive when ib falls later)
    ib_f = wave.crossings(t, w[ib], half, rising=False)
    res[f"{pre}_i_ib_skew_ps"] = mean_delay(i_r, ib_f, win) * 1e12
    qb_f = wave.crossings(t, w[qb], half, rising=False)
    res[f"{pre}_q_qb_skew_ps"] = mean_delay(q_r, qb_f, win) * 1e12
    del qb_r
    return res


def clkbuf_cin(run):
    """Small-signal input capacitance of clk_buf at 4 GHz (the load it puts on a ring tap), at its
    self-biased operating point, driving the c0 load lumped as 4 x (2 fF + cwire) + 1 fF (four
    slicers, the eye monitor's among them)."""
    tag = "clkbuf_cin"
    body = f"""
Vdd_b vdd_b 0 {{vdd}}
Vin in 0 dc {{vdd/2}} ac 1
Xb in out vdd_b 0 clk_buf
Cl out 0 {{9*cscale*1f+4*cwire}}
.control
op
ac lin 1 {F_CLK:.4g} {F_CLK:.4g}
let cin_ff = abs(imag(i(vin)))/(2*3.14159265*{F_CLK:.4g})*1e15
let gin_us = abs(real(i(vin)))*1e6
echo clkbuf_cin_ff = $&cin_ff
echo clkbuf_gin_us = $&gin_us
.endc
"""
    text = spice_run.simulate(run, tag, body)
    return spice_run.figures(text, ["clkbuf_cin_ff", "clkbuf_gin_us"], tag)


# ----------------------------------------------------------------------------- div2 alone
DIV_VECS = ["v(ckp)", "v(ckn)", "v(i)", "v(ib)", "v(q)", "v(qb)"]


def ideal_clocks(vdd, f_hz, delay_s=0.0, edge_s=None):
    period = 1.0 / f_hz
    edge = edge_s if edge_s is not None else min(10e-12, period / 5)
    width = period / 2 - edge
    return (behind_resistor(f"Vckp ckp 0 PULSE(0 {vdd} {delay_s + period / 2:.6g} {edge:.4g} {edge:.4g} {width:.6g} {period:.6g})") + "\n" +
            behind_resistor(f"Vckn ckn 0 PULSE({vdd} 0 {delay_s + period / 2:.6g} {edge:.4g} {edge:.4g} {width:.6g} {period:.6g})") + "\n")


def divides(t, w, vdd, f_hz, t_from):
    """True when, after t_from, i and q toggle once per input period, q a half input period after i,
    and every output swings from below 10 % to above 90 % of vdd."""
    period = 1.0 / f_hz
    m = t >= t_from
    for name in ("v(i)", "v(ib)", "v(q)", "v(qb)"):
        v = w[name][m]
        if v.max() < 0.9 * vdd or v.min() > 0.1 * vdd:
            return False
    half = vdd / 2
    i_r = wave.crossings(t[m], w["v(i)"][m], half)
    q_r = wave.crossings(t[m], w["v(q)"][m], half)
    if i_r.size < 3 or q_r.size < 3:
        return False
    if np.any(np.abs(np.diff(i_r) - 2 * period) > 0.1 * period):
        return False
    if np.any(np.abs(np.diff(q_r) - 2 * period) > 0.1 * period):
        return False
    sp = np.array([next_after(q_r, x) - x for x in i_r[:-1]])
    sp = sp[np.isfinite(sp)]
    return sp.size > 0 and bool(np.all(np.abs(sp - period / 2) < 0.2 * period))


def div2_deck(ckdef, ics="", supply=None):
    return f"""
{supply or supplies(['vdd_d1', 'vdd_d2', 'vdd_dm'])}
{ckdef}
{div2_load_block('ckp', 'ckn')}
{ics}
"""


def div2_transient(run, tag, deck, t_stop):
    """Run a div2 deck for t_stop and read its DIV_VECS waveforms."""
    body = deck + f"""
.control
set wr_singlescale
set wr_vecnames
tran {T_STEP} {t_stop:.6g} 0 {T_STEP}
wrdata {tag}.dat {' '.join(DIV_VECS)}
.endc
"""
    spice_run.simulate(run, tag, body)
    return load_wrdata(run.folder / f"{tag}.dat", DIV_VECS)


def div2_fmax(run):
    passed = []
    for f_ghz in F_LIST_GHZ:
        f = f_ghz * 1e9
        n_cycles = 16
        t_stop = n_cycles / f
        tag = f"div2_fmax_{f_ghz}"
        w = div2_transient(run, tag, div2_deck(ideal_clocks(run.vdd, f)), t_stop)
        ok = divides(w["time"], w, run.vdd, f, t_stop / 2)
        passed.append((f_ghz, ok))
    top = 0
    for f_ghz, ok in passed:       # highest step below which every step passed
        if not ok:
            break
        top = f_ghz
    return {"div2_fmax_ghz": float(top), "div2_fmax_steps_passed": float(sum(ok for _, ok in passed))}, passed


START_CASES = {
    # name: (.ic on div2 #1's storage nodes, or "ramp" for a supply ramp 0 -> vdd in 100 ps from an
    # all-zero state), clocks parked at vdd/2 for the first 1 ns (the ring not yet running)?
    "s00": ("xs=0 ys=1 xm=0 ym=1", False),
    "s01": ("xs=0 ys=1 xm=1 ym=0", False),
    "s10": ("xs=1 ys=0 xm=0 ym=1", False),
    "s11": ("xs=1 ys=0 xm=1 ym=0", False),
    "ramp": ("ramp", False),
    "ramp_parked": ("ramp", True),
}


def div2_start(run):
    vdd = run.vdd
    f = F_CLK
    period = 1 / f
    ok_count, worst_cycles = 0, 0
    detail = {}
    for name, (ic, parked) in START_CASES.items():
        if ic == "ramp":
            ics = ""
            supply = "\n".join(f"V{n} {n} 0 PWL(0 0 100p {{vdd}})" for n in ("vdd_d1", "vdd_d2", "vdd_dm"))
        else:
            values = []
            for item in ic.split():
                node, val = item.split("=")
                values.append(f"v(xd1.{node})={float(val) * vdd:.4f}")
            ics = ".ic " + " ".join(values)
            supply = None
        if parked:
            t0 = 1e-9
            ck = _parked_clocks(vdd, f, t0)
        else:
            t0 = 0.0
            ck = ideal_clocks(vdd, f)
        t_stop = t0 + 14 * period
        tag = f"div2_start_{name}"
        w = div2_transient(run, tag, div2_deck(ck, ics, supply), t_stop)
        t = w["time"]
        # first input period k from which the division is correct to the end of the run
        good_from = None
        for k in range(0, 8):
            if divides(t, w, vdd, f, t0 + k * period):
                good_from = k
                break
        detail[name] = good_from
        if good_from is not None:
            ok_count += 1
            worst_cycles = max(worst_cycles, good_from)
    return {"div2_start_cases": float(len(START_CASES)), "div2_start_ok": float(ok_count),
            "div2_start_worst_cycles": float(worst_cycles)}, detail


def _parked_clocks(vdd, f, t0):
    """ckp/ckn both at vdd/2 until t0, then complementary 4 GHz square waves with 10 ps edges."""
    period, edge = 1 / f, 10e-12
    pts_p, pts_n = [(0, vdd / 2), (t0, vdd / 2)], [(0, vdd / 2), (t0, vdd / 2)]
    t = t0
    pts_p.append((t + edge, 0.0))
    pts_n.append((t + edge, vdd))
    for k in range(40):
        start = t0 + period / 2 + k * period
        pts_p += [(start, 0.0), (start + edge, vdd), (start + period / 2, vdd), (start + period / 2 + edge, 0.0)]
        pts_n += [(start, vdd), (start + edge, 0.0), (start + period / 2, 0.0), (start + period / 2 + edge, vdd)]
    fmt = lambda pts: " ".join(f"{a:.6g} {b:.5f}" for a, b in pts)
    return behind_resistor(f"Vckp ckp 0 PWL({fmt(pts_p)})") + "\n" + behind_resistor(f"Vckn ckn 0 PWL({fmt(pts_n)})") + "\n"


# ----------------------------------------------------------------------------- demux12
DMX_VECS = ["v(d)", "v(ck2)", "v(ck2b)", "v(q0)", "v(q1)", "i(vvdd_x)", "v(xdut.ma)"]


def prbs7(n, seed=PRBS_SEED):
    """n PRBS7 bits: the project's one PRBS7, the transmitter's (benches/wave.py)."""
    return wave.prbs7_bits(seed, n)


def demux_deck(vdd, d_pts, t_stop, f2=2e9, edge=10e-12, d_edge=15e-12, clk_delay=0.0):
    period = 1 / f2
    width = period / 2 - edge
    fmt = " ".join(f"{a:.6g} {b:.5f}" for a, b in d_pts)
    # ck2b rises at clk_delay + period/2 (+ k period), ck2 rises at clk_delay + period (+ k period)
    return f"""
Vvdd_x vdd_x 0 {{vdd}}
{behind_resistor(f"Vck2 ck2 0 PULSE(0 {vdd} {clk_delay + period - edge / 2:.6g} {edge:.4g} {edge:.4g} {width:.6g} {period:.6g})")}
{behind_resistor(f"Vck2b ck2b 0 PULSE({vdd} 0 {clk_delay + period - edge / 2:.6g} {edge:.4g} {edge:.4g} {width:.6g} {period:.6g})")}
{behind_resistor(f"Vd d 0 PWL({fmt})")}
Xdut d ck2 ck2b q0 q1 vdd_x 0 demux12
Cl0 q0 0 {{1f*cscale}}
Cl1 q1 0 {{1f*cscale}}
Cw_l0 q0 0 {{cwire}}
Cw_l1 q1 0 {{cwire}}
.control
set wr_singlescale
set wr_vecnames
tran {T_STEP} {t_stop:.6g} 0 {T_STEP}
wrdata WRFILE {' '.join(DMX_VECS)}
.endc
"""


def nrz_points(bits, t_bit, t_first, vdd, d_edge):
    """PWL of a bit stream whose k-th bit starts (50 % crossing) at t_first + k t_bit."""
    pts = [(0.0, bits[0] * vdd)]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            tc = t_first + k * t_bit
            pts += [(tc - d_edge / 2, bits[k - 1] * vdd), (tc + d_edge / 2, bits[k] * vdd)]
    return pts


def demux_prbs(run):
    vdd, f2 = run.vdd, 2e9
    t_bit, period = 1 / F_CLK, 1 / f2
    bits = prbs7(N_PRBS_BITS)
    # ck2b rises at (k + 1/2) period, ck2 at (k + 1) period; each d change 115 ps before an edge
    lead = 115e-12
    t_first = period / 2 - lead            # bit 0 starts 115 ps before the first ck2b rise
    d_pts = nrz_points(bits, t_bit, t_first, vdd, 15e-12)
    t_stop = t_first + (len(bits) + 2) * t_bit
    tag = "demux_prbs"
    body = demux_deck(vdd, d_pts, t_stop).replace("WRFILE", f"{tag}.dat")
    spice_run.simulate(run, tag, body)
    w = load_wrdata(run.folder / f"{tag}.dat", DMX_VECS)
    t = w["time"]
    ck2_r = wave.crossings(t, w["v(ck2)"], vdd / 2)
    errors, checked = 0, 0
    # bit 2m is caught at ck2b rise m (time (m + 1/2) period), bit 2m+1 at ck2 rise m
    for m, tr in enumerate(ck2_r):
        read = tr + 150e-12
        if read > t[-1] or 2 * m + 1 >= len(bits):
            break
        v0 = np.interp(read, t, w["v(q0)"]) > vdd / 2
        v1 = np.interp(read, t, w["v(q1)"]) > vdd / 2
        if m >= 1:                        # first pair is the flip-flops' power-up state
            checked += 2
            errors += int(v0 != bool(bits[2 * m])) + int(v1 != bool(bits[2 * m + 1]))
    q_any = np.sort(np.concatenate([wave.crossings(t, w["v(q1)"], vdd / 2, rising=None),
                                    wave.crossings(t, w["v(q0)"], vdd / 2, rising=None)]))
    tcq = [next_after(q_any, x) - x for x in ck2_r[1:]]
    tcq = [x for x in tcq if np.isfinite(x) and x < period / 2]
    win = (period, t[-1])
    return {"demux_prbs_errors": float(errors), "demux_prbs_bits_checked": float(checked),
            "demux_ck2_to_q_ps": float(np.mean(tcq)) * 1e12,
            "demux_i_ua": avg_current_ua(t, w["i(vvdd_x)"], win)}


def demux_sweep(run, ref):
    """d toggles once a period at offset o (ps) from the rising edge of `ref` (ck2 -> read q1,
    ck2b -> read q0); o steps O_MIN_PS .. O_MAX_PS. Returns setup (10 % push-out) and hold (ps)."""
    vdd, f2 = run.vdd, 2e9
    period = 1 / f2
    offsets = np.arange(O_MIN_PS, O_MAX_PS + 1, 1) * 1e-12
    # ck2 rises at (k + 1) period, ck2b at (k + 1/2) period (k = 0, 1, ...)
    first_edge = period if ref == "ck2" else period / 2
    edges = first_edge + (np.arange(len(offsets)) + 2) * period
    pts, level = [(0.0, 0.0)], 0.0
    for te, o in zip(edges, offsets):
        tc = te + o
        pts += [(tc - 7.5e-12, level), (tc + 7.5e-12, vdd - level)]
        level = vdd - level
    t_stop = edges[-1] + period
    tag = f"demux_sweep_{ref}"
    body = demux_deck(vdd, pts, t_stop).replace("WRFILE", f"{tag}.dat")
    spice_run.simulate(run, tag, body)
    w = load_wrdata(run.folder / f"{tag}.dat", DMX_VECS)
    t = w["time"]
    # the output that carries what was caught at ref, read 200 ps after the next ck2 rising edge
    out = "v(q1)" if ref == "ck2" else "v(q0)"
    ck2_r = wave.crossings(t, w["v(ck2)"], vdd / 2)
    ref_r = wave.crossings(t, w[f"v({ref})"], vdd / 2)
    # clock-to-q push-out is read where the catch first shows: q1 after ck2, and for ck2b the
    # intermediate ma inside demux12 (q0 shows it only after the retiming edge, 250 ps later)
    probe = "v(q1)" if ref == "ck2" else "v(xdut.ma)"
    p_any = wave.crossings(t, w[probe], vdd / 2, rising=None)
    caught_new, tcq = [], []
    level = 0.0
    for te, o in zip(edges, offsets):
        new = vdd - level
        tr = ref_r[np.argmin(np.abs(ref_r - te))]
        out_edge = next_after(ck2_r, tr - 1e-12)    # the ck2 rise that shows this catch on q
        v = np.interp(out_edge + 200e-12, t, w[out])
        caught_new.append((v > vdd / 2) == (new > vdd / 2))
        tcq.append(next_after(p_any, tr) - tr)
        level = new
    caught_new = np.array(caught_new)
    tcq = np.array(tcq)
    o_ps = np.rint(offsets * 1e12).astype(int)
    # setup: data arriving s ps before the edge (o = -s) is caught as new with t_cq <= 1.1 nominal
    nominal = float(np.median(tcq[(o_ps <= O_MIN_PS + 10) & caught_new]))
    setup = None
    for s in range(-O_MIN_PS, -O_MAX_PS - 1, -1):
        k = int(np.nonzero(o_ps == -s)[0][0])
        if caught_new[k] and tcq[k] <= 1.1 * nominal:
            setup = float(s)
        else:
            break
    # hold: data changed h ps after the edge (o = +h) still leaves the old value caught
    hold = None
    for h in range(O_MAX_PS, O_MIN_PS - 1, -1):
        k = int(np.nonzero(o_ps == h)[0][0])
        if not caught_new[k]:
            hold = float(h)
        else:
            break
    if setup is None or hold is None:
        raise spice_run.BenchError(f"{tag}: no setup or hold boundary in the swept offsets")
    return {f"demux_setup_{ref}_ps": setup, f"demux_hold_{ref}_ps": hold}


# ----------------------------------------------------------------------------- main
FIGURES = []


def emit(res):
    for name, value in res.items():
        print(f"{name} = {value:.4g}")
        FIGURES.append(name)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", default=None)
    parser.add_argument("--only", default="all", help="all, clk, fmax, start or demux")
    args = parser.parse_args()
    if args.corner not in ("tt", "ss", "ff"):
        raise ValueError(f"corner must be tt, ss or ff, not {args.corner!r}")
    out = (pathlib.Path(args.out) if args.out else ROOT / "build" / "dev" / "clocking_digital" / args.corner).resolve()
    run = spice_run.dev_run(args.corner, out, ["clk_buf", "div2", "demux12"])
    print(f"corner = {['tt', 'ss', 'ff'].index(args.corner)}")
    if args.only in ("all", "clk"):
        emit(clkbuf_cin(run))
        for tag, swing, off in (("s60", 0.6, 0.0), ("s100", 1.0, 0.0), ("s60_off", 0.6, -0.035)):
            res = chain(run, f"chain_{tag}", swing, off)
            clk = {k: v for k, v in res.items() if not k.startswith(("d1_", "d2_", "demux_"))}
            if tag == "s60_off":
                clk = {k: v for k, v in clk.items() if k.startswith(("duty", "delay"))}
            emit({f"clkbuf_{tag}_{k}": v for k, v in clk.items()})
            if tag == "s60":
                # div2 #1 at 4 GHz and div2 #2 at 2 GHz, clocked by the real clk_buf (60 % swing)
                emit({f"div2_{k}": v for k, v in res.items() if k.startswith(("d1_", "d2_"))})
                emit({"demux12_9_clock_loads_i_ua": res["demux_loads_i_ua"]})
    if args.only in ("all", "fmax"):
        res, steps = div2_fmax(run)
        for f_ghz, ok in steps:
            print(f"div2_step_{f_ghz}ghz_ok = {int(ok)}")
        emit(res)
    if args.only in ("all", "start"):
        res, detail = div2_start(run)
        for name, k in detail.items():
            print(f"div2_start_{name}_cycles = {-1 if k is None else k}")
        emit(res)
    if args.only in ("all", "demux"):
        emit(demux_prbs(run))
        emit(demux_sweep(run, "ck2"))
        emit(demux_sweep(run, "ck2b"))


if __name__ == "__main__":
    spice_run.main_guard(main, "clocking")
