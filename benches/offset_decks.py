"""Bench slicer_offset's transistor trials: the decks of one seed (the trim's, the lane's and the
units'), their operating points' guesses, and how a trial's decisions are read.

The deck kinds, the stated previous decision, the reads, the taps in quadrature and the copied
operating-point guesses are those of benches/slicer_offset.py's docstring (sections "The slicers'
memory", "Operating points", "Trim deck" and "Offsets"): that page describes the method, this
module builds its decks. A trial runs in the seed's one ngspice (benches/offset_spice.py), or as
a batch deck from the same text (trim_deck, lane_deck, unit_deck).
"""

import math
import pathlib
import re

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent

from benches import spice_run as sr  # noqa: E402
from benches.blocks import common as blocks_common  # noqa: E402
from benches.mismatch import SLICERS, ctle_cell, dac_cell, slicer_cell  # noqa: E402


CODE_BITS = 8
ZERO_CODE = 128                 # the DACs' nominal zero, every code before trim
F_CLK_HZ = 4e9                  # the ring's taps
T_CLK_S = 1 / F_CLK_HZ
TAP_AMPLITUDE = 0.45            # of vdd: the taps' swing, 90 % of vdd peak to peak (clk_buf: 60-100 %)
TAP_COUPLING = 0.96             # clk_buf's Cac / (Cac + C at x): 10 fF against 0.24 fF + cwire
T_LEAD_S = 8e-12                # tap c0 crosses its mean rising this long after t = 0
BUFFER_DELAY_MAX_S = 50e-12     # a tap's mean crossing to its slicer's clock edge, at most
DELAY_MARGIN_S = 1e-12          # later trials run to the first trial's latest edge + this + the read (the
                                # latest edge moved by 0.06 ps at most between a seed's decks of a kind,
                                # dev run build/dev/base3_tt of 2026-12-20; 6 ps before the trial ends were shortened)
TAIL_S = 1e-12                  # and a run ends this long after its latest read (5 ps before the trial ends were shortened)

STEP_S = 1e-12                  # largest time step (ASAP7 needs 1 ps or less)
PAD_OHM = 50.0                  # the pads' holding sources
PAD_CM_FRACTION = 0.67          # rx_term's divider 67k / (33k + 67k): its common mode over vdd
UNIT_SOURCE_OHM = 500.0         # the CTLE's output resistance stand-in, a side
Q_LOAD = "{1f+cwire}"           # demux12 input stand-in on q and qb
DIV2_PIN_LOAD = "0.3f"          # div2 #1's clock pin (6 fins) on c0 and c180
TRIM_PREV = 0                   # the trim decks' previous decision (see "The slicers' memory")
STATE_NODES = ("oa", "ob", "sa", "sb", "da", "db", "tail")   # circuits/slicer.sp nodes set by the state

CTLE_MM_MIN_V = 1e-6            # a seed's CTLE offset differs from the nominal CTLE's by more
STATE_CHECK_BEFORE_S = 2e-12      # the state is checked this long before the slicer's clock edge too
STATE_MARGIN = 0.5              # a stated q / qb at t = 0 (and a decision): |q - qb| > this x vdd


# ----------------------------------------------------------------------------- the lane's placement
def placed(name, cell, nodes=None):
    """The line of circuits/rx_lane.sp that places instance `name`, its cell renamed to `cell`
    and, optionally, some of its nodes replaced ({position after the name, from 1: node})."""
    words = blocks_common.lane_lines([name]).split()
    for place, node in (nodes or {}).items():
        if not 1 <= place < len(words) - 1:
            raise ValueError(f"{name} has no node {place}")
        words[place] = node
    words[-1] = cell
    return " ".join(words)


