"""The clock measurements' arithmetic (benches/blocks/ring_osc.py measure_ring's table,
rotator.py's reference waveform, pll_step.py's step figures) and their refusals."""

import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

from benches.blocks import pll_step  # noqa: E402
from benches.blocks import ring_osc  # noqa: E402
from benches.blocks import rotator  # noqa: E402
from benches import spice_run  # noqa: E402
from benches import wave  # noqa: E402


def _periods(band, v):
    """A made-up ring whose period is exactly affine in a band capacitance at every vctl."""
    c = [0.0, 0.03, 0.06, 0.1, 0.13][:0]
    cap = sum((band >> i) & 1 * 1 for i in range(5)) * 0 + band * 1.0
    return (60e-12 + 40e-12 * cap / 31) / (0.5 + v) + 500e-12 * cap / 31 / (0.2 + 2 * v)


def test_ring_table_is_exact_for_an_affine_ring():
    """For a ring whose period is affine in the band capacitance the table equals every band."""
    grid = ring_osc.TABLE_VCTL_V
    t_mid = [_periods(b, ring_osc.MID_V) for b in range(32)]
    anchors = {b: [_periods(b, v) for v in grid] for b in (0, 9, 31)}
    table = ring_osc.ring_table(t_mid, anchors)
    for band in (0, 4, 9, 16, 31):
        assert [1 / t for t in (_periods(band, v) for v in grid)] == pytest.approx(table[band], rel=1e-9)


def test_ring_table_refuses_a_band_that_is_not_slower():
    """Anchor bands whose periods do not rise with the code are refused."""
    t_mid = [100e-12] * 32
    with pytest.raises(spice_run.BenchError):
        ring_osc.ring_table(t_mid, {0: [1.0] * 9, 9: [1.0] * 9, 31: [1.0] * 9})


def test_nearest_band_is_the_logics_search():
    """The largest code at or above the target, or the next one when that is nearer."""
    f = [5e9 - 0.1e9 * b for b in range(32)]
    assert ring_osc.nearest_band(f, 4.0e9) == 10
    assert ring_osc.nearest_band(f, 3.96e9) == 10
    assert ring_osc.nearest_band(f, 3.94e9) == 11


def test_vctl_for_refuses_an_unreachable_frequency():
    """A lock frequency outside the band's range is a BenchError, not a clipped vctl."""
    with pytest.raises(spice_run.BenchError):
        ring_osc.vctl_for([1e9 + 1e8 * k for k in range(9)], 5e9)
    assert ring_osc.vctl_for([3e9 + 0.25e9 * k for k in range(9)], 4e9) == pytest.approx(0.35, abs=1e-3)


def test_reference_pwl_rises_at_the_segment_delays():
    """The rotator's reference rises at delay + m periods in each segment (edge start times)."""
    t_ref = 1e-9
    text, rises = rotator._ref_pwl([0.2e-9, 0.3e-9], 3e-9, 0.7, t_ref)
    rises = np.array(rises)
    first = rises[rises < 3e-9]
    second = rises[rises >= 3e-9]
    assert (first - 0.2e-9) / t_ref == pytest.approx(np.round((first - 0.2e-9) / t_ref), abs=1e-9)
    assert (second - 0.3e-9) / t_ref == pytest.approx(np.round((second - 0.3e-9) / t_ref), abs=1e-9)
    assert text.startswith("PWL(")


def test_step_figures_known_answer():
    """A step of +30 ps that overshoots to -6 ps and then stays within 1 ps from the sixth period."""
    t = np.arange(10) * 1e-9
    err = np.array([30, 12, -4, -6, -3, -0.8, -0.5, 0.3, -0.2, 0.1]) * 1e-12
    step, overshoot, settle = pll_step.step_figures(t, err)
    assert step == pytest.approx(30e-12)
    assert overshoot == pytest.approx(6e-12)
    assert settle == pytest.approx(5e-9)


def test_step_figures_unsettled_gives_none():
    """A record still outside 1 ps at its end has no settle time (measure_pll_step then raises)."""
    t = np.arange(5) * 1e-9
    _, _, settle = pll_step.step_figures(t, np.array([30, 10, -5, -3, -2]) * 1e-12)
    assert settle is None


def test_phase_errors_of_a_clock_at_its_lock():
    """A c0 that keeps the lock point's distance to the reference shows zero error every period;
    one 5 ps late shows +5 ps."""
    run = spice_run.Run("tt", pathlib.Path("/tmp"), None, None, 0.7, 25.0, {})
    t_ref = 1 / pll_step.F_REF_HZ
    t = np.arange(0, 6e-9, 0.5e-12)
    lock = 70e-12
    for late in (0.0, 5e-12):
        ref = 0.7 * ((t % t_ref) < t_ref / 2)
        c0_phase = (t - (t_ref - lock + late)) % (t_ref / 4)
        c0 = 0.7 * (c0_phase < t_ref / 8)
        _, err = pll_step.phase_errors(run, {"time": t, "v(ref)": ref, "v(c0)": c0}, lock)
        assert err == pytest.approx(np.full(err.size, late), abs=0.6e-12)


def test_tail_settle_of_a_known_decay():
    """An error that decays as 8 ps exp(-t / 7 ns) after its overshoot reaches 1 ps at 7 ns ln 8."""
    t = np.arange(1, 15) * 1e-9
    err = np.concatenate([[30e-12, 10e-12, -2e-12], -8e-12 * np.exp(-(t[3:] - t[3]) / 7e-9)])
    settle, tau, first = pll_step.tail_settle(t, err)
    assert tau == pytest.approx(7e-9, rel=1e-6)
    assert settle == pytest.approx(t[3] + 7e-9 * np.log(8), rel=1e-6)
    assert first == t.size - pll_step.TAIL_POINTS


def test_tail_settle_refuses_a_ringing_tail():
    """A tail that changes sign is no single decay: BenchError, not a made-up settling time."""
    t = np.arange(1, 15) * 1e-9
    err = 5e-12 * np.cos(t / 2e-9) * np.exp(-t / 20e-9)
    err[0] = 30e-12
    with pytest.raises(spice_run.BenchError):
        pll_step.tail_settle(t, err)
