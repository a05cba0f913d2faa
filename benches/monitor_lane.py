"""The eye monitor on the transistor lane (bench lane, benches/lane_deck.py): its code for a lane
run, and its decisions against those that the lane's own sampled levels give.

The monitor (circuits/rx_lane.sp: Xmdac, Xmsl, Xmdmx) is a ninth slicer on phase A's data clock c0
at the lane's slicer inputs sp/sn, with its own thr_dac on tm_0 .. tm_7 and its own demux12 (dm0
dm1, read like phase A's din). The logic counts its disagreements with the data slicer of the eye
that its threshold stands in; on the lane the monitor's code is tied for the whole run, so one run
visits one code, and each lane (corner, channel, noise, die) visits the code that its training
gives.

The code (monitor_code_for), from the training's registers alone (its THR codes, before the run;
no sent symbol and no result of the run): phase A's middle and high thresholds m and h stand at
the middle of their eyes, so h - m is the level spacing D in codes and the +1/3 level's nominal
code is m + D/2. The monitor stands D/16 above it, inside the spread of the +1/3 level's sampled
values: some +1/3 symbols lie below the monitor's threshold and above A-middle's (they disagree
with A-middle), the rest above both (they agree), so the count is neither 0 nor every +1/3
symbol (6, 12 and 12 disagreements in the 65 compared phase-A symbols at tt, ss and ff: design
runs build/dev/m_lane_tt, build/dev/m_lane_ss, build/dev/mon_short_ff of 2026-12-23). The
compared data slicer is A-middle (slicer 1), the eye the monitor stands in.

The prediction (monitor_figures), symbol for symbol over the lane's compared phase-A symbols: x_n,
the CTLE's output v(sp) - v(sn) at the symbol's own sampling instant (its c0 edge plus the
slicer's aperture, as bench lane forms the eyes), against the monitor's threshold th_m and
A-middle's th_d, each measured in situ before the lane run (insitu_thresholds_v):
    predicted disagreement_n = (x_n > th_m) xor (x_n > th_d).
The code's law (thr_offset_v + (code - 128) thr_v_per_code) is printed beside th_m
(monitor_law_mv, monitor_insitu_shift_mv) but no longer predicts: on the lane the monitor decides
as a threshold 2-4 mV under it (docs/failures/monitor-threshold-beside-data-slicers.md).

The measurement (insitu_measure, in a process of its own: insitu_thresholds_v): decks of the lane's
own lines (its lane file: on a mismatched die the die's, whose cells carry the die's draws, so that
a die's monitor and A-middle offsets are in the thresholds; the run's header and netlist): rx_term,
the CTLE at the trained boost code, the eight data slicers at their trained codes with their
thr_dacs, the monitor's DAC at its code and its slicer, the four clk_buf from four 4 GHz sines a
quarter period apart (c0 c90 c180 c270 as in the lane), each slicer's q on its demux12's input (0.4
fF, circuits/demux12.sp), the bias block on the bench's 20 uA; the pads driven at DC through the
transmitter side's 50 ohm about rx_term's own common mode; the lane's largest step (2 ps) and
trtol. Through ngspice's shared library the transient halts INSITU_READ_AFTER_S after each c0 edge,
reads the slicer's decision and x at the edge plus the aperture (the prediction's own terms: the
neighbours' kick at the edge and every load of the CTLE's outputs are in x), and alters the pads'
differential for the next edge, so that x lands in the middle of the bracket (lo: the largest x
decided 0, hi: the least decided 1): a bisection in x, one c0 edge a step, from a first bracket of
INSITU_SPAN_V about the law (widened while one side is open), until the bracket is
INSITU_RESOLUTION_V wide (0.1 mV for the monitor, 0.2 mV for A-middle) or INSITU_MAX_EDGES edges
have run (16 and 12). A-middle's search starts at its law less the lane's known offset (a die's
trimmed offset, offsets_v); the monitor's at its law (no trim measures its offset: on a die the
search first widens its bracket towards it). Each slicer has its deck from its own operating point
at its law's level (a jump of the pads from one level to the other leaves the CTLE's slow tails,
its feedforward's 2.2 ns, for many edges). The threshold is the bracket's middle. A bracket can
come out inverted (a level decided 0 above one decided 1: the threshold's own history, below): it
is then the span where both decisions were seen, and the figures say so (monitor_insitu_inverted).
A decision not yet regenerated at the read is read again, up to twice 20 ps later. Design runs of
2026-12-23 on the measured blocks of tests/cases at the codes of a tt lane (build/dev/ins_tt,
ins_ss, ins_ff): the monitor at code 166 78.62 / 74.06 / 85.53 mV in situ against the law's 82.05 /
76.34 / 89.49 mV at tt / ss / ff (-3.4 / -2.3 / -4.0 mV), A-middle 0.17 / -0.14 / 0.14 mV against
0.07 / -0.20 / 0.20 mV (within 0.1 mV of its law), 16-19 c0 edges, 19-23 CPU s.

The band (what the measurement cannot predict): a level within
    g_n = (hi - lo) / 2 + |dx/dt_n - dx/dt_th| dt_ap
of th_m or th_d (each with its own bracket and slope) is counted apart: (hi - lo) / 2 is the
measurement's resolution, dt_ap the aperture record's bisection step (aperture_step_s: 2
APERTURE_SPAN_S / 2^APERTURE_STEPS, 0.78 ps: the sampling instant's uncertainty), dx/dt_n the
slope of x at the symbol's instant and dx/dt_th the mean slope at the bracket's two edges in the
measurement: the slope that both share (the neighbours' kick at the edge, some -0.09 mV/ps at the
monitor's level) moves the threshold and the levels alike and is in th already. The code is
chosen before the run, so it cannot keep every level out of the bands: those symbols are counted
apart (monitor_guard_symbols; their disagreements, measured and predicted by the sign of
x_n - th, stay in the two counts, and those where the two differ are monitor_guard_mismatches),
and monitor_symbol_mismatches counts the symbols outside every band where the monitor's decision
differs from the prediction, with a symbol whose monitor or data decision was not caught among
them (0 wanted). The least distance of any level from th_m (monitor_level_distance_min_mv) stands
beside them.

Not in the band: the threshold's history. A slicer's threshold moves with its own decisions
before: on the tt lane's deck the monitor flips between 78.30 and 78.49 mV on a slow ramp up (after
0s) and between 78.58 and 78.78 mV on the ramp down (after 1s); on the die mm10 at ff A-middle's
moved by more than 3.7 mV (design runs build/dev/ramp_tt_mon, build/dev/die_ramp_mm10 of
2026-12-23). A bracket for each previous decision did not hold it (the history is longer than one
decision). Bench lane at tt, ss and ff (signoff sim runs build/dev/mp_lane_tt, build/dev/mp_lane_ss,
build/dev/mp_lane_ff2 of 2026-12-23): every lane's counts equal, 0 symbols differing, 4 levels
inside a band over the twelve lanes.

The threshold after the lane's own history (replay_measure, not called by bench lane: a design
measurement after a lane run): the in-situ deck replays a symbol's K preceding phase-A levels x (the
lane's own sampled levels) before each bisection step of its tested edge. On the tt lane state of the
clean-clone CI run of b8e8322, K = 8 predicted its three in-band symbols and four checks, 105-153 CPU s
a symbol (docs/failures/monitor-threshold-beside-data-slicers.md, "Attempt 3 (design run)").
"""

