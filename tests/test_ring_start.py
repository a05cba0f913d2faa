"""Bench ring_start's pure functions (benches/ring_start.py): the oscillation judgement on made-up
waveforms (a complementary full-swing pair passes; a latched, a stalled, a small-swing and an
in-phase pair fail), the latched-state test of an operating point, the figures and their refusal of
a missing case, the per-die renaming of rx_lane's lines, the clock loads, the bias current read
from its part, the cm start's nodeset, and the lock band against ring_osc.lock_point's."""

import numpy as np
import pytest

from benches import ring_start
from benches import spice_run
from benches.blocks import common
from benches.blocks import ring_osc

VDD = 0.7
PERIOD_S = 250e-12
STEP_S = 2e-12


def _clock(phase_periods, t_s, amplitude=VDD, offset=0.0, period_s=PERIOD_S):
    """A rail-to-rail-ish clock: a steep tanh of a sine, amplitude peak to peak about its middle."""
    wave = np.tanh(4 * np.sin(2 * np.pi * (t_s / period_s - phase_periods)))
    return offset + amplitude / 2 * (1 + wave)


def _time(periods=12):
    return np.arange(0, periods * PERIOD_S, STEP_S)


def _window(t_s, periods=8):
    return t_s[-1] - periods * PERIOD_S


def test_a_complementary_full_swing_pair_oscillates():
    t = _time()
    ok, detail = ring_start.judge(t, _clock(0, t), _clock(0.5, t), VDD, _window(t))
    assert ok, detail["why"]
    assert detail["why"] == ""
    assert detail["c0_period_s"] == pytest.approx(PERIOD_S, rel=1e-3)
    assert detail["c180_period_s"] == pytest.approx(PERIOD_S, rel=1e-3)
    assert detail["lag_periods_worst"] == pytest.approx(0.5, abs=0.01)
    assert detail["c0_swing_min_v"] > 0.95 * VDD


def test_a_pair_with_some_skew_and_a_slow_drift_still_oscillates():
    """A mismatched die: c180 20 degrees off half a period, the period falling 3 % over the window
    (the loop filter's preset still settling)."""
    t = _time()
    warp = t * (1 + 0.03 * t / t[-1])          # the phase runs a little faster towards the end
    ok, detail = ring_start.judge(t, _clock(0, warp), _clock(0.5 + 20 / 360, warp), VDD, _window(t))
    assert ok, detail["why"]


def test_a_latched_pair_fails():
    """Both buffers' outputs stuck (the common-mode latched ring: c0 and c180 both high, or one
    high and one low): no edge."""
    t = _time()
    for c0, c180 in ((VDD, VDD), (VDD, 0.0), (0.0, 0.0)):
        ok, detail = ring_start.judge(t, np.full(t.size, c0), np.full(t.size, c180), VDD, _window(t))
        assert not ok
        assert detail["c0_edges"] == 0 and "rising edges" in detail["why"]


def test_a_stalled_pair_fails():
    """A ring that ran and stopped before the window: its last edges lie before the judgement."""
    t = _time(16)
    running = t < 6 * PERIOD_S
    c0 = np.where(running, _clock(0, t), VDD)
    c180 = np.where(running, _clock(0.5, t), 0.0)
    ok, detail = ring_start.judge(t, c0, c180, VDD, _window(t))
    assert not ok
    assert "rising edges" in detail["why"]


def test_a_pair_that_stops_inside_the_window_fails():
    """Edges that come irregularly (a ring stuttering between runs and stops) are not a steady rate."""
    t = _time(16)
    c0, c180 = _clock(0, t), _clock(0.5, t)
    stop = (t > 10 * PERIOD_S) & (t < 12.6 * PERIOD_S)
    c0, c180 = np.where(stop, VDD, c0), np.where(stop, 0.0, c180)
    ok, detail = ring_start.judge(t, c0, c180, VDD, _window(t, 8))
    assert not ok
    assert "from their median" in detail["why"]


def test_a_small_swing_pair_fails():
    """A ring oscillating about half the supply with 0.3 x vdd of swing: edges at vdd/2, not full swing."""
    t = _time()
    small = 0.3 * VDD
    ok, detail = ring_start.judge(t, _clock(0, t, small, (VDD - small) / 2), _clock(0.5, t, small, (VDD - small) / 2),
                                  VDD, _window(t))
    assert not ok
    assert detail["c0_edges"] >= ring_start.MIN_EDGES
    assert "swings" in detail["why"]


def test_an_in_phase_pair_fails():
    """Both rings running together (common-mode oscillation): c180 rises with c0."""
    t = _time()
    ok, detail = ring_start.judge(t, _clock(0, t), _clock(0.02, t), VDD, _window(t))
    assert not ok
    assert "of a period after c0" in detail["why"]


def test_a_pair_at_different_rates_fails():
    t = _time()
    ok, detail = ring_start.judge(t, _clock(0, t), _clock(0.5, t, period_s=1.3 * PERIOD_S), VDD, _window(t))
    assert not ok


def test_an_empty_window_cannot_be_judged():
    t = _time()
    with pytest.raises(ValueError):
        ring_start.judge(t, _clock(0, t), _clock(0.5, t), VDD, t[-1] + 1e-12)


