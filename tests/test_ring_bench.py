"""Bench ring's figure logic (benches/ring_bench.py band_figures) on made-up band tables, its
refusals, and the ring's start without a source (common.ring_start in ring_osc and pll_step decks)."""

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

from benches.blocks import common  # noqa: E402
from benches.blocks import pll_step  # noqa: E402
from benches import ring_bench  # noqa: E402
from benches.blocks import ring_osc  # noqa: E402
from benches import spice_run  # noqa: E402


def _table(f0_hz=12e9, per_code=0.3, ratio=1.6):
    """A made-up ring: f at the low end f0 / (1 + per_code * code), the high end ratio times that."""
    low = [f0_hz / (1 + per_code * b) for b in range(32)]
    return low, [ratio * f for f in low]


def test_spare_shares_and_coverage_of_a_regular_table():
    """Codes wholly below / above 4 GHz counted from the two ends; 4 GHz covered."""
    low, high = _table()
    figures = ring_bench.band_figures(low, high)
    below = [b for b in range(32) if high[b] < 4e9]
    above = [b for b in range(32) if low[b] > 4e9]
    assert below and above
    assert figures["spare_low_codes"] == len(below)
    assert figures["spare_high_codes"] == len(above)
    assert figures["spare_low_pct"] == pytest.approx(100 * len(below) / 32)
    assert figures["spare_high_pct"] == pytest.approx(100 * len(above) / 32)
    assert figures["covers_4ghz"] == 1
    assert figures["monotonic_code"] == 1
    assert figures["codes_measured"] == 32
    assert figures["f_min_ghz"] == pytest.approx(low[31] / 1e9)
    assert figures["f_max_ghz"] == pytest.approx(high[0] / 1e9)


def test_hand_counted_table():
    """A table counted by hand: codes 0-3 above, 4-5 across, 6-31 below 4 GHz."""
    low = [9e9, 8e9, 7e9, 5e9, 3.9e9, 3.5e9] + [3.4e9 - 0.1e9 * k for k in range(26)]
    high = [f * 1.15 for f in low]
    high[5] = 4.0e9           # the range's end exactly at 4.0 GHz covers it and is no spare
    figures = ring_bench.band_figures(low, high)
    assert (figures["spare_high_codes"], figures["spare_low_codes"], figures["covers_4ghz"]) == (4, 26, 1)
    assert figures["spare_high_pct"] == 12.5 and figures["spare_low_pct"] == 81.25


def test_a_gap_at_4ghz_is_not_covered():
    """Bands whose ranges step over 4 GHz leave it uncovered (covers_4ghz 0)."""
    low = [6e9 - 0.1e9 * b for b in range(10)] + [3.5e9 - 0.05e9 * b for b in range(22)]
    high = [f * 1.05 for f in low]
    assert max(h for h in high if h < 4e9) < 4e9 < min(f for f in low if f > 4e9)
    figures = ring_bench.band_figures(low, high)
    assert figures["covers_4ghz"] == 0
    assert figures["spare_high_codes"] + figures["spare_low_codes"] == 32


def test_a_code_that_runs_faster_than_the_one_before_is_reported():
    """A table whose frequency rises from one code to the next at one end: monotonic_code 0."""
    low, high = _table()
    low[16] = low[15] * 1.005
    assert ring_bench.band_figures(low, high)["monotonic_code"] == 0


@pytest.mark.parametrize("spoil", ["none", "nan", "short", "zero"])
def test_a_missing_band_fails(spoil):
    low, high = _table()
    if spoil == "none":
        high[7] = None
    elif spoil == "nan":
        low[30] = math.nan
    elif spoil == "short":
        low = low[:31]
    else:
        high[0] = 0.0
    with pytest.raises(spice_run.BenchError):
        ring_bench.band_figures(low, high)


def test_a_band_that_does_not_rise_with_vctl_fails():
    """A band as fast at the low end as at the high end has no range: a BenchError."""
    low, high = _table()
    high[12] = low[12]
    with pytest.raises(spice_run.BenchError, match="12"):
        ring_bench.band_figures(low, high)


