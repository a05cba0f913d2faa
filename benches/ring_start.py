"""Command bench ring_start: whether the ring oscillator starts on mismatched dies, from a power-up
and from its common-mode latched state.

What it measures: circuits/ring_osc.sp is two single-ended rings of four current-starved inverters
with a crossing (stage 1 takes b4 / a4) and, in each stage, cross-coupled inverters between a_k and
b_k that must keep the rings complementary. The common-mode state, a_k = b_k in every stage (stage
1 high, 2 low, 3 high, 4 low in both rings), is a DC solution of that circuit: the even common-mode
loop latches there unless the cross-couplers break it. A lane whose ring does not run has no clock
at all. This bench starts the ring of each die, with the specification's mismatch, in three ways,
and judges whether it then runs as a clock.

The deck: rx_lane's own instance lines (benches/blocks/common.lane_lines of the die's lane file)
of the bias block (Xbias), the ring (Xring), its four clock buffers (Xcb0, Xcb90, Xcb180, Xcb270)
and the loop filter (Xlf) with hold high, so that the loop filter presets vctl as the logic's band
search holds it (no charge pump in the deck: nothing else drives vctl); the buffers' outputs c0 ..
c270 carry the data path's clock loads as benches/blocks/pll_step.py's CLOCK_LOADS give them (c0 4
x 1.33 fF, c180 3 x 1.33 fF, c90 and c270 1.33 fF each; the dividers are not in the deck). Several
dies stand side by side in one deck (DIES_PER_DECK), each on nets of its own (suffix _dNN), each
with its own supply path, bias current and ties, so that no die's current flows through another's.
Supplies and ties come through real source impedances: each die's vdd through the package's
resistance from stimulus/lane_noise.py (R_PKG_OHM) with the chip's decoupling (C_DIE_F with its
ESR_DIE_OHM) on the die's vdd (the package's inductance is left out: with it a 1 ns ramp rings
the supply past 1 V, which is the package's question, not the ring's); the band bits and hold
through common.R_CLOCK_SOURCE_OHM from the bench's tie sources. The bias current is the bench's
20 uA (benches/parts/bias_source.sp's iref, read from that file): the part itself for the
operating-point start, the same current ramped with the supply for the power-ups. No ideal source
holds a node of the IP during a run.

The dies: DIES, die 0 the nominal circuit (no mismatch, as benches/die_screen.py's seed 0) and
dies 1 ... named mm01 ..., each the die of that seed as bench lane and the die screen draw it
(benches/mismatch.py die_files: every transistor line of each instance of rx_lane gets delvtrand
from N(0, 10 mV), the ring's, clock buffers', bias block's and loop filter's from the seed's second
stream default_rng([seed, REST_STREAM])), so a die here is the same die wherever the project uses
its name.

The starts (each a case of every die):
  reset  power-up at band RESET_BAND (31, the slowest band: rx_logic's reset band_code and the band
         search's start, rtl/band_search.sv): tran ... uic with every node at 0 V; the supply, the
         bias current, hold and the band bits that are 1 ramp from 0 to their values in RAMP_S.
  lock   the same power-up at the corner's lock band (lock_band): the band that ring_osc.lock_point
         picks, by its own steps (ring_osc.ring_segments over every band at ring_osc.MID_V, the
         logic's nearest_band kept off the two end bands) on the nominal ring in this run.
  cm     the common-mode latched state as a settled operating point: the DC operating point found
         from a .nodeset at a_k = b_k, the supply, bias current (the part) and band (the lock band)
         at their values; then the transient from that operating point with nothing holding any
         node (no uic, no .ic). The nodeset is whole: a first operating point of the die (the bias
         block's guess of common.bias_lines alone, deck start_cm_<die>_op) gives every node's
         voltage, and the ring's eight nodes are set to the latched state over it (stage 1 at the
         supply, its complement CM_APART_V below so the two rings are not bit-identical; stage 2 at
         0, stage 3 at the supply, stage 4 at 0). A nodeset of the ring's nodes alone did not
         converge from the rest at 0 V: ngspice fell back to gmin stepping, which leaves the
         nodeset, and found the symmetric point. Where the die has no latched DC state near the
         nodeset (its mismatch tips it), ngspice finds another point and the run starts there;
         cm_latched_at_op counts the dies whose point is the latched state. One die a deck: an
         operating point is solved for a whole deck, so one die's fall-back to gmin stepping would
         take every die of its deck off its nodeset.
The run lengths are counts of nominal periods (the nominal ring's at MID_V over every band, from
the same runs; the loop filter's preset vdd/2 lies near MID_V at every corner): RAMP_S for the
power-ups, then START_PERIODS periods of the lock band for the start (the loop filter's preset
settles over nanoseconds whatever the band: at tt vctl reached 0.31-0.33 V of its 0.35 V after
10.8 ns, and the periods of the last 8 lay within 2 % (lock band) and 4.5 % (band 31) of their
median on every running die, against STEADY_TOL 10 %), then JUDGE_PERIODS periods of the start's
own band, the window judged.

The judgement (oscillation): over the window, c0 and c180 (the buffers' outputs) each make at
least MIN_EDGES rising edges at half the supply; every period between two of them swings at least
SWING_FRACTION of the supply peak to peak (full-swing edges); every period lies within STEADY_TOL of
the window's median period, and c180's median within STEADY_TOL of c0's (a steady rate); and every
c180 rising edge that follows a c0 rising edge inside the window falls (0.5 +- PHASE_TOL) of a
period after it (complementary). With MIN_EDGES edges in JUDGE_PERIODS nominal periods a ring
slower than (MIN_EDGES - 1) / JUDGE_PERIODS of its band's nominal rate counts as stalled. A die that
fails any of these did not oscillate from that start; the reason is printed on stderr and kept in
ring_start.json.

Figures ('name = number' on stdout, progress on stderr):
  starts_all_oscillate   1 when every die oscillates from every start, else 0
  failed_cases           (die, start) cases that did not oscillate
  failed_dies_reset      dies that did not oscillate after the power-up at band RESET_BAND
  failed_dies_lock       dies that did not oscillate after the power-up at the lock band
  failed_dies_cm         dies that did not oscillate from the common-mode latched operating point
  dies_judged            dies judged from every start (len(DIES))
  cases_judged           (die, start) cases judged
  cm_latched_at_op       dies whose operating point of the cm start lay at the latched state
                         (latched_at_op: r0 and r180 within LATCHED_APART x vdd, r0 and stage 2's
                         ra2 more than LATCHED_STAGES x vdd apart): whether the start was the state
                         it names (information; no row reads it)
  lock_band, reset_band  the bands of the lock and reset starts
  cpu_s                  CPU seconds of every ngspice run of the bench
A deck that ngspice fails (after a second try at T_STEP_FALLBACK_S for "Timestep too small"), a
missing waveform or a case without a judgement window fails the bench (non-zero exit).

Cost: counts size it (dies, periods): the three runs at MID_V of the nominal ring, two decks of 12
dies for each power-up and two decks a die (its first operating point, its run) for the cm start,
at most JOBS at once. Under signoff at tt 1109 CPU s (reset 510, lock 384, cm 182, the runs at
MID_V 33) in 9.6 minutes of wall time beside other runs (signoff sim run build/dev/ring_start_tt of
2026-12-24, load 2-8); 1295 CPU s in 14 minutes in a design run on a busier machine (load about 8,
build/dev/rs_full_tt), with the same figures.

Usage: under signoff (signoff sim signoff/shortreach_pam4_rx.toml ring_start --corner tt) with no
arguments; while designing: ring_start.py --dev --corner tt|ss|ff --out DIR [--cwire F] and the
dev-only studies [--dies 0,9,11] [--starts reset,lock,cm].
"""

