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
    """Eye heights of ideal levels with a raised-cosine transition equal the level spacing."""
    ui = 125e-12
    levels = np.array([-3, -1, 1, 3] * 40)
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
    assert pins[5:10] == ["vdd", "0", "0", "0", "0"]                # b0 .. b4 of band 1
    assert pins[10:18] == ["0"] * 7 + ["vdd"]                       # p0 .. p7 of code 0x80
    assert pins[18:26] == ["0"] * 7 + ["vdd"]                       # t0_0 .. t0_7 of code 128


def test_phase_code_moves_c0_onto_the_centres():
    """c0 late by two rotator steps asks for the code that moves it two steps earlier (mod one UI)."""
    step = 1 / (lane.F_REF_HZ * lane.ROTATOR_CODES)
    assert lane.Lane.phase_code(2 * step, 0.0, 0.0) == 30
    assert lane.Lane.phase_code(-3 * step, 0.0, 0.0) == 3
