"""Command bench din_order: which sample each din bit holds at clk_2g's rising edge, against the
logic's convention.

What it checks: the logic reads din[4u + s] as unit interval u = 0..3 in time order, slicer s = 0
low, 1 middle, 2 high, 3 the edge sample half a UI after data sample u (the logic's conventions;
the datasheet's din port; the demultiplexer table of circuits/rx_lane.sp); its CDR votes, its
pairing of symbols and the link watch's slip count all rest on it (benches/din_words.py). This
bench finds, for every din bit, the sample that it holds when clk_2g rises, and counts the bits
that stand elsewhere than the convention puts them.

The deck: rx_lane's eight threshold DACs (code 128), eight slicers, eight demux12 and both div2,
by rx_lane's own instance lines (benches/blocks/common.lane_lines: Xdac0..7, Xsl0..7, Xdm0..7,
Xdiv1, Xdiv2), so that each demultiplexer is clocked as the lane clocks it; the bias block as the
lane places it, from the bench's 20 uA. Four 4 GHz clocks c0, c90, c180, c270, each a pulse
generator with CLOCK_EDGE_S edges behind CLOCK_SOURCE_OHM (the clock buffers' place), a quarter
period apart. The slicers' inputs sp / sn: a seeded random level of +-LEVEL_V (differential) that
changes every half UI (SLOT_S), each slot centred on one clock's mid-edge, behind SOURCE_OHM a side
(the slicer block check's stand-in for the CTLE's output resistance) at the common mode CM_V. The
logic's input pins load each din and clk_2g (benches/lane_deck.py C_DIN_F, C_CLK2G_F, with their
wire loads); c0..c270 and sp / sn carry a wire load each (the nets of blocks this deck leaves out).
The run starts with uic from the bias block's operating point (common.bias_point); no ideal
source drives a node of the IP: the clocks and the inputs come through their resistors.

How it reads: at each clk_2g rising edge after SETTLE_S, each din bit 1 ps before the edge (what
the logic's input register takes); against each candidate slot k = 0..MAX_SLOT half-UI slots
before the c0 rising edge that precedes the clk_2g edge (the edge that made it, through div2), the
decision that slot's level gives (level above the threshold: 1). A bit's slot is the candidate
that agrees at the most edges (two slots that agree equally fail the bench: the levels did not
tell them apart). The convention's slots are relative (din_words.convention_slot:
data u at 2 (3 - u), its edge one slot later in time); the latency that places most bits where the
convention puts them is taken as the lane's, and a bit counts as misplaced when its slot is not
that latency plus its convention slot, or when it agrees at fewer than all edges.

Figures ('name = number' on stdout; progress on stderr):
  din_bits_misplaced      din bits not at the convention's slot, or agreeing at fewer than every edge
  din_latency_slots       the latency taken (slots from the latest data sample of a cycle, u = 3, to
                          the c0 edge before the clk_2g edge that takes it)
  din<k>_slot             each bit's own slot
  din_agreement_min_pct   the least agreement of a bit with its own slot over the edges (%)
  edges_judged            clk_2g edges read
  cpu_s                   the ngspice run's CPU seconds
Counts size the run (clk_2g cycles, slots), never seconds.

Usage: under signoff (signoff sim signoff/shortreach_pam4_rx.toml din_order --corner tt) with no
arguments; while designing: din_order.py --dev --corner tt|ss|ff --out DIR.
"""

import collections
import sys

import numpy as np

from benches import din_words
from benches import spice_run as sr
from benches import wave
from benches.blocks import common
from benches.lane_deck import C_CLK2G_F, C_DIN_F

BENCH = "din_order"
CELLS = ["slicer", "thr_dac", "demux12", "div2", "bias"]
INSTANCES = ([f"Xdac{k}" for k in range(8)] + [f"Xsl{k}" for k in range(8)] + [f"Xdm{k}" for k in range(8)]
             + ["Xdiv1", "Xdiv2"])