import json
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import mismatch
from benches import spice_run as sr
from benches import wave
from benches.blocks import common
from benches.blocks import pll_step
from benches.blocks import ring_osc
from stimulus import lane_noise

BENCH = "ring_start"
# every leaf of the lane: a die's copies are drawn over rx_lane's instances in order (die_files)
CELLS = ["rx_term", "ctle", "slicer", "thr_dac", "demux12", "ring_osc", "clk_buf", "div2", "quad_mux", "cp_dac",
         "xor_cp", "loop_filter", "bias"]
INSTANCES = ("Xbias", "Xring", "Xcb0", "Xcb90", "Xcb180", "Xcb270", "Xlf")
GROUND_NETS = ("vss",)                       # shared by every die: the ground tie
NOMINAL = 0                                  # die 0: the nominal circuit
DIES = tuple(range(24))                      # die 0 and mm01 ... mm23
# dies side by side in one deck: the power-ups (uic) 12; the cm start 1, since an operating point is
# solved for the whole deck at once (one die whose latched guess does not converge sends the whole
# deck to gmin stepping, which leaves every die's guess)
DIES_PER_DECK = {"reset": 12, "lock": 12, "cm": 1}
JOBS = 2                                     # ngspice processes at once
STARTS = ("reset", "lock", "cm")
RESET_BAND = ring_osc.BANDS - 1              # rtl/band_search.sv: band_o resets to Bands - 1
RAMP_S = 1e-9                                # the power-up's ramp of the supply, bias current and ties
START_PERIODS = 32                           # nominal periods of the lock band given to the start
JUDGE_PERIODS = 8                            # nominal periods judged at the end of a run
CM_APART_V = 0.01                            # stage 1's complement below its true node in the cm nodeset
T_STEP_S = 4e-12                             # largest step (ring_osc.lock_point's for bands 8-31)
T_STEP_FALLBACK_S = 2e-12
SWING_FRACTION = 0.8
STEADY_TOL = 0.10
PHASE_TOL = 0.125
MIN_EDGES = 4
LATCHED_APART = 0.1                          # cm_latched_at_op: r180 within this share of vdd from r0 ...
LATCHED_STAGES = 0.3                         # ... and ra2 more than this share of vdd from r0
CLOCK_NETS = ("c0", "c90", "c180", "c270")


