"""Tests of model/report.py: the figures the benches call, and the comparison with the lane."""

import json
import math
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
from stimulus import tx_pam4  # noqa: E402
from model import report  # noqa: E402
from model.pulse import Pulse, lock_time_s  # noqa: E402

EXAMPLE = ROOT / "tests" / "cases" / "blocks_example.json"
UI = 125e-12


@pytest.fixture()
def blocks():
    return json.loads(EXAMPLE.read_text())


def test_figures_on_the_example(blocks):
    """Guards figures(): every key the benches read, finite, and the example's CDR meets the
    binding jitter-transfer rows (1-10 MHz, at most 1 dB) with the proposed gains; an eye that
    leaves no timing window prints the window's ends as 0 and the tolerance at the window as 0."""
    from test_model_budget import measured_example
    with pytest.raises(ValueError, match="measured"):
        report.figures(blocks, jtran_count=10, ppms=(0.0,))             # bench model's: measured terms only
    closed = report.figures(measured_example(), jtran_count=10, ppms=(0.0,))
    # with the slicer's measured noise the example's eye leaves no timing window: both ends print
    # 0 and no jitter passes the window's criterion
    assert closed["timing_window_low_ps"] == 0.0 == closed["timing_window_high_ps"]
    assert closed["jtol_500khz_uipp"] == 0.0
    # the same record with a slicer a tenth as noisy (made up: the window open)
    quiet = measured_example()
    for key in ("noise_vrms", "noise_fit_vrms", "noise_fit_se_vrms", "noise_dac_vrms"):
        quiet["slicer"][key] *= 0.1
    quiet["slicer"]["noise_dac_v2_per_hz"] *= 0.01
    figs = report.figures(quiet, jtran_count=10, ppms=(0.0,))   # 0 ppm: the widest loop
    for key in report.BENCH_FIGURES:
        assert isinstance(figs[key], float) and math.isfinite(figs[key]), key
    assert 1.0 <= figs["jtran_bandwidth_mhz"] <= 10.0
    assert figs["jtran_peaking_db"] <= 1.0
    assert figs["jtol_500khz_uipp"] <= figs["jtol_500khz_median_uipp"]
    assert figs["timing_window_low_ps"] < 0 < figs["timing_window_high_ps"]
    assert figs["budget_rows"][0][0] == "voltage" and figs["budget_rows"][-1][0] == "timing"
    assert all("estimate" in line for line in figs["estimates"])


def test_compare_with_lane_on_its_own_samples(blocks):
    """Guards compare_with_lane: fed the model's own figures it reports 0 %; a lane eye 25 %
    lower reads 33 % (percent of the lane's figure, not of the model's)."""
    pulse = Pulse(blocks)
    sent = tx_pam4.symbols("lane_default", 138)
    compared = list(range(8, 138))
    t = [n * UI + lock_time_s(pulse) for n in compared]
    thr = [pulse.dc_v + x * 0.088 for x in (-2, 0, 2)]
    own = report.compare_with_lane(blocks, sent, compared, t, thr)
    again = report.compare_with_lane(blocks, sent, compared, t, thr, own["eye_height_model_v"],
                                     own["sampling_margin_model_v"])
    assert again["eye_height_model_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert again["sampling_margin_model_error_pct"] == pytest.approx(0.0, abs=1e-9)
    lower = report.compare_with_lane(blocks, sent, compared, t, thr, 0.75 * own["eye_height_model_v"])
    assert lower["eye_height_model_error_pct"] == pytest.approx(100 / 3, rel=1e-6, abs=0)
    assert 0 < own["sampling_margin_model_v"] < own["eye_height_model_v"]
