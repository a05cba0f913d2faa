"""Tests of model/budget.py: the voltage and timing budget and its error-rate estimates."""

import dataclasses
import json
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import budget as bm  # noqa: E402
from model.cdr import CdrGains  # noqa: E402
from test_model_pulse import blocks_with_taps  # noqa: E402

EXAMPLE = ROOT / "tests" / "cases" / "blocks_example.json"
UI = 125e-12
LSB_S = 1e-9 / 256


def test_q_function_at_1e12():
    """Guards [B2]: Q^-1(1e-12) = 7.034 and Q(7.034) = 1e-12 (not the two-sided 7.13)."""
    assert bm.q_inverse(1e-12) == pytest.approx(7.034, abs=0.001)
    assert float(bm.q_function(7.034)) == pytest.approx(1e-12, rel=0.01, abs=0)
    assert bm.log10_q(40.0) < -300


def test_voltage_margin_by_hand():
    """Guards [B1]: M = h/2 - (step/2 + residual) - step/2 - Q sigma with sigma = sqrt(noise^2 +
    fit^2), for a symmetric pulse of known cursors (locks at its peak; h = 2 h0 - 6 S = 0.032 V)."""
    b = blocks_with_taps({-2: -0.004, -1: 0.01, 0: 0.1, 1: 0.01, 2: -0.004})
    b["front_end"].update({"noise_vrms": 1.2e-3, "fit_rms_v": 0.5e-3})
    b["slicer"]["thr_v_per_code"] = 2e-3
    res = bm.budget(b, bm.Assumptions(trim_residual_v=0.4e-3))
    sigma = math.hypot(1.2e-3, 0.5e-3)
    expected_mv = (0.032 / 2 - (1e-3 + 0.4e-3) - 1e-3 - 7.034 * sigma) * 1e3
    assert res["ber1e12_voltage_margin_mv"] == pytest.approx(expected_mv, abs=0.02)


def test_timing_margin_by_hand():
    """Guards [B3-B5] on a triangle pulse (open span +-UI/4 where the opening exceeds zero,
    less where it must exceed the deterministic voltage): every deterministic term and Q sigma_t
    come off the nearer end, and the ripple term is (Kvco Vpp/2 / f_ring) / (2 pi f_ripple)."""
    b = blocks_with_taps({0: 0.1})
    ass = bm.Assumptions(rj_rms_s=1e-12, supply_noise_vrms=0.0, vctl_ripple_vpp=10e-3, trim_residual_v=0.0)
    res = bm.budget(b, ass)
    det_v = b["slicer"]["thr_v_per_code"]                      # step/2 + step/2
    open_half_s = (UI / 4) * (1 - 2 * det_v / 0.2)             # opening 0.2 - 0.8 |x| / UI >= 2 det_v
    det = res["deterministic_timing_s"]
    ripple = res["kvco_hz_per_v"] * 5e-3 / 4e9 / (2 * math.pi * 2e9)
    assert det["vctl ripple into phase"] == pytest.approx(ripple, rel=1e-6, abs=0)
    expected_ui = (open_half_s - sum(det.values()) - 7.034 * 1e-12) / UI
    assert res["ber1e12_timing_margin_ui"] == pytest.approx(expected_ui, abs=0.003)


def test_more_jitter_less_margin():
    """Guards the signs of the random timing terms: more random jitter or supply noise, or a
    larger proportional step, never raises the timing margin."""
    b = json.loads(EXAMPLE.read_text())
    base = bm.budget(b)["ber1e12_timing_margin_ui"]
    assert bm.budget(b, bm.Assumptions(rj_rms_s=2e-12))["ber1e12_timing_margin_ui"] < base
    assert bm.budget(b, bm.Assumptions(supply_noise_vrms=5e-3))["ber1e12_timing_margin_ui"] < base
    big_step = bm.Assumptions(gains=CdrGains(kp_lsb=3 * 4096))
    assert bm.budget(b, big_step)["ber1e12_timing_margin_ui"] < base


def test_supply_jitter_scales_with_noise():
    """Guards [B4]: the supply term is linear in the supply noise and in df/dvdd."""
    b = json.loads(EXAMPLE.read_text())
    one = bm.supply_jitter_rms_s(b, 1e-3, 1e9)
    assert bm.supply_jitter_rms_s(b, 2e-3, 1e9) == pytest.approx(2 * one, rel=1e-9, abs=0)
    b["ring"]["df_dvdd_hz_per_v"] *= 3
    assert bm.supply_jitter_rms_s(b, 1e-3, 1e9) == pytest.approx(3 * one, rel=1e-9, abs=0)


def test_timing_window_and_estimates_text():
    """Guards timing_window_s (what the tolerance run may use) and the printed estimates:
    they name the noise and jitter assumed."""
    b = json.loads(EXAMPLE.read_text())
    lo, hi = bm.timing_window_s(b)
    assert lo < 0 < hi
    text = "\n".join(bm.format_estimates(bm.budget(b)))
    assert "estimate" in text and "ps rms" in text and "mV rms" in text


def test_bad_assumptions_fail_clearly():
    """Guards Assumptions.check: a negative jitter or a BER outside (0, 0.5)."""
    b = json.loads(EXAMPLE.read_text())
    with pytest.raises(ValueError, match="rj_rms_s"):
        bm.budget(b, bm.Assumptions(rj_rms_s=-1e-12))
    with pytest.raises(ValueError, match="ber"):
        bm.budget(b, dataclasses.replace(bm.Assumptions(), ber=0.0))
