"""Deck pieces shared by the block measurements of benches/blocks (measure_*.py functions).

Every measurement deck includes the run's header and cell netlist (spice_run.simulate does), and
places the leaves itself: where the lane wires a leaf, the deck takes that instance's line from
circuits/rx_lane.sp (lane_lines), so that a block is measured with the lane's own nets.
Bench clocks and the reference come through a real source impedance with real edges
(clock_through_resistor, ref_lines), never from an ideal source on a pin of the IP.
"""

import pathlib
import resource

BLOCKS = pathlib.Path(__file__).resolve().parent

from benches.parts import channel_family  # noqa: E402
from benches.parts import refclk  # noqa: E402
from benches import spice_run  # noqa: E402
from benches import wave  # noqa: E402

ROOT = spice_run.ROOT
LANE_SP = ROOT / "circuits" / "rx_lane.sp"
PARTS = ROOT / "benches" / "parts"
# the cells of the blocks measured at a corner (measure_all.py, and drift.py's own dev run)
MEASURE_CELLS = ["rx_term", "ctle", "slicer", "thr_dac", "ring_osc", "clk_buf", "div2", "quad_mux", "cp_dac", "xor_cp",
                 "loop_filter", "bias"]
UI_S = 125e-12
F_REF_PPM = 100.0                      # the bench reference against the transmitter (specification)
R_CLOCK_SOURCE_OHM = 50.0              # a bench clock's source impedance (a 50 ohm generator)
# The CTLE's boost code (ports bst0 bst1, LSB first; circuits/ctle.sp): code 0 the least boost ... 3 the
# most. The training chooses it (rtl/train_seq.sv's boost search; the lane's deck ties the
# code of the logic's BOOST register, benches/lane_deck.py lane_instance); the block benches, the drift
# record's decks and the front end's top-level record use the bench channel's setting, code 2 (8.2 dB
# of loss at 4 GHz; the CTLE's peaking at 4 GHz about 8 dB there, the channel and CTLE together within
# about 1 dB of flat at 4 GHz; benches/blocks/ctle.py peaking_4ghz_db_bst<N>, comb_4ghz_rel_db_bst<N>),
# which is also rx_logic's reset value. Every such deck reads it from here.
BOOST_BITS = 2
BOOST_DEFAULT_CODE = 2
# The host channel family (benches/parts/channel_family.py: the bench channel's section at
# other lengths), name -> target loss at 4 GHz (dB); "bench" is the specification's bench channel.
CHANNEL_FAMILY = channel_family.FAMILY_TARGET_DB
CHANNEL_PARTS = ("channel.sp", "channel_family.sp", "rx_ac_coupling.sp", "bias_source.sp")
RING_TAPS = ("r0", "r90", "r180", "r270")               # the ring's taps (circuits/rx_lane.sp)
CLOCK_BUFFERS = ("xcb0", "xcb90", "xcb180", "xcb270")   # the clk_buf on each tap, in the same order


