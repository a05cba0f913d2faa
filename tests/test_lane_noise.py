"""The noisy lane's bench parts (stimulus/lane_noise.py) and its hand-over in bench lane."""

import math
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

from benches import lane_deck  # noqa: E402
from stimulus import lane_noise  # noqa: E402


def test_noise_is_seeded_and_starts_from_the_dc_value():
    """The same seed gives the same tones; t = 0 carries the DC value alone (the operating point)."""
    a = lane_noise.tones("noisy_lane_cm", 0.07, (50e6, 6e9), 48)
    assert a == lane_noise.tones("noisy_lane_cm", 0.07, (50e6, 6e9), 48)
    assert a != lane_noise.tones("noisy_lane_supply", 0.07, (50e6, 6e9), 48)
    assert all(50e6 <= f <= 6e9 for _, f, _ in a)
    assert lane_noise.value_v(0.0, a, dc_v=0.735) == pytest.approx(0.735)


def test_noise_level_after_the_ramp():
    """Past the ramp the multitone's rms is the stated level (within the tones' beating)."""
    tone_list = lane_noise.tones("noisy_lane_cm", 0.07, (50e6, 6e9), 48)
    t = np.arange(1e-9, 200e-9, 2e-12)
    assert np.std(lane_noise.value_v(t, tone_list)) == pytest.approx(0.07, rel=0.1)


def test_unknown_seed_and_bad_levels_are_refused():
    with pytest.raises(ValueError, match="unknown noise seed"):
        lane_noise.tones("nokit", 0.07, (50e6, 6e9), 48)
    with pytest.raises(ValueError):
        lane_noise.tones("noisy_lane_cm", -0.01, (50e6, 6e9), 48)
    with pytest.raises(ValueError):
        lane_noise.tones("noisy_lane_cm", 0.07, (6e9, 50e6), 48)


def test_skew_ladder_has_the_stated_delay():
    """The ladder's sections add up to SKEW_S at Z0: sum of sqrt(L C) and sqrt(L / C)."""
    rows = [line.split() for line in lane_noise.skew_ladder("a", "b").splitlines()]
    l_h = [float(w[3]) for w in rows if w[0].startswith("L")]
    c_f = [float(w[3]) for w in rows if w[0].startswith("C")]
    assert sum(np.sqrt(np.array(l_h) * np.array(c_f))) == pytest.approx(lane_noise.SKEW_S)
    assert np.sqrt(l_h[0] / c_f[0]) == pytest.approx(lane_noise.Z0_OHM)
    assert rows[0][1] == "a" and rows[-2][2] == "b"


def test_rms_is_time_weighted():
    """An rms over uneven points: a sine's 1/sqrt(2), whatever the spacing."""
    t = np.sort(np.concatenate([np.linspace(0, 10e-9, 3001), np.linspace(2e-9, 3e-9, 977)]))
    v = 0.5 + 0.004 * np.sin(2 * math.pi * 1e9 * t)
    assert lane_noise.rms_v(t, v, 0.0, 10e-9) == pytest.approx(0.004 / math.sqrt(2), rel=2e-3)
    with pytest.raises(ValueError):
        lane_noise.rms_v(t, v, 20e-9, 30e-9)


def test_bench_lines_put_the_supply_behind_its_impedance():
    """The lane's vdd is reached only through the package (no source on vdd itself), the ammeter
    Vdd carries the lane's current, the transmitter's reference is the noisy node, and the n leg's
    skew ladder feeds its channel."""
    text = lane_noise.bench_lines(0.7)
    lines = [line.split() for line in text.splitlines() if line and line[0] not in "*+"]
    sources = [w for w in lines if w[0][0] in "VvBb"]
    assert [w[0] for w in sources] == ["Bboard", "Vdd", "Btxcm"]
    assert all("vdd" not in w[1:3] for w in sources)
    assert ["Lpkg", "vdd_pkg", "vdd"] == lines[[w[0] for w in lines].index("Lpkg")][:3]
    # the ammeter's + node toward the lane (as the quiet lane's Vdd vdd 0): i(vdd) < 0 for the
    # current drawn, so the energy reads with the quiet lane's sign
    assert lines[[w[0] for w in lines].index("Vdd")][:4] == ["Vdd", "vdd_board", "vdd_src", "0"]
    assert any(w[0].startswith("Lskew") and w[2] == "txn_skew" for w in lines)


def test_noisy_lane_runs_at_one_corner():
    assert lane_deck.NOISY_CORNER in ("tt", "ss", "ff")
