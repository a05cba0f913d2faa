"""The eye monitor on the transistor lane (benches/monitor_lane.py): its code from the training's
threshold registers, and its decisions against those that the sampled levels give."""

import json
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

from benches import monitor_lane  # noqa: E402
from benches import spice_run  # noqa: E402

SLICER = {"thr_offset_v": 0.0001, "thr_v_per_code": 0.002}


def _insitu(th_m=0.0801, th_d=0.0001, half_m=0.00025, half_d=0.00025, slope_m=0.0, slope_d=0.0):
    """An in-situ record (insitu_thresholds_v's) with its brackets th +- half and its slopes (V/s)."""
    return {"monitor": {"threshold_v": th_m, "lo_v": th_m - half_m, "hi_v": th_m + half_m, "consistent": True,
                        "slope_v_per_s": slope_m},
            "data": {"threshold_v": th_d, "lo_v": th_d - half_d, "hi_v": th_d + half_d, "consistent": True,
                     "slope_v_per_s": slope_d}}


def test_code_stands_a_sixteenth_of_the_spacing_above_the_upper_level():
    """m + D/2 + D/16 with D = A-high - A-middle, from the THR registers alone."""
    assert monitor_lane.monitor_code_for([60, 128, 196, 128, 60, 128, 196, 128]) == 128 + 38   # D = 68: 34 + 4.25
    assert monitor_lane.monitor_code_for([67, 128, 189, 128, 67, 128, 189, 128]) == 128 + 34   # D = 61: 30.5 + 3.8
    assert monitor_lane.monitor_code_for([0, 128, 255] + [128] * 5) == 128 + 71                        # D = 127: 63.5 + 7.9
    with pytest.raises(spice_run.BenchError):
        monitor_lane.monitor_code_for([60, 128, 128] + [128] * 5)


def test_aperture_step_is_the_slicer_records():
    assert monitor_lane.aperture_step_s() == pytest.approx(100e-12 / 2 ** 7)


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
                                       data_code, _insitu())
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
                                       _insitu())
    assert got["monitor_guard_symbols"] == 1 and got["monitor_symbol_mismatches"] == 0
    assert got["monitor_guard_mismatches"] == 0
    assert got["monitor_disagreements"] == got["monitor_predicted_disagreements"] == 1
    # decided against its level inside the band: a guard mismatch, not a symbol mismatch
    got = monitor_lane.monitor_figures(t, v, [0, 1], instants, ["A", "A"], {0: 1, 1: 1}, {0: 0, 1: 0}, SLICER, 168, 128,
                                       _insitu())
    assert got["monitor_guard_mismatches"] == 1 and got["monitor_symbol_mismatches"] == 0
    assert got["monitor_disagreements"] == 2 and got["monitor_predicted_disagreements"] == 1


def test_no_symbol_of_the_phase_fails():
    t, v, instants = _levels([0.1])
    with pytest.raises(spice_run.BenchError):
        monitor_lane.monitor_figures(t, v, [0], instants, ["B"], {}, {}, SLICER, 168, 128, _insitu())


def test_the_in_situ_threshold_replaces_the_law():
    """A level 2 mV under the law's threshold that the monitor decides above it: a symbol mismatch
    against a record at the law, none against the in-situ threshold 3 mV under the law (the lane's
    shift), and then outside the band (the bracket and the slope term)."""
    values = [0.0781, 0.060]                       # law 80.1 mV: 2 mV under it, and well under
    t, v, instants = _levels(values)
    args = (t, v, [0, 1], instants, ["A", "A"], {0: 1, 1: 1}, {0: 1, 1: 0}, SLICER, 168, 128)
    at_law = monitor_lane.monitor_figures(*args, _insitu())
    assert at_law["monitor_symbol_mismatches"] == 1 and at_law["monitor_guard_symbols"] == 0
    shifted = monitor_lane.monitor_figures(*args, _insitu(th_m=0.0771, half_m=0.00005))
    assert shifted["monitor_symbol_mismatches"] == 0 and shifted["monitor_guard_symbols"] == 0
    assert shifted["monitor_disagreements"] == shifted["monitor_predicted_disagreements"] == 1
    assert shifted["monitor_threshold_mv"] == pytest.approx(77.1) and shifted["monitor_law_mv"] == pytest.approx(80.1)
    assert shifted["monitor_insitu_shift_mv"] == pytest.approx(-3.0)
    assert shifted["monitor_guard_base_mv"] == pytest.approx(0.05)
    # A-middle's law printed beside its in-situ threshold takes the lane's known offset (a die's offsets_v)
    offset = monitor_lane.monitor_figures(*args, _insitu(th_m=0.0771, half_m=0.00005), data_offset_v=0.0001)
    assert offset["monitor_data_law_mv"] == pytest.approx(0.0) and shifted["monitor_data_law_mv"] == pytest.approx(0.1)