def lane_clocks():
    """({slicer k: its clock net}, {clock net: (buffer instance, tap net, lag in degrees)}) from
    circuits/rx_lane.sp: the slicers' clock pin (the fifth node) and the buffers Xcb*."""
    clock_of = {}
    for k in range(SLICERS):
        words = blocks_common.lane_lines([f"Xsl{k}"]).split()
        clock_of[k] = words[5]
    buffers = {}
    for line in blocks_common.LANE_SP.read_text().split("\n"):
        words = line.split()
        if words and words[0].startswith("Xcb") and words[-1] == "clk_buf":
            tap, net = words[1], words[2]
            if not net.startswith("c") or not net[1:].isdigit():
                raise sr.BenchError(f"circuits/rx_lane.sp: clock net {net} of {words[0]} is not c<degrees>")
            buffers[net] = (words[0], tap, float(net[1:]))
    missing = sorted(set(clock_of.values()) - set(buffers))
    if missing or len(buffers) != 4:
        raise sr.BenchError(f"circuits/rx_lane.sp: clock nets {missing} have no clk_buf, or not four buffers ({sorted(buffers)})")
    return clock_of, buffers


def tap_rise_s(lag_deg, quadrature=True):
    """When a tap crosses its mean rising: T_LEAD_S, plus its lag when the taps are in quadrature."""
    return T_LEAD_S + (lag_deg / 360.0 * T_CLK_S if quadrature else 0.0)


def tap_lines(run, buffers, quadrature):
    """The four taps (sines behind 50 ohm, each crossing its mean rising at tap_rise_s), the
    buffers as the lane places them, and each buffer's x started at its settled value."""
    amplitude = TAP_AMPLITUDE * run.vdd
    lines, ics = [], []
    for net, (inst, tap, lag) in sorted(buffers.items(), key=lambda item: item[1][2]):
        t_rise = tap_rise_s(lag, quadrature)
        phase_deg = -360.0 * F_CLK_HZ * t_rise
        x0 = run.vdd / 2 + TAP_COUPLING * amplitude * math.sin(math.radians(phase_deg))
        lines.append(f"V{tap} {tap}_src 0 SIN({{vdd/2}} {amplitude:.6f} {F_CLK_HZ:.6g} 0 0 {phase_deg:.4f})")
        lines.append(f"R{tap} {tap}_src {tap} {blocks_common.R_CLOCK_SOURCE_OHM:g}")
        lines.append(f"Cw_{tap} {tap} 0 {{cwire}}")
        lines.append(blocks_common.lane_lines([inst]))
        ics.append(f"v({inst.lower()}.x)={x0:.6f}")
    lines.append(f"Cd2_c0 c0 0 {DIV2_PIN_LOAD}\nCd2_c180 c180 0 {DIV2_PIN_LOAD}")
    lines.append(".ic " + " ".join(ics))
    return "\n".join(lines)


def code_ties(codes):
    """The DACs' code inputs t<k>_<bit> held at the rails (the logic's thr_code, static in a deck)."""
    if len(codes) != SLICERS:
        raise ValueError(f"need {SLICERS} codes, got {len(codes)}")
    pins = []
    for k, code in enumerate(codes):
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < 2 ** CODE_BITS:
            raise ValueError(f"code of slicer {k} must be 0 ... 255, not {code!r}")
        pins += [(f"t{k}_{b}", bit) for b, bit in enumerate(blocks_common.bits_of(int(code), CODE_BITS))]
    return blocks_common.ties(pins)


def slicer_lines(tag, inputs):
    """Each slicer k with its DAC, both the seed's copies, placed as in the lane; inputs: 'lane'
    (sp sn, the CTLE's outputs), 'units' (sp<k> sn<k>, the unit's own sources) or 'offset'
    (ip<k> in<k>, behind the series offset sources of a lane deck)."""
    if inputs not in ("lane", "units", "offset"):
        raise ValueError(f"inputs must be 'lane', 'units' or 'offset', not {inputs!r}")
    lines = []
    for k in range(SLICERS):
        lines.append(placed(f"Xdac{k}", dac_cell(tag, k)))
        nodes = {"lane": None, "units": {1: f"sp{k}", 2: f"sn{k}"}, "offset": {1: f"ip{k}", 2: f"in{k}"}}[inputs]
        lines.append(placed(f"Xsl{k}", slicer_cell(tag, k), nodes))
        lines.append(f"Cq{k} s{k}q 0 {Q_LOAD}\nCqb{k} s{k}qb 0 {Q_LOAD}")
    return "\n".join(lines)