CLOCKS = ("c0", "c90", "c180", "c270")       # a quarter 4 GHz period apart, in this order
UI_S = 125e-12
SLOT_S = UI_S / 2                            # one clock's sampling instant a slot
PERIOD_S = 4 * SLOT_S                        # 4 GHz
CLOCK_EDGE_S = 15e-12
CLOCK_SOURCE_OHM = 100.0
FIRST_EDGE_S = 100e-12                       # c0's first rising edge starts here
SOURCE_OHM = 500.0                           # benches/blocks/slicer.py R_SOURCE
CM_V = 0.50                                  # the slicer's input common mode, the middle of its 0.40-0.60 V
LEVEL_V = 30e-3                              # the input's differential level, either sign
LEVEL_EDGE_S = 8e-12                         # the input's steps between slots
THR_CODE = 128                               # every threshold DAC at its middle code
SEED = 40                                    # the levels' fixed seed
CYCLES = 12                                  # clk_2g cycles read
SETTLE_S = 1.0e-9                            # the dividers settled and the demultiplexers filled
MAX_SLOT = 20                                # candidate slots before the c0 edge (1.25 ns)
# Largest step 2 ps, as bench lane's data run (benches/lane_deck.py T_STEP_S); a run that aborts
# ("Timestep too small") runs again at 1 ps. The slots are 62.5 ps wide: the placement does not
# rest on the step.
T_STEP_S = 2e-12
T_STEP_FALLBACK_S = 1e-12


def _say(text):
    print(text, file=sys.stderr, flush=True)


def slot_levels_v(count, seed=SEED):
    """count seeded levels of +-LEVEL_V, one a slot."""
    rng = np.random.default_rng(seed)
    return LEVEL_V * (2 * rng.integers(0, 2, count) - 1)


def slot_centre_s(j):
    """The centre of slot j: the mid-edge of clock j mod 4 (c0's first at FIRST_EDGE_S + edge / 2)."""
    return FIRST_EDGE_S + CLOCK_EDGE_S / 2 + j * SLOT_S


def input_pwl(levels_v, sign):
    """The PWL of one input leg: CM_V + sign * level / 2, each slot's level held over the slot and
    stepped in LEVEL_EDGE_S at its boundaries."""
    points = [(0.0, CM_V + sign * levels_v[0] / 2)]
    for j, level in enumerate(levels_v):
        start = slot_centre_s(j) - SLOT_S / 2
        if j:
            points.append((start + LEVEL_EDGE_S / 2, CM_V + sign * level / 2))
        points.append((start + SLOT_S - LEVEL_EDGE_S / 2, CM_V + sign * level / 2))
    return "PWL(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in points if t >= 0) + ")"


def deck(bias, levels_v, t_stop_s, step_s):
    """The deck's body: the lane's DACs, slicers, demultiplexers and dividers, the clocks, the inputs."""
    bits = common.bits_of(THR_CODE, 8)
    ties = common.ties([(f"t{k}_{b}", bit) for k in range(8) for b, bit in enumerate(bits)])
    clocks = "\n".join(common.clock_through_resistor(name, name, 0, "{vdd}", FIRST_EDGE_S + q * SLOT_S, CLOCK_EDGE_S,
                                                     PERIOD_S, r_ohm=CLOCK_SOURCE_OHM)
                       for q, name in enumerate(CLOCKS))
    wires = "\n".join(f"Cw_{net} {net} 0 {{cwire}}" for net in CLOCKS + ("sp", "sn"))
    loads = "\n".join([f"Cl_din{k} din{k} 0 {{{C_DIN_F:.4g}+cwire}}" for k in range(din_words.DIN_BITS)]
                      + [f"Cl_clk2g clk_2g 0 {{{C_CLK2G_F:.4g}+cwire}}"])
    probes = " ".join(["v(c0)", "v(clk_2g)"] + [f"v(din{k})" for k in range(din_words.DIN_BITS)])
    return f"""
{common.parts_includes(["bias_source.sp"])}
{common.supplies()}
{common.bias_lines()}
{common.bias_ic(bias)}
{ties}
* the lane's DACs, slicers, demultiplexers and dividers (circuits/rx_lane.sp)
{common.lane_lines(INSTANCES)}
* the four 4 GHz clocks behind their source impedance
{clocks}
* the slicers' inputs: a level a half-UI slot, behind the CTLE's stand-in output resistance
Vsp sp_src 0 {input_pwl(levels_v, +1)}
Vsn sn_src 0 {input_pwl(levels_v, -1)}
Rsp sp_src sp {SOURCE_OHM:g}
Rsn sn_src sn {SOURCE_OHM:g}
* wire loads of the nets whose blocks stand outside the deck; the logic's pins on din and clk_2g
{wires}
{loads}
.control
tran {step_s:.3e} {t_stop_s:.6e} 0 {step_s:.3e} uic
set wr_singlescale
set wr_vecnames
wrdata din_order.dat {probes}
.endc
"""


