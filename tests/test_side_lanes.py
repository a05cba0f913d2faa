"""Bench model's and bench lane's side runs (benches/host_channels.py): the best-phase offsets of a
host channel's training at its trained boost code, and the side lanes' aggregate figures."""

import json
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "parts"))
sys.path.insert(0, str(ROOT))

import host_channels  # noqa: E402
import spice_run as sr  # noqa: E402


def _record(channel):
    return json.loads((ROOT / "tests" / "cases" / f"blocks_tt_boosts_{channel}.json").read_text())


@pytest.mark.parametrize("channel, code", [("ch2db", 0), ("bench", 1), ("ch10db", 1), ("ch10db", 3), ("bench", 2)])
def test_best_phase_offsets_take_the_plants_own_lock_point(channel, code):
    """The plant measures its sampling_phase_s from its own lock point, the top-level pulse's
    (model/plant.py Plant.t_lock_s, whatever code it plays), so the model's instant at boost code
    b is Plant.t_lock_s + sampling_phase_s, and its offsets are taken against code b's own eye.
    The first form added the phase to code b's own lock point, lock_time_s(Pulse(blocks, b)): on
    these tt records +4.72 ps at code 0 on ch2db, +3.52 / +4.14 ps at code 1 on the bench channel
    and ch10db, -3.60 ps at code 3 on ch10db off (this test failed on it at codes 0, 1 and 3)."""
    from model.plant import Plant
    from model.pulse import Pulse, lock_time_s, open_span, pda_eyes, pda_scan
    blocks = _record(channel)
    t_lock_plant_s = Plant(blocks).t_lock_s
    pulse = Pulse(blocks, boost_code=code)
    t_s, height_v = pda_scan(pulse, span_ui=0.5)
    inner_v = height_v.min(axis=0)
    t_tallest_s = t_s[int(np.argmax(inner_v))]
    first, last = open_span(t_s, inner_v, t_tallest_s)
    for phase_s in (-7e-12, 0.0, 5e-12):
        centre_ps, tallest_ps, at_mv, top_mv = host_channels.best_phase_offsets_ps(blocks, code, phase_s)
        t_sample_s = t_lock_plant_s + phase_s
        assert centre_ps == pytest.approx((t_sample_s - (first + last) / 2) * 1e12, abs=1e-9)
        assert tallest_ps == pytest.approx((t_sample_s - t_tallest_s) * 1e12, abs=1e-9)
        assert at_mv == pytest.approx(float(pda_eyes(pulse, [t_sample_s])[0].min()) * 1e3, abs=1e-9)
        assert top_mv == pytest.approx(float(inner_v.max()) * 1e3)
    # the first form's bias, code b's lock point less the plant's: none at the record's own code
    bias_ps = (lock_time_s(pulse) - t_lock_plant_s) * 1e12
    assert (abs(bias_ps) > 1.5) == (code != 2)