def _say(text):
    print(text, file=sys.stderr, flush=True)


# ----------------------------------------------------------------------------- the judgement
def judge(t_s, c0_v, c180_v, vdd_v, t_from_s):
    """(oscillates, detail) of c0 and c180 over t >= t_from_s (see the module's docstring: full
    swing, a steady rate, complementary). detail: edges, swings, periods and phase lag read, and
    'why' (the first rule broken, '' when none). ValueError when the window holds fewer than two
    time points (no judgement can be made)."""
    t_s, c0_v, c180_v = (np.asarray(x, float) for x in (t_s, c0_v, c180_v))
    inside = t_s >= t_from_s
    if inside.sum() < 2:
        raise ValueError(f"the judgement window from {t_from_s:.4g} s holds {int(inside.sum())} time points")
    t, half = t_s[inside], vdd_v / 2
    detail, why = {}, []
    medians = {}
    edges_of = {}
    for name, v in (("c0", c0_v[inside]), ("c180", c180_v[inside])):
        edges = wave.crossings(t, v, half)
        edges_of[name] = edges
        detail[f"{name}_edges"] = int(edges.size)
        detail[f"{name}_pp_v"] = float(v.max() - v.min())
        if edges.size < MIN_EDGES:
            why.append(f"{name}: {edges.size} rising edges (at least {MIN_EDGES})")
            continue
        swings = [float(v[(t >= a) & (t <= b)].max() - v[(t >= a) & (t <= b)].min()) for a, b in zip(edges, edges[1:])]
        detail[f"{name}_swing_min_v"] = min(swings)
        if min(swings) < SWING_FRACTION * vdd_v:
            why.append(f"{name}: a period swings {min(swings):.3f} V (at least {SWING_FRACTION:g} x {vdd_v:g} V)")
        periods = np.diff(edges)
        median = float(np.median(periods))
        medians[name] = median
        detail[f"{name}_period_s"] = median
        spread = float(np.max(np.abs(periods / median - 1)))
        detail[f"{name}_period_spread"] = spread
        if spread > STEADY_TOL:
            why.append(f"{name}: periods {spread:.1%} from their median (at most {STEADY_TOL:.0%})")
    if len(medians) == 2:
        ratio = medians["c180"] / medians["c0"]
        if abs(ratio - 1) > STEADY_TOL:
            why.append(f"c180's period {ratio:.3f} times c0's")
        lags = []
        for edge in edges_of["c0"]:
            after = edges_of["c180"][edges_of["c180"] > edge]
            if after.size:
                lags.append(float((after[0] - edge) / medians["c0"]))
        if not lags:
            why.append("no c180 rising edge after a c0 rising edge")
        else:
            worst = max(lags, key=lambda lag: abs(lag - 0.5))
            detail["lag_periods_worst"] = worst
            if abs(worst - 0.5) > PHASE_TOL:
                why.append(f"c180 rises {worst:.3f} of a period after c0 (0.5 +- {PHASE_TOL:g})")
    detail["why"] = "; ".join(why)
    return not why, detail


