"""The lane bench's own arithmetic and its refusals (benches/lane.py, benches/lane_wave.py)."""

import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "parts"))

import lane  # noqa: E402
import lane_wave as wave  # noqa: E402


def _bare_environment():
    return {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}


def test_lane_refuses_to_run_without_signoff():
    """Guards against a lane figure printed from a run that signoff did not set up."""
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "lane.py")], capture_output=True, text=True,
                          env=_bare_environment(), cwd=ROOT)
    assert done.returncode != 0
    assert "signoff sim signoff/shortreach_pam4_rx.toml lane" in done.stderr
    assert "=" not in done.stdout


def test_lane_refuses_an_unknown_corner(tmp_path):
    """Guards against a run at a corner the specification does not have (the made-up 'nokit')."""
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    env = _bare_environment() | {"SIGNOFF_CORNER": "nokit", "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                                 "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path),
                                 "SIGNOFF_VDD": "0.7", "SIGNOFF_TEMP": "25"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "lane.py")], capture_output=True, text=True, env=env, cwd=ROOT)
    assert done.returncode != 0
    assert "unknown corner 'nokit'" in done.stderr


def test_dev_run_refuses_an_unknown_stand_in():
    """Guards against a behavioural run that silently uses a transistor block it was not asked for."""
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "lane.py"), "--dev", "--behavioural", "ctle,nokit",
                           "--out", "/tmp/lane-test-unknown"], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert "no behavioural stand-in for nokit" in done.stderr


def test_crossings_interpolate():
    """A rising ramp crosses its middle where the straight line says."""
    t = np.linspace(0, 1e-9, 11)
    v = np.where(t < 0.45e-9, 0.0, 0.7)
    edges = wave.crossings(t, v, 0.35)
    assert edges.size == 1 and 0.4e-9 <= edges[0] <= 0.5e-9


def test_eye_of_a_clean_pam4_waveform():
    """Eye heights of ideal PRBS7 levels with instant transitions equal the level spacing, and
    each eye is open for one UI."""
    import tx_pam4
    ui = 125e-12
    levels = np.asarray(tx_pam4.symbols("lane_default", 160))
    t = np.arange(0, levels.size * ui, 1e-12)
    index = np.minimum((t / ui).astype(int), levels.size - 1)
    v = 0.05 * levels[index].astype(float)
    centres = (np.arange(2, levels.size - 2) + 0.5) * ui
    tau, openings = wave.eye_openings(t, v, centres, levels[2:-2], ui)
    eyes = wave.eye_figures(tau, openings, ui)
    for name in wave.EYE_NAMES:
        assert eyes[name][0] == pytest.approx(0.1, abs=1e-9)
        assert 0.9 < eyes[name][1] <= 1.01


def test_level_of_thermometer_and_bubble():
    """Three slicer decisions name a level; a bubble names none (it counts as an error)."""
    assert wave.level_of(0, 0, 0) == -3
    assert wave.level_of(1, 1, 0) == 1
    assert wave.level_of(1, 1, 1) == 3
    assert wave.level_of(0, 1, 0) is None


def test_lane_instance_ties_codes_lsb_first():
    """The band, rotator and threshold codes reach the lane's pins LSB first, as the blocks page orders buses."""
    text = lane.lane_instance(band=1, phase=0x80, thr_codes=[128] * 8)
    pins = text.replace("\n+", " ").split()
    assert pins[0] == "Xlane" and pins[-1] == "rx_lane"
    assert pins[1:3] == ["vdd", "0"]                                # supplies first (see circuits/rx_lane.sp)
    assert pins[7:12] == ["vdd", "0", "0", "0", "0"]                # b0 .. b4 of band 1
    assert pins[12:20] == ["0"] * 7 + ["vdd"]                       # p0 .. p7 of code 0x80
    assert pins[20:28] == ["0"] * 7 + ["vdd"]                       # t0_0 .. t0_7 of code 128


def test_clock_plan_puts_c0_on_the_centres():
    """From a held run's reference, I and c0 edges, the planned code locks c0 (by the rotator's
    law) onto the eye centres at the window, and of the codes that do, its lock lies nearest
    the held run's I."""
    import types
    t_ref = 1 / lane.F_REF_HZ
    t = np.arange(0, lane.START_REF_PERIODS * t_ref, 0.5e-12)
    vdd = 0.7

    def square(period, first_rise):
        return np.where(((t - first_rise) % period) < period / 2, vdd, 0.0)

    ref_rise, i1_after_ref, c0_after_i1 = 20e-12, 610e-12, 37e-12
    data = {"time": t, "v(ref)": square(t_ref, ref_rise), "v(i1)": square(t_ref, ref_rise + i1_after_ref),
            "v(c0)": square(t_ref / 4, ref_rise + i1_after_ref + c0_after_i1)}
    stub = types.SimpleNamespace(run=types.SimpleNamespace(vdd=vdd, folder="."), say=lambda text: None)
    delay, window = 473e-12, 15e-9
    code = lane.Lane.clock_plan(stub, data, delay, window)
    step = t_ref / lane.ROTATOR_CODES
    assert 0 <= code < lane.ROTATOR_CODES

    def i1_lock(k):
        return ref_rise - (0.25 + k / lane.ROTATOR_CODES) * t_ref - lane.LOCK_LAW_OFFSET_S

    def way(k):
        return abs(((i1_lock(k) - ref_rise - i1_after_ref) / t_ref + 0.5) % 1 - 0.5) * t_ref

    assert way(code) <= lane.UI_S / 2 + step
    m = round((window - ref_rise) / t_ref)
    c0 = i1_lock(code) + m * t_ref + c0_after_i1
    offset = ((c0 - lane.centre_s(0) - delay) / lane.UI_S + 0.5) % 1 - 0.5
    assert abs(offset) * lane.UI_S <= step / 2 + 0.5e-12
