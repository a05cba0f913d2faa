"""Block measurement of the closed phase-rotating PLL's step response, for the model.

measure_pll_step(run, band, vctl_v, rotator_record, rotator_detail) -> the "pll_step" record of
docs/model-interface.md.

The closed PLL in transistors, as circuits/rx_lane.sp places it: the bench's 20 uA and the bias
block, ring_osc at the lock band, the four clk_buf, div2 #1 and #2, quad_mux, cp_dac at code
CODE, xor_cp and loop_filter (hold low), with the data path's clock loads (as benches/lane.py's
clock training), the reference from benches/parts/refclk.py (+100 ppm) through a real source
impedance (common.ref_lines). Runs (run.folder):
  pll_probe  the ring, its buffers and the dividers with vctl held by the bench at the ring's
             lock vctl, from a start like that of benches/lane.py's clock training (uic: the ring's
             taps set apart and each clk_buf's input x at its tap's voltage by
             common.ring_start, c0 high and c180 low with them, the bias block at its
             operating point from common.bias_point_deck, every other node at 0 V; no source
             drives a node of the IP), PROBE_PERIODS reference periods: the phase of I (net
             i1), which the start fixes.
  pll_held   the whole PLL, vctl held the same way (the loop filter left out), HELD_PERIODS
             periods from the same start, the reference's delay chosen from the probe so that
             at the end c0 lies STEP_S from its lock point at CODE (the rotator's zero-current phase there: I leads
             the reference by ref_after_i(CODE), rotator detail); its last node voltages.
  pll_step   the PLL closed on the loop filter from that state (.ic on every node of the held
             run, vctl and the loop filter's capacitors at the lock vctl; without uic, so the
             operating point is solved around them and released at t = 0), STEP_PERIODS
             reference periods, largest step T_STEP_S (2 ps; the lane's clock trainings: 2 ps
             against 1 ps moved c0's edges by 0.25 ps at most; 3 ps moved this record by up to
             1.2 ps against 2 ps, build/dev/h6/blocks_*_final2 against pll_long_*).
Figures, per reference period m of pll_step: the reference's rising mid-edge r_m, the nearest
earlier c0 rising mid-edge c_m; phase_error_s[m] = ref_after_c0(CODE) - (r_m - c_m), wrapped into
+-125 ps: c0's offset from its lock point, positive when c0 is late. t_s[m] = r_m.
  step_s       phase_error_s[0]
  overshoot_s  the largest excursion past zero, on the side opposite to the step (0 when none)
  settle_s     the first t_s after which |phase_error_s| stays within SETTLE_BAND_S to the end of
               the run; when the run ends before that (STEP_PERIODS is cut for the CPU budget of
               benches/blocks/measure_all.py), the time at which an exponential fitted to the
               tail (log|error| linear in time over the points after the overshoot's extreme)
               reaches SETTLE_BAND_S (detail settle_extrapolated, tail_tau_s; tail_settle).
               A rough figure: 40-period runs at 2 ps (build/dev/h6/pll_long_{tt,ss,ff}) cross
               zero after the overshoot at 22-27 ns and then drift to +1.3 (tt), +2.9 (ss,
               still rising) and +1.75 ps (ff, falling again) at 40 ns, a second slow excursion
               that no single exponential holds; compare overshoot and the record itself.
The run's last LOCKED_PERIODS periods' mean error (detail final_error_s) shows how the closed
loop's lock agrees with the rotator bench's zero-current phase.
The start with uic replaced a start from the operating point with a 20 uA kick into r0; at tt
(build/dev/h1/before/tt against build/dev/h1/after/tt, the same lock band 13 and vctl within
0.04 mV) step_s 40.2 -> 36.5 ps (STEP_S is 36 ps), overshoot_s 8.16 -> 8.70 ps, settle_s
42.8 -> 45.4 ns (both extrapolated), final_error_s -7.37 -> -7.96 ps.
Usage: pll_step.py --corner tt [--out DIR] [--periods N]   (measures the ring and rotator first)
"""