def placements(t_s, c0_v, clk_2g_v, din_v, levels_v, vdd_v):
    """(agreement [bit, slot], edges judged): each din bit at each clk_2g rising edge after SETTLE_S
    against the decision of each candidate slot before the c0 edge that precedes it."""
    half = vdd_v / 2
    c0_edges = wave.crossings(t_s, c0_v, half)
    edges = wave.crossings(t_s, clk_2g_v, half)
    edges = edges[edges > SETTLE_S]
    judged, agree = 0, np.zeros((din_words.DIN_BITS, MAX_SLOT + 1))
    bits = din_words.din_at_edges(t_s, din_v, edges, vdd_v)
    for edge, held in zip(edges, bits):
        before = c0_edges[c0_edges < edge]
        if before.size == 0:
            continue
        j_c0 = int(round((before[-1] - CLOCK_EDGE_S / 2 - FIRST_EDGE_S) / SLOT_S))   # c0's slot
        if j_c0 - MAX_SLOT < 0 or j_c0 >= levels_v.size:
            continue
        decided = np.array([int(levels_v[j_c0 - k] > 0) for k in range(MAX_SLOT + 1)])
        agree += held[:, None] == decided[None, :]
        judged += 1
    if judged == 0:
        raise sr.BenchError("no clk_2g edge after the settling time had a c0 edge and slots before it")
    return agree / judged, judged


def order_figures(agreement, judged):
    """The bench's figures from the agreement [bit, slot] over `judged` edges."""
    slots = [int(np.argmax(agreement[bit])) for bit in range(din_words.DIN_BITS)]
    for bit, slot in enumerate(slots):
        ties = [k for k in range(agreement.shape[1]) if k != slot and agreement[bit, k] == agreement[bit, slot]]
        if ties:
            raise sr.BenchError(f"din{bit}: slots {[slot] + ties} agree equally over the {judged} edges; the levels "
                                f"do not tell them apart (another seed or more cycles)")
    offsets = collections.Counter(slot - din_words.convention_slot(bit) for bit, slot in enumerate(slots))
    latency = max(sorted(offsets), key=lambda offset: offsets[offset])
    misplaced = [bit for bit, slot in enumerate(slots)
                 if slot != latency + din_words.convention_slot(bit) or agreement[bit, slot] < 1.0]
    figures = {"din_bits_misplaced": len(misplaced), "din_latency_slots": latency}
    figures.update({f"din{bit}_slot": slot for bit, slot in enumerate(slots)})
    figures["din_agreement_min_pct"] = 100.0 * min(agreement[bit, slot] for bit, slot in enumerate(slots))
    figures["edges_judged"] = judged
    return figures, misplaced


def main():
    parser = sr.block_bench_parser(__doc__.split("\n")[0])
    args = parser.parse_args()
    run = sr.bench_or_dev_run(BENCH, CELLS, args, [bool(args.double_wires)])
    t_stop_s = SETTLE_S + (CYCLES + 0.5) * 2 * PERIOD_S
    n_slots = int(np.ceil(t_stop_s / SLOT_S)) + 2
    levels_v = slot_levels_v(n_slots)
    cpu_start = common.children_cpu_s()
    bias = common.bias_point(run)
    for step_s in (T_STEP_S, T_STEP_FALLBACK_S):
        try:
            sr.simulate(run, "din_order", deck(bias, levels_v, t_stop_s, step_s))
            break
        except sr.BenchError as error:
            if "Timestep too small" not in str(error) or step_s == T_STEP_FALLBACK_S:
                raise
            _say(f"din_order: the {step_s * 1e12:g} ps run aborted ({error}); again at {T_STEP_FALLBACK_S * 1e12:g} ps")
    cpu_s = common.children_cpu_s() - cpu_start
    data = common.read(run, "din_order.dat")
    din_v = [data[f"v(din{k})"] for k in range(din_words.DIN_BITS)]
    agreement, judged = placements(data["time"], data["v(c0)"], data["v(clk_2g)"], din_v, levels_v, run.vdd)
    figures, misplaced = order_figures(agreement, judged)
    latency = figures["din_latency_slots"]
    for bit in range(din_words.DIN_BITS):
        slot = figures[f"din{bit}_slot"]
        want = latency + din_words.convention_slot(bit)
        _say(f"din_order: din{bit:<2d} slot {slot:2d} ({100 * agreement[bit, slot]:5.1f} % of {judged} edges), "
             f"the convention's {want:2d}{'' if bit not in misplaced else '  MISPLACED'}")
    figures["cpu_s"] = cpu_s
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sr.main_guard(main, BENCH)