def test_latched_at_op():
    assert ring_start.latched_at_op(0.531, 0.531, 0.178, VDD) == 1          # the nominal ring's latched point
    assert ring_start.latched_at_op(0.343, 0.343, 0.343, VDD) == 0          # the symmetric point
    assert ring_start.latched_at_op(0.69, 0.01, 0.35, VDD) == 0             # stage 1 apart: not common-mode


def test_figures_count_failures_per_start():
    dies, starts = (0, 1, 2), ring_start.STARTS
    results = {(d, s): True for d in dies for s in starts}
    results[(1, "lock")] = results[(1, "cm")] = results[(2, "cm")] = False
    figures, failed = ring_start.start_figures(results, dies, starts, 9, 2)
    assert figures["starts_all_oscillate"] == 0
    assert figures["failed_cases"] == 3
    assert (figures["failed_dies_reset"], figures["failed_dies_lock"], figures["failed_dies_cm"]) == (0, 1, 2)
    assert figures["dies_judged"] == 3 and figures["cases_judged"] == 9
    assert figures["cm_latched_at_op"] == 2 and figures["lock_band"] == 9
    assert failed["cm"] == [1, 2]
    every = {key: True for key in results}
    assert ring_start.start_figures(every, dies, starts, 9, 0)[0]["starts_all_oscillate"] == 1


def test_figures_refuse_a_missing_case():
    results = {(0, s): True for s in ring_start.STARTS}
    with pytest.raises(spice_run.BenchError):
        ring_start.start_figures(results, (0, 1), ring_start.STARTS, 9, 0)


def test_place_renames_instances_and_nets_but_not_ground():
    lines = common.lane_lines(ring_start.INSTANCES)
    placed = ring_start.place(lines, 7).split("\n")
    ring = next(line for line in placed if line.startswith("Xring_d07 "))
    words = ring.split()
    assert words[-1] == "ring_osc"
    assert "vctl_d07" in words and "r0_d07" in words and "nbias_d07" in words and "vdd_d07" in words
    assert "vss" in words and "vss_d07" not in words
    assert len(placed) == len(ring_start.INSTANCES)


def test_clock_loads_are_the_data_paths():
    loads = ring_start.clock_loads(3).split("\n")
    assert [line.split()[1] for line in loads] == [f"{net}_d03" for net in ("c0", "c180", "c90", "c270")]
    assert loads[0].split()[-1] == "{4*1.33f}"


def test_bias_current_from_its_part():
    assert ring_start.bias_current_a() == pytest.approx(20e-6)


def test_cm_nodeset_sets_the_latched_ring_and_keeps_the_rest():
    values = {f"{node}_d02": 0.34 for node in ("r0", "r180", "r90", "r270", "vctl")}
    values.update({f"xring_d02.{node}": 0.34 for node in ("ra2", "rb2", "ra4", "rb4", "vp")})
    values["r0_d03"] = 0.1                                                   # another die's node
    nodeset = ring_start.cm_nodeset(values, 2, VDD)
    assert nodeset["r0_d02"] == VDD and nodeset["r180_d02"] == pytest.approx(VDD - ring_start.CM_APART_V)
    assert nodeset["xring_d02.ra2"] == 0 and nodeset["r90_d02"] == VDD and nodeset["xring_d02.rb4"] == 0
    assert nodeset["xring_d02.vp"] == 0.34 and nodeset["vctl_d02"] == 0.34
    assert "r0_d03" not in nodeset
    with pytest.raises(spice_run.BenchError):
        ring_start.cm_nodeset({"r0_d02": 0.3}, 2, VDD)


def test_op_values_reads_node_voltages_only():
    text = "r0_d00 = 3.4e-01\nxring_d00.ra2 = 1.7e-01\nvsup#branch = -1.2e-03\nn.xcb0_d00.nn1#t = 3.5e-01\n"
    assert ring_start.op_values(text) == {"r0_d00": 0.34, "xring_d00.ra2": 0.17}


def test_run_lengths_count_periods():
    t_stop, t_from = ring_start.run_lengths("lock", 250e-12, 250e-12)
    assert t_stop == pytest.approx(ring_start.RAMP_S + (ring_start.START_PERIODS + ring_start.JUDGE_PERIODS) * 250e-12)
    assert t_stop - t_from == pytest.approx(ring_start.JUDGE_PERIODS * 250e-12)
    t_stop, t_from = ring_start.run_lengths("cm", 250e-12, 700e-12)
    assert t_stop == pytest.approx(ring_start.START_PERIODS * 250e-12 + ring_start.JUDGE_PERIODS * 700e-12)


def test_lock_band_is_lock_points(monkeypatch):
    """mid_periods picks the band that ring_osc.lock_point picks, on the same made-up ring."""
    def fake_segments(run, name, segments, t_step_s, **_):
        # a ring whose frequency falls with the band and rises with vctl: 4 GHz near band 11 at 0.35 V
        return [1 / (9e9 / (1 + 0.11 * band) * (1 + 1.5 * (vctl - 0.35))) for band, vctl, _, _ in segments]

    class FakeRun:
        vdd = VDD
        folder = "."
    monkeypatch.setattr(ring_osc, "ring_segments", fake_segments)
    t_mid, band = ring_start.mid_periods(FakeRun())
    assert len(t_mid) == ring_osc.BANDS
    assert band == ring_osc.lock_point(FakeRun())[0]
    assert 1 <= band <= ring_osc.BANDS - 2