def clock_high_at_start(buffers, clock_of, quadrature):
    """{k: True when slicer k's clock is high at t = 0} (its buffer's x starts above vdd/2)."""
    high = {}
    for k in range(SLICERS):
        lag = buffers[clock_of[k]][2]
        high[k] = math.sin(math.radians(-360.0 * F_CLK_HZ * tap_rise_s(lag, quadrature))) > 0
    return high


def state_lines(vdd, prev, high):
    """Each slicer's state at the operating point: q / qb held (.ic, released at t = 0) at the
    previous decision `prev`; a slicer in reset (clock low) with .nodeset guesses oa ob da db at
    vdd and sa sb at 0; one evaluating (clock high at t = 0, high[k]) with oa / ob held (.ic) at
    that decision too (q = 1 when oa is low), so that its latch keeps it until the clock falls.
    The pull-ups' buffered copies ra / rb (circuits/slicer.sp) get no guess: with guesses at oa /
    ob's levels the run's first trim deck at ff found no operating point (gmin and source
    stepping failed, the clean-clone CI run of 11c9d46 from 2026-12-20T17:55Z), without them it
    did (the same deck, build/dev/opfix/b); later decks take them from the seed's first deck."""
    if prev not in (0, 1):
        raise ValueError(f"prev must be 0 or 1, not {prev!r}")
    held, guessed = [], []
    for k in range(SLICERS):
        q, qb = (vdd, 0.0) if prev else (0.0, vdd)
        held += [f"v(s{k}q)={q:g}", f"v(s{k}qb)={qb:g}"]
        if high[k]:
            oa, ob = (0.0, vdd) if prev else (vdd, 0.0)
            held += [f"v(xsl{k}.oa)={oa:g}", f"v(xsl{k}.ob)={ob:g}"]
            guessed += [f"v(xsl{k}.sa)={vdd - oa:g}", f"v(xsl{k}.sb)={vdd - ob:g}"]
        else:
            guessed += [f"v(xsl{k}.{node})={vdd:g}" for node in ("oa", "ob", "da", "db")]
            guessed += [f"v(xsl{k}.sa)=0", f"v(xsl{k}.sb)=0"]
    return ".ic " + " ".join(held) + "\n.nodeset " + " ".join(guessed)


# Nodes whose voltage a deck sets by its mode, codes, inputs or stated slicer state: never copied
# from a seed's first deck into the nodeset of its later decks (a guess at the wrong rail sends
# Newton into gmin stepping). cal, the code inputs and the units' and lane decks' sources, the
# DACs, the slicers' state nodes.
_NOT_COPIED = re.compile(r"cal|t\d+_\d+|th\d+[pn]|u[pn]\d+|s[pn]\d+|i[pn]\d+|s\d+qb?|xdac\d+\..*|xsl\d+\.(" + "|".join(STATE_NODES) + ")")


def copied_node(name):
    """True for a node whose t = 0 voltage a seed's later decks take as their .nodeset guess."""
    name = name.lower()
    return "#" not in name and not name.startswith(("i(", "@")) and name != "time" and not _NOT_COPIED.fullmatch(name)


def dac_guess_lines(codes, vdd):
    """.nodeset of each thr_dac's bit inverters at the code (circuits/thr_dac.sp: bj = not dj, tj = dj)."""
    values = []
    for k, code in enumerate(codes):
        for j, bit in enumerate(blocks_common.bits_of(int(code), CODE_BITS)):
            values += [f"v(xdac{k}.t{j})={vdd * bit:g}", f"v(xdac{k}.b{j})={vdd * (1 - bit):g}"]
    return ".nodeset " + " ".join(values)