def latched_at_op(r0_v, r180_v, ra2_v, vdd_v):
    """1 when the ring's nodes at an operating point lie at the common-mode latched state: stage 1's
    two nodes together (r0 and r180 within LATCHED_APART x vdd) and apart from stage 2's (r0 and
    ra2 more than LATCHED_STAGES x vdd apart), else 0 (the symmetric point has every node at one
    voltage)."""
    return int(abs(r0_v - r180_v) < LATCHED_APART * vdd_v and abs(r0_v - ra2_v) > LATCHED_STAGES * vdd_v)


def start_figures(results, dies, starts, lock_band, latched):
    """The bench's figures from results {(die, start): oscillates}: every (die, start) of dies x
    starts must be there (BenchError otherwise)."""
    missing = [(d, s) for d in dies for s in starts if (d, s) not in results]
    if missing:
        raise sr.BenchError(f"cases not judged: {missing}")
    failed = {s: [d for d in dies if not results[(d, s)]] for s in starts}
    count = sum(len(v) for v in failed.values())
    figures = {"starts_all_oscillate": int(count == 0), "failed_cases": count}
    figures.update({f"failed_dies_{s}": len(failed[s]) for s in starts})
    figures.update({"dies_judged": len(dies), "cases_judged": len(dies) * len(starts),
                    "lock_band": lock_band, "reset_band": RESET_BAND})
    if "cm" in starts:
        figures["cm_latched_at_op"] = latched
    return figures, failed


# ----------------------------------------------------------------------------- the dies
def die_name(die):
    return "nominal" if die == NOMINAL else f"mm{die:02d}"


def _subckts_with_children(text, names):
    """The .subckt blocks of `names` in text, and of every cell their X lines call (once each)."""
    out, done, todo = [], set(), list(names)
    while todo:
        name = todo.pop(0)
        if name in done:
            continue
        done.add(name)
        block = mismatch.subckt_text(text, name)
        out.append(block)
        todo += [line.split()[-1] for line in block.split("\n")[1:] if line[:1] in "Xx"]
    return out


def die_parts(run, die):
    """(subcircuit text, instance lines) of one die: for die NOMINAL the run's cells and
    circuits/rx_lane.sp's lines; else the die's copies (mismatch.die_files) and its lane file's
    lines, the lane file written to the run folder."""
    if die == NOMINAL:
        return "", common.lane_lines(INSTANCES)
    tag = die_name(die)
    seed_cells, _ = mismatch.mismatch_cells(tag, die, run.netlist)
    cells, lane_text, _ = mismatch.die_files(run.netlist, mismatch.LANE_SP, tag, die, seed_cells)
    lane_file = pathlib.Path(run.folder) / f"rx_lane_{tag}.sp"
    lane_file.write_text(lane_text)
    lines = common.lane_lines(INSTANCES, path=lane_file)
    names = [line.split()[-1] for line in lines.split("\n")]
    return "\n".join(_subckts_with_children(cells, names)), lines


def suffix(die):
    return f"_d{die:02d}"


def place(lines, die):
    """rx_lane's instance lines on the die's own nets: every instance and net named with the die's
    suffix, the ground net (GROUND_NETS) shared."""
    out = []
    for line in lines.split("\n"):
        words = line.split()
        nets = [w if w in GROUND_NETS else w + suffix(die) for w in words[1:-1]]
        out.append(" ".join([words[0] + suffix(die)] + nets + [words[-1]]))
    return "\n".join(out)


def bias_current_a():
    """The bench's bias current: the default iref of benches/parts/bias_source.sp's subcircuit."""
    text = (common.PARTS / "bias_source.sp").read_text()
    match = re.search(r"^\.subckt bias_source .*\biref=(\S+)", text, re.M)
    if not match:
        raise sr.BenchError(f"{common.PARTS / 'bias_source.sp'}: no iref on its .subckt line")
    value = match.group(1).lower()
    scale = {"u": 1e-6, "n": 1e-9, "m": 1e-3}.get(value[-1], 1.0)
    return float(value.rstrip("unm")) * scale


def clock_loads(die):
    """pll_step.CLOCK_LOADS' lines of the clock nets c0 .. c270 on the die's nets."""
    out = []
    for line in pll_step.CLOCK_LOADS.split("\n"):
        words = line.split()
        if words and words[1] in CLOCK_NETS:
            out.append(" ".join([words[0] + suffix(die), words[1] + suffix(die)] + words[2:]))
    if len(out) != len(CLOCK_NETS):
        raise sr.BenchError(f"pll_step.CLOCK_LOADS loads {len(out)} of the clock nets {CLOCK_NETS}")
    return "\n".join(out)


