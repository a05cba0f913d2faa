"""The mismatch draws: a seed's renamed, mismatched copies of the cells, and a seed's whole die.

Bench slicer_offset's seeds, the CTLE block check's Monte-Carlo (benches/blocks/ctle.py), bench
lane's seed lanes (benches/mismatch_lane.py) and the die screen (benches/die_screen.py) all draw
a seed's devices here, so that one seed is one die wherever it is used.

Seeds: SEEDS fixed, named seeds, integers 1 ... SEEDS named mm01 ... (benches/blocks/dac.py
seed_names), each a numpy Generator default_rng(seed), drawing delvtrand from N(0, SIGMA_V =
10 mV) for every transistor line, in file order (mismatch_cells): a renamed copy of the ctle
(ctle_mm01), then eight copies of slicer (slicer_mm01_k0 ... _k7) and eight of thr_dac
(thr_dac_mm01_k0 ... _k7), as the run's cell netlist has the cells: every device of these three
cells, logic and bias devices included (the conservative reading of "each matched device", as
dac.py does), one copy an instance.

A seed's die (die_files): the CTLE, slicer and DAC copies above, and every other instance of
circuits/rx_lane.sp (bias, rx_term, eight demux12, the ring, four clk_buf, two div2, quad_mux,
cp_dac, xor_cp, loop_filter), in its order there, from a second stream default_rng([seed,
REST_STREAM]): one copy of its cell an instance, and inside it one copy of each helper cell a
call, depth first in file order (tree_copy).
"""

import math
import pathlib
import re

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent

from benches import spice_run as sr  # noqa: E402
from benches.blocks import common  # noqa: E402
from benches.blocks import dac as dac_helpers  # noqa: E402


SEEDS = 30                      # fixed seeds 1 ... SEEDS (count)
SIGMA_V = 0.010                 # delvtrand sigma on each device (specification: 10 mV)
SLICERS = 8


# ----------------------------------------------------------------------------- mismatch copies
def seed_list(count=SEEDS):
    """[(tag, seed)]: the fixed, named seeds mm01 ... (dac.seed_names)."""
    return dac_helpers.seed_names(count)


def ctle_cell(tag):
    return f"ctle_{tag}"


def slicer_cell(tag, k):
    return f"slicer_{tag}_k{k}"


def dac_cell(tag, k):
    return f"thr_dac_{tag}_k{k}"


def mismatch_cells(tag, seed, netlist, sigma_v=SIGMA_V):
    """(text, draws): the renamed copies of one seed, delvtrand on every transistor line, of the
    cells as the run's cell netlist (signoff's $SIGNOFF_NETLIST, or a dev run's circuits/) has them.

    Draw order: the ctle, then slicer k = 0 ... 7, then thr_dac k = 0 ... 7, each in file order,
    all from one numpy Generator default_rng(seed)."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise ValueError(f"seed must be a non-negative integer, not {seed!r}")
    if not (isinstance(sigma_v, float) and math.isfinite(sigma_v) and sigma_v > 0):
        raise ValueError(f"sigma_v must be a positive number of volts, not {sigma_v!r}")
    rng = np.random.default_rng(seed)
    bodies = {cell: dac_helpers.subckt_text(netlist, cell) for cell in ("ctle", "slicer", "thr_dac")}
    parts = [dac_helpers.mismatch_copy(bodies["ctle"], "ctle", tag, rng, sigma_v)]
    parts += [dac_helpers.mismatch_copy(bodies["slicer"], "slicer", f"{tag}_k{k}", rng, sigma_v) for k in range(SLICERS)]
    parts += [dac_helpers.mismatch_copy(bodies["thr_dac"], "thr_dac", f"{tag}_k{k}", rng, sigma_v) for k in range(SLICERS)]
    draws = len(dac_helpers.device_lines(bodies["ctle"])) + SLICERS * (
        len(dac_helpers.device_lines(bodies["slicer"])) + len(dac_helpers.device_lines(bodies["thr_dac"])))
    return "\n".join(parts) + "\n", draws


LANE_SP = common.LANE_SP          # the nominal lane (circuits/rx_lane.sp), before a seed process points common at its die
SIGMA_V = 0.010                  # delvtrand sigma on each device (specification: 10 mV)
REST_STREAM = 14                 # the second stream of a seed: default_rng([seed, REST_STREAM])

SEED_INSTANCES = ("Xctle", *(f"Xsl{k}" for k in range(8)), *(f"Xdac{k}" for k in range(8)))


# ----------------------------------------------------------------------------- the die
def subckt_text(netlist_text, name):
    """The `.subckt name` ... `.ends name` block of a netlist's text."""
    match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends {re.escape(name)}\b", netlist_text, re.M | re.S)
    if not match:
        raise sr.BenchError(f"the netlist has no .subckt {name} ... .ends {name}")
    return match.group(0)