def pad_lines():
    """Each pad held at rx_term's common mode through 50 ohm: zero differential."""
    return (f"Vpadp padp_src 0 {{{PAD_CM_FRACTION}*vdd}}\nRpadp padp_src padp {PAD_OHM:g}\n"
            f"Vpadn padn_src 0 {{{PAD_CM_FRACTION}*vdd}}\nRpadn padn_src padn {PAD_OHM:g}")


def seed_include(run, tag):
    path = run.folder / "mm" / f"{tag}.sp"
    if not path.is_file():
        raise sr.BenchError(f"the mismatch copies of seed {tag} ({path}) were not written")
    return f'.include "{path}"'


def deck_vectors(buffers, extra=()):
    return [f"v({net})" for net in sorted(buffers)] + [f"v(s{k}{q})" for k in range(SLICERS) for q in ("q", "qb")] + list(extra)


def nodeset_path(run, tag, kind):
    """A seed's copied guesses for its decks of a kind (the guess seed's, GUESSES["seed"], are the
    other seeds' first guesses)."""
    return run.folder / "nodeset" / f"{tag}_{kind}.sp"


# copy: False with --no-guesses (a dev check), every operating point solved afresh. seed: the run's
# guess seed, whose guesses the other seeds' first trials take (bench slicer_offset: the first seed
# of its list, mm01, whose chain runs alone before any other starts, so that every seed's first
# trials start from the same, named seed's state whatever the order of the processes); None: each
# seed its own alone (a trim of one die, benches/mismatch_lane.py). Until then the other seeds took
# the guesses of whichever seed wrote a kind first.
GUESSES = {"copy": True, "seed": None}

# Where a seed's first deck of a kind takes its guesses when it has none of its own: a lane deck
# from the same seed's trim decks (the same circuit but for cal and the series sources), then
# from the run's guess seed's of the same kind.
GUESS_FROM = {"trim": ("trim",), "units": ("units",), "lane": ("trim", "lane")}


def guess_file(run, tag, kind):
    """The .nodeset file a deck of this seed and kind includes, or None (see GUESS_FROM)."""
    own = nodeset_path(run, tag, kind)
    if own.is_file():
        return own
    if kind == "lane" and nodeset_path(run, tag, "trim").is_file():
        return nodeset_path(run, tag, "trim")
    if GUESSES["seed"] is None or GUESSES["seed"] == tag:
        return None
    for other in GUESS_FROM[kind][::-1]:
        shared = nodeset_path(run, GUESSES["seed"], other)
        if shared.is_file():
            return shared
    return None


def tran_control(run, tag, kind, name, t_stop_s, vectors):
    """The operating point's copied guesses (guess_file) and the control section: the transient,
    the vectors to NAME.dat, and in the seed's first deck of this kind all node voltages to
    NAME_all.dat, whose t = 0 row becomes the guesses of its later decks."""
    if not GUESSES["copy"]:
        return (".control\n" + f"save {' '.join(vectors)}\ntran {STEP_S:.1e} {t_stop_s:.6e} 0 {STEP_S:.1e}\n"
                f"set wr_singlescale\nset wr_vecnames\nwrdata {name}.dat {' '.join(vectors)}\n.endc\n")
    first = not nodeset_path(run, tag, kind).is_file()
    guess = guess_file(run, tag, kind)
    text = f'.include "{guess}"\n' if guess else ""
    text += ".control\n" + ("" if first else f"save {' '.join(vectors)}\n")
    text += (f"tran {STEP_S:.1e} {t_stop_s:.6e} 0 {STEP_S:.1e}\nset wr_singlescale\nset wr_vecnames\n"
             f"wrdata {name}.dat {' '.join(vectors)}\n")
    if first:
        text += f"wrdata {name}_all.dat all\n"
    return text + ".endc\n"


