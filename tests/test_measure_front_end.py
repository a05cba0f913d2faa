"""The front end's measurement (benches/blocks/front_end.py, wave.fit_pulse): the least-squares
pulse fit and its refusals."""

import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

from benches.blocks import front_end  # noqa: E402
from benches import spice_run  # noqa: E402
from benches import wave  # noqa: E402

UI = 125e-12


def _known_pulse(t_s):
    """A made-up pulse: zero before 0.4 ns, a main cursor near 0.55 ns, a negative post-cursor
    and a slow tail (V per unit level)."""
    x = np.asarray(t_s)
    main = 0.07 * np.exp(-((x - 0.55e-9) / 40e-12) ** 2)
    post = -0.012 * np.exp(-((x - 0.70e-9) / 60e-12) ** 2)
    tail = np.where(x > 0.45e-9, 0.004 * np.exp(-(x - 0.45e-9) / 0.25e-9) * (1 - np.exp(-(x - 0.45e-9) / 50e-12)), 0.0)
    return np.where(x > 0.4e-9, main + post + tail, 0.0)


def _received(levels, dc_v=0.002, noise_v=0.0, seed=1):
    launch = front_end.launch_mid_s(levels.size)
    t = np.arange(0, launch[-1] + 2e-9, 1e-12)
    v = np.full(t.size, dc_v)
    for n, level in enumerate(levels):
        v += level * _known_pulse(t - launch[n])
    if noise_v:
        v += np.random.default_rng(seed).normal(0, noise_v, t.size)
    return t, v


def test_fit_recovers_a_known_pulse():
    """The fit on the sent levels gives back the pulse, the offset and a nil residual."""
    levels = np.asarray(wave.pam4_symbols(front_end.SEED, 160), float)
    t, v = _received(levels)
    pulse, t0_s, dc_v, rms_v = front_end.pulse_figures(t, v, levels)
    grid = t0_s + np.arange(pulse.size) * front_end.DT_S
    assert pulse.size >= 16 * int(UI / front_end.DT_S)
    # the samples lie half a picosecond off the 1 ps grid: linear interpolation of the 40 ps wide
    # main cursor costs up to about 2e-5 V (0.03 % of the peak)
    assert np.max(np.abs(pulse - _known_pulse(grid))) < 5e-5
    assert dc_v == pytest.approx(0.002, abs=2e-5)
    assert rms_v < 2e-5
    peak = t0_s + np.argmax(pulse) * front_end.DT_S
    assert peak == pytest.approx(0.55e-9, abs=2e-12)
    assert t0_s == pytest.approx(peak - front_end.PRE_UI * UI, abs=2e-12)


def test_fit_residual_shows_what_is_not_linear():
    """Added noise shows in the residual, not in the pulse (to its least-squares share). The
    samples lie half a picosecond off the 1 ps grid (a launch is a mid-edge, 12.5 ps into the
    edge), so each is the mean of two independent noise samples: sigma / sqrt(2), less the
    fit's share."""
    levels = np.asarray(wave.pam4_symbols(front_end.SEED, 160), float)
    t, v = _received(levels, noise_v=1e-3)
    pulse, t0_s, _, rms_v = front_end.pulse_figures(t, v, levels)
    assert 0.6e-3 < rms_v < 0.72e-3
    grid = t0_s + np.arange(pulse.size) * front_end.DT_S
    assert np.max(np.abs(pulse - _known_pulse(grid))) < 1e-3


def test_fit_refuses_too_few_symbols():
    """A run too short for the pulse's span is refused, never a half-determined pulse."""
    levels = np.asarray(wave.pam4_symbols(front_end.SEED, 130), float)[:12]
    t, v = _received(levels)
    with pytest.raises(ValueError):
        wave.fit_pulse(t, v, front_end.launch_mid_s(levels.size), levels, 0.0, 1e-12, 2500)
    with pytest.raises(spice_run.BenchError):
        front_end.pulse_figures(t, v, levels)


def test_fit_refuses_launches_off_the_sample_grid():
    """A UI that is no whole number of sample steps is refused."""
    levels = np.asarray(wave.pam4_symbols(front_end.SEED, 130), float)
    t, v = _received(levels)
    with pytest.raises(ValueError):
        wave.fit_pulse(t, v, front_end.launch_mid_s(levels.size), levels, 0.0, 0.7e-12, 2500)


def test_missing_noise_figure_raises_bench_error(tmp_path, monkeypatch):
    """A noise run whose log lacks onoise_total (a failed analysis) is a BenchError, not a zero."""
    run = spice_run.Run("tt", tmp_path, tmp_path / "h", tmp_path / "n", 0.7, 25.0, {"cwire": 1.5e-16})

    def fake_simulate(run_, name, body):
        f = np.logspace(7, np.log10(2e10), 50)
        (run_.folder / "fe_noise.dat").write_text("".join(f" {x:.6e} 1e-9\n" for x in f))
        return "no figure here\n"

    monkeypatch.setattr(spice_run, "simulate", fake_simulate)
    with pytest.raises(spice_run.BenchError):
        front_end.noise_run(run, 1e-15)


def test_missing_waveform_raises_bench_error(tmp_path, monkeypatch):
    """A pulse run that leaves no waveform file is a BenchError."""
    run = spice_run.Run("tt", tmp_path, tmp_path / "h", tmp_path / "n", 0.7, 25.0, {"cwire": 1.5e-16})
    monkeypatch.setattr(spice_run, "simulate", lambda run_, name, body: "")
    with pytest.raises(spice_run.BenchError):
        front_end.pulse_run(run, 1e-15)
