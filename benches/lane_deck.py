"""The whole transistor lane of benches model and lane: its deck, its one transient and its
figures (steps 4 and 5 of benches/lane.py: lane_steps).

Used by bench lane's nominal lane (benches/lane.py), its noisy lane and host channels' lanes (its
side processes), and its mismatched dies (benches/mismatch_lane.py). Lane builds the decks of one
lane (the held clock runs, Lane.clock_start, and the one transient of acquisition and data,
Lane.lane_run, through ngspice's shared library) and reads its figures (Lane.data_figures:
errors, eyes at the lane's own sampling instants, margins, energy, the model against the
transistors); codes_on_deck reads back the codes the deck drives; lane_ctle_sat reads the CTLE's
saturation over the transient.
"""

import json
import math
import pathlib
import resource

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent

from benches import din_words  # noqa: E402   (the din words as the logic takes them: the link watch's slips)
from benches import ngspice_shared  # noqa: E402
from benches import spice_run  # noqa: E402
from benches import wave  # noqa: E402
from benches.blocks.common import bias_ic as common_bias_ic, bias_point as common_bias_point, read as common_read, rising_edges as common_rising_edges  # noqa: E402
from benches.blocks.common import BOOST_BITS, BOOST_DEFAULT_CODE, CHANNEL_PARTS, bits_of, parts_includes, ring_start  # noqa: E402
from benches.blocks import ctle as ctle_block  # noqa: E402   (the CTLE's block check: its DC saturation sweep, lane_ctle_sat)
from benches import ctle_sat  # noqa: E402   (the CTLE's saturation readers)
from benches.blocks import front_end  # noqa: E402   (the host channels' subckts, channel_subckt)
from benches.blocks import pll_step  # noqa: E402
from stimulus import lane_noise  # noqa: E402
from benches import monitor_lane  # noqa: E402   (the eye monitor's code and its prediction from the sampled levels)
from benches.parts import refclk  # noqa: E402
from stimulus import tx_pam4  # noqa: E402

ROOT = spice_run.ROOT


# Counts that size the runs (never seconds).
SEED = "lane_default"          # the transmitter's named PRBS7 seed (transistor lane)
UI_S = 125e-12                 # 8 GBd
REF_PPM = 100.0                # the bench's reference against the transmitter (lane)
F_REF_HZ = 1e9 * (1 + REF_PPM * 1e-6)

# The lane's one transient (Lane.lane_run): a probe with the reference idle, the acquisition that
# stops at lock, then the data. Counts (reference periods, symbols), never seconds.
LOCKED_REF_PERIODS = 8         # the lock rule's window: the last reference periods read as locked
LOCK_CHECK_PERIODS = 2         # the acquisition halts and reads the lock rule every this many periods
ACQUIRE_MAX_REF_PERIODS = 48   # ... from the reference's first edge, at most this many
# the transmitter is placed for a lock after this many (t_first_for); a lock earlier or later moves
# it against the reference by 100 ppm of the difference (0.1 ps a ns; printed, tx_alignment_error_ps)
ACQUIRE_EXPECTED_REF_PERIODS = 12
LOCK_DRIFT_PS = 3.0            # locked: c0 moves at most this against the reference over that window
VCTL_TREND_MV = 5.0            # ... and vctl by at most this over the data run's compared window
# Symbols after the lock before the compared window. Formerly the clock runs carried
# stand-in capacitors for the data path's clock loads, and on the real loads of the data run the
# PLL moved c0 to a lock phase some 4 ps away, which took about 12 ns: SETTLE_SYMBOLS was 112
# (docs/failures/lane-data-clock-loads.md). The acquisition now runs on the real loads (the whole
# lane), so the lock it stops at is the data run's own.
SETTLE_SYMBOLS = 8
CHECK_SYMBOLS = 130            # data run: compared symbols (the limit asks for 127)
# The acquisition stops when c0's drift over the last LOCKED_REF_PERIODS stays within the compared
# window's own rate (LOCK_DRIFT_PS over CHECK_SYMBOLS UI: 1.48 ps over 8 periods) at two checks in
# a row. Stopped at LOCK_DRIFT_PS over 8 periods at one check, the tt run caught the loop's ringing
# as it crossed zero (+0.28 ps at 10 periods, -6.54 at 8) and the compared window that followed
# read +5.08 ps (signoff sim run build/dev/s2_tt of 2026-12-20, docs/failures/lane-acquisition-start.md).
ACQUIRE_DRIFT_PS = LOCK_DRIFT_PS * LOCKED_REF_PERIODS / F_REF_HZ / (CHECK_SYMBOLS * UI_S)
# ... and the second of those two checks within ACQUIRE_SETTLED_PS of the first: a drift that has
# settled, not the ringing passing through the band. At ff the two checks in a row read -1.35 and
# +1.03 ps at 14 and 16 periods, the drift still rising, and the compared window that followed read
# +3.11 ps, so its 130 symbols counted as errors (signoff sim run build/dev/m_ff of 2026-12-21,
# docs/failures/lane-acquisition-start.md, 7); the tt run's last two checks before its lock differed
# by 0.33 ps (+1.46, +1.13 at 26 and 28 periods, build/dev/m_tt).
ACQUIRE_SETTLED_PS = ACQUIRE_DRIFT_PS / 4
TAIL_SYMBOLS = 12              # symbols sent after the compared ones, to fill the pipeline
T_FIRST_MIN_S = 100e-12        # the data run's first launch lies in [T_FIRST_MIN_S, + UI)
# Largest step of the data run: 2 ps with trtol=1, against 1 ps within 0.85 mV on the slicer
# inputs and 0.3 ps on c0 and the decisions' edges, at half the points (a design cost
# study, build/dev/h7, 3 ns cuts and two 18.75 ns runs of the tt data deck); a 2 ps run can
# still abort ("Timestep too small" at a fast clock edge, docs/failures/lane-data-step.md), and
# then the same deck runs again at T_STEP_FALLBACK_S, where no run has aborted.
T_STEP_S = 2e-12
T_STEP_FALLBACK_S = 1e-12
TAIL_S = 0.8e-9                # data run past the last compared symbol's arrival
DIN_WORD_LAG_S = 1.0e-9        # a clk_2g edge's earliest din sample stands at most this before it (bench din_order)
# The logic's input capacitance on the lane's outputs (the flow's cells, ASAP7 NLDM TT Liberty):
# each din into one DFFHQNx1_ASAP7_75t_R D pin (0.559 fF), clk_2g into the clock tree's root
# BUFx4_ASAP7_75t_R A pin (0.539 fF); each with its wire load.
C_DIN_F, C_CLK2G_F = 0.559e-15, 0.539e-15
# Data slicers' demultiplexers: (phase, slicer in lo/mid/hi order, q0 port, q1 port) and each
# phase's (slicer clock, demux ck2, demux ck2b) as nodes of the lane instance (circuits/rx_lane.sp).
DATA_DEMUX = [("A", 0, "din4", "din12"), ("A", 1, "din5", "din13"), ("A", 2, "din6", "din14"),
              ("B", 0, "din0", "din8"), ("B", 1, "din1", "din9"), ("B", 2, "din2", "din10")]
# nets of the clock runs (benches/blocks/pll_step.py's decks) that keep their names in the lane's
# deck: its ports there and the bench's bias source
LANE_TOP_NETS = {"ibias", "clk_2g"}
LANE_TOP_PREFIXES = ("xib.",)
PHASE_CLOCKS = {"A": ("xlane.c0", "xlane.q2", "xlane.q2b"), "B": ("xlane.c180", "clk_2g", "xlane.i2b")}
PHASE_SLICERS = {"A": (0, 1, 2), "B": (4, 5, 6)}   # thr_code index of lo, mid, hi
# The noisy lane: bench lane at this corner runs, beside its quiet lane and in a
# process of its own, the same lane from the same training's codes under the stated, seeded noise
# of stimulus/lane_noise.py (the channel's intra-pair skew, the transmitter's common-mode
# noise, the supply's noise and ripple through its impedance) and prints its figures as noisy_*.
# ff: the corner of the least quiet margin (36.2 mV in the clean-clone CI run of 0b11a81) and of
# the CTLE's largest common-mode gain at 4 GHz.
NOISY_CORNER = "ff"
# Under that noise c0 wanders by some 20 ps over 8 reference periods (the ring follows its supply),
# so the acquisition's stop rule never holds: the first noisy run went to ACQUIRE_MAX_REF_PERIODS and
# cost 2570 CPU s (design run build/dev/nz_ff of 2026-12-21). The noisy lane acquires for a fixed count
# instead, the quiet lane's own acquisition at ff (24 periods in the clean-clone CI run of 0b11a81), and
# its symbols are judged by their decisions alone: the quiet lane's lock rule over the compared window
# (c0 within LOCK_DRIFT_PS) is printed beside them (noisy_locked_by_lane_rule), not folded into the count.
NOISY_ACQUIRE_REF_PERIODS = 24


def rail(bit):
    return "vdd" if bit else "0"