def _ramp(value):
    return f"PWL(0 0 {RAMP_S:.3e} {value})"


def deck(name, start, dies, parts, band, vdd_v, t_stop_s, step_s, iref_a, nodesets=None):
    """(the body of deck `name`, its probes) of one start for several dies side by side; parts {die:
    (cells, lines)}. For the cm start, nodesets {die: {node: volts}} (cm_nodesets) or None for
    the deck of the first operating point (op_values reads it)."""
    powerup = start != "cm"
    bits = common.bits_of(band, 5)
    level = (lambda v: _ramp(v)) if powerup else (lambda v: f"DC {v}")
    lines = [f"Vsup vsup 0 {level(f'{vdd_v:.6f}')}", "Vss vss 0 0"]
    lines += [f"Vtie_b{k} tb{k} 0 {level(f'{vdd_v * bit:.6f}')}" for k, bit in enumerate(bits)]
    lines.append(f"Vtie_hold thold 0 {level(f'{vdd_v:.6f}')}")
    guesses, probes = [], []
    for die in dies:
        s = suffix(die)
        cells, instances = parts[die]
        lines.append(f"* die {die_name(die)}")
        if cells:
            lines.append(cells)
        lines += [f"Rpkg{s} vsup vdd{s} {lane_noise.R_PKG_OHM:g}",
                  f"Cdie{s} vdd{s} vdec{s} {lane_noise.C_DIE_F:g}",
                  f"Rdie{s} vdec{s} 0 {lane_noise.ESR_DIE_OHM:g}"]
        lines += [f"Rtie_b{k}{s} tb{k} b{k}{s} {common.R_CLOCK_SOURCE_OHM:g}" for k in range(5)]
        lines.append(f"Rtie_hold{s} thold hold{s} {common.R_CLOCK_SOURCE_OHM:g}")
        if powerup:
            lines.append(f"Iib{s} vdd{s} ibias{s} {_ramp(f'{iref_a:.6e}')}")
        else:
            lines.append(f"Xib{s} ibias{s} vdd{s} bias_source")
        lines.append(place(instances, die))
        lines.append(clock_loads(die))
        if not powerup:
            values = (nodesets or {}).get(die) or {f"ibias{s}": 0.34, f"nbias{s}": 0.34, f"pbias{s}": vdd_v}
            items = [f"v({node})={v:.6f}" for node, v in values.items()]
            guesses += [".nodeset " + " ".join(items[k:k + 40]) for k in range(0, len(items), 40)]
        probes += [f"v(c0{s})", f"v(c180{s})", f"v(r0{s})", f"v(r180{s})", f"v(xring{s}.ra2)", f"v(vctl{s})"]
    if powerup:
        start_lines = "* the start: uic, every node at 0 V, the sources at 0"
        analysis = f"""save {' '.join(probes)}
tran {step_s:.1e} {t_stop_s:.6e} 0 {step_s:.1e} uic
set wr_singlescale
set wr_vecnames
wrdata {name}.dat {' '.join(probes)}"""
    elif nodesets is None:
        start_lines = "* the first operating point: the bias block's guess alone"
        analysis = "op\nprint all"
    else:
        start_lines = ("* the start: the operating point from the common-mode latched nodeset (every node at the first\n"
                       "* operating point's voltage, the ring's eight nodes at a_k = b_k), released at t = 0")
        analysis = f"""save {' '.join(probes)}
tran {step_s:.1e} {t_stop_s:.6e} 0 {step_s:.1e}
set wr_singlescale
set wr_vecnames
wrdata {name}.dat {' '.join(probes)}"""
    return f"""
{common.parts_includes(["bias_source.sp"])}
{chr(10).join(lines)}
{start_lines}
{chr(10).join(guesses)}
.control
{analysis}
.endc
""", probes


_PRINTED = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


def op_values(log_text):
    """{node: volts} of an operating point's 'print all' (node voltages only: a name with '#', a
    branch current or a device's internal node, is left out)."""
    return {m[1].lower(): float(m[2]) for m in _PRINTED.finditer(log_text) if "#" not in m[1]}