import argparse
import pathlib

import numpy as np

BLOCKS = pathlib.Path(__file__).resolve().parent

from benches.blocks import common  # noqa: E402
from benches import spice_run  # noqa: E402
from benches import wave  # noqa: E402

CELLS = ["bias", "ring_osc", "clk_buf", "div2", "quad_mux", "cp_dac", "xor_cp", "loop_filter"]
F_REF_HZ = 1e9 * (1 + common.F_REF_PPM * 1e-6)
CODE = 96                     # the rotator code of the step (one the rotator bench measures)
STEP_S = 36e-12               # c0 late by this at the start (the design-mode trial's start)
PROBE_PERIODS = 1.5
# I's last rising edge is read over the probe's last PROBE_WINDOW_PERIODS reference periods. A
# window of one period held no edge when I ran slower than the reference and its edge fell just
# before the window: mismatched die mm10 at ff (bench lane, signoff sim run build/dev/k21_lane_ff
# of 2026-12-21: I rose at 484 ps and would next have crossed after the probe's end, its period
# 1.008 ns). A window longer than I's period holds at least one edge; when the last period holds
# one, it is the last edge either way, so the longer window changes no probe that found one.
PROBE_WINDOW_PERIODS = 1.25
HELD_PERIODS = 2
STEP_PERIODS = 16
TAIL_POINTS_MIN = 3           # at least this many points after the overshoot's extreme
TAIL_POINTS = 4               # the tail fit's points: the run's last ones, after the overshoot's extreme
SETTLE_BAND_S = 1e-12
LOCKED_PERIODS = 4
RIPPLE_DT_S = 1e-12          # vctl resampled this finely for its ripple (the run's largest step is 2 ps)
T_STEP_S = 2e-12              # 3 ps moved the first 16 periods by up to 1.2 ps against 2 ps (build/dev/h6/pll_long_*)
REF_EDGE_S = 25e-12           # benches/parts/refclk.py
RING_PART = ["Xring", "Xcb0", "Xcb90", "Xcb180", "Xcb270", "Xdiv1", "Xdiv2"]
LOOP_PART = ["Xqmux", "Xcpdac", "Xxorcp"]
# clock loads of the data path, counted from circuits/rx_lane.sp's instance lines (common.
# data_path_clock_loads; the lane's held clock runs, benches/lane_deck.py Lane.clock_start, carry
# the instances themselves): c0 four slicers' clk (phase A's three data slicers and the eye
# monitor's Xmsl), c180 three, c90/c270 one each; clk_2g/i2b three demux12 clock inputs
# (Xdm4..Xdm6), q2/q2b six (Xdm0..Xdm3, Xdm7 and the eye monitor's Xmdmx)
CLOCK_LOADS = common.data_path_clock_loads(("c0", "c180", "c90", "c270", "clk_2g", "i2b", "q2", "q2b"))
# The start of the probe and the held run (uic): the ring's taps set apart (common.ring_start:
# r0 high, r180 low, each clk_buf's input with its tap), the buffers' outputs with them (c0
# high, c180 low: both divider clocks start decided), the bias block at its operating point
# (common.bias_point, common.bias_ic); every other node at 0 V.
START_CLOCKS = ".ic v(c0)={vdd} v(c180)=0"
# nets that are no state of the PLL: supplies, ties, the reference and its source
FIXED_NETS = {"vdd", "vss", "ref", "ref_src", "hold", *(f"b{k}" for k in range(5)), *(f"p{k}" for k in range(8))}


def _ties(band, code):
    return common.ties([(f"b{k}", bit) for k, bit in enumerate(common.bits_of(band, 5))] +
                       [(f"p{k}", bit) for k, bit in enumerate(common.bits_of(code, 8))] + [("hold", 0)])


def first_start(run):
    """The .ic lines of a start with uic (see START_CLOCKS)."""
    return "\n".join([common.ring_start(run.vdd), START_CLOCKS, common.bias_ic(common.bias_point(run))])