def tree_copy(netlist_text, cell, tag, rng, sigma_v=SIGMA_V):
    """([subcircuit texts], new name): cell renamed cell_<tag>, delvtrand drawn for each transistor
    line, and for each X line inside it its own copy of the cell it calls (named with the call's
    instance name), depth first in file order."""
    texts, lines = [], []
    for line in subckt_text(netlist_text, cell).split("\n"):
        words = line.split()
        if line.startswith("+"):
            raise sr.BenchError(f"{cell}: a continued line inside the cell ({line!r}): the copy handles single lines only")
        if words and words[0][0] in "Xx":
            child_texts, child = tree_copy(netlist_text, words[-1], f"{tag}_{words[0].lower()}", rng, sigma_v)
            texts += child_texts
            line = " ".join(words[:-1] + [child])
        elif words and re.match(r"^N\w*$", words[0]):
            if "delvtrand" in line:
                raise sr.BenchError(f"{cell}: a device line already sets delvtrand: {line}")
            line = f"{line.rstrip()} delvtrand={rng.normal(0.0, sigma_v):.6e}"
        lines.append(line)
    name = f"{cell}_{tag}"
    text = "\n".join(lines)
    text = text.replace(f".subckt {cell} ", f".subckt {name} ", 1)
    text = re.sub(rf"^\.ends {re.escape(cell)}\b", f".ends {name}", text, flags=re.M)
    return texts + [text], name


def die_files(netlist_path, lane_sp, tag, seed, seed_cells, sigma_v=SIGMA_V):
    """(cells text, lane text, devices) of the seed's die. seed_cells: the text of the CTLE, slicer
    and DAC copies of mismatch_cells; the other instances of rx_lane get their copies
    here (REST_STREAM). The cells text is the run's netlist with all the copies added; the lane
    text is rx_lane alone, each instance on its own copy."""
    netlist = pathlib.Path(netlist_path).read_text()
    lane = pathlib.Path(lane_sp).read_text()
    own = {"Xctle": ctle_cell(tag), **{f"Xsl{k}": slicer_cell(tag, k) for k in range(8)},
           **{f"Xdac{k}": dac_cell(tag, k) for k in range(8)}}
    rng = np.random.default_rng([seed, REST_STREAM])
    copies, out, in_lane = [], [], False
    for line in lane.split("\n"):
        words = line.split()
        if words[:2] == [".subckt", "rx_lane"]:
            in_lane = True
        elif in_lane and words[:1] == [".ends"]:
            in_lane = False
            out.append(line)
            continue
        if not in_lane:
            continue
        if words and words[0][0] in "Xx":
            if words[0] in own:
                cell = own.pop(words[0])
            else:
                texts, cell = tree_copy(netlist, words[-1], f"{tag}_{words[0].lower()}", rng, sigma_v)
                copies += texts
            line = " ".join(words[:-1] + [cell])
        out.append(line)
    if own:
        raise sr.BenchError(f"rx_lane places no {', '.join(sorted(own))}: the seed's CTLE, slicer and DAC copies would go unused")
    devices = sum(len(re.findall(r"^N\w*\s.*delvtrand", text, re.M)) for text in copies)
    note = (f"* seed {tag}'s die (benches/mismatch_lane.py): delvtrand sigma {sigma_v * 1e3:g} mV on every transistor;\n"
            f"* the CTLE, slicers and DACs of bench slicer_offset's draws (default_rng({seed})), the other instances\n"
            f"* from default_rng([{seed}, {REST_STREAM}])\n")
    cells = netlist + "\n" + note + seed_cells + "\n" + "\n".join(copies) + "\n"
    return cells, note + "\n".join(out) + "\n", devices