def cm_nodeset(values, die, vdd_v):
    """The .nodeset of one die's common-mode latched state: every node of the die at the first
    operating point's voltage (values), the ring's eight nodes at a_k = b_k: stage 1 (r0, r180) at
    the supply with r180 CM_APART_V below r0, stage 2 (ra2, rb2) at 0, stage 3 (r90, r270) at the
    supply, stage 4 (ra4, rb4) at 0. BenchError when the first operating point lacks a ring node."""
    s = suffix(die)
    own = {node: v for node, v in values.items() if node.endswith(s) or f"{s}." in node}
    latched = {f"r0{s}": vdd_v, f"r180{s}": vdd_v - CM_APART_V, f"xring{s}.ra2": 0.0, f"xring{s}.rb2": 0.0,
               f"r90{s}": vdd_v, f"r270{s}": vdd_v, f"xring{s}.ra4": 0.0, f"xring{s}.rb4": 0.0}
    missing = [node for node in latched if node not in own]
    if missing:
        raise sr.BenchError(f"the first operating point lacks the node(s) {missing} of die {die_name(die)}")
    own.update(latched)
    return own


# ----------------------------------------------------------------------------- the runs
def mid_periods(run):
    """The nominal ring's period (s) of every band at ring_osc.MID_V and the lock band: the steps
    of ring_osc.lock_point that fix its band (the same runs, guesses and rule)."""
    vdd = run.vdd
    bands = ring_osc.BANDS
    guess = [1 / 10e9 + (1 / 1.5e9 - 1 / 10e9) * b / 31 for b in range(bands)]
    t_mid = ring_osc.ring_segments(run, "ring_a_fast", [(b, ring_osc.MID_V, vdd, guess[b])
                                                        for b in range(ring_osc.FAST_BANDS)], 2e-12)
    for name, chosen in (("ring_a_mid", range(ring_osc.FAST_BANDS, 20)), ("ring_a_slow", range(20, bands))):
        slope = (t_mid[-1] - t_mid[-4]) / 3
        guesses = [ring_osc.GUESS_MARGIN * (t_mid[-1] + slope * (b - len(t_mid) + 1)) for b in chosen]
        t_mid = t_mid + ring_osc.ring_segments(run, name, [(b, ring_osc.MID_V, vdd, g) for b, g in zip(chosen, guesses)],
                                               4e-12)
    band = min(max(ring_osc.nearest_band([1 / t for t in t_mid], 4 * ring_osc.F_REF_HZ), 1), bands - 2)
    return t_mid, band


def run_lengths(start, lock_period_s, band_period_s):
    """(stop time, the judgement window's start) of a start: the power-up's ramp (none for the cm
    start), START_PERIODS nominal periods of the lock band for the start (the loop filter's preset
    settles in nanoseconds whatever the band), then JUDGE_PERIODS nominal periods of the start's
    own band, the window judged."""
    ramp = RAMP_S if start != "cm" else 0.0
    t_stop = ramp + START_PERIODS * lock_period_s + JUDGE_PERIODS * band_period_s
    return t_stop, t_stop - JUDGE_PERIODS * band_period_s


def run_deck(run, name, start, dies, parts, band, t_stop_s, iref_a):
    """Simulate one start of a group of dies (a second try at T_STEP_FALLBACK_S when a run aborts
    on the step) and return its waveforms. The cm start runs two decks: the first operating point
    (name_op), then the transient from the latched nodeset built on it."""
    nodesets = None
    if start == "cm":
        body, _ = deck(f"{name}_op", start, dies, parts, band, run.vdd, t_stop_s, T_STEP_S, iref_a)
        values = op_values(sr.simulate(run, f"{name}_op", body))
        nodesets = {die: cm_nodeset(values, die, run.vdd) for die in dies}
    for step_s in (T_STEP_S, T_STEP_FALLBACK_S):
        body, probes = deck(name, start, dies, parts, band, run.vdd, t_stop_s, step_s, iref_a, nodesets)
        try:
            sr.simulate(run, name, body)
            break
        except sr.BenchError as error:
            if "Timestep too small" not in str(error) or step_s == T_STEP_FALLBACK_S:
                raise
            _say(f"{BENCH}: {name} aborted at a {step_s * 1e12:g} ps step ({error}); again at "
                 f"{T_STEP_FALLBACK_S * 1e12:g} ps")
    return common.read(run, f"{name}.dat", probes)


def groups(dies, size):
    return [list(dies[k:k + size]) for k in range(0, len(dies), size)]