def test_the_band_holds_the_bracket_and_the_slope_difference():
    """A level 0.2 mV above the in-situ threshold: outside the band when its slope is the
    measurement's own, inside when it differs by 0.3 mV/ps (0.3 mV/ps x 0.78 ps = 0.23 mV)."""
    t = np.array([0.0, 1e-9])
    instants = [0.5e-9]
    for slope, inside in ((-0.09e9, 0), (-0.39e9, 1)):
        v = 0.0793 + slope * (t - 0.5e-9)
        got = monitor_lane.monitor_figures(t, v, [0], instants, ["A"], {0: 1}, {0: 1}, SLICER, 168, 128,
                                           _insitu(th_m=0.0791, half_m=0.00005, slope_m=-0.09e9))
        assert got["monitor_guard_symbols"] == inside, slope
        assert got["monitor_guard_mismatches"] == 0 and got["monitor_symbol_mismatches"] == 0


def test_an_inverted_bracket_is_the_span_where_both_decisions_were_seen():
    """A level decided 0 above one decided 1 (the threshold's history): the band about the middle
    holds the span, and the figure says it was inverted."""
    t, v, instants = _levels([0.0802, 0.060])
    record = _insitu(th_m=0.0801, half_m=0.0002)
    record["monitor"]["lo_v"], record["monitor"]["hi_v"] = 0.0803, 0.0799   # inverted by 0.4 mV
    record["monitor"]["inverted"] = True
    got = monitor_lane.monitor_figures(t, v, [0, 1], instants, ["A", "A"], {0: 1, 1: 1}, {0: 0, 1: 0}, SLICER, 168, 128,
                                       record)
    assert got["monitor_guard_base_mv"] == pytest.approx(0.2) and got["monitor_insitu_inverted"] == 1
    assert got["monitor_guard_symbols"] == 1 and got["monitor_symbol_mismatches"] == 0


def test_an_unbracketed_in_situ_threshold_fails():
    t, v, instants = _levels([0.1])
    record = _insitu()
    record["monitor"]["consistent"] = False
    with pytest.raises(spice_run.BenchError):
        monitor_lane.monitor_figures(t, v, [0], instants, ["A"], {0: 1}, {0: 1}, SLICER, 168, 128, record)


def test_search_brackets_from_the_measured_levels():
    """_Search: lo the largest level decided 0, hi the least decided 1; a side still open widens the
    next target; it ends at its resolution or its edge count."""
    search = monitor_lane._Search("monitor", 0.080)
    assert search.target() == pytest.approx(0.080)
    search.add(0.0790, 0, -0.09e9)
    assert search.lo == pytest.approx(0.0790) and search.hi is None
    assert search.target() > 0.0790 + monitor_lane.INSITU_SPAN_V / 2
    search.add(0.0800, 1, -0.09e9)
    search.add(0.0795, 1, -0.09e9)
    assert search.hi == pytest.approx(0.0795) and search.target() == pytest.approx(0.07925)
    assert not search.done()
    search.add(0.07945, 0, -0.09e9)
    assert search.done()                     # 0.05 mV <= 0.1 mV
    many = monitor_lane._Search("data", 0.0)
    for k in range(monitor_lane.INSITU_MAX_EDGES["data"]):
        assert not many.done()
        many.add(0.001 * (k + 1), 1, 0.0)
    assert many.done() and many.lo is None


def test_next_u_follows_the_step_gain_and_the_drift():
    """_next_u: one point: the guessed gain; later the last step's gain and the drift it left."""
    g = monitor_lane.INSITU_GAIN_GUESS
    assert monitor_lane._next_u([0.2], [0.078], 0.080) == pytest.approx(0.2 + 0.002 / g)
    # x moved 0.5 mV a step with u held: the drift is taken out of the next step
    us, xs = [0.2, 0.2, 0.2], [0.0790, 0.0785, 0.0780]
    assert monitor_lane._next_u(us, xs, 0.0780) == pytest.approx(0.2 + 0.0005 / g)
    # a step of 10 mV in u gave 5 mV in x: gain 0.5
    us, xs = [0.2, 0.21, 0.21], [0.078, 0.083, 0.083]
    assert monitor_lane._next_u(us, xs, 0.084) == pytest.approx(0.21 + 0.001 / 0.5)