def _deck(band, code, parts, vctl_held_v, t_ref_delay_s, periods, start, name, vectors, state_file=False, t_step_s=T_STEP_S):
    """start: (".ic lines", uic) with uic True for the first start (first_start), False for the
    state of an earlier run (its node voltages, released at t = 0)."""
    t_stop = periods / F_REF_HZ
    held = vctl_held_v is not None
    ic, uic = start
    return f"""
{common.parts_includes(["bias_source.sp"])}
{common.supplies()}
{common.bias_lines()}
{_ties(band, code)}
{common.ref_lines(t_ref_delay_s)}
{common.lane_lines(parts)}
{CLOCK_LOADS}
{f"Vctl_held vctl 0 {vctl_held_v:.6f}" if held else "* vctl on the loop filter"}
{"* the start: uic from these node voltages, every other node at 0 V" if uic else "* the state of the run before (.ic, released at t = 0)"}
{ic}
.control
tran {1 / F_REF_HZ:.9e} {t_stop:.9e} 0 {t_step_s:.1e}{" uic" if uic else ""}
set wr_singlescale
set wr_vecnames
wrdata {name}.dat {' '.join(vectors)}
{f"linearize{chr(10)}wrdata {name}_state.dat all" if state_file else ""}
.endc
"""


def _state(run, name):
    """The node voltages at the end of run `name` that are the PLL's state."""
    path = run.folder / f"{name}_state.dat"
    with open(path) as handle:
        names = handle.readline().split()
    data = common.read(run, f"{name}_state.dat")
    last = {key: float(values[-1]) for key, values in data.items()}
    if len(last) < 10:
        raise spice_run.BenchError(f"{path} holds {len(names)} vectors: no state")
    return {node: value for node, value in last.items()
            if not ("#" in node or node == "time" or node in FIXED_NETS or node.startswith(("v(", "i(", "vtie_")))}


def _wrap(x_s, period_s):
    return (np.asarray(x_s) + period_s / 2) % period_s - period_s / 2


def phase_errors(run, data, lock_ref_after_c0_s):
    """(t_s, phase_error_s) a reference period: see the module's docstring."""
    t_ref = 1 / F_REF_HZ
    refs = common.rising_edges(run, data, "ref", least=2)
    c0 = common.rising_edges(run, data, "c0", least=8)
    t_out, err = [], []
    for r in refs:
        before = c0[c0 <= r]
        if before.size == 0:
            continue
        t_out.append(float(r))
        err.append(float(_wrap(lock_ref_after_c0_s - (r - before[-1]), t_ref / 4)))
    if len(err) < 2:
        raise spice_run.BenchError(f"pll_step: {len(err)} reference edges with a c0 edge before them; see {run.folder}")
    return np.array(t_out) - t_out[0], np.array(err)


def step_figures(t_s, err_s, band_s=SETTLE_BAND_S):
    """(step, overshoot, settle time) of a phase-error record; settle None when it never settles."""
    step = float(err_s[0])
    opposite = -np.sign(step) * err_s
    overshoot = float(max(0.0, opposite.max()))
    outside = np.nonzero(np.abs(err_s) > band_s)[0]
    if outside.size == 0:
        return step, overshoot, float(t_s[0])
    if outside[-1] == err_s.size - 1:
        return step, overshoot, None
    return step, overshoot, float(t_s[outside[-1] + 1])


