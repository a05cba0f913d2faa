"""The lane's din words as the logic takes them: sampled at clk_2g's rising edges, placed by the
logic's convention, and counted by the link watch's slip rule.

The convention (the logic's conventions, rtl/README.md; the datasheet's din port; the demultiplexer
table of circuits/rx_lane.sp): din[4u + s], unit interval u = 0..3 in time order within a 2 GHz
cycle, slicer s = 0 low, 1 middle, 2 high, 3 the edge sample half a UI after data sample u. So in
slots of half a UI (62.5 ps at 8 GBd) counted back from the latest sample a cycle holds, data
sample u stands at slot 2 (3 - u) and its edge sample one slot later in time, at 2 (3 - u) - 1;
convention_slot gives that slot, relative to the cycle's latest data sample (u = 3).

The slip rule (rtl/link_watch.sv, "[2] slip", deser_1to4.sv's raw word): a raw word is four clk_2g
cycles c = 0..3 in time order, raw[16 c + 4 u + s]; its 16 symbols n = 4 c + u; pair n, n + 1 (n =
0..14, none across the word's boundary) is a slip when the two middle decisions agree while the
edge sample between them, raw[4 n + 3], disagrees with both. A window of WindowWords words trips
the alarm at more than SlipMaxCount slips. The parameters are read from rtl/link_watch.sv.

Pure functions on numpy arrays; bad input raises ValueError.
"""

import numpy as np

from benches import wave
from tb import truth

DIN_BITS = 16
SLICERS = 4            # s = 0 low, 1 middle, 2 high, 3 edge
UNITS = 4              # unit intervals a 2 GHz cycle
EDGE, MIDDLE = 3, 1
WORD_CYCLES = 4        # clk_2g cycles a raw word (deser_1to4)


def link_watch_params():
    """(WindowWords, SlipMaxCount) of rtl/link_watch.sv."""
    return truth.rtl_param("link_watch", "WindowWords"), truth.rtl_param("link_watch", "SlipMaxCount")


def convention_slot(bit):
    """The convention's slot of din[bit], in half-UI slots before the cycle's latest data sample
    (u = 3, slot 0): data sample u at 2 (3 - u), its edge sample at 2 (3 - u) - 1."""
    if not 0 <= bit < DIN_BITS:
        raise ValueError(f"din bit {bit} is not one of 0..{DIN_BITS - 1}")
    u, s = divmod(bit, SLICERS)
    return 2 * (UNITS - 1 - u) - (1 if s == EDGE else 0)


def din_at_edges(t_s, din_v, edges_s, vdd_v, before_s=1e-12):
    """[edge, bit] 0/1 array: each din waveform (din_v: list of 16 arrays on t_s) read before_s ahead
    of each clk_2g rising edge (the value the logic's input register takes there), against half
    the supply."""
    if len(din_v) != DIN_BITS:
        raise ValueError(f"{len(din_v)} din waveforms, not {DIN_BITS}")
    at = np.asarray(edges_s, dtype=float) - before_s
    return np.array([[int(wave.sample(t_s, v, a) > vdd_v / 2) for v in din_v] for a in at], dtype=int)


def word_slips(cycles):
    """Slips of the link watch's rule in one raw word: cycles is a [4, 16] 0/1 array (c = 0..3 in
    time order, din bits 0..15)."""
    cycles = np.asarray(cycles)
    if cycles.shape != (WORD_CYCLES, DIN_BITS):
        raise ValueError(f"a raw word is {WORD_CYCLES} cycles of {DIN_BITS} bits, not {cycles.shape}")
    raw = cycles.reshape(-1)                 # raw[16 c + 4 u + s]
    count = 0
    for n in range(WORD_CYCLES * UNITS - 1):
        m0, m1, e0 = raw[4 * n + MIDDLE], raw[4 * (n + 1) + MIDDLE], raw[4 * n + EDGE]
        count += int(m0 == m1 and e0 != m0)
    return count


def slips_per_window(cycles, window_words):
    """The link watch's slip count scaled to a window of window_words words, for each of the four
    word alignments a stream of clk_2g cycles (a [cycles, 16] 0/1 array in time order) can take
    (the word's phase is set at the logic's reset): [(slips, words, slips per window)] by alignment
    0..3. ValueError when an alignment holds no whole word."""
    cycles = np.asarray(cycles)
    out = []
    for align in range(WORD_CYCLES):
        words = (cycles.shape[0] - align) // WORD_CYCLES
        if words < 1:
            raise ValueError(f"{cycles.shape[0]} cycles hold no whole word at alignment {align}")
        slips = sum(word_slips(cycles[align + WORD_CYCLES * w: align + WORD_CYCLES * (w + 1)]) for w in range(words))
        out.append((slips, words, slips * window_words / words))
    return out