def test_next_guesses_follow_the_last_four_bands():
    periods = [100e-12 + 10e-12 * b for b in range(8)]
    guesses = ring_bench.next_guesses_s(periods, range(8, 11))
    assert guesses == pytest.approx([ring_bench.GUESS_MARGIN * (170e-12 + 10e-12 * k) for k in (1, 2, 3)])


def test_doubled_views_double_every_wire_load(tmp_path):
    views = ring_bench.sr.doubled_wire_views(tmp_path, ["clk_buf"], ring_bench.CELLS, "ring bench")
    text = views["clk_buf"].read_text()
    original = (ROOT / "circuits" / "clk_buf.sp").read_text()
    assert "{cwire}" not in text and text.count("{2*cwire}") == original.count("{cwire}") > 0
    with pytest.raises(ValueError):
        ring_bench.sr.doubled_wire_views(tmp_path, ["ctle"], ring_bench.CELLS, "ring bench")


def test_signoff_mode_takes_no_arguments_and_needs_signoffs_environment(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["ring_bench.py", "--corner", "tt"])
    with pytest.raises(ValueError):
        ring_bench.main()
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr(sys, "argv", ["ring_bench.py"])
    with pytest.raises(spice_run.BenchError):
        ring_bench.main()


def test_ring_start_sets_the_taps_and_the_buffers_inputs():
    text = common.ring_start(0.7)
    assert "v(r0)=0.700000" in text and "v(r180)=0.000000" in text
    assert "v(r90)=0.350000" in text and "v(r270)=0.350000" in text
    assert "v(xcb0.x)=0.700000" in text and "v(xcb180.x)=0.000000" in text
    assert "xcb" not in common.ring_start(0.7, ("ck0", "ck90", "ck180", "ck270"), buffers=None)
    assert not hasattr(common, "RING_KICK")


class _Stop(Exception):
    pass


def test_ring_segments_start_with_uic_and_no_source_on_the_ring(monkeypatch):
    """The deck of ring_osc.ring_segments: .ic of the taps and of the bias block's nodes (from its
    bias_point run, answered here), tran ... uic, no current source but the bench's bias part."""
    decks = []

    def capture(run, name, body):
        if name == "bias_point":
            return "ibias_v = 0.34\nnbias_v = 0.341\npbias_v = 0.7\n"
        decks.append(body)
        raise _Stop

    monkeypatch.setattr(spice_run, "simulate", capture)
    run = spice_run.Run("tt", ".", "h", "n", 0.7, 25.0, {"cwire": 1.5e-16})
    with pytest.raises(_Stop):
        ring_osc.ring_segments(run, "x", [(0, 0.15, 0.7, 100e-12), (1, 0.15, 0.7, 110e-12)], 2e-12)
    body = decks[0]
    assert ".ic v(r0)=0.700000" in body and "uic" in body.split("tran", 1)[1].split("\n")[0]
    assert ".ic v(ibias)=0.340000 v(nbias)=0.341000" in body and "Xib ibias vdd bias_source" in body
    assert not any(line.split()[0].upper().startswith("I") for line in body.split("\n") if line.split())


def test_pll_step_decks_start_with_uic_then_release_the_state():
    first = (common.ring_start(0.7) + "\n.ic v(ibias)=0.3", True)
    deck = pll_step._deck(13, 96, pll_step.RING_PART, 0.37, 0.0, 1.5, first, "p", ["v(c0)"])
    tran = [line for line in deck.split("\n") if line.startswith("tran")][0]
    assert tran.endswith(" uic") and ".ic v(r0)=0.700000" in deck
    assert not any(line.split()[0].upper().startswith("IKICK") for line in deck.split("\n") if line.split())
    state = pll_step._deck(13, 96, pll_step.RING_PART, None, 0.0, 4, (".ic v(r0)=0.1", False), "s", ["v(c0)"])
    assert not [line for line in state.split("\n") if line.startswith("tran")][0].endswith("uic")


def test_supply_figures_in_ghz_per_v_and_refuse_a_missing_one():
    figures = ring_bench.supply_figures(9, 0.3717, 1, -0.86e9)
    assert figures == {"lock_band": 9, "lock_vctl_v": 0.3717, "lock_found": 1,
                       "supply_sensitivity_ghz_per_v": pytest.approx(-0.86)}
    with pytest.raises(spice_run.BenchError):
        ring_bench.supply_figures(9, 0.3717, 1, float("nan"))
