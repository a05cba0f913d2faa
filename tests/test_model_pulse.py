"""Tests of model/pulse.py: peak-distortion analysis, superposition, eye and margin on symbols."""

import copy
import json
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
from model import pulse as pm  # noqa: E402

UI = 125e-12
EXAMPLE = ROOT / "tests" / "cases" / "blocks_example.json"


def blocks_with_taps(taps_v, dc_v=0.0, t_cursor_s=600e-12, length_ui=20):
    """The example record with a pulse that is linear between known cursor values taps_v[k] at
    t_cursor + k UI (k = -1, 0, 1, ...) and zero one UI beyond the first and last."""
    blocks = json.loads(EXAMPLE.read_text())
    dt = 1e-12
    t = np.arange(int(length_ui * UI / dt)) * dt
    knots_t = [t_cursor_s + k * UI for k in sorted(taps_v)]
    knots_v = [taps_v[k] for k in sorted(taps_v)]
    knots_t = [knots_t[0] - UI] + knots_t + [knots_t[-1] + UI]
    knots_v = [0.0] + knots_v + [0.0]
    fe = blocks["front_end"]
    fe.update({"dt_s": dt, "t0_s": 0.0, "pulse_v": np.interp(t, knots_t, knots_v).tolist(), "dc_v": dc_v})
    return blocks


def test_pda_known_cursors():
    """Guards PDA [Casper 2002]: height = 2 h0 - 6 sum|h_k| (PAM4 interferers up to +-3), the
    absolute value of a negative cursor, and the centres dc + (L + 1) h0."""
    b = blocks_with_taps({-1: 0.005, 0: 0.1, 1: 0.01, 2: -0.004}, dc_v=0.002)
    p = pm.Pulse(b)
    height, centre = pm.pda_eyes(p, [600e-12])
    assert height[:, 0] == pytest.approx([0.086] * 3, abs=1e-9)          # 0.2 - 6 * 0.019
    assert centre[:, 0] == pytest.approx([0.002 - 0.2, 0.002, 0.002 + 0.2], abs=1e-9)


def test_pda_width_of_a_triangle():
    """Guards the eye width over phases: a triangle of one UI half-width has height
    0.2 - 0.8 |x| / UI, open over |x| < UI / 4, i.e. 0.5 UI wide (not 0.25 or 1)."""
    b = blocks_with_taps({0: 0.1})
    p = pm.Pulse(b)
    figs = pm.pda_figures(p, t_sample_s=600e-12)
    assert figs["width_ui"] == pytest.approx([0.5] * 3, abs=0.01)
    assert figs["inner_height_v"] == pytest.approx(0.2, abs=1e-6)
    assert figs["span_s"][1][0] == pytest.approx(600e-12 - UI / 4, abs=1e-12)


def test_lock_point_of_symmetric_and_skewed_pulses():
    """Guards [L]: a symmetric pulse locks at its peak; a post-cursor moves the crossing and
    the lock later (a swapped sign would move it earlier)."""
    p = pm.Pulse(blocks_with_taps({0: 0.1}))
    assert pm.lock_time_s(p) == pytest.approx(600e-12, abs=0.3e-12)
    skew = pm.Pulse(blocks_with_taps({0: 0.1, 1: 0.03}))
    assert pm.lock_time_s(skew) > 600e-12 + 5e-12


def test_superposition_by_hand():
    """Guards [S]: v(t) = dc + sum a_n p(t - n UI), symbol n launched at n UI."""
    b = blocks_with_taps({-1: 0.005, 0: 0.1, 1: 0.01}, dc_v=0.001)
    p = pm.Pulse(b)
    v = p.samples_at([1, -1, 3], [600e-12 + UI, 600e-12 + 2 * UI])
    assert v[0] == pytest.approx(0.001 + 1 * 0.01 - 1 * 0.1 + 3 * 0.005, abs=1e-9)
    assert v[1] == pytest.approx(0.001 - 1 * 0.01 + 3 * 0.1, abs=1e-9)
    assert p.waveform([1, -1, 3], [600e-12])[0] == pytest.approx(0.001 + 0.1 - 0.005, abs=1e-9)


def test_inner_eye_picks_the_least_in_either_order():
    """Guards the worst-of-three choice and the eye order: unequal eyes, in both orders."""
    levels = [-3, -1, 1, 3]
    for eyes in ([0.05, 0.08, 0.03], [0.03, 0.08, 0.05]):
        v = [0.0, eyes[0], eyes[0] + eyes[1], eyes[0] + eyes[1] + eyes[2]]
        least, each = pm.inner_eye_height_v(levels, v)
        assert each == pytest.approx(eyes, rel=1e-9, abs=0)
        assert least == pytest.approx(0.03, rel=1e-9, abs=0)


def test_sampling_margin_sides_and_worst():
    """Guards the sampling-margin definition: the distance on the correct side of each
    threshold, the least over symbols (worst first or last), negative for a wrong decision."""
    thr = [-0.1, 0.0, 0.1]
    levels = [-3, -1, 1, 3]
    v = [-0.2, -0.07, 0.02, 0.25]
    margin, worst = pm.sampling_margin_v(levels, v, thr)
    assert margin == pytest.approx(0.02, rel=1e-9, abs=0) and worst == 2
    margin, worst = pm.sampling_margin_v(levels[::-1], v[::-1], thr)
    assert margin == pytest.approx(0.02, rel=1e-9, abs=0) and worst == 1
    margin, _ = pm.sampling_margin_v([1], [-0.01], thr)              # a +1 sampled below the middle
    assert margin == pytest.approx(-0.01, rel=1e-9, abs=0)
    per_phase = np.array([thr, [-0.1, 0.015, 0.1]])                  # a per-symbol threshold table
    margin, worst = pm.sampling_margin_v([1, 1], [0.02, 0.02], per_phase)
    assert margin == pytest.approx(0.005, rel=1e-9, abs=0) and worst == 1


def test_periodic_table_equals_superposition():
    """Guards periodic_waveform (the plant's table) against direct superposition [S]."""
    b = json.loads(EXAMPLE.read_text())
    p = pm.Pulse(b)
    period = [3, -1, 1, -3, 1, 1, -1, 3, -3, -1, 1, 3, 3, -3, 1, -1, -1]
    table = pm.periodic_waveform(p, period, 16)
    reps = 8
    t = (5 * len(period) + np.arange(len(period) * 16) / 16) * UI
    direct = p.waveform(period * reps, t)
    assert table == pytest.approx(direct, abs=1e-9)


def test_bad_symbols_and_shapes_fail_clearly():
    """Guards input checks: a level outside PAM4, a shape mismatch, a wrong threshold table."""
    p = pm.Pulse(json.loads(EXAMPLE.read_text()))
    with pytest.raises(ValueError, match="PAM4 levels"):
        p.samples_at([0, 1], [1e-9])
    with pytest.raises(ValueError, match="shape"):
        pm.inner_eye_height_v([-3, -1, 1, 3], [0.0, 0.1])
    with pytest.raises(ValueError, match="thresholds_v"):
        pm.sampling_margin_v([1, 3], [0.0, 0.1], [0.0, 0.1])
    with pytest.raises(ValueError, match="no level"):
        pm.inner_eye_height_v([1, 3, 3], [0.0, 0.1, 0.2])