def main():
    parser = sr.block_bench_parser(__doc__.split("\n")[0])
    parser.add_argument("--dies", default="", help="dev: the dies to run (comma-separated numbers)")
    parser.add_argument("--starts", default="", help="dev: the starts to run (comma-separated of reset, lock, cm)")
    args = parser.parse_args()
    dies = tuple(int(d) for d in args.dies.split(",") if d) or DIES
    starts = tuple(s for s in args.starts.split(",") if s) or STARTS
    if any(s not in STARTS for s in starts):
        raise ValueError(f"--starts names {starts}; the starts are {STARTS}")
    run = sr.bench_or_dev_run(BENCH, CELLS, args, [bool(args.double_wires), bool(args.dies), bool(args.starts)])
    vdd = run.vdd
    cpu_start = common.children_cpu_s()
    _say(f"{BENCH}: {run.corner}, {len(dies)} dies, starts {', '.join(starts)}")
    t_mid, lock_band = mid_periods(run)
    _say(f"{BENCH}: lock band {lock_band} ({1e-9 / t_mid[lock_band]:.4f} GHz at {ring_osc.MID_V} V), band "
         f"{RESET_BAND} {1e-9 / t_mid[RESET_BAND]:.4f} GHz")
    band_of = {"reset": RESET_BAND, "lock": lock_band, "cm": lock_band}
    parts = {die: die_parts(run, die) for die in dies}
    iref = bias_current_a()
    jobs = [(start, k, group) for start in starts for k, group in enumerate(groups(dies, DIES_PER_DECK[start]))]

    def one(job):
        start, k, group = job
        t_stop, t_from = run_lengths(start, t_mid[lock_band], t_mid[band_of[start]])
        name = f"start_{start}_{die_name(group[0])}" if len(group) == 1 else f"start_{start}_g{k}"
        data = run_deck(run, name, start, group, parts, band_of[start], t_stop, iref)
        _say(f"{BENCH}: {name} done (dies {group[0]}-{group[-1]}, band {band_of[start]}, {t_stop * 1e9:.2f} ns)")
        out = {}
        for die in group:
            s = suffix(die)
            try:
                ok, detail = judge(data["time"], data[f"v(c0{s})"], data[f"v(c180{s})"], vdd, t_from)
            except (KeyError, ValueError) as error:
                raise sr.BenchError(f"{name}: die {die_name(die)} not judged ({error}); see {run.folder}") from None
            detail["vctl_end_v"] = float(data[f"v(vctl{s})"][-1])
            for node in ("r0", "r180"):
                detail[f"{node}_t0_v"] = float(data[f"v({node}{s})"][0])
            detail["ra2_t0_v"] = float(data[f"v(xring{s}.ra2)"][0])
            out[(die, start)] = (ok, detail)
        return out

    with ThreadPoolExecutor(JOBS) as pool:
        judged = {}
        for part in pool.map(one, jobs):
            judged.update(part)
    cpu_s = common.children_cpu_s() - cpu_start
    latched = sum(latched_at_op(*(judged[(d, "cm")][1][f"{node}_t0_v"] for node in ("r0", "r180", "ra2")), vdd)
                  for d in dies) if "cm" in starts else 0
    figures, failed = start_figures({key: ok for key, (ok, _) in judged.items()}, dies, starts, lock_band, latched)
    for start in starts:
        for die in dies:
            ok, detail = judged[(die, start)]
            if not ok:
                _say(f"{BENCH}: {start:5s} die {die_name(die):7s} did not oscillate: {detail['why']}")
        _say(f"{BENCH}: {start:5s} {len(failed[start])} of {len(dies)} dies failed: "
             f"{[die_name(d) for d in failed[start]]}")
    figures["cpu_s"] = cpu_s
    record = {"corner": run.corner, "vdd": vdd, "lock_band": lock_band, "reset_band": RESET_BAND,
              "mid_periods_s": t_mid, "dies": [die_name(d) for d in dies],
              "cases": [{"die": die_name(d), "start": s, "band": band_of[s], "oscillates": int(judged[(d, s)][0]),
                         **judged[(d, s)][1]} for s in starts for d in dies],
              "figures": figures}
    (pathlib.Path(run.folder) / "ring_start.json").write_text(json.dumps(record, indent=1) + "\n")
    common.finite({k: float(v) for k, v in figures.items()}, BENCH)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sr.main_guard(main, BENCH)