# The eye monitor (circuits/rx_lane.sp: Xmdac, Xmsl, Xmdmx): its code's reset value (the logic's
# mon_code after reset) and its demux12's outputs, phase A's u = 1 and u = 3 decisions, each loaded
# like a din (C_DIN_F + cwire: a DFF D pin of the logic).
MONITOR_RESET_CODE = 128
MONITOR_OUTPUTS = ("dm0", "dm1")


# The data run's energy by block: each block's vdd pin on a supply net of its group, each group's
# net fed from the bench's supply through a 0 V ammeter (metered_lane). Every X line of the lane
# belongs to one group (by its instance name: exact, or a prefix ending in '*').
# The eye monitor's three blocks (its DAC, slicer and demux12) have a group of their own, "monitor".
METER_GROUPS = [("front_end", ("Xbias", "Xterm", "Xctle")), ("dacs", ("Xdac*",)), ("slicers", ("Xsl*",)),
                ("demux", ("Xdm*",)), ("clocking", ("Xring", "Xcb*", "Xdiv*", "Xqmux", "Xcpdac", "Xxorcp", "Xlf")),
                ("monitor", ("Xmdac", "Xmsl", "Xmdmx"))]


def meter_group(instance):
    for group, names in METER_GROUPS:
        for name in names:
            if instance == name or (name.endswith("*") and instance.startswith(name[:-1])):
                return group
    raise ValueError(f"circuits/rx_lane.sp: instance {instance} belongs to no supply group of METER_GROUPS")


def metered_lane(src, dst):
    """Write dst: the subcircuit rx_lane of src as rx_lane_metered, each block's vdd pin on the net
    vdd_<group> of its supply group, those nets as extra ports after the lane's own. Nothing else of
    the circuit changes (the bench's 0 V ammeters join every group to the supply)."""
    out, in_lane, header_open = [], False, False
    for line in pathlib.Path(src).read_text().split("\n"):
        words = line.split()
        if words[:2] == [".subckt", "rx_lane"]:
            in_lane, header_open = True, True
            out.append(line.replace(".subckt rx_lane", ".subckt rx_lane_metered", 1))
            continue
        if header_open and not line.startswith("+"):
            out.append("+ " + " ".join(f"vdd_{group}" for group, _ in METER_GROUPS))
            header_open = False
        if in_lane and words[:1] == [".ends"]:
            out.append(".ends rx_lane_metered")
            in_lane = False
            continue
        if in_lane and words and words[0][0] in "Xx" and "vdd" in words:
            group = meter_group(words[0])
            out.append(" ".join(f"vdd_{group}" if w == "vdd" else w for w in words))
            continue
        if in_lane and words and words[0][0] not in "*+." and "vdd" in words:
            raise ValueError(f"circuits/rx_lane.sp: element {words[0]} on vdd is not a block: no supply group")
        out.append(line)
    if in_lane or header_open:
        raise ValueError(f"{src}: no complete subckt rx_lane")
    pathlib.Path(dst).write_text("\n".join(out))


def lane_instance(band, phase, thr_codes, metered=False, boost=BOOST_DEFAULT_CODE, monitor_code=MONITOR_RESET_CODE):
    """The X line of the lane with its control pins tied to the rails (metered: rx_lane_metered
    with its supply groups' nets vdd_<group> after the lane's own pins); boost: the CTLE's boost
    code on bst0 bst1 (the training's); monitor_code: the eye monitor's threshold code on
    tm_0 .. tm_7 (benches/monitor_lane.py monitor_code_for), its outputs on the nets dm0 dm1."""
    pins = ["vdd", "0", "padp", "padn", "ref", "ibias"] + [rail(b) for b in bits_of(band, 5)] + [rail(b) for b in bits_of(phase, 8)]
    for code in thr_codes:
        pins += [rail(b) for b in bits_of(code, 8)]
    pins += ["0", "0"] + [rail(b) for b in bits_of(boost, BOOST_BITS)]   # cal hold, then the boost code
    pins += [rail(b) for b in bits_of(int(monitor_code), 8)]              # the eye monitor's code
    pins += [f"din{k}" for k in range(16)] + list(MONITOR_OUTPUTS) + ["clk_2g"]
    if metered:
        pins += [f"vdd_{group}" for group, _ in METER_GROUPS]
    lines, line = [], "Xlane"
    for pin in pins:
        if len(line) > 100:
            lines.append(line)
            line = "+"
        line += " " + pin
    return "\n".join(lines + [line + (" rx_lane_metered" if metered else " rx_lane")])


# ----------------------------------------------------------------------------- the codes as the deck drives them
# rx_lane's code ports (circuits/rx_lane.sp, its header's Ports): band b0 (LSB) .. b4, rotator code
# p0 (LSB) .. p7, threshold code of slicer k tk_0 (LSB) .. tk_7
CODE_PORTS = {"band_code": [f"b{i}" for i in range(5)], "phase_code": [f"p{i}" for i in range(8)],
              **{f"thr_code_{k}": [f"t{k}_{i}" for i in range(8)] for k in range(8)},
              "boost_code": [f"bst{i}" for i in range(BOOST_BITS)], "monitor_code": [f"tm_{i}" for i in range(8)]}
RAIL_BITS = {"vdd": 1, "0": 0}     # the nets a code pin is tied to in the lane's deck (lane_instance)


