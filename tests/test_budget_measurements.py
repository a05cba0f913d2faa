"""Tests of the budget's block measurements (benches/blocks: the vctl ripple of pll_step.py, the
ring's jitter decks of ring_jitter.py, the pulse terms of front_end.py), without ngspice."""

import math
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
from benches.blocks import front_end  # noqa: E402
from benches.blocks import pll_step  # noqa: E402
from benches.blocks import ring_jitter  # noqa: E402
from benches import wave  # noqa: E402


def test_vctl_ripple_of_a_sine_on_a_ramp():
    """Guards pll_step.vctl_ripple [B3]: a sine of amplitude A at f on a straight settling ramp
    reads A peak-to-peak twice, its frequency f, and its running integral's peak-to-peak A / (pi f)
    (the ring integrates vctl: the phase ripple is Kvco / f_ring times that), the ramp left out."""
    t = np.arange(0, 16e-9, 0.5e-12)
    v = 0.34 + 1e6 * t * 1e-3 + 3e-3 * np.sin(2 * np.pi * 2e9 * t)
    r = pll_step.vctl_ripple(t, v, 4e-9)
    assert r["vctl_ripple_vpp"] == pytest.approx(6e-3, rel=1e-3)
    assert r["vctl_ripple_hz"] == pytest.approx(2e9, rel=1e-3)
    assert r["vctl_ripple_vs_pp"] == pytest.approx(3e-3 / (math.pi * 2e9), rel=2e-2)


def test_ring_jitter_deck_is_seeded_and_sized():
    """Guards ring_jitter's transient: a fixed seed (setseed in .control: trnoise cannot be seeded,
    and a deck's .options seed loses to the corner header's .option seed=1, found on this bench), one
    Gaussian trrandom source on each of the four taps, of the rms asked; the quiet form has none."""
    class Run:
        vdd = 0.7
        folder = pathlib.Path("/nonexistent")
    original = ring_jitter.common.bias_point
    ring_jitter.common.bias_point = lambda run: {"ibias_v": 0.3, "nbias_v": 0.3, "pbias_v": 0.4}
    try:
        deck = ring_jitter.tran_deck(Run(), 9, 0.34, 2.5e-6, 10e-9, "rj_tran", True)
        quiet = ring_jitter.tran_deck(Run(), 9, 0.34, 0.0, 10e-9, "rj_tran", False)
    finally:
        ring_jitter.common.bias_point = original
    assert f"setseed {ring_jitter.SEED}" in deck and ".options seed" not in deck
    sources = [line for line in deck.split("\n") if "trrandom(2 " in line]
    assert len(sources) == 4 and all("2.500000e-06" in line for line in sources)
    assert "trrandom" not in quiet and "setseed" not in quiet


def test_budget_figures_of_a_linear_path():
    """Guards front_end.budget_figures: on a waveform made of a known pulse with a smooth tail past the
    record's 20 UI (a linear path, no noise), the 40 UI fit finds that tail and the residual of
    the record's model and the tail is near zero (the bounded nonlinearity term is what is left)."""
    dt, ui = 1e-12, 125e-12
    per_ui = int(round(ui / dt))
    levels = np.random.default_rng(3).choice([-3.0, -1.0, 1.0, 3.0], 160)
    launch = front_end.launch_mid_s(levels.size)
    n_long = front_end.TAIL_UI * per_ui
    k = np.arange(n_long)
    pulse_long = 0.02 * np.exp(-((k - 3 * per_ui) / 30.0) ** 2) + 2e-4 * np.exp(-((k - 29 * per_ui) / (3 * per_ui)) ** 2)
    t = np.arange(0, launch[-1] + 50 * ui, dt)
    v = wave.superpose(t, launch, levels, 0.0, dt, pulse_long)
    fit = {"t0_s": 0.0, "pulse_v": pulse_long[:20 * per_ui], "dc_v": 0.0, "compress_per_v2": 0.0}
    r = front_end.budget_figures(t, v, levels, fit)
    assert len(r["tail_v"]) == 20 * per_ui
    assert np.allclose(r["tail_v"], pulse_long[20 * per_ui:], atol=2e-6)
    assert r["fit_peak_v"] < 1e-4                                 # against 1-4 mV measured