def test_insitu_deck_takes_the_lane_files_lines_and_ties_the_codes(tmp_path):
    """insitu_body: rx_term, ctle, the eight DACs and slicers, the clock buffers and the monitor's DAC
    and slicer as the lane file places them (a die's own cell names kept), codes tied to the rails,
    no ring, divider or demux12; each q on its demux12 input load; the pads through 50 ohm."""
    lane = (ROOT / "circuits" / "rx_lane.sp").read_text().replace("Xmsl   sp sn thmp thmn c0 smq smqb vdd vss slicer",
                                                                 "Xmsl   sp sn thmp thmn c0 smq smqb vdd vss slicer_die_xmsl")
    path = tmp_path / "rx_lane_die.sp"
    path.write_text(lane)
    thr = [60, 128, 196, 128, 61, 129, 197, 127]
    body = monitor_lane.insitu_body(path, thr, 2, 166, 0.2)
    words = {line.split()[0]: line.split() for line in body.split("\n") if line.strip() and line.split()[0][0] in "XxRrVvCc"}
    for name in monitor_lane.INSITU_INSTANCES + ["Xbias"]:
        assert name in words, name
    assert not any(name.startswith(("Xring", "Xdm", "Xdiv", "Xqmux", "Xcpdac", "Xxorcp", "Xlf", "Xmdmx")) for name in words)
    assert words["Xmsl"][-1] == "slicer_die_xmsl"
    # code 166 = 0b10100110, LSB first on tm_0 .. tm_7
    assert words["Xmdac"][1:9] == ["vss", "vdd", "vdd", "vss", "vss", "vdd", "vss", "vdd"]
    assert words["Xdac4"][1:9] == ["vdd", "vss", "vdd", "vdd", "vdd", "vdd", "vss", "vss"]   # 61
    assert words["Xctle"][5:8] == ["vss", "vss", "vdd"]     # cal 0, boost 2 = bst0 0, bst1 1
    assert words["Rsp"][3] == "50" and words["Rsn"][3] == "50"
    assert "Cl_smq" in words and "Cl_s1q" in words
    assert "vup" in body.lower() and "0.1" in words["Vup"][4]


def test_no_caught_symbol_of_the_phase_fails():
    """Every phase-A symbol without a monitor decision: no least distance can be formed, so the
    figures fail rather than print a stand-in number."""
    t, v, instants = _levels([0.1, 0.09])
    with pytest.raises(spice_run.BenchError):
        monitor_lane.monitor_figures(t, v, [0, 1], instants, ["A", "A"], {0: 1, 1: 1}, {}, SLICER, 168, 128,
                                     _insitu())


def _replay_on(plant, levels, start_v, decisions=None):
    """Runs _Replay against a stand-in plant(us so far) -> (x, decision) for each edge in order."""
    replay = monitor_lane._Replay(levels, start_v, decisions)
    us = []
    while not replay.done():
        xs, ds = [], []
        for position in range(replay.positions()):
            us.append(replay.u[position])
            x, d = plant(us)
            xs.append(x)
            ds.append(d)
        replay.finish(xs, ds)
    return replay.record()


def _plant(th_v, memory_v=0.0, gain=0.42, tail=0.05):
    """x = gain u + a tail of the step before (the CTLE's); decides x above th + memory_v times the
    previous decision (a threshold history of one decision)."""
    state = {"d": 0}

    def plant(us):
        x = gain * us[-1] + (tail * (us[-1] - us[-2]) if len(us) > 1 else 0.0)
        d = int(x > th_v + memory_v * state["d"])
        state["d"] = d
        return x, d
    return plant


def test_replay_learns_the_levels_and_brackets_the_threshold_after_them():
    """The replayed x come within REPLAY_LEVEL_TOL_V of the levels after the warm-ups, and the tested
    edge's bracket holds the plant's threshold after the replayed history (its last level decided 1)."""
    levels = [0.0763, -0.0771, 0.2063]
    found = _replay_on(_plant(0.0784, memory_v=0.0006), levels, 0.0784)
    assert found["counted"] >= 3
    counted = [s for s in found["steps"] if s["counted"]]
    assert all(s["level_error_v"] <= monitor_lane.REPLAY_LEVEL_TOL_V for s in counted)
    assert found["lo_v"] < 0.0784 + 0.0006 < found["hi_v"] or abs(found["threshold_v"] - 0.0790) < 2e-4
    assert found["repetitions"] <= monitor_lane.REPLAY_WARMUPS + monitor_lane.REPLAY_STEPS


def test_a_replay_whose_decisions_differ_from_the_lanes_does_not_count():
    """Where the lane's own decisions at the replayed edges are given, a repetition that decided
    otherwise is not in the bracket."""
    found = _replay_on(_plant(0.0784), [0.2063, -0.0771], 0.0784, decisions=[0, 0])   # the plant decides 1, 0
    assert found["counted"] == 0 and found["lo_v"] is None and found["hi_v"] is None
    assert np.isnan(found["threshold_v"])


def test_the_lane_does_not_call_the_replay():
    """The replay is a design measurement: bench lane's code path does not call it."""
    for name in ("lane_deck.py", "lane.py", "mismatch_lane.py"):
        text = (ROOT / "benches" / name).read_text()
        assert "replay_measure" not in text and "_Replay" not in text