import json
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent

from benches import one_thread  # noqa: E402,F401   (the BLAS thread counts at 1, before numpy loads: the job's own process)
import numpy as np  # noqa: E402

from benches import spice_run  # noqa: E402
from benches import wave  # noqa: E402
from benches.blocks import slicer as slicer_block  # noqa: E402   (the slicer record's measurement steps)

MONITOR_SLICER = 1            # the data slicer compared with (thr_code order: A-middle)
MONITOR_DEMUX = ("A", "dm0", "dm1")   # the monitor's phase and demux12 outputs (circuits/rx_lane.sp)
SLOPE_STEP_S = 0.5e-12        # half the span of the difference that gives dx/dt at an instant


def monitor_code_for(thr_codes):
    """The monitor's code for a lane run: m + D/2 + D/16 (rounded) with m, h phase A's middle and
    high codes of the training's registers and D = h - m (see the module's docstring)."""
    middle, high = int(thr_codes[MONITOR_SLICER]), int(thr_codes[MONITOR_SLICER + 1])
    spacing = high - middle
    if spacing <= 0:
        raise spice_run.BenchError(f"the training's A-high code {high} is not above A-middle's {middle}")
    return min(255, middle + (9 * spacing + 8) // 16)


def threshold_v(slicer, code, offset_v=0.0):
    """A slicer's threshold at the lane's slicer input (the bench's law, Lane.data_figures)."""
    return slicer["thr_offset_v"] + (int(code) - 128) * slicer["thr_v_per_code"] - offset_v


def aperture_step_s():
    """The aperture record's bisection step (benches/blocks/slicer.py: 2 APERTURE_SPAN_S / 2^APERTURE_STEPS):
    the sampling instant's uncertainty."""
    return 2 * slicer_block.APERTURE_SPAN_S / 2 ** slicer_block.APERTURE_STEPS


def monitor_figures(t, v_diff, compared, instants, phases, data_bits, monitor_bits, slicer, code, data_code, insitu,
                    data_offset_v=0.0):
    """The monitor's figures over the compared symbols of its phase.
    compared: symbol numbers; instants: their sampling instants (s, NaN where the data decision
    was not caught); phases: their phase; data_bits {n: the data slicer's bit}, monitor_bits {n:
    the monitor's bit}; slicer: the blocks record's slicer; code, data_code: the monitor's and the
    data slicer's codes; insitu: insitu_thresholds_v's record ({"monitor": {threshold_v, lo_v,
    hi_v, slope_v_per_s}, "data": {...}}): the two thresholds that the prediction uses; data_offset_v:
    the data slicer's offset as the lane knows it (offsets_v), for its law printed beside."""
    phase = MONITOR_DEMUX[0]
    step_s = aperture_step_s()
    th, half_v, slope_th = {}, {}, {}
    for name in ("monitor", "data"):
        found = insitu[name]
        if not found.get("consistent", True) or not np.isfinite(found["threshold_v"]):
            raise spice_run.BenchError(f"the {name} slicer's in-situ threshold is not bracketed ({found}): no monitor figures")
        th[name], half_v[name], slope_th[name] = found["threshold_v"], abs(found["hi_v"] - found["lo_v"]) / 2, found["slope_v_per_s"]
    measured = predicted = mismatches = missing = guarded = guard_mismatches = checked = 0
    distance_min_v = np.inf
    for n, instant, owner in zip(compared, instants, phases):
        if owner != phase:
            continue
        checked += 1
        got_m, got_d = monitor_bits.get(n), data_bits.get(n)
        if not np.isfinite(instant) or got_m is None or got_d is None:
            missing += 1
            mismatches += 1
            continue
        x = float(wave.sample(t, v_diff, instant))
        slope = float(wave.sample(t, v_diff, instant + SLOPE_STEP_S) - wave.sample(t, v_diff, instant - SLOPE_STEP_S)) \
            / (2 * SLOPE_STEP_S)
        distance_min_v = min(distance_min_v, abs(x - th["monitor"]))
        # the band: the measurement's own bracket, and the instant's uncertainty on the slope by which this
        # level differs from the measurement's own at its instant (the slope that both share, the
        # neighbours' kick at the clock edge, is in the measured threshold already)
        inside = any(abs(x - th[name]) < half_v[name] + abs(slope - slope_th[name]) * step_s for name in th)
        want = int(x > th["monitor"]) != int(x > th["data"])
        got = got_m != got_d
        measured += got
        predicted += want
        guarded += inside
        guard_mismatches += inside and got != want
        mismatches += not inside and got != want
    if checked == 0:
        raise spice_run.BenchError(f"the compared symbols hold no phase-{phase} symbol: no monitor figures")
    if not np.isfinite(distance_min_v):
        raise spice_run.BenchError(f"none of the {checked} compared phase-{phase} symbols has both the monitor's and the "
                                   f"data slicer's decision caught: no monitor figures")
    law_m, law_d = threshold_v(slicer, code), threshold_v(slicer, data_code, data_offset_v)
    return {"monitor_code": int(code), "monitor_slicer": MONITOR_SLICER, "monitor_threshold_mv": th["monitor"] * 1e3,
            "monitor_law_mv": law_m * 1e3, "monitor_insitu_shift_mv": (th["monitor"] - law_m) * 1e3,
            "monitor_data_threshold_mv": th["data"] * 1e3, "monitor_data_law_mv": law_d * 1e3,
            "monitor_symbols": checked, "monitor_disagreements": measured,
            "monitor_predicted_disagreements": predicted, "monitor_symbol_mismatches": mismatches,
            "monitor_missing": missing, "monitor_guard_symbols": guarded, "monitor_guard_mismatches": guard_mismatches,
            "monitor_guard_base_mv": half_v["monitor"] * 1e3, "monitor_data_guard_base_mv": half_v["data"] * 1e3,
            "monitor_insitu_inverted": int(bool(insitu["monitor"].get("inverted"))),
            "monitor_data_insitu_inverted": int(bool(insitu["data"].get("inverted"))),
            "monitor_level_distance_min_mv": float(distance_min_v) * 1e3}

# ----------------------------------------------------------------------------- the thresholds in situ
# The monitor's and A-middle's thresholds measured before the lane run on the lane's own front end
# (insitu_thresholds_v; see the module's docstring).
INSITU_INSTANCES = (["Xterm", "Xctle"] + [f"Xdac{k}" for k in range(8)] + [f"Xsl{k}" for k in range(8)]
                    + ["Xcb0", "Xcb90", "Xcb180", "Xcb270", "Xmdac", "Xmsl"])
INSITU_SLICERS = {"monitor": "smq", "data": f"s{MONITOR_SLICER}q"}   # the two slicers' q nets in the lane
PAD_SOURCE_OHM = 50.0          # the bench transmitter's side: 50 ohm a pad (benches/parts/rx_ac_coupling.sp)
DEMUX_INPUT_F = "0.4f"         # each slicer's q into its demux12's d (circuits/demux12.sp: about 0.4 fF)
CLOCK_HZ = 4e9                 # the slicer clocks' sines into the four clk_buf, a quarter period apart
INSITU_T_STEP_S = 2e-12        # the lane's own largest step and trtol (benches/lane_deck.py T_STEP_S)
INSITU_READ_AFTER_S = 100e-12  # a decision is read this long after its c0 edge; the pads move then
INSITU_LATE_READS, INSITU_LATE_READ_S = 2, 20e-12   # ... or up to this many times this much later
INSITU_SPAN_V = 0.004          # the first bracket's half-width about the law (widened while one side is open)
INSITU_RESOLUTION_V = {"monitor": 0.0001, "data": 0.0002}   # a search ends when its bracket is this narrow
INSITU_MAX_EDGES = {"monitor": 16, "data": 12}               # ... or after this many c0 edges


def insitu_body(lane_sp, thr_codes, boost, monitor_code, u_start_v):
    """The in-situ deck's body: the lane file's rx_term, ctle, eight thr_dac and slicers at their
    codes, the monitor's DAC and slicer, the four clk_buf (circuits/rx_lane.sp's lines, the die's own
    cells on a mismatched die), the bias block on the bench's 20 uA, each slicer's q on its demux12's
    input load; the pads driven at DC through PAD_SOURCE_OHM from the receiver's own common mode
    (a copy of rx_term unloaded sets it), the differential u_start_v (sources Vup, Vun: u/2 each)."""
    from benches.blocks import common as blocks_common  # noqa: PLC0415
    ties = {}
    for k, code in enumerate(thr_codes):
        ties.update({f"t{k}_{i}": b for i, b in enumerate(blocks_common.bits_of(int(code), 8))})
    ties.update({f"tm_{i}": b for i, b in enumerate(blocks_common.bits_of(int(monitor_code), 8))})
    ties.update({f"bst{i}": b for i, b in enumerate(blocks_common.bits_of(int(boost), blocks_common.BOOST_BITS))})
    ties.update({"cal": 0, "hold": 0})
    lines = []
    for line in blocks_common.lane_lines(INSITU_INSTANCES + ["Xbias"], path=lane_sp).split("\n"):
        words = line.split()
        lines.append(" ".join([words[0]] + [("vdd" if ties[w] else "vss") if w in ties else w for w in words[1:-1]]
                              + [words[-1]]))
    term_cell = blocks_common.lane_lines(["Xterm"], path=lane_sp).split()[-1]
    clocks = []
    for k, (tap, phase_deg) in enumerate(zip(blocks_common.RING_TAPS, (0, 270, 180, 90))):
        clocks += [f"Vck{k} ck{k} 0 SIN({{vdd/2}} {{0.45*vdd}} {CLOCK_HZ:.6g} 0 0 {phase_deg})",
                   f"Rck{k} ck{k} {tap} {blocks_common.R_CLOCK_SOURCE_OHM:g}"]
    loads = [f"Cl_{q} {q} 0 {DEMUX_INPUT_F}" for q in [f"s{k}q" for k in range(8)] + ["smq"]]
    return f"""
{blocks_common.parts_includes(["bias_source.sp"])}
{blocks_common.supplies()}
Xib ibias vdd bias_source
.nodeset v(ibias)=0.34 v(nbias)=0.34 v(pbias)={{vdd}}
* the pads at DC through the transmitter side's {PAD_SOURCE_OHM:g} ohm, about rx_term's own common mode
Xtcm pcm ncm vdd vss {term_cell}
Ecm cmx 0 pcm 0 1
Vup srcp cmx dc {u_start_v / 2:.9g}
Vun cmx srcn dc {u_start_v / 2:.9g}
Rsp srcp padp {PAD_SOURCE_OHM:g}
Rsn srcn padn {PAD_SOURCE_OHM:g}
* the lane's front end, slicers and clock buffers (circuits/rx_lane.sp's lines), codes tied
{chr(10).join(lines)}
* the slicer clocks: c0 c90 c180 c270 from four sines a quarter period apart into the clk_buf
{chr(10).join(clocks)}
.ic v(c0)=0 v(c90)=0 v(c180)={{vdd}} v(c270)={{vdd}}
* each slicer's q into its demux12's d
{chr(10).join(loads)}
.options trtol=1
"""


class _Search:
    """One slicer's threshold search over c0 edges, in x = v(sp) - v(sn) at the edge plus the
    aperture: lo the largest x decided 0, hi the least decided 1."""

    def __init__(self, name, law_v):
        self.name, self.law_v = name, law_v
        self.lo = self.hi = None
        self.points = []          # (x, decision, slope)
        self.open_v = INSITU_SPAN_V

    def target(self):
        if self.lo is None and self.hi is None:
            return self.law_v
        if self.lo is None:
            self.open_v *= 2
            return self.hi - self.open_v / 2
        if self.hi is None:
            self.open_v *= 2
            return self.lo + self.open_v / 2
        return (self.lo + self.hi) / 2

    def add(self, x, decision, slope):
        self.points.append((x, int(decision), slope))
        if decision:
            self.hi = x if self.hi is None else min(self.hi, x)
        else:
            self.lo = x if self.lo is None else max(self.lo, x)

    def done(self):
        return (self.lo is not None and self.hi is not None and self.hi - self.lo <= INSITU_RESOLUTION_V[self.name]) \
            or len(self.points) >= INSITU_MAX_EDGES[self.name]


INSITU_GAIN_GUESS = 0.4        # x against the pads' differential one c0 period after a step (a first guess)


def _next_u(us, xs, want):
    """The pads' differential for the next edge: from the last edge's (u, x), the step's gain (the
    last two steps' x against u, within 0.1-2 of the guess's; INSITU_GAIN_GUESS before) and the
    drift of x that the last step did not explain (the CTLE's slow tails)."""
    gain = INSITU_GAIN_GUESS
    drift = 0.0
    if len(us) >= 3 and abs(us[-2] - us[-3]) > 1e-6:
        step_gain = (xs[-2] - xs[-3]) / (us[-2] - us[-3])
        if 0.25 * INSITU_GAIN_GUESS <= step_gain <= 2.5 * INSITU_GAIN_GUESS:
            gain = step_gain
    if len(us) >= 2:
        drift = xs[-1] - xs[-2] - gain * (us[-1] - us[-2])
    return us[-1] + (want - xs[-1] - drift) / gain


def insitu_measure(run, lane_sp, thr_codes, boost, monitor_code, aperture_s, laws_v, log=None):
    """The monitor's and A-middle's thresholds in situ (see the module's docstring), in this process's
    ngspice (ngspice_shared Session "monitor_insitu": one a process, so bench lane runs it in a job
    of its own, insitu_thresholds_v). laws_v: {"monitor": th_m's law, "data": th_d's law} (V).
    Returns {name: {threshold_v, lo_v, hi_v, edges, consistent, slope_max_v_per_s}, edges}."""
    from benches import ngspice_shared  # noqa: PLC0415
    session = ngspice_shared.Session(run, "monitor_insitu")
    half = run.vdd / 2
    probes = ["v(c0)", "v(sp)", "v(sn)"] + [f"v({q})" for q in INSITU_SLICERS.values()] + \
             [f"v({q}b)" for q in INSITU_SLICERS.values()]
    period = 1 / CLOCK_HZ
    searches = [_Search(name, laws_v[name]) for name in ("monitor", "data")]
    gain = INSITU_GAIN_GUESS
    edges_run = 0

    def say(text):
        if log is not None:
            log.write(text + "\n")
            log.flush()

    try:
        for number, search in enumerate(searches):
            # each search in a deck of its own, from its operating point at the law's level (a jump of
            # the pads from one search's level to the other's leaves the CTLE's slow tails for many edges)
            if number:
                session.reset()
            u = search.law_v / gain
            session.load(insitu_body(lane_sp, thr_codes, boost, monitor_code, u))
            session.command("save " + " ".join(probes))
            tran = f"tran 1p {(INSITU_MAX_EDGES[search.name] + 2) * period:.6e} 0 {INSITU_T_STEP_S:.1e}"
            us, xs, edge = [], [], None
            while not search.done():
                if edge is None:       # the first c0 edge comes one buffer delay after t = 0
                    session.run_to(0.4 * period, tran)
                    first = wave.crossings(session.vector("time"), session.vector("v(c0)"), half)
                    if first.size == 0:
                        raise spice_run.BenchError(f"monitor_insitu: c0 does not rise in the first "
                                                   f"{0.4 * period * 1e12:.0f} ps; see {run.folder}")
                    expected = float(first[0])
                else:
                    expected = edge + period
                session.run_to(expected + INSITU_READ_AFTER_S)
                data = session.vectors(probes)
                t = data["time"]
                edges = wave.crossings(t, data["v(c0)"], half)
                edges = edges[edges > expected - period / 2]
                if edges.size == 0:
                    raise spice_run.BenchError(f"monitor_insitu: no c0 edge before {t[-1] * 1e12:.1f} ps; see {run.folder}")
                edge = float(edges[0])
                v_diff = data["v(sp)"] - data["v(sn)"]
                at = edge + aperture_s
                x = float(wave.sample(t, v_diff, at))
                slope = float((wave.sample(t, v_diff, at + SLOPE_STEP_S) - wave.sample(t, v_diff, at - SLOPE_STEP_S))
                              / (2 * SLOPE_STEP_S))
                q = INSITU_SLICERS[search.name]
                vq, vqb = float(data[f"v({q})"][-1]), float(data[f"v({q}b)"][-1])
                for _ in range(INSITU_LATE_READS):   # a decision still regenerating: read it later in the cycle
                    if abs(vq - vqb) >= half:
                        break
                    session.run_to(float(data["time"][-1]) + INSITU_LATE_READ_S)
                    vq, vqb = float(session.vector(f"v({q})")[-1]), float(session.vector(f"v({q}b)")[-1])
                if abs(vq - vqb) < half:
                    raise spice_run.BenchError(f"monitor_insitu: slicer {q} has no decision {INSITU_READ_AFTER_S * 1e12:.0f} "
                                               f"ps after the c0 edge at {edge * 1e12:.1f} ps (q {vq:.3f} V, qb {vqb:.3f} V); "
                                               f"see {run.folder}")
                us.append(u)
                xs.append(x)
                edges_run += 1
                search.add(x, vq > vqb, slope)
                say(f"monitor_insitu: {search.name} edge {edge * 1e12:8.1f} ps u {u * 1e3:+.4f} mV x {x * 1e3:+.4f} mV slope "
                    f"{slope * 1e-9:+.4f} mV/ps: decides {int(vq > vqb)}")
                if search.done():
                    break
                # the pads' next differential for the x wanted
                u = _next_u(us, xs, search.target())
                session.command(f"alter vup dc = {u / 2:.9g}")
                session.command(f"alter vun dc = {u / 2:.9g}")
            if len(us) >= 2 and np.ptp(us) > 0:
                fitted = float(np.polyfit(us, xs, 1)[0])
                if 0.25 * INSITU_GAIN_GUESS <= fitted <= 2.5 * INSITU_GAIN_GUESS:
                    gain = fitted
    finally:
        session.close()
    found = {"edges": edges_run}
    for search in searches:
        # consistent: both sides found; inverted: a level decided 0 above one decided 1 (the threshold's
        # history, see the module's docstring), the bracket then the span where both decisions were seen
        consistent = search.lo is not None and search.hi is not None
        ends = [p for p in search.points if p[0] in (search.lo, search.hi)]
        found[search.name] = {"threshold_v": (search.lo + search.hi) / 2 if consistent else float("nan"),
                              "lo_v": search.lo, "hi_v": search.hi, "edges": len(search.points), "consistent": consistent,
                              "inverted": bool(consistent and search.lo >= search.hi),
                              "slope_v_per_s": float(np.mean([p[2] for p in ends])) if ends else float("nan"),
                              "slope_max_v_per_s": max(abs(p[2]) for p in search.points)}
    return found


def insitu_thresholds_v(run, lane_sp, thr_codes, boost, monitor_code, slicer, data_offset_v=0.0):
    """The monitor's and A-middle's thresholds in situ (insitu_measure) for a lane run, in a process of
    its own (folder monitor_insitu/ of the run: ngspice's shared library holds one session a process,
    and the lane's transient takes this process's); the record of insitu_measure with "cpu_s" (that
    process's CPU seconds). data_offset_v: A-middle's offset as the lane knows it (its offsets_v: a
    die's trimmed offset), whose law starts that search; the monitor's has none (no trim measures it).
    BenchError when it fails or a threshold is not bracketed."""
    from benches import jobs  # noqa: PLC0415
    laws = {"monitor": threshold_v(slicer, monitor_code),
            "data": threshold_v(slicer, thr_codes[MONITOR_SLICER], data_offset_v)}
    payload = {"lane_sp": str(lane_sp), "thr_codes": [int(c) for c in thr_codes], "boost": int(boost),
               "monitor_code": int(monitor_code), "aperture_s": float(slicer["aperture_s"]), "laws_v": laws}
    process, out = jobs.start(run, "monitor_insitu", __file__, "--insitu-job", payload, "insitu.json")
    try:
        jobs.finish([("insitu", process, out)], "the monitor's in-situ threshold")
    finally:
        jobs.stop([("insitu", process, out)])
    record = json.loads(out.read_text())["figures"]
    for name in ("monitor", "data"):
        if not record[name]["consistent"]:
            raise spice_run.BenchError(f"the {name} slicer's in-situ threshold is not bracketed: {record[name]}; see "
                                       f"{out.parent}")
    return record


def insitu_job(job_path):
    """The job of insitu_thresholds_v: reads job.json, measures, writes the out file."""
    import resource  # noqa: PLC0415
    from benches import jobs  # noqa: PLC0415
    job = json.loads(pathlib.Path(job_path).read_text())
    out = pathlib.Path(job["out"])
    try:
        run = jobs.run_from_record(job["run"])
        with open(run.folder / "insitu.log", "w") as log:
            found = insitu_measure(run, job["lane_sp"], job["thr_codes"], job["boost"], job["monitor_code"],
                                   job["aperture_s"], job["laws_v"], log)
        usage = resource.getrusage(resource.RUSAGE_SELF)
        found["cpu_s"] = usage.ru_utime + usage.ru_stime
        out.write_text(json.dumps({"figures": found}))
    except Exception as error:  # the parent reads and raises it
        jobs.write_error(out, error)
        raise



# ----------------------------------------------------------------------------- the threshold after a replayed history
# Not called by bench lane (a design measurement: docs/failures/monitor-threshold-beside-data-slicers.md,
# "Attempt 3 (design run)"). The monitor's threshold at one lane symbol n, measured on the in-situ deck
# (insitu_body) after its K preceding phase-A levels replayed: each bisection step runs K c0 edges whose x
# is brought to the lane's own sampled levels x_{n-2K} .. x_{n-2} (the CTLE's output at the monitor's
# preceding instants, never the sent symbols), then the tested edge. The pads' differential for each
# position of the repeated sequence is learned from the last repetition's error (u += (x_wanted - x) /
# INSITU_GAIN_GUESS), so that after REPLAY_WARMUPS repetitions the replayed x stand within a fraction of
# a mV of the lane's; a step counts in the bracket only when every replayed x lies within REPLAY_LEVEL_TOL_V
# of its level and, where the lane's own monitor decisions are given, the replayed edges decided as they did.
REPLAY_WARMUPS = 4             # repetitions that only learn the pads' levels (the tested edge at the start guess)
REPLAY_STEPS = 8               # bisection steps after them
REPLAY_LEVEL_TOL_V = 0.5e-3    # a step counts when every replayed x is this close to its level
REPLAY_SPAN_V = 0.4e-3         # the first bracket's half-width about the start guess (widened while open)


class _Replay:
    """The schedule of one replay: the pads' learned differential for each position (K replayed levels,
    then the tested edge), the tested edge's bisection over the counted steps (lo: the largest x decided
    0, hi: the least decided 1)."""

    def __init__(self, levels_v, start_v, decisions=None, gain=INSITU_GAIN_GUESS):
        self.levels = [float(v) for v in levels_v]
        self.decisions = None if decisions is None else [int(d) for d in decisions]
        self.gain = gain
        self.u = [v / gain for v in self.levels] + [start_v / gain]
        self.start_v, self.open_v = start_v, REPLAY_SPAN_V
        self.lo = self.hi = None
        self.steps = []           # per repetition: {"x": [...], "d": [...], "counted": bool, "target": tested x wanted}
        self.target = start_v

    def positions(self):
        return len(self.u)

    def next_target(self):
        if len(self.steps) < REPLAY_WARMUPS or (self.lo is None and self.hi is None):
            return self.start_v
        if self.lo is None:
            self.open_v *= 2
            return self.hi - self.open_v / 2
        if self.hi is None:
            self.open_v *= 2
            return self.lo + self.open_v / 2
        return (self.lo + self.hi) / 2

    def finish(self, xs, ds):
        """One repetition ran: xs, ds its x and decisions at each position; learns and bisects."""
        k = len(self.levels)
        error = max((abs(x - v) for x, v in zip(xs[:k], self.levels)), default=0.0)
        same = self.decisions is None or list(ds[:k]) == self.decisions
        counted = len(self.steps) >= REPLAY_WARMUPS and error <= REPLAY_LEVEL_TOL_V and same
        self.steps.append({"x": list(xs), "d": list(ds), "counted": counted, "target": self.target,
                           "level_error_v": error, "same_decisions": same})
        if counted:
            if ds[k]:
                self.hi = xs[k] if self.hi is None else min(self.hi, xs[k])
            else:
                self.lo = xs[k] if self.lo is None else max(self.lo, xs[k])
        for p in range(k):
            self.u[p] += (self.levels[p] - xs[p]) / self.gain
        self.target, last = self.next_target(), self.target
        self.u[k] += (self.target - xs[k]) / self.gain if np.isfinite(xs[k]) else (self.target - last) / self.gain

    def done(self):
        return len(self.steps) >= REPLAY_WARMUPS + REPLAY_STEPS or (
            self.lo is not None and self.hi is not None and abs(self.hi - self.lo) <= INSITU_RESOLUTION_V["monitor"])

    def record(self):
        both = self.lo is not None and self.hi is not None
        return {"threshold_v": (self.lo + self.hi) / 2 if both else float("nan"), "lo_v": self.lo, "hi_v": self.hi,
                "inverted": bool(both and self.lo >= self.hi), "repetitions": len(self.steps),
                "counted": sum(s["counted"] for s in self.steps), "steps": self.steps}


def replay_measure(run, lane_sp, thr_codes, boost, monitor_code, aperture_s, levels_v, start_v, decisions=None, log=None):
    """The monitor's threshold after a replayed history (see above) on the in-situ deck, in this process's
    ngspice (one session a process). levels_v: the K lane levels before the tested edge, oldest first;
    decisions: the lane monitor's decisions at them (or None); start_v: the start guess (the in-situ
    threshold). Returns _Replay.record() with "edges"."""
    from benches import ngspice_shared  # noqa: PLC0415
    replay = _Replay(levels_v, start_v, decisions)
    session = ngspice_shared.Session(run, "monitor_replay")
    half = run.vdd / 2
    q = INSITU_SLICERS["monitor"]
    probes = ["v(c0)", "v(sp)", "v(sn)", f"v({q})", f"v({q}b)"]
    period = 1 / CLOCK_HZ
    edges_total = (REPLAY_WARMUPS + REPLAY_STEPS) * replay.positions()
    edge, edges_run = None, 0
    try:
        session.load(insitu_body(lane_sp, thr_codes, boost, monitor_code, replay.u[0]))
        session.command("save " + " ".join(probes))
        tran = f"tran 1p {(edges_total + 2) * period:.6e} 0 {INSITU_T_STEP_S:.1e}"
        while not replay.done():
            xs, ds = [], []
            for position in range(replay.positions()):
                if edge is None:
                    session.run_to(0.4 * period, tran)
                    first = wave.crossings(session.vector("time"), session.vector("v(c0)"), half)
                    if first.size == 0:
                        raise spice_run.BenchError(f"monitor_replay: c0 does not rise; see {run.folder}")
                    expected = float(first[0])
                else:
                    session.command(f"alter vup dc = {replay.u[position] / 2:.9g}")
                    session.command(f"alter vun dc = {replay.u[position] / 2:.9g}")
                    expected = edge + period
                session.run_to(expected + INSITU_READ_AFTER_S)
                data = session.vectors(probes)
                t = data["time"]
                found = wave.crossings(t, data["v(c0)"], half)
                found = found[found > expected - period / 2]
                if found.size == 0:
                    raise spice_run.BenchError(f"monitor_replay: no c0 edge before {t[-1] * 1e12:.1f} ps; see {run.folder}")
                edge = float(found[0])
                v_diff = data["v(sp)"] - data["v(sn)"]
                x = float(wave.sample(t, v_diff, edge + aperture_s))
                vq, vqb = float(data[f"v({q})"][-1]), float(data[f"v({q}b)"][-1])
                for _ in range(INSITU_LATE_READS):
                    if abs(vq - vqb) >= half:
                        break
                    session.run_to(float(t[-1]) + INSITU_LATE_READ_S)
                    vq, vqb = float(session.vector(f"v({q})")[-1]), float(session.vector(f"v({q}b)")[-1])
                if abs(vq - vqb) < half:
                    raise spice_run.BenchError(f"monitor_replay: no decision after the c0 edge at {edge * 1e12:.1f} ps; "
                                               f"see {run.folder}")
                xs.append(x)
                ds.append(int(vq > vqb))
                edges_run += 1
            replay.finish(xs, ds)
            if log is not None:
                step = replay.steps[-1]
                log.write(f"monitor_replay: repetition {len(replay.steps)} x " + " ".join(f"{v * 1e3:+.3f}" for v in xs)
                          + f" mV (tested edge wanted {step['target'] * 1e3:+.3f}) decides {''.join(map(str, ds))} level error {step['level_error_v'] * 1e3:.3f} mV"
                          f"{' counted' if step['counted'] else ''}\n")
                log.flush()
    finally:
        session.close()
    found = replay.record()
    found["edges"] = edges_run
    return found


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] != "--insitu-job":
        raise SystemExit("usage: monitor_lane.py --insitu-job JOB.json (bench lane starts it)")
    insitu_job(sys.argv[2])