def nodeset_lines(header, row):
    """'.nodeset v(node)=value' lines of the node voltages in a wrdata header and one row of it, for
    the nodes that copied_node keeps (no device-internal node, with '#' in its name, no branch
    current, not the scale)."""
    names = header.split()
    values = row.split()
    if len(names) != len(values) or not names or names[0] != "time":
        raise ValueError(f"a wrdata header of {len(names)} names (scale 'time' first) against a row of {len(values)} values")
    lines = [f".nodeset v({node})={float(value):.9g}" for node, value in zip(names[1:], values[1:]) if copied_node(node)]
    if not lines:
        raise ValueError("no node voltage in the wrdata header")
    return "\n".join(lines) + "\n"


def make_nodeset(run, tag, kind, name):
    """After the seed's first deck of this kind: its t = 0 node voltages as its later decks'
    .nodeset (the guess seed's: the other seeds' first guesses too)."""
    nodeset = nodeset_path(run, tag, kind)
    table = run.folder / f"{name}_all.dat"
    if nodeset.is_file() or not table.is_file():
        return
    with open(table) as handle:
        header, row = handle.readline(), handle.readline()
    nodeset.parent.mkdir(exist_ok=True)
    text = f"* node voltages at t = 0 of {name}: a starting guess for the operating point\n" + nodeset_lines(header, row)
    nodeset.write_text(text)
    table.unlink()


class Undecided(sr.BenchError):
    """A slicer had not decided by the read time (or the run ended before it)."""


def read_decisions(run, data, name, clock_of, buffers, quadrature, prev, read_s):
    """(decisions, latest clock delay): each slicer's decision q > qb read_s after its first rising
    clock edge after t = 0, after checking that it holds the stated previous decision at t = 0 and
    just before that edge; the delay is the latest edge after its tap's mean crossing."""
    decisions = []
    t_end = data["time"][-1]
    margin = STATE_MARGIN * run.vdd
    latest = 0.0
    for k in range(SLICERS):
        net = clock_of[k]
        t_rise = tap_rise_s(buffers[net][2], quadrature)
        edge = float(blocks_common.rising_edges(run, data, net, after_s=0.0)[0])
        if not t_rise < edge < t_rise + BUFFER_DELAY_MAX_S:
            raise sr.BenchError(f"{name}: {net} first rises at {edge * 1e12:.1f} ps, not within "
                                f"{BUFFER_DELAY_MAX_S * 1e12:.0f} ps after its tap ({t_rise * 1e12:.1f} ps); see {run.folder}")
        latest = max(latest, edge - t_rise)
        for when in (0.0, edge - STATE_CHECK_BEFORE_S):
            q0 = float(np.interp(when, data["time"], data[f"v(s{k}q)"]))
            qb0 = float(np.interp(when, data["time"], data[f"v(s{k}qb)"]))
            if abs(q0 - qb0) < margin or (q0 > qb0) != bool(prev):
                raise sr.BenchError(f"{name}: slicer {k} at {when * 1e12:.1f} ps has q {q0:.3f} V, qb {qb0:.3f} V, not "
                                    f"the stated previous decision {prev}; see {run.folder}")
        at = edge + read_s
        if at > t_end:
            raise Undecided(f"{name}: slicer {k} is read at {at * 1e12:.1f} ps, after the run's end")
        q = float(np.interp(at, data["time"], data[f"v(s{k}q)"]))
        qb = float(np.interp(at, data["time"], data[f"v(s{k}qb)"]))
        if abs(q - qb) < margin:
            raise Undecided(f"{name}: slicer {k} q {q:.3f} V, qb {qb:.3f} V at {at * 1e12:.1f} ps is no decision; see {run.folder}")
        decisions.append(q > qb)
    return decisions, latest


def stop_time_s(buffers, quadrature, delay_s, read_s):
    """The latest tap's mean crossing + the buffer delay allowance + the read time + TAIL_S."""
    return max(tap_rise_s(lag, quadrature) for _, _, lag in buffers.values()) + delay_s + read_s + TAIL_S


