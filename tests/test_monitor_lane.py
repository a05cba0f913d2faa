"""The eye monitor on the transistor lane (benches/monitor_lane.py): its code from the training's
threshold registers, and its decisions against those that the sampled levels give."""

import json
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "parts"))

import monitor_lane  # noqa: E402
import spice_run  # noqa: E402

SLICER = {"thr_offset_v": 0.0001, "thr_v_per_code": 0.002}


def test_code_stands_a_sixteenth_of_the_spacing_above_the_upper_level():
    """m + D/2 + D/16 with D = A-high - A-middle, from the THR registers alone."""
    assert monitor_lane.monitor_code_for([60, 128, 196, 128, 60, 128, 196, 128]) == 128 + 38   # D = 68: 34 + 4.25
    assert monitor_lane.monitor_code_for([67, 128, 189, 128, 67, 128, 189, 128]) == 128 + 34   # D = 61: 30.5 + 3.8
    assert monitor_lane.monitor_code_for([0, 128, 255] + [128] * 5) == 128 + 71                        # D = 127: 63.5 + 7.9
    with pytest.raises(spice_run.BenchError):
        monitor_lane.monitor_code_for([60, 128, 128] + [128] * 5)


def test_guard_terms_from_the_slicer_record(tmp_path):
    path = tmp_path / "blocks_detail.json"
    path.write_text(json.dumps({"slicer": {"fit_residual_max_v": 0.0002}}))
    guard_v, step_s = monitor_lane.guard_terms_v(path)
    assert guard_v == pytest.approx(0.0002 + 0.8 / 2 ** 11)
    assert step_s == pytest.approx(100e-12 / 2 ** 7)
    path.write_text(json.dumps({"slicer": {}}))
    with pytest.raises(spice_run.BenchError):
        monitor_lane.guard_terms_v(path)
    with pytest.raises(spice_run.BenchError):
        monitor_lane.guard_terms_v(tmp_path / "none.json")


def _levels(values_v, ui_s=125e-12):
    """A piecewise-flat waveform holding each value over its UI; the instants at each UI's middle."""
    t = np.repeat(np.arange(len(values_v) + 1) * ui_s, 2)[1:-1]
    v = np.repeat(values_v, 2)
    return t, v, (np.arange(len(values_v)) + 0.5) * ui_s


def test_figures_count_each_symbol_against_the_sampled_level():
    """A level between the two thresholds is a disagreement; one that the monitor decides against
    its level is a mismatch; a symbol of the other phase is left out; a missing decision is a mismatch."""
    code, data_code = 168, 128                         # th_m = 80.1 mV, th_d = 0.1 mV
    values = [0.070, 0.090, -0.070, 0.075, 0.200, 0.079, 0.085]
    t, v, instants = _levels(values)
    compared = list(range(len(values)))
    phases = ["A", "A", "A", "A", "A", "B", "A"]
    data_bits = {n: int(x > 0.0001) for n, x in enumerate(values)}
    monitor_bits = {n: int(x > 0.0801) for n, x in enumerate(values)}
    monitor_bits[3] = 1                                  # decided against its level: a mismatch
    del monitor_bits[6]                                  # not caught: a mismatch
    got = monitor_lane.monitor_figures(t, v, compared, instants, phases, data_bits, monitor_bits, SLICER, code,
                                       data_code, 0.0, 0.0005, 0.78e-12)
    assert got["monitor_symbols"] == 6 and got["monitor_missing"] == 1
    # symbols 0, 3 lie between the thresholds (predicted); measured: 0 only (3 decided 1 by the monitor)
    assert got["monitor_predicted_disagreements"] == 2 and got["monitor_disagreements"] == 1
    assert got["monitor_symbol_mismatches"] == 2
    assert got["monitor_threshold_mv"] == pytest.approx(80.1)
    assert got["monitor_level_distance_min_mv"] == pytest.approx(5.1)    # 75 mV against 80.1 (79 mV is phase B)
    assert got["monitor_guard_symbols"] == 0


def test_a_level_inside_the_guard_band_is_counted_apart():
    values = [0.0803, 0.070]
    t, v, instants = _levels(values)
    got = monitor_lane.monitor_figures(t, v, [0, 1], instants, ["A", "A"], {0: 1, 1: 1}, {0: 1, 1: 0}, SLICER, 168, 128,
                                       0.0, 0.0005, 0.78e-12)
    assert got["monitor_guard_symbols"] == 1 and got["monitor_symbol_mismatches"] == 0
    assert got["monitor_guard_mismatches"] == 0
    assert got["monitor_disagreements"] == got["monitor_predicted_disagreements"] == 1
    # decided against its level inside the band: a guard mismatch, not a symbol mismatch
    got = monitor_lane.monitor_figures(t, v, [0, 1], instants, ["A", "A"], {0: 1, 1: 1}, {0: 0, 1: 0}, SLICER, 168, 128,
                                       0.0, 0.0005, 0.78e-12)
    assert got["monitor_guard_mismatches"] == 1 and got["monitor_symbol_mismatches"] == 0
    assert got["monitor_disagreements"] == 2 and got["monitor_predicted_disagreements"] == 1


def test_no_symbol_of_the_phase_fails():
    t, v, instants = _levels([0.1])
    with pytest.raises(spice_run.BenchError):
        monitor_lane.monitor_figures(t, v, [0], instants, ["B"], {}, {}, SLICER, 168, 128, 0.0, 0.0005, 0.78e-12)


def test_the_kick_terms_widen_the_guard_band():
    """The monitor's threshold alone and beside the data slicers (kick_thresholds_v) join the band:
    a level 2 mV under the law's threshold, decided above it, is a guard mismatch once the shared
    threshold lies 7 mV off, and a symbol mismatch without the kick terms."""
    values = [0.0781, 0.060]                       # th_m = 80.1 mV: 2 mV under it, and well under
    t, v, instants = _levels(values)
    args = (t, v, [0, 1], instants, ["A", "A"], {0: 1, 1: 1}, {0: 1, 1: 0}, SLICER, 168, 128, 0.0, 0.0005, 0.78e-12)
    bare = monitor_lane.monitor_figures(*args)
    assert bare["monitor_symbol_mismatches"] == 1 and bare["monitor_guard_symbols"] == 0
    kicked = monitor_lane.monitor_figures(*args, kick_v=(0.0803, 0.0873))
    assert kicked["monitor_symbol_mismatches"] == 0 and kicked["monitor_guard_mismatches"] == 1
    assert kicked["monitor_guard_base_mv"] == pytest.approx(0.5 + 0.2 + 7.0)
    assert kicked["monitor_alone_mv"] == pytest.approx(80.3) and kicked["monitor_shared_mv"] == pytest.approx(87.3)


def test_no_caught_symbol_of_the_phase_fails():
    """Every phase-A symbol without a monitor decision: no least distance can be formed, so the
    figures fail rather than print a stand-in number."""
    t, v, instants = _levels([0.1, 0.09])
    with pytest.raises(spice_run.BenchError):
        monitor_lane.monitor_figures(t, v, [0, 1], instants, ["A", "A"], {0: 1, 1: 1}, {}, SLICER, 168, 128, 0.0,
                                     0.0005, 0.78e-12)
