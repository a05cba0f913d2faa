"""Known answers of the one waveform module benches/wave.py (edges, reader, samples, energy, eyes, PRBS7)."""

import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

from stimulus import tx_pam4  # noqa: E402
from benches import wave  # noqa: E402


def test_crossings_rising_falling_both():
    """A triangle crosses its middle once up and once down, where the straight lines say."""
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    assert wave.crossings(t, v, 1.5) == pytest.approx([1.5])
    assert wave.crossings(t, v, 1.5, rising=False) == pytest.approx([2.5])
    assert wave.crossings(t, v, 1.5, rising=None) == pytest.approx([1.5, 2.5])


def test_crossings_refuses_unequal_arrays():
    """Guards against a time axis and a waveform of different lengths giving silent garbage."""
    with pytest.raises(ValueError):
        wave.crossings(np.arange(3.0), np.arange(4.0), 1.0)


def test_next_after():
    """The first time after a given one, nan when there is none."""
    assert wave.next_after(np.array([1.0, 2.0, 3.0]), 1.5) == 2.0
    assert np.isnan(wave.next_after(np.array([1.0]), 1.5))


def test_read_wrdata_with_header(tmp_path):
    """wr_vecnames + wr_singlescale: the header names the columns, lower-cased."""
    path = tmp_path / "a.dat"
    path.write_text(" time v(C0) i(vdd)\n 0 0.1 -1e-3\n 1e-12 0.2 -2e-3\n")
    data = wave.read_wrdata(path, ["v(c0)", "i(vdd)"])
    assert data["time"] == pytest.approx([0, 1e-12])
    assert data["v(c0)"] == pytest.approx([0.1, 0.2])
    assert data["i(vdd)"] == pytest.approx([-1e-3, -2e-3])


def test_read_wrdata_without_header_repeated_scale(tmp_path):
    """ngspice's default wrdata (no vecnames, a scale column before every vector) needs the names."""
    path = tmp_path / "b.dat"
    path.write_text(" 0 0.1 0 0.5\n 1 0.2 1 0.6\n")
    data = wave.read_wrdata(path, ["v(a)", "v(b)"])
    assert data["v(a)"] == pytest.approx([0.1, 0.2]) and data["v(b)"] == pytest.approx([0.5, 0.6])
    with pytest.raises(ValueError):
        wave.read_wrdata(path)                      # no header and no names


def test_read_wrdata_refuses_missing_and_mismatched(tmp_path):
    """A missing file, a wrong header or a wrong column count is an error, never an empty result."""
    with pytest.raises(ValueError):
        wave.read_wrdata(tmp_path / "none.dat", ["v(a)"])
    path = tmp_path / "c.dat"
    path.write_text(" time v(a)\n 0 1\n 1 2\n")
    with pytest.raises(ValueError):
        wave.read_wrdata(path, ["v(b)"])
    path.write_text(" 0 1 2\n 1 2 3\n")
    with pytest.raises(ValueError):
        wave.read_wrdata(path, ["v(a)", "v(b)", "v(c)"])


def test_sample_and_energy():
    """Linear interpolation; energy of 1 mA from 0.7 V over 1 ns is 0.7 pJ."""
    t = np.linspace(0, 2e-9, 201)
    assert wave.sample(t, 2 * t, 1.005e-9) == pytest.approx(2.01e-9)
    assert wave.energy_j(t, np.full_like(t, 1e-3), 0.7, (0.5e-9, 1.5e-9)) == pytest.approx(0.7e-12, rel=1e-9)
    with pytest.raises(ValueError):
        wave.energy_j(t, np.full_like(t, 1e-3), 0.7, (3e-9, 4e-9))


def test_eye_of_a_clean_pam4_waveform_and_thresholds():
    """Ideal levels with instant transitions: every eye is the level spacing high, one UI wide,
    and the thresholds lie midway between the levels."""
    ui = 125e-12
    levels = np.asarray(wave.pam4_symbols("lane_default", 160))
    t = np.arange(0, levels.size * ui, 1e-12)
    v = 0.05 * levels[np.minimum((t / ui).astype(int), levels.size - 1)].astype(float)
    centres = (np.arange(2, levels.size - 2) + 0.5) * ui
    tau, openings = wave.eye_openings(t, v, centres, levels[2:-2], ui)
    eyes = wave.eye_figures(tau, openings, ui)
    for name in wave.EYE_NAMES:
        assert eyes[name][0] == pytest.approx(0.1, abs=1e-9)
        assert 0.9 < eyes[name][1] <= 1.01
    assert wave.thresholds(t, v, centres, levels[2:-2]) == pytest.approx([-0.1, 0.0, 0.1], abs=1e-9)


def test_level_of_thermometer_and_bubble():
    """Three decisions name a level; a bubble names none."""
    assert wave.level_of(0, 0, 0) == -3 and wave.level_of(1, 0, 0) == -1
    assert wave.level_of(1, 1, 0) == 1 and wave.level_of(1, 1, 1) == 3
    assert wave.level_of(0, 1, 0) is None


def test_the_one_prbs7_is_the_transmitters():
    """wave's PRBS7 is tx_pam4's (one PRBS7 in the project), period 127."""
    assert wave.prbs7_bits("all_ones", 254) == tx_pam4.bits("all_ones", 254)
    bits = wave.prbs7_bits("lone_one", 254)
    assert bits[:127] == bits[127:]
    assert wave.pam4_symbols("lane_default", 130) == tx_pam4.symbols("lane_default", 130)


def test_arrival_delay_finds_a_known_delay():
    """A waveform that is the levels delayed by 300 ps is found 300 ps late."""
    ui = 125e-12
    levels = np.asarray(wave.pam4_symbols("lane_default", 140), float)
    t = np.arange(0, 160 * ui, 1e-12)
    launch = np.arange(levels.size) * ui
    v = np.interp(t - 300e-12, launch, levels, left=0.0)
    assert wave.arrival_delay(t, v, launch[4:120], levels[4:120], (0.0, 0.5e-9)) == pytest.approx(300e-12, abs=1.5e-12)