# ----------------------------------------------------------------------------- decks
def trim_deck(run, tag, codes, name, buffers, clock_of, t_stop_s):
    """The trim's condition at these codes: CTLE in cal mode, the lane's slicers, quadrature taps,
    every slicer after a TRIM_PREV decision. (The seed's ngspice runs it as lane_deck's circuit
    with cal = vdd and every series source at 0 V: SeedSpice.)"""
    vectors = deck_vectors(buffers, ("v(sp)", "v(sn)"))
    return "\n".join([
        seed_include(run, tag), blocks_common.parts_includes(["bias_source.sp"]), blocks_common.supplies(),
        blocks_common.bias_lines(), pad_lines(), "Vcal cal 0 {vdd}", blocks_common.boost_ties(),
        blocks_common.lane_lines(["Xterm"]), placed("Xctle", ctle_cell(tag)),
        slicer_lines(tag, "lane"), code_ties(codes), dac_guess_lines(codes, run.vdd), tap_lines(run, buffers, quadrature=True),
        state_lines(run.vdd, TRIM_PREV, clock_high_at_start(buffers, clock_of, True)),
        tran_control(run, tag, "trim", name, t_stop_s, vectors)])


def lane_deck(run, tag, codes, vin_v, prev, name, buffers, clock_of, t_stop_s, circuit_only=False):
    """The lane's condition in data mode: as trim_deck but cal = 0 (the pads at zero differential
    through 50 ohm), and slicer k's inputs behind a pair of series sources that add vin_v[k] to
    the CTLE's differential output (ip<k> = sp + v/2, in<k> = sn - v/2): slicer k decides 1 when
    v(sp) - v(sn) + vin_v[k] lies above its threshold, so the v at which it toggles is its offset
    referred to its input, with the CTLE's own output impedance, the other slicers' kick-back
    and the lane's clock phases; every slicer after a `prev` decision. circuit_only: the circuit
    without its control section (SeedSpice loads it once and alters the sources)."""
    if len(vin_v) != SLICERS:
        raise ValueError(f"need {SLICERS} inputs, got {len(vin_v)}")
    shifts = "\n".join(f"Vofp{k} ip{k} sp dc {float(v) / 2:.7f}\nVofn{k} sn in{k} dc {float(v) / 2:.7f}"
                       for k, v in enumerate(vin_v))
    vectors = deck_vectors(buffers, ("v(sp)", "v(sn)"))
    return "\n".join([
        seed_include(run, tag), blocks_common.parts_includes(["bias_source.sp"]), blocks_common.supplies(),
        blocks_common.bias_lines(), pad_lines(), "Vcal cal 0 dc 0", blocks_common.boost_ties(),
        blocks_common.lane_lines(["Xterm"]), placed("Xctle", ctle_cell(tag)), shifts,
        slicer_lines(tag, "offset"), code_ties(codes), dac_guess_lines(codes, run.vdd), tap_lines(run, buffers, quadrature=True),
        state_lines(run.vdd, prev, clock_high_at_start(buffers, clock_of, True))]
        + ([] if circuit_only else [tran_control(run, tag, "lane", name, t_stop_s, vectors)]))