def children_cpu_s():
    """The user + system CPU seconds of this process's ended children (the ngspice runs): a part's
    cost is the difference across it."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def ring_start(vdd_v, taps=RING_TAPS, buffers=CLOCK_BUFFERS):
    """The ring's start for a transient run with uic (.ic lines), as benches/lane.py's clock
    training starts it: the first tap at the supply, the third at 0, the two others at half the
    supply (the two single-ended rings apart, so the ring leaves its symmetric point at once; no
    source drives a node of the ring during the run). With uic every node not given starts at 0 V.
    buffers: the clk_buf instances on the taps (None when the deck has none); each one's input
    node x starts at its tap's voltage, so that its coupling capacitor Cac starts uncharged, near
    its charge in operation (the tap's mean and x's self-bias both lie near half the supply).
    Left at 0 V, x starts a tap's full voltage off and recovers through Rfb over nanoseconds: at
    ss, band 8, vctl 0.363 V the ring's periods in the first nanosecond were then 0.3 % shorter
    than after 5 ns; with x set, its periods from the second on lay within 0.02 % of one another
    (249.95-249.98 ps; build/dev/h1/start/ss_b8)."""
    volts = dict(zip(taps, (vdd_v, vdd_v / 2, 0.0, vdd_v / 2)))
    lines = [".ic " + " ".join(f"v({tap})={v:.6f}" for tap, v in volts.items())]
    if buffers:
        lines.append(".ic " + " ".join(f"v({buffer}.x)={volts[tap]:.6f}" for buffer, tap in zip(buffers, taps)))
    return "\n".join(lines)


def lane_instance_lines(path):
    """The non-blank, non-comment lines inside `.subckt rx_lane` ... `.ends` of the file at path."""
    out, in_lane = [], False
    for line in pathlib.Path(path).read_text().split("\n"):
        words = line.split()
        if words[:2] == [".subckt", "rx_lane"]:
            in_lane = True
        elif words[:1] == [".ends"]:
            in_lane = False
        elif in_lane and words and not words[0].startswith(("*", "+")):
            out.append(line)
    return out


def lane_lines(names, path=None):
    """The lines of the subcircuit rx_lane that place these instances (X names), as they stand in
    LANE_SP (circuits/rx_lane.sp; a mismatched die's process sets it to the die's lane file,
    benches/mismatch_lane.py, whose instances stand on their own copies of the cells), or in
    `path`; only the lines inside rx_lane count."""
    path = pathlib.Path(path) if path else LANE_SP
    found = {line.split()[0]: line for line in lane_instance_lines(path) if line.split()[0] in names}
    missing = [name for name in names if name not in found]
    if missing:
        raise spice_run.BenchError(f"{path}: rx_lane places no {', '.join(missing)}")
    return "\n".join(found[name] for name in names)


# The clock pins of the data path's instances (their headers): a slicer's clk about 1.33 fF
# (circuits/slicer.sp, clk input C 1.20-1.37 fF), a demux12's ck2 and ck2b about 0.9 fF each
# (circuits/demux12.sp, 18 fins); their ports in the instance lines: slicer clk the 5th, demux12
# ck2 and ck2b the 2nd and 3rd.
CLOCK_PIN_FF = {"slicer": 1.33, "demux12": 0.9}
CLOCK_PORTS = {"slicer": (4,), "demux12": (1, 2)}


def clock_pin_counts(path=None):
    """{(cell, net): how many clock pins of rx_lane's slicers and demux12 the net drives}, read from
    rx_lane's instance lines (LANE_SP or `path`), so that the clock runs load each clock as the lane
    wires it."""
    counts = {}
    for line in lane_instance_lines(pathlib.Path(path) if path else LANE_SP):
        words = line.split()
        if words[0][:1] in "xX" and words[-1] in CLOCK_PORTS:
            for port in CLOCK_PORTS[words[-1]]:
                key = (words[-1], words[1 + port])
                counts[key] = counts.get(key, 0) + 1
    return counts


def data_path_clock_loads(nets, path=None):
    """Capacitors that stand in for the data path's clock pins on these clock nets (a net that
    drives none gets none): the lines Cl_<net> <net> 0 {N*C} of clock_pin_counts."""
    counts = clock_pin_counts(path)
    lines = []
    for net in nets:
        for (cell, driven), n in sorted(counts.items()):
            if driven == net:
                lines.append(f"Cl_{net}_{cell} {net} 0 {{{n}*{CLOCK_PIN_FF[cell]}f}}")
    if not lines:
        raise spice_run.BenchError(f"rx_lane's slicers and demux12 have no clock pin on {', '.join(nets)}")
    return "\n".join(lines)


def parts_includes(names=("channel.sp", "rx_ac_coupling.sp", "bias_source.sp")):
    return "\n".join(f'.include "{PARTS / name}"' for name in names)


def bits_of(code, width):
    if not 0 <= code < 2 ** width:
        raise ValueError(f"code {code} does not fit {width} bits")
    return [(code >> k) & 1 for k in range(width)]


def ties(pins_and_bits):
    """Sources holding control nets (digital inputs of the IP, static during a run) at a rail."""
    return "\n".join(f"Vtie_{pin} {pin} 0 {{vdd*{bit}}}" for pin, bit in pins_and_bits)


def boost_ties(code=BOOST_DEFAULT_CODE):
    """The CTLE's boost pins bst0 bst1 tied to the rails at `code` (BOOST_DEFAULT_CODE unless a deck
    names the code it measures), as ties() ties the other control pins."""
    return ties([(f"bst{k}", bit) for k, bit in enumerate(bits_of(code, BOOST_BITS))])


def supplies():
    return "Vdd vdd 0 {vdd}\nVss vss 0 0"


def bias_lines():
    """The bench's 20 uA (benches/parts/bias_source.sp) into the bias block as the lane places it,
    and a first guess of its nodes for the operating point (from all-zero nodes the first Newton
    step is singular; benches/blocks/ctle.py uses the same guess)."""
    return (f"Xib ibias vdd bias_source\n{lane_lines(['Xbias'])}\n"
            ".nodeset v(ibias)=0.34 v(nbias)=0.34 v(pbias)={vdd}")


def bias_point_deck():
    """The bias block alone from 0 V with the bench's 20 uA, read at 20 ns: its operating point
    alone does not converge in ngspice (the devices' thermal nodes run away), so the runs that
    start with uic take these node voltages as their .ic (benches/lane.py, blocks/ctle.py).
    The block is rx_lane's own Xbias line (lane_lines), so that on a mismatched die the point is
    that die's: with the nominal cell's point a die's nbias started 9 mV off (mm01 at ff: 0.3249
    against its own 0.3153 V) and took some 3 ns to settle, and the ring's short segments read its
    bands up to 2.4 % fast (docs/failures/mismatch-lane-nominal-bias-point.md)."""
    return f"""