def tail_settle(t_s, err_s, band_s=SETTLE_BAND_S):
    """(settle time, tau, first index fitted) by an exponential fitted to the tail of a record
    that has not settled by its end: log|err| linear in t over its last TAIL_POINTS points, all
    after the overshoot's extreme (after the step's own decay when there is no overshoot), of one
    sign and falling. BenchError when the tail is no such decay (a ringing or growing error, or
    too few points after the extreme). Against a 40-period run at tt (build/dev/h6/pll_tt_40,
    settled at 23.0 ns): the fit over periods 11-14 gives 23.7 ns, over 9-12 26.0 ns."""
    err_s, t_s = np.asarray(err_s), np.asarray(t_s)
    opposite = -np.sign(err_s[0]) * err_s
    start = max(int(np.argmax(opposite)) + 1 if opposite.max() > 0 else 1, err_s.size - TAIL_POINTS)
    tail = slice(start, err_s.size)
    x, y = t_s[tail], err_s[tail]
    if y.size < TAIL_POINTS_MIN or np.any(np.sign(y) != np.sign(y[0])) or np.any(np.diff(np.abs(y)) >= 0):
        raise spice_run.BenchError(f"pll_step: the error's tail {[round(e * 1e12, 2) for e in y]} ps (from period {start}) "
                                   f"is no decay of one sign over {TAIL_POINTS_MIN} points or more: run more periods")
    slope, offset = np.polyfit(x, np.log(np.abs(y)), 1)
    if slope >= 0:
        raise spice_run.BenchError(f"pll_step: the error's tail does not decay (log slope {slope:.3g} /s)")
    tau = -1.0 / slope
    return float((offset - np.log(band_s)) * tau), float(tau), start