def unit_deck(run, tag, codes, vin_v, cm_v, prev, name, buffers, clock_of, t_stop_s, circuit_only=False):
    """Eight slicer + DAC units of one seed, unit k at differential vin_v[k] around cm_v through
    UNIT_SOURCE_OHM a side, clocked by the lane's four buffers (taps rising together), every
    slicer after a `prev` decision. circuit_only: without the control section (SeedSpice)."""
    if len(vin_v) != SLICERS:
        raise ValueError(f"need {SLICERS} inputs, got {len(vin_v)}")
    sources = []
    for k in range(SLICERS):
        v = float(vin_v[k])
        sources.append(f"Vup{k} up{k} 0 dc {cm_v + v / 2:.7f}\nVun{k} un{k} 0 dc {cm_v - v / 2:.7f}\n"
                       f"Rup{k} up{k} sp{k} {UNIT_SOURCE_OHM:g}\nRun{k} un{k} sn{k} {UNIT_SOURCE_OHM:g}\n"
                       f"Cw_sp{k} sp{k} 0 {{cwire}}\nCw_sn{k} sn{k} 0 {{cwire}}")
    return "\n".join([
        seed_include(run, tag), blocks_common.parts_includes(["bias_source.sp"]), blocks_common.supplies(),
        blocks_common.bias_lines(), "\n".join(sources), slicer_lines(tag, "units"), code_ties(codes),
        dac_guess_lines(codes, run.vdd),
        tap_lines(run, buffers, quadrature=False), state_lines(run.vdd, prev, clock_high_at_start(buffers, clock_of, False))]
        + ([] if circuit_only else [tran_control(run, tag, "units", name, t_stop_s, deck_vectors(buffers))]))


def front_end_deck(run, tag):
    """Operating points of bias + rx_term + the seed's CTLE, and of a nominal CTLE on its own
    pads: cal = 0 (data mode), then cal = 1."""
    nominal = (pad_lines().replace("padp", "npadp").replace("padn", "npadn") + "\n"
               + placed("Xterm", "rx_term", {1: "npadp", 2: "npadn"}).replace("Xterm", "Xnterm", 1) + "\n"
               + placed("Xctle", "ctle", {1: "npadp", 2: "npadn", 3: "nsp", 4: "nsn"}).replace("Xctle", "Xnctle", 1))
    probes = ("let ofs_{m} = (v(sp) - v(sn))*1000\nlet cm_{m} = (v(sp) + v(sn))/2\nlet nom_{m} = (v(nsp) - v(nsn))*1000\n"
              "echo ofs_{m}_mv = $&ofs_{m}\necho cm_{m}_v = $&cm_{m}\necho nom_{m}_mv = $&nom_{m}\n")
    return "\n".join([
        seed_include(run, tag), blocks_common.parts_includes(["bias_source.sp"]), blocks_common.supplies(),
        blocks_common.bias_lines(), pad_lines(), "Vcal cal 0 dc 0", blocks_common.boost_ties(),
        blocks_common.lane_lines(["Xterm"]), placed("Xctle", ctle_cell(tag)), nominal,
        ".control", "op", probes.format(m="data"), f"alter Vcal dc = {run.vdd}", "op", probes.format(m="cal"), ".endc"])


def front_end(run, tag, spice):
    """{data_offset_v, data_cm_v, cal_offset_v, nominal_data_offset_v} of one seed's front end,
    front_end_deck run in the seed's ngspice (SeedSpice.control_deck)."""
    names = [f"{p}_{m}_{u}" for m in ("data", "cal") for p, u in (("ofs", "mv"), ("cm", "v"), ("nom", "mv"))]
    got = sr.figures(spice.control_deck(f"fe_{tag}", front_end_deck(run, tag)), names, f"fe_{tag}")
    result = {"data_offset_v": got["ofs_data_mv"] * 1e-3, "data_cm_v": got["cm_data_v"],
              "cal_offset_v": got["ofs_cal_mv"] * 1e-3, "nominal_data_offset_v": got["nom_data_mv"] * 1e-3}
    if abs(result["data_offset_v"] - result["nominal_data_offset_v"]) <= CTLE_MM_MIN_V:
        raise sr.BenchError(f"seed {tag}: the CTLE copy gives the nominal CTLE's offset (delvtrand ignored?)")
    return result


def delay_allowance_s(latest_s):
    """The buffer delay that a seed's later decks of a kind allow: its first deck's latest + margin."""
    return min(BUFFER_DELAY_MAX_S, latest_s + DELAY_MARGIN_S)
