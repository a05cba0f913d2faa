"""The din words as the logic takes them (benches/din_words.py) and bench din_order's placement
(benches/din_order.py), on made-up waveforms.

Guards the fault that no bench saw: phase A's edge samples reached the logic one ring period early
in din7 and din15 (the edge after the previous word's u = 3 and the one after u = 1), the link
watch counted some 450-510 slips a window on the transistor lane's din words and left DONE, while
bench lane compared only the data demultiplexers' outputs, placed by their slicer clocks.
"""

import numpy as np
import pytest

from benches import din_order, din_words
from benches import spice_run as sr
from benches.blocks import common


def test_convention_slots():
    """din[4u + s]: data u at 2 (3 - u) slots before the cycle's latest sample, its edge one later."""
    assert [din_words.convention_slot(b) for b in range(16)] == [6, 6, 6, 5, 4, 4, 4, 3, 2, 2, 2, 1, 0, 0, 0, -1]
    with pytest.raises(ValueError):
        din_words.convention_slot(16)


def stream_cycles(levels, order=None):
    """[cycle, 16] din bits of a stream of half-UI samples (levels: +-1 each slot, even slots the
    data samples, odd ones the edges between them), each cycle's bit b the sample at slot
    4 UI-slots back by the convention (or by `order`: {bit: slot})."""
    slots = {b: din_words.convention_slot(b) for b in range(16)}
    slots.update(order or {})
    cycles = []
    for latest in range(16, len(levels), 8):
        cycles.append([int(levels[latest - slots[b]] > 0) for b in range(16)])
    return np.array(cycles)


def clean_pam4_samples(n_symbols, seed=1):
    """Half-UI samples of an NRZ-like middle decision with edges that follow it: the edge between two
    equal decisions equals them, between two different ones it is either."""
    rng = np.random.default_rng(seed)
    data = 2 * rng.integers(0, 2, n_symbols) - 1
    samples = []
    for n in range(n_symbols - 1):
        samples.append(data[n])
        samples.append(data[n] if data[n] == data[n + 1] else rng.choice([-1, 1]))
    return np.array(samples)


def test_slips_zero_in_the_convention():
    """A stream whose edges follow the convention has no slip at any alignment."""
    cycles = stream_cycles(clean_pam4_samples(400))
    for slips, words, per_window in din_words.slips_per_window(cycles, 256):
        assert slips == 0 and words >= 10 and per_window == 0


def test_slips_with_phase_a_edges_a_period_early():
    """din7 and din15 at slots 7 and 3 (a ring period early: the fault of the edge demux12 on i2)
    make the link watch count slips far beyond its 32 a window."""
    cycles = stream_cycles(clean_pam4_samples(400), order={7: 7, 15: 3})
    worst = max(x for _, _, x in din_words.slips_per_window(cycles, 256))
    assert worst > 32


def test_word_slips_rule():
    """Pair n, n + 1 is a slip when the middle bits agree and the edge bit of n disagrees."""
    word = np.zeros((4, 16), dtype=int)
    assert din_words.word_slips(word) == 0
    word[0, 3] = 1                 # the edge after symbol 0 against two zeros
    assert din_words.word_slips(word) == 1
    word[3, 15] = 1                # the edge after the word's last symbol: no pair within the word
    assert din_words.word_slips(word) == 1
    with pytest.raises(ValueError):
        din_words.word_slips(np.zeros((3, 16)))


def agreement_for(slots, width=din_order.MAX_SLOT + 1):
    agreement = np.full((16, width), 0.5)
    for bit, slot in enumerate(slots):
        agreement[bit, slot] = 1.0
    return agreement


def test_order_figures_convention():
    slots = [8 + din_words.convention_slot(b) for b in range(16)]
    figures, misplaced = din_order.order_figures(agreement_for(slots), 12)
    assert figures["din_bits_misplaced"] == 0 and figures["din_latency_slots"] == 8 and not misplaced


def test_order_figures_phase_a_edges_misplaced():
    """The circuit before its mend: din7 at slot 15, din15 at 11 (the convention's 11 and 7)."""
    slots = [8 + din_words.convention_slot(b) for b in range(16)]
    slots[7], slots[15] = 15, 11
    figures, misplaced = din_order.order_figures(agreement_for(slots), 12)
    assert figures["din_bits_misplaced"] == 2 and misplaced == [7, 15] and figures["din_latency_slots"] == 8


def test_order_figures_partial_agreement_misplaced():
    """A bit at its slot that agrees at fewer than every edge (a setup miss) counts."""
    slots = [8 + din_words.convention_slot(b) for b in range(16)]
    agreement = agreement_for(slots)
    agreement[5, slots[5]] = 11 / 12
    figures, misplaced = din_order.order_figures(agreement, 12)
    assert misplaced == [5]


def test_order_figures_ambiguous_levels_fail():
    """Two slots that agree equally: the stimulus did not tell them apart, the bench fails."""
    slots = [8 + din_words.convention_slot(b) for b in range(16)]
    agreement = agreement_for(slots)
    agreement[3, 2] = 1.0
    with pytest.raises(sr.BenchError):
        din_order.order_figures(agreement, 12)


def test_placements_on_made_up_waveforms():
    """din waveforms made by the convention from the bench's own levels, c0 and clk_2g square
    waves: every bit placed, latency 8."""
    vdd = 0.7
    t_stop = din_order.SETTLE_S + (din_order.CYCLES + 0.5) * 2 * din_order.PERIOD_S
    levels = din_order.slot_levels_v(int(np.ceil(t_stop / din_order.SLOT_S)) + 2)
    t = np.arange(0, t_stop, 1e-12)
    t_c0 = din_order.FIRST_EDGE_S + din_order.CLOCK_EDGE_S / 2
    c0 = np.where(((t - t_c0) % din_order.PERIOD_S) < din_order.PERIOD_S / 2, vdd, 0.0)
    c0[t < t_c0] = 0.0
    d_div = 40e-12
    clk = np.where(((t - t_c0 - d_div) % (2 * din_order.PERIOD_S)) < din_order.PERIOD_S, vdd, 0.0)
    clk[t < t_c0 + d_div] = 0.0
    # each bit changes 20 ps after the clk_2g edge, to the sample the convention gives the next edge
    edges = t_c0 + d_div + 2 * din_order.PERIOD_S * np.arange(1, 40)
    din = np.zeros((16, t.size))
    for edge in edges:
        j_c0 = int(round((edge - d_div - t_c0) / din_order.SLOT_S)) + 8    # the next edge's c0 slot
        for b in range(16):
            slot = j_c0 - 8 - din_words.convention_slot(b)
            if 0 <= slot < levels.size:
                din[b, t >= edge + 20e-12] = vdd * (levels[slot] > 0)
    agreement, judged = din_order.placements(t, c0, clk, list(din), levels, vdd)
    figures, misplaced = din_order.order_figures(agreement, judged)
    assert judged >= 10 and figures["din_bits_misplaced"] == 0 and figures["din_latency_slots"] == 8


def test_clock_pin_counts_from_the_lane():
    """Every data-path clock net of rx_lane is counted from its instance lines: 9 slicer clocks,
    18 demux12 clock pins (nine demux12, the eye monitor's among them)."""
    counts = common.clock_pin_counts()
    assert sum(n for (cell, _), n in counts.items() if cell == "slicer") == 9
    assert sum(n for (cell, _), n in counts.items() if cell == "demux12") == 18
    assert counts[("demux12", "q2")] == counts[("demux12", "q2b")]
    assert counts[("demux12", "clk_2g")] == counts[("demux12", "i2b")]