def _joined_lines(text):
    """The lines of a netlist with '+' continuations joined, comments dropped."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def codes_on_deck(deck_path, instance="Xlane"):
    """{band_code, phase_code, thr_code}: the codes that the deck drives into the lane instance, read
    from the deck file that ngspice loaded: the instance's nets on the code ports of its subcircuit,
    whose port list is read from the file among the deck's .include files that defines it; a code
    pin on a net other than the supply or ground decodes as None."""
    deck_path = pathlib.Path(deck_path)
    deck = _joined_lines(deck_path.read_text())
    element = [line.split() for line in deck if line.split()[0].lower() == instance.lower()]
    if len(element) != 1:
        raise spice_run.BenchError(f"{deck_path}: {len(element)} instances {instance}, not one")
    nets, cell = element[0][1:-1], element[0][-1]
    ports = None
    for line in deck:
        words = line.split()
        if words[0].lower() == ".include":
            path = pathlib.Path(words[1].strip('"'))
            path = path if path.is_absolute() else deck_path.parent / path
            for inner in _joined_lines(path.read_text()) if path.is_file() else []:
                head = inner.split()
                if head[:2] == [".subckt", cell]:
                    ports = head[2:]
    if ports is None:
        raise spice_run.BenchError(f"{deck_path}: no included file defines .subckt {cell}")
    if len(ports) != len(nets):
        raise spice_run.BenchError(f"{deck_path}: {instance} has {len(nets)} nets for the {len(ports)} ports of {cell}")
    net_of = dict(zip(ports, nets))
    found = {}
    for name, pins in CODE_PORTS.items():
        if any(pin not in net_of for pin in pins):
            raise spice_run.BenchError(f"{deck_path}: {cell} has no port {[pin for pin in pins if pin not in net_of]}")
        bits = [RAIL_BITS.get(net_of[pin]) for pin in pins]
        found[name] = None if None in bits else sum(bit << i for i, bit in enumerate(bits))
    # the loop filter's start: the .ic of its two capacitors' nodes (Lane.start_lines)
    starts = {}
    for line in deck:
        words = line.split()
        if words[0].lower() == ".ic":
            for word in words[1:]:
                node, _, volts = word.partition("=")
                if node.lower() in VCTL_NODES:
                    starts[node.lower()] = float(volts)
    return {"band_code": found["band_code"], "phase_code": found["phase_code"],
            "thr_code": [found[f"thr_code_{k}"] for k in range(8)], "boost_code": found["boost_code"],
            "monitor_code": found["monitor_code"], "vctl_v": [starts.get(node) for node in VCTL_NODES]}


# the loop filter's nodes that the lane's start sets (.ic): vctl (the held run's state) and C1's vc1
VCTL_NODES = ("v(xlane.vctl)", "v(xlane.xlf.vc1)")
VCTL_READ_V = 1e-6             # the deck writes the voltage to 6 decimals (start_lines)


def starts_from_logic(driven, registers, vctl_v):
    """start_codes_from_logic: 1 when the deck drives the lane with exactly the codes of the logic's
    registers at the hand-over (band, phase and the eight thresholds) and starts its loop filter at
    the training's vctl (C1's node vc1, and vctl where the deck sets it, within the deck's written
    digits); 0 when one differs, or the registers were not read, or the deck does not set vc1."""
    if not registers or "boost_code" not in registers:
        return 0
    want = {"band_code": int(registers["band_code"]), "phase_code": int(registers["phase_code"]),
            "thr_code": [int(c) for c in registers["thr_code"]], "boost_code": int(registers["boost_code"])}
    codes = {key: driven[key] for key in want}
    started = dict(zip(VCTL_NODES, driven.get("vctl_v", [])))
    held = started.get("v(xlane.xlf.vc1)") is not None and all(
        abs(v - float(vctl_v)) <= VCTL_READ_V for v in started.values() if v is not None)
    return int(codes == want and held)


# ----------------------------------------------------------------------------- the CTLE's saturation in the lane's run
CTLE_INSTANCE = "Xctle"          # the CTLE's instance in rx_lane (circuits/rx_lane.sp)
CTLE_PREFIX = "xlane.xctle"      # ngspice's name of its inside in the lane's deck


def ctle_deck_nets(metered_text, xlane_line):
    """(cell, nets): the cell that the lane's CTLE_INSTANCE places in rx_lane_metered (metered_text,
    the file of metered_lane) and the lane deck's names of its nets, in the ctle's port order: a net
    that is a port of rx_lane_metered by the net that the deck's Xlane line (xlane_line,
    lane_instance) puts on that port, any other net as xlane.<net>."""
    lines = _joined_lines(metered_text)
    heads = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", "rx_lane_metered"]]
    if len(heads) != 1:
        raise spice_run.BenchError(f"the metered lane holds {len(heads)} .subckt rx_lane_metered, not one")
    ports, found = lines[heads[0]].split()[2:], []
    for line in lines[heads[0] + 1:]:
        words = line.split()
        if words[0].lower() == ".ends":
            break
        if words[0] == CTLE_INSTANCE:
            found.append(words)
    if len(found) != 1:
        raise spice_run.BenchError(f"rx_lane_metered places {len(found)} {CTLE_INSTANCE}, not one")
    pins = _joined_lines(xlane_line)[0].split()[1:-1]
    if len(pins) != len(ports):
        raise spice_run.BenchError(f"Xlane has {len(pins)} nets for the {len(ports)} ports of rx_lane_metered")
    net_of = dict(zip(ports, pins))
    return found[0][-1], [net_of.get(net, f"xlane.{net}") for net in found[0][1:-1]]


def lane_ctle_sat(run, ctle, data, t_from_s):
    """The CTLE's least saturation margin in the lane's transient, read as the CTLE's block check
    reads its front-end run (benches/ctle_sat.py tran_sat_results): for each checked device (no
    switch, no MOS capacitor: ctle_sat.is_switch) the least vds over the run after t_from_s, from the
    node voltages the run saved (Lane.lane_run: ctle_sat.sat_probes), less the largest vdssat of that
    device in the block check's DC saturation sweep (ctle.dc_saturation: pad differential levels up
    to +-300 mV) run here on this lane's own CTLE cell (a mismatched die's copy for a die) at this
    run's corner, supply and temperature. ctle: (cell, ports, devices, nets) of Lane.lane_run.
    Figures ctle_sat_margin_<device>_mv, ctle_sat_margin_min_mv and ctle_dc_sat_margin_min_mv (the
    sweep's own least margin over the channel's levels, as the block check's sat_margin_min_mv);
    (figures, the device of the least transient margin, its vdssat in V)."""
    cell, ports, devices, nets = ctle
    dc, _, vdssat_max = ctle_block.dc_saturation(run, ports, devices, cell, name="ctle_sat")
    tran, worst = ctle_sat.tran_sat_results(data, ports, devices, vdssat_max, run.vdd, nets, CTLE_PREFIX, t_from_s)
    figures = {f"ctle_sat_margin_{name[len('tran_sat_margin_'):]}": value for name, value in tran.items()}
    figures["ctle_dc_sat_margin_min_mv"] = dc["sat_margin_min_mv"]
    bad = [name for name, value in figures.items() if not np.isfinite(value)]
    if bad or "ctle_sat_margin_min_mv" not in figures:
        raise spice_run.BenchError(f"the CTLE's saturation figures {bad or ['ctle_sat_margin_min_mv']} are missing or not finite")
    return figures, worst, vdssat_max[worst]


def ctle_sat_notes(figures, prefixes):
    """The comment lines that name, for each lane (its figures' prefix: '' the nominal lane, <tag>_ a
    die, noisy_ the noisy lane), the CTLE device that sets its ctle_sat_margin_min_mv; BenchError
    when a lane lacks the figure or its devices' figures."""
    notes = []
    for prefix in prefixes:
        least = figures.get(f"{prefix}ctle_sat_margin_min_mv")
        per_device = {name[len(prefix) + len("ctle_sat_margin_"):-len("_mv")]: value for name, value in figures.items()
                      if name.startswith(f"{prefix}ctle_sat_margin_") and name != f"{prefix}ctle_sat_margin_min_mv"}
        if least is None or not per_device:
            raise spice_run.BenchError(f"the lane {prefix or 'nominal '}printed no CTLE saturation figures "
                                       f"({prefix}ctle_sat_margin_min_mv)")
        device = min(per_device, key=per_device.get)
        if per_device[device] != least:
            raise spice_run.BenchError(f"{prefix}ctle_sat_margin_min_mv {least} is no device's margin")
        notes.append(f"# {(prefix[:-1] + ' lane') if prefix else 'nominal lane'}: the CTLE's least saturation margin in "
                     f"the PRBS transient, {least:.2f} mV, is device {device} (vds less its DC sweep's largest vdssat)")
    return notes


def ref_source(t_start_s=0.0, continued=False):
    """The bench's reference into the lane's ref pin; continued: as it stands after whole periods
    of a run whose reference started at t_start_s (its edge before t = 0 included)."""
    if continued:
        return refclk.continued_source_line(t_start_s, name="Vref", node="ref", ref_node="0", ppm=REF_PPM)
    return refclk.source_line(t_start_s, name="Vref", node="ref", ref_node="0", ppm=REF_PPM)


def launch_mid_s(n, t_first_s):
    """The transmitter's mid-edge of symbol n (array or int): the pulse response's time origin."""
    return t_first_s + tx_pam4.EDGE_S / 2 + np.asarray(n) * UI_S


def t_first_for(tx_after_ref_s, t_window_s, ppm, t_ref_start_s=0.0):
    """The data run's first launch so that the transmitter stands against the reference in the
    compared window as it stood at the end of the logic's training (the same transmitter,
    continued; the bench knows both of its own sources, and no receiver step reads this).

    tx_after_ref_s: the plant's launch mid-edge after a reference rising mid-edge, modulo a UI,
    at the training's end. Here the reference's k-th rising mid-edge is at t_ref_start_s + k T_ref
    + EDGE/2 (benches/parts/refclk.py; the series resistance's delay into the ref pin, well under a
    picosecond, is left out) and launch n's mid-edge at t_first + EDGE/2 + n UI (tx_pam4), so at
    the reference edge nearest t_window_s the launch must follow it by tx_after_ref_s."""
    t_ref_s = refclk.period_s(ppm)
    t_edge_s = t_ref_start_s + round((t_window_s - t_ref_start_s) / t_ref_s) * t_ref_s + refclk.EDGE_S / 2
    return T_FIRST_MIN_S + (t_edge_s + tx_after_ref_s - tx_pam4.EDGE_S / 2 - T_FIRST_MIN_S) % UI_S


def cpu_s():
    """CPU seconds of this process and its finished children (ngspice, Icarus)."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def acquired(drifts_ps):
    """The acquisition's stop rule on c0's drifts at the checks so far (ps over the last
    LOCKED_REF_PERIODS each): the last two within ACQUIRE_DRIFT_PS, the last within
    ACQUIRE_SETTLED_PS of the one before."""
    if len(drifts_ps) < 2:
        return False
    before, last = drifts_ps[-2], drifts_ps[-1]
    return abs(before) <= ACQUIRE_DRIFT_PS and abs(last) <= ACQUIRE_DRIFT_PS and abs(last - before) <= ACQUIRE_SETTLED_PS


class Lane:
    """The transistor decks of one lane bench run (steps 4 and 5)."""

    def __init__(self, run, log, blocks, lane_sp=None, offsets_v=None, noise=False, boost=BOOST_DEFAULT_CODE,
                 channel="bench"):
        """boost: the CTLE's boost code of the training; channel: the host channel ("bench", the
        specification's, or a member of the host channel family: front_end.channel_subckt).
        blocks: this run's blocks.json (dict). lane_sp: the lane's file, circuits/rx_lane.sp, or
        a mismatched die's (benches/mismatch_lane.py). offsets_v: the die's eight slicer offsets at
        the slicer input (zero: the nominal lane's), which move each slicer's threshold from its
        code's: the eyes' margins are taken against thr_offset_v + (code - 128) thr_v_per_code - offset_k.
        noise: the lane run under stimulus/lane_noise.py's noise (the noisy lane)."""
        self.run, self.log, self.blocks, self.noise = run, log, blocks, noise
        self.boost, self.channel = int(boost), channel
        self.channel_subckt = front_end.channel_subckt(channel)
        self.lane_sp = pathlib.Path(lane_sp) if lane_sp else ROOT / "circuits" / "rx_lane.sp"
        self.offsets_v = list(offsets_v) if offsets_v is not None else [0.0] * 8
        if len(self.offsets_v) != 8:
            raise ValueError(f"offsets_v must hold 8 offsets (V), not {len(self.offsets_v)}")
        # the eye monitor's threshold code on the deck (lane_steps sets the one chosen before the run)
        # and its and A-middle's thresholds measured in situ before the run (monitor_lane.insitu_thresholds_v)
        self.monitor_code, self.monitor_insitu = MONITOR_RESET_CODE, None

    def say(self, text):
        self.log.write(text + "\n")
        self.log.flush()

    def rx_common_mode(self):
        """The common mode that rx_term holds the pads at (its operating point alone)."""
        if not hasattr(self, "_rx_cm"):
            body = """
Vdd vdd 0 {vdd}
Xterm padp padn vdd 0 rx_term
.control
op
echo rx_cm_v = $&v(padp)
.endc
"""
            self._rx_cm = spice_run.figures(spice_run.simulate(self.run, "rx_cm", body), ["rx_cm_v"], "rx_cm")["rx_cm_v"]
        return self._rx_cm

    # ------------------------------------------------------------ step 4: the whole lane, acquiring, then carrying data
    def lock_figures(self, t, c0, vctl, t_from, t_to):
        """c0's drift against four times the reference (ps over the window, from a line fitted
        to its rising edges), vctl's mean and its trend (mV over the window) between t_from and t_to."""
        edges = wave.crossings(t, c0, self.run.vdd / 2)
        edges = edges[(edges > t_from) & (edges < t_to)]
        periods = (t_to - t_from) * 4 * F_REF_HZ
        if edges.size < periods - 2:
            raise spice_run.BenchError(f"c0 has {edges.size} edges where {periods:.0f} were due; see {self.run.folder}")
        k = np.arange(edges.size)
        drift_ps = (np.polyfit(k, edges, 1)[0] - 1 / (4 * F_REF_HZ)) * edges.size * 1e12
        inside = (t > t_from) & (t < t_to)
        slope = np.polyfit(t[inside], vctl[inside], 1)[0]
        return dict(drift_ps=float(drift_ps), vctl_v=float(np.mean(vctl[inside])),
                    vctl_trend_mv=float(slope * (t_to - t_from) * 1e3),
                    locked=abs(drift_ps) <= LOCK_DRIFT_PS)

    def bias_point(self):
        """The bias block's node voltages at the end of a 20 ns run from 0 V with the bench's
        20 uA (its operating point alone does not converge in ngspice: the devices' thermal
        nodes run away), for the .ic lines of the clock runs that start with uic (clock_start)."""
        if not hasattr(self, "_bias"):
            self._bias = common_bias_point(self.run)
        return self._bias

    def start_lines(self, vctl_v, clock_state):
        """The .ic lines of the lane's start: the clocking's node voltages at the end of the held
        run (clock_start: the ring running, the dividers and the pump at their working point, vctl
        at the logic's voltage), C1 at vctl, the pads and rx_term's bypassed common mode at the
        receiver's common mode (the AC coupling starts at its DC charge). Without uic: the
        operating point is solved with them held and they are released at t = 0 (.ic only as a
        start), so the rest of the lane (bias, DACs, CTLE, slicers, demultiplexers) starts at its
        operating point and every device's internal nodes with it. A start with uic instead (the
        internal nodes at 0 V, which .ic cannot name) moved c0 by some 30 ps at t = 0 and the lock
        rule still read +9.7 ps after 20 periods (design run build/dev/l3_tt of 2026-12-20,
        docs/failures/lane-acquisition-start.md)."""
        cm = self.rx_common_mode()
        lines = [f".ic v({node})={volts:.9g}" for node, volts in sorted(clock_state.items())]
        return "\n".join(lines + [f".ic v(xlane.xlf.vc1)={vctl_v:.6f}",
                                  f".ic v(padp)={cm:.6f} v(padn)={cm:.6f} v(xlane.xterm.cm)={cm:.6f}"])

    def lock_point_after_i_s(self, phase):
        """Where the reference's rising mid-edge lies after I's (net i1) at lock for rotator code
        `phase` (s, modulo a reference period): the rotator bench's zero-current phase
        (ref_after_i_s of its measured codes, blocks_detail.json of this run), carried to this
        code along the rotator's law (model/cdr.py rotator_lead_s)."""
        from model import cdr
        rotator = self.blocks["rotator"]
        detail = json.loads((pathlib.Path(self.run.folder) / "blocks_detail.json").read_text())["rotator"]
        lead = cdr.rotator_lead_s(self.blocks)
        codes = rotator["codes"]
        j = max(k for k, code in enumerate(codes) if code <= phase) if phase >= codes[0] else len(codes) - 1
        return float((detail["ref_after_i_s"][j] + lead[phase] - lead[codes[j]]) % (1 / F_REF_HZ))

    def clock_start(self, band, phase, vctl_v):
        """The clocking's start for the lane's run, from benches/blocks/pll_step.py's two helper
        runs (their figures are where the bench's own reference starts and node voltages for an
        .ic, none of the IP's), at the logic's band, rotator code and vctl:
          lane_probe  the ring, its buffers and dividers from a start with uic (common.ring_start,
                      c0 and c180 decided, the bias at its operating point), vctl held at the
                      logic's voltage, pll_step.PROBE_PERIODS reference periods: I's phase;
          lane_held   the whole PLL but its loop filter, vctl held the same, from the same start,
                      pll_step.HELD_PERIODS reference periods, the reference started so that its
                      mid-edges fall at their lock point against I (lock_point_after_i_s): every
                      node at its working point, the charge pump's balancing loop settled.
        A start of the pump from 0 V (uic) kicked vctl up by some 40 mV in the first nanosecond
        (the pump's gate g at 0 V: both pmos pumps fully on), the ring some 8 % fast, and the
        PLL then slipped cycles (design runs build/dev/l1_tt and l2_tt of 2026-12-20,
        docs/failures/lane-acquisition-start.md).
        Returns the held run's reference's start (s, within a period) and its last node voltages
        under their names in the lane. The lane's reference continues the held run's
        (refclk.continued_source_line: HELD_PERIODS whole periods later, its edge before t = 0
        included, so no edge is missing: a reference that stood low for its first 0.7 ns left
        the phase detector unbalanced and kicked vctl, design run build/dev/l4_tt,
        docs/failures/lane-acquisition-start.md)."""
        t_ref = 1 / F_REF_HZ
        # pll_step.first_start, with this run's one bias point
        first = ("\n".join([ring_start(self.run.vdd), pll_step.START_CLOCKS, common_bias_ic(self.bias_point())]), True)
        spice_run.simulate(self.run, "lane_probe", pll_step._deck(band, phase, pll_step.RING_PART, vctl_v, 0.0,
                                                                  pll_step.PROBE_PERIODS, first, "lane_probe",
                                                                  ["v(i1)", "v(c0)"]))
        probe = common_read(self.run, "lane_probe.dat", ["v(i1)", "v(c0)"])
        i_last = common_rising_edges(self.run, probe, "i1", after_s=probe["time"][-1] - pll_step.PROBE_WINDOW_PERIODS * t_ref)[-1]
        lock_after_i_s = self.lock_point_after_i_s(phase)
        start = float((i_last + lock_after_i_s - refclk.EDGE_S / 2) % t_ref)
        spice_run.simulate(self.run, "lane_held", pll_step._deck(band, phase, pll_step.RING_PART + pll_step.LOOP_PART,
                                                                 vctl_v, start, pll_step.HELD_PERIODS, first, "lane_held",
                                                                 ["v(i1)", "v(c0)", "v(ref)"], state_file=True))
        state = pll_step._state(self.run, "lane_held")
        state["vctl"] = vctl_v
        self.say(f"lane: the probe's I rises at {i_last * 1e9:.4f} ns; the reference's lock point lies "
                 f"{lock_after_i_s * 1e12:.1f} ps after I, so the held run's reference starts at {start * 1e12:.1f} ps; "
                 f"{len(state)} node voltages of it start the lane")
        return start, self.in_lane(state)

    @staticmethod
    def in_lane(state):
        """A clock run's node voltages (benches/blocks/pll_step.py's decks, which place the lane's
        instances on the lane's own nets) under the names they have in the lane's deck."""
        return {(node if node in LANE_TOP_NETS or node.startswith(LANE_TOP_PREFIXES) else f"xlane.{node}"): volts
                for node, volts in state.items()}

    def lane_run(self, band, phase, thr_codes, vctl_v, t_ref_start_s, clock_state, t_first_s, delay_s):
        """Steps 4 and 5's one transient (ngspice's shared library, benches/ngspice_shared.py):
        the whole lane as it carries data, from its operating point around the held clock run's
        state (start_lines), the transmitter sending from t_first_s, the reference continuing the
        held run's, which started at t_ref_start_s (clock_start), the PLL closed on its loop
        filter throughout.
          acquire  halted every LOCK_CHECK_PERIODS from LOCKED_REF_PERIODS after the reference's
                   first edge, c0's drift over the last LOCKED_REF_PERIODS read (lock_figures),
                   until it lies within ACQUIRE_DRIFT_PS at two checks in a row, the second
                   within ACQUIRE_SETTLED_PS of the first (acquired), or
                   ACQUIRE_MAX_REF_PERIODS are spent (then the data run
                   goes on all the same, and its own lock rule over the compared window decides;
                   the log says so);
          data     on to SETTLE_SYMBOLS and CHECK_SYMBOLS compared symbols after the lock.
        The data path's clock loads are the real ones throughout: every slicer, demux12 and
        divider on its clock as in the data run (docs/failures/lane-data-clock-loads.md), and
        the data run is the acquisition continued: it starts from the acquisition's end state,
        every node of it, with nothing held.
        Returns the data (wrdata's names), the acquisition's lock figures and its reference
        periods, and the first compared symbol."""
        t_ref = 1 / F_REF_HZ
        n_max = int(math.ceil((t_ref_start_s + ACQUIRE_MAX_REF_PERIODS * t_ref) / UI_S)) + 1 \
            + SETTLE_SYMBOLS + CHECK_SYMBOLS + TAIL_SYMBOLS
        self.n_symbols = n_max
        t_max_s = t_first_s + n_max * UI_S + delay_s + TAIL_S
        tx_path = self.run.folder / "data_tx.sp"
        tx_pam4.write_subckt(tx_path, SEED, n_max, t_first_s=t_first_s, ui_s=UI_S, v_cm_v=0.0)
        probes = ["v(xlane.sp)", "v(xlane.sn)", "v(xlane.c0)", "v(xlane.c180)", "v(xlane.q2)", "v(xlane.q2b)",
                  "v(clk_2g)", "v(xlane.i2b)", "v(xlane.i1)", "v(ref)", "v(xlane.vctl)", "i(vdd)"] + \
                 [f"v(din{k})" for k in range(16)] + [f"i(vm_{group})" for group, _ in METER_GROUPS] + \
                 [f"v({net})" for net in MONITOR_OUTPUTS]
        if self.noise:
            probes += ["v(txp)", "v(txn)", "v(vdd)"]
        metered_sp = self.run.folder / "rx_lane_metered.sp"
        metered_lane(self.lane_sp, metered_sp)
        # the CTLE's checked devices' drains and sources, for its saturation margins (lane_ctle_sat)
        cell, nets = ctle_deck_nets(metered_sp.read_text(), lane_instance(band, phase, thr_codes, metered=True, boost=self.boost, monitor_code=self.monitor_code))
        ports, devices = ctle_sat.ctle_devices(pathlib.Path(self.run.netlist).read_text(), cell)
        self.ctle = (cell, ports, devices, nets)
        probes += [p for p in ctle_sat.sat_probes(ports, devices, nets, CTLE_PREFIX) if p not in probes]
        meters = "\n".join(f"Vm_{group} vdd vdd_{group} 0" for group, _ in METER_GROUPS)
        loads = "\n".join([f"Cl_din{k} din{k} 0 {{{C_DIN_F:.4g}+cwire}}" for k in range(16)] +
                          [f"Cl_{net} {net} 0 {{{C_DIN_F:.4g}+cwire}}" for net in MONITOR_OUTPUTS])
        if self.noise:
            supply = lane_noise.bench_lines(self.run.vdd)
            tx, n_leg = "Xtx txp txn txref tx_pam4", "txn_skew"
        else:
            supply, tx, n_leg = "Vdd vdd 0 {vdd}", "Xtx txp txn 0 tx_pam4", "txn"
        body = f"""
.include "{metered_sp}"
{parts_includes(CHANNEL_PARTS)}
.include "{tx_path}"
{supply}
* 0 V ammeters: each supply group of the lane (METER_GROUPS) from the bench's supply
{meters}
{tx}
Xchp txp chp 0 {self.channel_subckt}
Xchn {n_leg} chn 0 {self.channel_subckt}
Xac chp chn padp padn rx_ac_coupling
Xib ibias vdd bias_source
* the reference of the held clock run (Lane.clock_start), continued
{ref_source(t_ref_start_s, continued=True)}
{lane_instance(band, phase, thr_codes, metered=True, boost=self.boost, monitor_code=self.monitor_code)}
* the logic's inputs (DFF D pins) on din and the monitor's dm, its clock-tree root on clk_2g
{loads}
Cl_clk2g clk_2g 0 {{{C_CLK2G_F:.4g}+cwire}}
* the start: the operating point with these node voltages held, released at t = 0
{self.start_lines(vctl_v, clock_state)}
.options trtol=1
"""
        session = ngspice_shared.Session(self.run, "lane_run")   # lane_run.sp, lane_run.log (lane.log is the bench's own)
        try:
            for step_s in (T_STEP_S, T_STEP_FALLBACK_S):
                try:
                    return self._lane_transient(session, body, probes, step_s, t_max_s, t_ref_start_s, t_first_s, delay_s)
                except spice_run.BenchError as error:
                    if "Timestep too small" not in str(error) or step_s == T_STEP_FALLBACK_S:
                        raise
                    self.say(f"lane: the {step_s * 1e12:g} ps run aborted ({error}); again at "
                             f"{T_STEP_FALLBACK_S * 1e12:g} ps")
                    session.reset()
        finally:
            session.close()

    def _lane_transient(self, session, body, probes, step_s, t_max_s, t_ref_start_s, t_first_s, delay_s):
        t_ref = 1 / F_REF_HZ
        # the profile of the transient's CPU (this process's: the shared library runs in it), in the
        # log: the operating point with the first segment, each acquisition segment, the data run
        cpu_start = last_cpu = cpu_s()
        session.load(body)
        session.command("save " + " ".join(probes))
        tran = f"tran 1p {t_max_s:.6e} 0 {step_s:.1e}"
        periods, held, drifts = (NOISY_ACQUIRE_REF_PERIODS if self.noise else LOCKED_REF_PERIODS), 0, []
        while True:
            t = session.run_to(t_ref_start_s + periods * t_ref, tran)
            now_cpu = cpu_s()
            self.say(f"lane: CPU {now_cpu - last_cpu:.1f} s to {t * 1e9:.3f} ns"
                     f"{' (the operating point and the first segment)' if last_cpu == cpu_start else ''}")
            last_cpu = now_cpu
            data = session.vectors(["v(xlane.c0)", "v(xlane.vctl)"])
            lock = self.lock_figures(data["time"], data["v(xlane.c0)"], data["v(xlane.vctl)"], t - LOCKED_REF_PERIODS * t_ref, t)
            drifts.append(lock["drift_ps"])
            held = held + 1 if abs(lock["drift_ps"]) <= ACQUIRE_DRIFT_PS else 0
            lock["locked"] = acquired(drifts)
            self.say(f"lane: {periods} reference periods: c0 drift {lock['drift_ps']:+.2f} ps and vctl {lock['vctl_v']:.4f} V "
                     f"(trend {lock['vctl_trend_mv']:+.2f} mV) over the last {LOCKED_REF_PERIODS}"
                     f"{' (within ' + format(ACQUIRE_DRIFT_PS, '.2f') + ' ps, ' + str(held) + ' in a row)' if held else ''}"
                     f"{' (settled: acquired)' if lock['locked'] else ''}")
            if lock["locked"] or periods >= ACQUIRE_MAX_REF_PERIODS or self.noise:
                break
            periods += LOCK_CHECK_PERIODS
        if self.noise:
            self.say(f"lane: the noisy lane's acquisition ends after its fixed {periods} reference periods")
        elif not lock["locked"]:
            self.say(f"lane: the PLL did not lock from the logic's codes within {periods} reference periods; the data "
                     f"run goes on and its lock check over the compared window decides")
        # the first compared symbol: SETTLE_SYMBOLS after the first whose centre arrives after the lock
        first = int(math.ceil((t - launch_mid_s(0, t_first_s) - delay_s) / UI_S)) + SETTLE_SYMBOLS
        self.t_stop_s = launch_mid_s(first + CHECK_SYMBOLS, t_first_s) + delay_s + TAIL_S
        session.run_to(self.t_stop_s)
        now_cpu = cpu_s()
        self.say(f"lane: CPU {now_cpu - last_cpu:.1f} s for the data run to {self.t_stop_s * 1e9:.3f} ns; the transient "
                 f"{now_cpu - cpu_start:.1f} s in all, the operating point's and the acquisition's share {(last_cpu - cpu_start) / (now_cpu - cpu_start) * 100:.0f} %")
        session.command("set wr_singlescale")
        session.command("set wr_vecnames")
        session.command(f"wrdata {self.run.folder / 'data.dat'} {' '.join(probes)}")
        return wave.read_wrdata(self.run.folder / "data.dat"), lock, periods, first

    def decisions(self, data, t_first_s, delay_s):
        """{phase: {symbol n: [lo, mid, hi] or None where not caught}} from the data
        demultiplexers' outputs, and {phase: {n: the slicer clock's rising mid-edge that decided
        it}}. A symbol is placed by its slicer clock edge against the arrival of the symbol
        centres (delay_s after the launch mid-edge: the cursor of the front end's measured pulse, the bench's bookkeeping of
        which transmitted symbol a decision belongs to, not a receiver step)."""
        found = {"A": {}, "B": {}}
        clocked = {"A": {}, "B": {}}
        for phase, slicer, q0, q1 in DATA_DEMUX:
            for n, bit, t_clk in self.demux_reads(data, phase, q0, q1, t_first_s, delay_s):
                found[phase].setdefault(n, [None, None, None])[slicer] = bit
                clocked[phase][n] = t_clk
        return found, clocked

    def demux_reads(self, data, phase, q0, q1, t_first_s, delay_s):
        """[(symbol n, bit, the slicer clock's rising mid-edge that decided it)] of one demux12 of
        the phase (outputs q0, q1 as wrdata names them without v()), each read 250 ps after the
        ck2 edge that ends its pair (decisions; the eye monitor's dm0 dm1 are read the same)."""
        t, half = data["time"], self.run.vdd / 2
        clk, ck2, ck2b = (f"v({name})" for name in PHASE_CLOCKS[phase])
        slicer_edges = wave.crossings(t, data[clk], half)
        e2 = wave.crossings(t, data[ck2], half)
        e2b = wave.crossings(t, data[ck2b], half)
        reads = []
        for edge in e2:
            read_at = edge + 250e-12
            previous_b = e2b[e2b < edge]
            if read_at > t[-1] or previous_b.size == 0:
                continue
            for caught_at, port in ((previous_b[-1], q0), (edge, q1)):
                before = slicer_edges[slicer_edges < caught_at - 40e-12]
                if before.size == 0:
                    continue
                t_clk = before[-1]
                n = int(round((t_clk - launch_mid_s(0, t_first_s) - delay_s) / UI_S))
                reads.append((n, int(wave.sample(t, data[f"v({port})"], read_at) > half), t_clk))
        return reads

    # ------------------------------------------------------------ step 5: the figures of the data run
    def data_figures(self, data, blocks, codes, t_first_s, delay_s, first):
        """Errors, lock, eyes, margins and energy of the data run over the CHECK_SYMBOLS compared
        symbols from symbol `first` (see the module's docstring)."""
        levels = np.asarray(tx_pam4.symbols(SEED, self.n_symbols))
        sent_bits = tx_pam4.bits(SEED, 2 * levels.size)
        level_bits = {level: pair for pair, level in tx_pam4.GRAY.items()}
        found, clocked = self.decisions(data, t_first_s, delay_s)
        compared = range(first, first + CHECK_SYMBOLS)
        symbol_errors = bit_errors = missing = 0
        instants, phases = [], []
        for n in compared:
            owners = [phase for phase in ("A", "B") if n in found[phase]]
            decided = found[owners[0]][n] if len(owners) == 1 else None
            if decided is None or None in decided or wave.level_of(*decided) is None:
                missing += 1   # not caught, caught twice, incomplete or a bubble: an error
                symbol_errors += 1
                bit_errors += 2
                instants.append(np.nan)
                phases.append(owners[0] if owners else "A")
                continue
            got = level_bits[wave.level_of(*decided)]
            wrong = (got[0] != sent_bits[2 * n]) + (got[1] != sent_bits[2 * n + 1])
            bit_errors += wrong
            symbol_errors += wrong > 0
            instants.append(clocked[owners[0]][n] + blocks["slicer"]["aperture_s"])
            phases.append(owners[0])
        instants = np.asarray(instants)
        t = data["time"]
        window = (launch_mid_s(compared[0], t_first_s) + delay_s - UI_S / 2,
                  launch_mid_s(compared[-1], t_first_s) + delay_s + UI_S / 2)
        lock = self.lock_figures(t, data["v(xlane.c0)"], data["v(xlane.vctl)"], *window)
        lock["by_lane_rule"] = lock["locked"] and abs(lock["vctl_trend_mv"]) <= VCTL_TREND_MV
        if not lock["by_lane_rule"] and self.noise:
            self.say(f"data: the noisy lane's c0 drift {lock['drift_ps']:+.2f} ps and vctl trend {lock['vctl_trend_mv']:+.2f} mV "
                     f"over the compared window are outside the quiet lane's lock rule; its symbols are judged by their decisions")
        elif not lock["by_lane_rule"]:
            self.say(f"data: NOT LOCKED over the compared window (c0 drift {lock['drift_ps']:+.2f} ps, vctl trend "
                     f"{lock['vctl_trend_mv']:+.2f} mV): every compared symbol counts as an error")
            symbol_errors, bit_errors = CHECK_SYMBOLS, 2 * CHECK_SYMBOLS
        self.say(f"data: {CHECK_SYMBOLS} symbols compared, {symbol_errors} symbol errors ({missing} not caught or "
                 f"incomplete), {bit_errors} bit errors of {2 * CHECK_SYMBOLS}")
        v_diff = data["v(xlane.sp)"] - data["v(xlane.sn)"]
        sent = levels[first:first + CHECK_SYMBOLS]
        good = np.isfinite(instants)
        thresholds = {phase: [blocks["slicer"]["thr_offset_v"] + (codes["thr_code"][k] - 128) * blocks["slicer"]["thr_v_per_code"]
                              - self.offsets_v[k] for k in PHASE_SLICERS[phase]] for phase in ("A", "B")}
        threshold_of = np.array([thresholds[phase] for phase in phases])   # [symbol, eye]
        seen = eye_at_instants(t, v_diff, instants[good], sent[good], threshold_of[good])
        # the model on the same symbols at the same instants, both sides by the model's own
        # definitions of inner eye height and sampling margin (model/pulse.py)
        from model import pulse as model_pulse, report as model_report
        compared_good = np.asarray(compared)[good]
        lane_height_v, _ = model_pulse.inner_eye_height_v(sent[good], wave.sample(t, v_diff, instants[good]))
        lane_margin_v, _ = model_pulse.sampling_margin_v(sent[good], wave.sample(t, v_diff, instants[good]),
                                                         threshold_of[good])
        modelled = model_report.compare_with_lane(blocks, list(levels), compared_good,
                                                  instants[good] - launch_mid_s(0, t_first_s), threshold_of[good],
                                                  lane_eye_height_v=lane_height_v, lane_margin_v=lane_margin_v)
        modelled.update(lane_eye_height_v=lane_height_v, lane_margin_v=lane_margin_v)
        centres = launch_mid_s(np.asarray(compared), t_first_s) + delay_s
        tau, openings = wave.eye_openings(t, v_diff, centres, sent, UI_S)
        best = wave.eye_figures(tau, openings, UI_S)
        energy = wave.energy_j(t, -data["i(vdd)"], self.run.vdd, window)
        energy_by = {group: wave.energy_j(t, data[f"i(vm_{group})"], self.run.vdd, window) / (2 * CHECK_SYMBOLS) * 1e12
                     for group, _ in METER_GROUPS}
        offsets = (instants[good] - centres[good] + UI_S / 2) % UI_S - UI_S / 2
        # the inner eye (the least of the three openings) against tau: its tallest point
        # and the middle of its open span around it, the eye's timing centre
        inner = openings.min(axis=0)
        tallest = int(np.argmax(inner))
        left = right = tallest
        while inner[tallest] > 0 and left > 0 and inner[left - 1] > 0:
            left -= 1
        while inner[tallest] > 0 and right < inner.size - 1 and inner[right + 1] > 0:
            right += 1
        np.savez_compressed(self.run.folder / "eye.npz", tau_s=tau, openings_v=openings, t_s=t, v_diff=v_diff,
                            centres_s=centres, instants_s=instants, levels=sent)
        # the logic's view of the same window: the din words at clk_2g's rising edges, by the link
        # watch's slip rule (benches/din_words.py), from the first edge whose cycle holds compared
        # symbols alone (a cycle's earliest sample stands some 0.94 ns before its clk_2g edge) to the
        # window's end
        clk_2g_edges = wave.crossings(t, data["v(clk_2g)"], self.run.vdd / 2)
        clk_2g_edges = clk_2g_edges[(clk_2g_edges >= window[0] + DIN_WORD_LAG_S) & (clk_2g_edges <= window[1])]
        cycles = din_words.din_at_edges(t, [data[f"v(din{k})"] for k in range(din_words.DIN_BITS)], clk_2g_edges,
                                        self.run.vdd)
        window_words, slip_max = din_words.link_watch_params()
        by_alignment = din_words.slips_per_window(cycles, window_words)
        worst = max(range(len(by_alignment)), key=lambda a: by_alignment[a][2])
        din_slips = {"din_slips_per_window": by_alignment[worst][2], "din_slips": by_alignment[worst][0],
                     "din_slip_words": by_alignment[worst][1], "din_slip_alignment": worst}
        self.say(f"din: {len(clk_2g_edges)} clk_2g cycles of the compared window; the link watch's slips by word "
                 f"alignment " + ", ".join(f"{a}: {n} in {w} words ({x:.1f} a {window_words}-word window)"
                                           for a, (n, w, x) in enumerate(by_alignment))
                 + f"; its SlipMaxCount {slip_max}")
        # the eye monitor: its decisions against the data slicer's, and those that the sampled levels give
        phase, q0, q1 = monitor_lane.MONITOR_DEMUX
        monitor_bits = {n: bit for n, bit, _ in self.demux_reads(data, phase, q0, q1, t_first_s, delay_s)}
        data_bits = {n: bits[monitor_lane.MONITOR_SLICER] for n, bits in found[phase].items()
                     if bits[monitor_lane.MONITOR_SLICER] is not None}
        k_data = PHASE_SLICERS[phase][monitor_lane.MONITOR_SLICER]
        monitor = monitor_lane.monitor_figures(t, v_diff, list(compared), instants, phases, data_bits, monitor_bits,
                                               blocks["slicer"], self.monitor_code, codes["thr_code"][k_data],
                                               self.monitor_insitu, self.offsets_v[k_data])
        self.say(f"monitor: code {monitor['monitor_code']} (in situ {monitor['monitor_threshold_mv']:.3f} mV, law "
                 f"{monitor['monitor_law_mv']:.3f} mV; A-middle in situ {monitor['monitor_data_threshold_mv']:.3f} mV, "
                 f"law {monitor['monitor_data_law_mv']:.3f} mV) against slicer "
                 f"{k_data}: {monitor['monitor_disagreements']} disagreements in {monitor['monitor_symbols']} phase-{phase} "
                 f"symbols, {monitor['monitor_predicted_disagreements']} from the sampled levels, "
                 f"{monitor['monitor_symbol_mismatches']} symbols where they differ ({monitor['monitor_missing']} not caught), "
                 f"{monitor['monitor_guard_symbols']} inside a guard band ({monitor['monitor_guard_mismatches']} of them "
                 f"differing), least level distance "
                 f"{monitor['monitor_level_distance_min_mv']:.2f} mV")
        return dict(symbol_errors=symbol_errors, bit_errors=bit_errors, checked=CHECK_SYMBOLS, lock=lock,
                    seen=seen, modelled=modelled, best=best, energy_pj_per_bit=energy / (2 * CHECK_SYMBOLS) * 1e12,
                    energy_by_pj_per_bit=energy_by,
                    offset_ps=float(np.mean(offsets)) * 1e12,
                    inner_tallest_ps=float(tau[tallest]) * 1e12,
                    inner_centre_ps=float(tau[left] + tau[right]) / 2 * 1e12, monitor=monitor, din_slips=din_slips)


def eye_at_instants(t, v, instants, sent, thresholds, tau_max_s=UI_S, step_s=1e-12):
    """The eyes as the receiver sees them: at each symbol's own sampling instant, eye k's
    height (least sample of level LEVELS[k+1] less the greatest of LEVELS[k]), its one-sided
    margins to the programmed threshold that decides it (thresholds[symbol, k], V), and its
    width at that threshold (the span of offsets around the instants over which every sample
    still falls on its side). With t None, v holds the samples themselves (no width)."""
    x = np.asarray(v) if t is None else wave.sample(t, v, instants)
    sent = np.asarray(sent)
    figures = {}
    for k, name in enumerate(wave.EYE_NAMES):
        lower, upper = sent == wave.LEVELS[k], sent == wave.LEVELS[k + 1]
        if not lower.any() or not upper.any():
            raise ValueError(f"the compared symbols hold no level {wave.LEVELS[k]} or {wave.LEVELS[k + 1]}")
        height = x[upper].min() - x[lower].max()
        below = float(np.min(thresholds[lower, k] - x[lower]))
        above = float(np.min(x[upper] - thresholds[upper, k]))
        width = 0.0
        if t is not None and below > 0 and above > 0:
            def is_open(offset):
                y = wave.sample(t, v, instants + offset)
                return (y[upper] > thresholds[upper, k]).all() and (y[lower] < thresholds[lower, k]).all()
            spans = []
            for sign in (-1, +1):
                offset = 0.0
                while abs(offset) < tau_max_s and is_open(offset + sign * step_s):
                    offset += sign * step_s
                spans.append(abs(offset))
            width = (spans[0] + spans[1] + step_s) / UI_S
        figures[name] = dict(height_v=float(height), below_v=below, above_v=above, width_ui=width)
    figures["sampling_margin_v"] = min(min(figures[name]["below_v"], figures[name]["above_v"]) for name in wave.EYE_NAMES)
    figures["height_min_v"] = min(figures[name]["height_v"] for name in wave.EYE_NAMES)
    return figures


def lane_start(run, log, blocks, codes, lane_sp=None, offsets_v=None):
    """What a lane computes before its transient from its circuits, its corner and the training's
    codes alone: the eye monitor's code (from the training's threshold registers), its and
    A-middle's thresholds at their codes measured in situ on this lane's own front end and slicers
    (its lane file: a die's own cells), in decks of their own, and the clocking's start (Lane.clock_start:
    the held clock runs lane_probe and lane_held at the logic's band, rotator code and vctl). A
    record of plain numbers (JSON): monitor_code, monitor_insitu (monitor_lane.insitu_thresholds_v's
    record), monitor_measure_cpu_s (its CPU seconds), t_ref_start_s, clock_state, folder (the run
    folder that measured it). The noisy lane runs the quiet lane's circuits at its corner from its
    codes, so these decks are the quiet lane's own, line for line (the clean-clone CI run of b8e8322
    at ff: lane_probe, lane_held and monitor_insitu of noisy/ equal the quiet lane's but for their
    folder); it takes the quiet lane's record (lane_steps start) in place of measuring them again
    (lane_probe 3.2, lane_held 5.5 and the in-situ measurement 25-39 CPU s a lane). Never shared
    with a die (its own cells) or a host channel's lane (its own codes)."""
    from model.pulse import at_boost  # noqa: PLC0415
    boost = int(codes["boost_code"])
    blocks = at_boost(blocks, boost)
    lane = Lane(run, log, blocks, lane_sp, offsets_v, boost=boost)
    band, phase, thr, vctl = codes["band_code"], codes["phase_code"], list(codes["thr_code"]), codes["vctl_v"]
    monitor_code = monitor_lane.monitor_code_for(thr)
    cpu_measure = cpu_s()
    insitu = monitor_lane.insitu_thresholds_v(run, lane.lane_sp, thr, boost, monitor_code, blocks["slicer"],
                                              lane.offsets_v[PHASE_SLICERS["A"][monitor_lane.MONITOR_SLICER]])
    cpu_measure = cpu_s() - cpu_measure
    lane.say(f"monitor: code {monitor_code}; in situ its threshold {insitu['monitor']['threshold_v'] * 1e3:.3f} mV "
             f"(bracket {insitu['monitor']['lo_v'] * 1e3:.3f} .. {insitu['monitor']['hi_v'] * 1e3:.3f}), A-middle's "
             f"{insitu['data']['threshold_v'] * 1e3:.3f} mV (bracket {insitu['data']['lo_v'] * 1e3:.3f} .. "
             f"{insitu['data']['hi_v'] * 1e3:.3f}), {insitu['edges']} c0 edges, {cpu_measure:.1f} CPU s")
    t_ref_start_s, clock_state = lane.clock_start(band, phase, vctl)
    return {"monitor_code": int(monitor_code), "monitor_insitu": insitu, "monitor_measure_cpu_s": cpu_measure,
            "t_ref_start_s": float(t_ref_start_s), "clock_state": {node: float(v) for node, v in clock_state.items()},
            "folder": str(run.folder), "codes": {key: codes[key] for key in START_CODES}}


# the codes a lane's start (lane_start) rests on: a start is taken only for the same codes
START_CODES = ("band_code", "phase_code", "thr_code", "boost_code", "vctl_v")


def lane_steps(run, log, blocks, codes, lane_sp=None, offsets_v=None, noise=False, channel="bench", start=None):
    """Steps 4 and 5: the transistor lane at the codes of the logic's training `codes` (lane_sp and
    offsets_v: a mismatched die's lane file in place of circuits/rx_lane.sp, and its slicer offsets;
    noise: under stimulus/lane_noise.py's noise: Lane; channel: the host channel, "bench" or a
    family member, whose front end the blocks record holds). The CTLE's boost is the training's
    code (codes["boost_code"]), and the model's side of every comparison is its pulse at that code
    (model/pulse.py at_boost). start: lane_start's record of the same circuits, corner and codes (the
    quiet lane's, for the noisy lane), or None: this lane measures its own."""
    from model.loop import F_REF_HZ as MODEL_F_REF_HZ, rotator_lead_s  # noqa: PLC0415
    from model.pulse import Pulse, at_boost, lock_time_s  # noqa: PLC0415
    boost = int(codes["boost_code"])
    # the model's own lock point [L] (model/pulse.py): the plant's sampling_phase_s is measured
    # from the record's top-level pulse's lock point whatever the code (model/plant.py, Boost)
    t_lock_model_s = lock_time_s(Pulse(blocks))
    if start is None:
        start = lane_start(run, log, blocks, codes, lane_sp, offsets_v)
    elif start.get("codes") != {key: codes[key] for key in START_CODES}:
        raise spice_run.BenchError(f"the lane's start from {start.get('folder')} rests on the codes {start.get('codes')}, "
                                   f"not this lane's {[codes[key] for key in START_CODES]}")
    else:
        log.write(f"the monitor's code {start['monitor_code']}, its and A-middle's in-situ thresholds and the clocking's "
                  f"start (lane_probe, lane_held) from the lane of {start['folder']} (the same circuits, corner and codes)\n")
    blocks = at_boost(blocks, boost)
    lane = Lane(run, log, blocks, lane_sp, offsets_v, noise, boost=boost, channel=channel)
    band, phase, thr, vctl = codes["band_code"], codes["phase_code"], list(codes["thr_code"]), codes["vctl_v"]
    lane.monitor_code, lane.monitor_insitu = start["monitor_code"], start["monitor_insitu"]
    cpu_measure = start["monitor_measure_cpu_s"]
    lane.say(f"start codes from the logic: band {band}, phase {phase}, thresholds {thr}, boost {boost}, "
             f"vctl {vctl:.4f} V, on the host channel {channel}")
    front = blocks["front_end"]
    delay_s = front["t0_s"] + int(np.argmax(front["pulse_v"])) * front["dt_s"]   # launch mid-edge to the cursor
    # the transmitter placed for a lock after ACQUIRE_EXPECTED_REF_PERIODS (the compared window's middle then)
    tx_after_ref_s = codes["plant_state"]["tx_after_ref_s"]
    t_ref_start_s, clock_state = start["t_ref_start_s"], start["clock_state"]
    t_window_s = t_ref_start_s + ACQUIRE_EXPECTED_REF_PERIODS / F_REF_HZ + (SETTLE_SYMBOLS + CHECK_SYMBOLS / 2) * UI_S + delay_s
    t_first_s = t_first_for(tx_after_ref_s, t_window_s, REF_PPM, t_ref_start_s)
    lane.say(f"the transmitter continues from the training's end: first launch at {t_first_s * 1e12:.2f} ps")
    cpu_before = cpu_s()
    data, lock, acquire_periods, first = lane.lane_run(band, phase, thr, vctl, t_ref_start_s, clock_state, t_first_s, delay_s)
    cpu_data = cpu_s() - cpu_before
    # where the transmitter stands against the reference in the compared window, against the training's end
    t_window_s = launch_mid_s(first + CHECK_SYMBOLS / 2, t_first_s) + delay_s
    tx_error_s = (t_first_for(tx_after_ref_s, t_window_s, REF_PPM, t_ref_start_s) - t_first_s + UI_S / 2) % UI_S - UI_S / 2
    lane.say(f"lane: compared symbols {first}..{first + CHECK_SYMBOLS - 1}; the transmitter stands "
             f"{tx_error_s * 1e12:+.3f} ps from the training's end against the reference there")
    found = lane.data_figures(data, blocks, codes, t_first_s, delay_s, first)
    seen, modelled, best = found["seen"], found["modelled"], found["best"]
    # the CTLE's saturation over the run, from the first symbol's arrival at the slicer inputs
    ctle_sat, ctle_device, ctle_vdssat_v = lane_ctle_sat(run, lane.ctle, data, launch_mid_s(0, t_first_s) + delay_s - UI_S / 2)
    lane.say(f"ctle: least saturation margin in the lane's run {ctle_sat['ctle_sat_margin_min_mv']:+.2f} mV at "
             f"{ctle_device} (largest vdssat of the DC sweep {ctle_vdssat_v * 1e3:.2f} mV), in the DC sweep "
             f"{ctle_sat['ctle_dc_sat_margin_min_mv']:+.2f} mV")
    figures = {"symbol_errors": found["symbol_errors"], "symbols_checked": found["checked"],
               "bit_errors": found["bit_errors"]}
    for name in wave.EYE_NAMES:
        figures[f"eye_height_{name}_mv"] = seen[name]["height_v"] * 1e3
        figures[f"eye_width_{name}_ui"] = seen[name]["width_ui"]
        figures[f"margin_{name}_below_mv"] = seen[name]["below_v"] * 1e3
        figures[f"margin_{name}_above_mv"] = seen[name]["above_v"] * 1e3
    figures["eye_height_min_mv"] = seen["height_min_v"] * 1e3
    figures["eye_width_min_ui"] = min(seen[name]["width_ui"] for name in wave.EYE_NAMES)
    figures["sampling_margin_mv"] = seen["sampling_margin_v"] * 1e3
    for name in wave.EYE_NAMES:
        figures[f"eye_height_best_phase_{name}_mv"] = best[name][0] * 1e3
        figures[f"eye_width_best_phase_{name}_ui"] = best[name][1]
    figures["energy_pj_per_bit"] = found["energy_pj_per_bit"]
    for group, value in found["energy_by_pj_per_bit"].items():
        figures[f"energy_{group}_pj_per_bit"] = value
    figures["energy_rest_pj_per_bit"] = found["energy_pj_per_bit"] - sum(found["energy_by_pj_per_bit"].values())
    figures["energy_monitor_share_pct"] = found["energy_by_pj_per_bit"]["monitor"] / found["energy_pj_per_bit"] * 100
    figures.update(found["monitor"])
    figures.update(found["din_slips"])
    figures["monitor_measure_cpu_s"] = cpu_measure
    figures["monitor_measure_edges"] = lane.monitor_insitu["edges"]
    figures["lock_drift_ps"] = found["lock"]["drift_ps"]
    figures["vctl_trend_mv"] = found["lock"]["vctl_trend_mv"]
    figures["sampling_offset_ps"] = found["offset_ps"]
    # the lane's sampling instant against its inner eye's timing centre and its tallest point
    figures["sampling_offset_from_best_ps"] = found["offset_ps"] - found["inner_centre_ps"]
    figures["sampling_offset_from_tallest_ps"] = found["offset_ps"] - found["inner_tallest_ps"]
    # the model's own timing: the sampling instant that the model's training ends at (the plant's
    # phase-B data instant, its lock point plus state sampling_phase_s) against the pulse's peak at
    # the trained code, the reference of the lane's sampling_offset_ps; the transmitter's placement
    # error in the compared window (tx_error_s, ideal first launch less the actual one) puts the
    # lane's data that much earlier against its clock, so it is added on the model's side
    # The plant's state is sampled a few word clocks after the logic's registers are read (tb/test_logic.py
    # train_job), and the lane runs the registers' phase code: the instant is moved from the state's code
    # to the register's on the model's own rotator law (model/loop.py rotator_lead_s: a code of larger
    # lead samples earlier), and to the plant's lock point (less its PLL's phase error, late > 0)
    lead_s = rotator_lead_s(blocks)
    t_ref_s = 1 / MODEL_F_REF_HZ                   # the law's period (rotator_lead_s's)
    code_move_s = lead_s[int(codes["phase_code"])] - lead_s[int(codes.get("state_phase_code", codes["phase_code"]))]
    code_move_s -= t_ref_s * math.floor(code_move_s / t_ref_s + 0.5)
    model_instant_s = (t_lock_model_s + codes["plant_state"]["sampling_phase_s"] - codes["plant_state"]["phase_error_s"]
                       - code_move_s)
    figures["model_sampling_offset_ps"] = (model_instant_s - delay_s + tx_error_s) * 1e12
    figures["sampling_offset_model_error_ps"] = figures["model_sampling_offset_ps"] - figures["sampling_offset_ps"]
    figures["acquire_ref_periods"] = acquire_periods
    figures["acquire_locked"] = int(lock["locked"])
    figures["tx_alignment_error_ps"] = tx_error_s * 1e12
    figures["band_code"], figures["phase_code"], figures["vctl_start_v"] = band, phase, vctl
    figures["boost_code"] = boost
    for k, code in enumerate(thr):
        figures[f"thr_code_{k}"] = code
    figures["model_eye_height_mv"] = modelled["eye_height_model_v"] * 1e3
    figures["model_sampling_margin_mv"] = modelled["sampling_margin_model_v"] * 1e3
    figures["eye_height_model_error_pct"] = modelled["eye_height_model_error_pct"]
    figures["sampling_margin_model_error_pct"] = modelled["sampling_margin_model_error_pct"]
    # CPU seconds of the lane's transient (probe, acquisition and data) per bit of simulated time
    # (two bits a UI over the whole run)
    figures["data_cpu_s_per_bit"] = cpu_data / (2 * lane.t_stop_s / UI_S)
    # the codes as the lane's deck drives them, read back against the logic's registers
    driven = codes_on_deck(pathlib.Path(run.folder) / "lane_run.sp")
    vctl = float(codes["vctl_v"])
    figures["start_codes_from_logic"] = starts_from_logic(driven, codes.get("registers"), vctl)
    figures.update(ctle_sat)
    # the monitor's code as the deck drives it (1: the code chosen before the run)
    figures["monitor_code_on_deck"] = int(driven["monitor_code"] == lane.monitor_code)
    lane.say(f"the lane's deck drives band {driven['band_code']}, phase {driven['phase_code']}, thresholds "
             f"{driven['thr_code']}, boost {driven['boost_code']}, monitor code {driven['monitor_code']} and starts vctl, vc1 at {driven['vctl_v']} V; the logic's registers "
             f"{codes.get('registers')}, the training's vctl {vctl:.6f} V: start_codes_from_logic = "
             f"{figures['start_codes_from_logic']}")
    if noise:
        # what reached the transmitter's outputs and the lane's vdd pin over the compared window
        t_from, t_to = launch_mid_s(first, t_first_s), launch_mid_s(first + CHECK_SYMBOLS, t_first_s)
        t = data["time"]
        figures["tx_cm_noise_rms_mv"] = lane_noise.rms_v(t, (data["v(txp)"] + data["v(txn)"]) / 2, t_from, t_to) * 1e3
        figures["vdd_noise_rms_mv"] = lane_noise.rms_v(t, data["v(vdd)"], t_from + delay_s, t_to + delay_s) * 1e3
        inside = (t >= t_from + delay_s) & (t <= t_to + delay_s)
        figures["vdd_noise_pp_mv"] = float(np.ptp(data["v(vdd)"][inside])) * 1e3
        figures["locked_by_lane_rule"] = int(found["lock"]["by_lane_rule"])
        for name, value in lane_noise.stated().items():
            figures[f"stated_{name}"] = value
    return figures