def _less_running_mean(x, n):
    """x less its running mean over n samples (one ripple period: the mean holds the slow part and
    none of the ripple), on the samples where the whole window lies inside x."""
    mean = np.convolve(x, np.ones(n) / n, mode="valid")
    return x[n // 2:n // 2 + mean.size] - mean


def vctl_ripple(t_s, vctl_v, window_s, dt_s=RIPPLE_DT_S):
    """The loop's ripple on vctl over the run's last window_s (the budget's vctl ripple, model/budget.py
    [B3]): vctl resampled every dt_s; vctl_ripple_hz the frequency of its largest spectral line (a
    Hann window, the straight line through the window taken off first); the ripple, vctl less its
    running mean over one period of that line (the loop's slow settling); vctl_ripple_vpp its
    peak-to-peak, and vctl_ripple_vs_pp the peak-to-peak of its running integral (V s) less that
    integral's own running mean: the ring integrates its frequency's ripple, so the phase ripple is
    Kvco / f_ring times it (s)."""
    t_s, vctl_v = np.asarray(t_s, float), np.asarray(vctl_v, float)
    grid = np.arange(t_s[-1] - window_s, t_s[-1], dt_s)
    if grid.size < 16 or grid[0] < t_s[0]:
        raise spice_run.BenchError(f"pll_step: the run is shorter than the ripple window of {window_s * 1e9:g} ns")
    v = wave.sample(t_s, vctl_v, grid)
    line = v - np.polyval(np.polyfit(grid - grid[0], v, 1), grid - grid[0])
    spectrum = np.abs(np.fft.rfft(line * np.hanning(v.size)))
    f_hz = float(np.fft.rfftfreq(v.size, dt_s)[1 + np.argmax(spectrum[1:])])
    n = int(round(1 / (f_hz * dt_s)))
    if 3 * n > v.size:
        raise spice_run.BenchError(f"pll_step: the ripple window holds fewer than three periods of {f_hz / 1e9:.3g} GHz")
    ripple = _less_running_mean(v, n)
    integral = np.concatenate([[0.0], np.cumsum((ripple[1:] + ripple[:-1]) / 2) * dt_s])
    integral = _less_running_mean(integral, n)
    return {"vctl_ripple_vpp": float(ripple.max() - ripple.min()), "vctl_ripple_hz": f_hz,
            "vctl_ripple_vs_pp": float(integral.max() - integral.min())}


def measure_pll_step(run, band, vctl_v, rotator_record, rotator_detail, code=CODE, periods=STEP_PERIODS, t_step_s=T_STEP_S):
    """The pll_step record (docs/model-interface.md) of this run's netlist."""
    if code not in rotator_record["codes"]:
        raise ValueError(f"code {code} is not among the rotator's measured codes {rotator_record['codes']}")
    j = rotator_record["codes"].index(code)
    lock_c0 = rotator_record["ref_after_c0_s"][j]
    lock_i = rotator_detail["ref_after_i_s"][j]
    t_ref = 1 / F_REF_HZ
    first = (first_start(run), True)
    # probe: I's phase from the start (the ring and dividers do not see the reference)
    spice_run.simulate(run, "pll_probe", _deck(band, code, RING_PART, vctl_v, 0.0, PROBE_PERIODS, first, "pll_probe",
                                               ["v(i1)", "v(c0)"], t_step_s=t_step_s))
    probe = common.read(run, "pll_probe.dat", ["v(i1)", "v(c0)"])
    i_last = common.rising_edges(run, probe, "i1", after_s=probe["time"][-1] - PROBE_WINDOW_PERIODS * t_ref)[-1]
    # the reference's mid-edge at lock lies lock_i after I; STEP_S earlier puts c0 STEP_S late
    delay = float((i_last + lock_i - STEP_S - REF_EDGE_S / 2) % t_ref)
    spice_run.simulate(run, "pll_held", _deck(band, code, RING_PART + LOOP_PART, vctl_v, delay,
                                              HELD_PERIODS, first, "pll_held", ["v(i1)", "v(c0)", "v(ref)"], state_file=True,
                                              t_step_s=t_step_s))
    state = _state(run, "pll_held")
    state["vctl"] = vctl_v
    start = "\n".join(f".ic v({node})={value:.9g}" for node, value in sorted(state.items()))
    spice_run.simulate(run, "pll_step", _deck(band, code, RING_PART + LOOP_PART + ["Xlf"], None, delay, periods, (start, False),
                                              "pll_step", ["v(c0)", "v(ref)", "v(vctl)", "v(i1)"], t_step_s=t_step_s))
    data = common.read(run, "pll_step.dat", ["v(c0)", "v(ref)", "v(vctl)", "v(i1)"])
    t_s, err_s = phase_errors(run, data, lock_c0)
    step, overshoot, settle = step_figures(t_s, err_s)
    measure_pll_step.detail = {"final_error_s": float(np.mean(err_s[-LOCKED_PERIODS:])), "code": code, "band": band,
                               "vctl_v": vctl_v, "ref_delay_s": delay, "periods": periods, "t_step_s": t_step_s,
                               "vctl_end_v": float(np.mean(data["v(vctl)"][data["time"] > data["time"][-1] - LOCKED_PERIODS * t_ref]))}
    measure_pll_step.detail["settle_extrapolated"] = settle is None
    if settle is None:
        # not yet within SETTLE_BAND_S at the run's end: the tail's exponential gives the time
        settle, tau, first = tail_settle(t_s, err_s)
        measure_pll_step.detail.update({"tail_tau_s": tau, "tail_fit_from_period": first})
    record = {"step_s": step, "t_s": [float(x) for x in t_s], "phase_error_s": [float(x) for x in err_s],
              "overshoot_s": overshoot, "settle_s": settle}
    record.update(vctl_ripple(data["time"], data["v(vctl)"], LOCKED_PERIODS * t_ref))
    common.finite({k: v for k, v in record.items() if not isinstance(v, list)}, "pll_step")
    return record


def main():
    from benches.blocks import ring_osc
    from benches.blocks import rotator
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None)
    parser.add_argument("--periods", type=int, default=STEP_PERIODS)
    args = parser.parse_args()
    out = pathlib.Path(args.out or common.ROOT / "build" / "dev" / "pll_step" / args.corner)
    run = spice_run.dev_run(args.corner, out, CELLS)
    ring_osc.measure_ring(run)
    ring = ring_osc.measure_ring.detail
    rot = rotator.measure_rotator(run, ring["lock_vctl_v"])
    record = measure_pll_step(run, ring["lock_band"], ring["lock_vctl_v"], rot, rotator.measure_rotator.detail,
                              periods=args.periods)
    for key in ("step_s", "overshoot_s", "settle_s"):
        print(f"{key} = {record[key]:.6g}")
    print(f"final_error_s = {measure_pll_step.detail['final_error_s']:.6g}")


if __name__ == "__main__":
    spice_run.main_guard(main, "pll_step")