.include "{PARTS / 'bias_source.sp'}"
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Xib ibias vdd bias_source
{lane_lines(['Xbias'])}
.control
tran 10p 20n 0 10p uic
meas tran ibias_v find v(ibias) at=20n
meas tran nbias_v find v(nbias) at=20n
meas tran pbias_v find v(pbias) at=20n
echo ibias_v = $&ibias_v
echo nbias_v = $&nbias_v
echo pbias_v = $&pbias_v
.endc
"""


def bias_point(run):
    """{ibias_v, nbias_v, pbias_v}: the bias block's node voltages from bias_point_deck in this
    run (its operating point alone does not converge), for the .ic of a run that starts with uic."""
    return spice_run.figures(spice_run.simulate(run, "bias_point", bias_point_deck()),
                             ["ibias_v", "nbias_v", "pbias_v"], "bias_point")


def bias_ic(point):
    """The .ic line of the bias block's nodes at bias_point's voltages."""
    return f".ic v(ibias)={point['ibias_v']:.6f} v(nbias)={point['nbias_v']:.6f} v(pbias)={point['pbias_v']:.6f}"


def clock_through_resistor(name, node, v_low, v_high, delay_s, edge_s, period_s, r_ohm=R_CLOCK_SOURCE_OHM):
    """A PULSE clock generator behind r_ohm into `node`: rising edge (0-100 %) starting at delay_s."""
    width = period_s / 2 - edge_s
    return (f"V{name} {node}_src 0 PULSE({v_low} {v_high} {delay_s:.6e} {edge_s:.4e} {edge_s:.4e} {width:.6e} {period_s:.6e})\n"
            f"R{name} {node}_src {node} {r_ohm:g}")


def ref_lines(t_start_s=0.0, node="ref", ppm=F_REF_PPM):
    """The bench reference (benches/parts/refclk.py) into `node` through a real source impedance:
    refclk's own 50 ohm from its generator node `node`_src (a refclk with R_SOURCE_OHM), or, for a refclk
    that gives the bare generator, R_CLOCK_SOURCE_OHM added here between `node`_src and `node`."""
    if getattr(refclk, "R_SOURCE_OHM", None):
        return refclk.source_line(t_start_s, name="Vref", node=node, ref_node="0", ppm=ppm)
    line = refclk.source_line(t_start_s, name="Vref", node=f"{node}_src", ref_node="0", ppm=ppm)
    return line + f"\nRref {node}_src {node} {R_CLOCK_SOURCE_OHM:g}"


def read(run, name, names=None):
    """wave.read_wrdata of the run folder's file `name`, a BenchError when it is missing or bad."""
    try:
        return wave.read_wrdata(run.folder / name, names)
    except ValueError as error:
        raise spice_run.BenchError(f"{run.folder / name}: {error}") from None


def rising_edges(run, data, node, level=None, after_s=None, least=1):
    """Rising mid-level crossings of v(node), at least `least` of them after after_s."""
    key = f"v({node})"
    if key not in data:
        raise spice_run.BenchError(f"the waveform lacks {key}")
    edges = wave.crossings(data["time"], data[key], run.vdd / 2 if level is None else level)
    if after_s is not None:
        edges = edges[edges > after_s]
    if edges.size < least:
        raise spice_run.BenchError(f"{node} has {edges.size} rising edges (at least {least} wanted); see {run.folder}")
    return edges


def finite(figures, where):
    """BenchError when a figure is missing (None) or not a finite number."""
    import math
    bad = [key for key, value in figures.items()
           if value is None or (isinstance(value, float) and not math.isfinite(value))]
    if bad:
        raise spice_run.BenchError(f"{where}: figure(s) not measured: {', '.join(bad)}")
    return figures
