"""The front end's record at every boost code on any host channel: the Wiener fit
(benches/wave.py fit_wiener_pulse, model/pulse.py [S]), measure_front_end's record with its boosts,
blocks_on_channel, and their refusals."""

import copy
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

from benches.blocks import common  # noqa: E402
from benches.blocks import front_end  # noqa: E402
from benches import spice_run  # noqa: E402
from benches import wave  # noqa: E402
from model import example, pulse as model_pulse  # noqa: E402
from model.blocks import validate  # noqa: E402

UI = 125e-12
LEVELS = np.asarray(wave.pam4_symbols(front_end.SEED, front_end.SYMBOLS), float)


def _known_pulse(t_s, peak_v=0.07):
    """A made-up pulse (V per unit level): zero before 0.4 ns, a main cursor near 0.55 ns, a
    negative post-cursor and a slow tail."""
    x = np.asarray(t_s)
    main = peak_v * np.exp(-((x - 0.55e-9) / 40e-12) ** 2)
    post = -0.17 * peak_v * np.exp(-((x - 0.70e-9) / 60e-12) ** 2)
    tail = np.where(x > 0.45e-9, 0.06 * peak_v * np.exp(-(x - 0.45e-9) / 0.25e-9) * (1 - np.exp(-(x - 0.45e-9) / 50e-12)), 0.0)
    return np.where(x > 0.4e-9, main + post + tail, 0.0)


def _received(compress_per_v2, dc_v=0.002, peak_v=0.07, levels=LEVELS):
    """v = dc + g(x), g(x) = x + c x^3 [S], x the linear sum of the known pulse; 1 ps grid."""
    launch = front_end.launch_mid_s(levels.size)
    t = np.arange(0, launch[-1] + 2e-9, 1e-12)
    x = np.zeros(t.size)
    for n, level in enumerate(levels):
        x += level * _known_pulse(t - launch[n], peak_v)
    return t, dc_v + x + compress_per_v2 * x ** 3


@pytest.mark.parametrize("c_per_v2", [-1.0, -0.4, 0.0])
def test_wiener_fit_recovers_a_known_compression(c_per_v2):
    """[S]: a waveform made by a known pulse behind g(x) = x + c x^3 gives back c, the pulse and the
    offset, with a residual far below the linear fit's."""
    t, v = _received(c_per_v2)
    fit = front_end.wiener_figures(t, v, LEVELS)
    pulse, t0_s, dc_v, c, rms_v, held = (fit[key] for key in ("pulse_v", "t0_s", "dc_v", "compress_per_v2", "fit_rms_v", "held_fraction"))
    grid = t0_s + np.arange(pulse.size) * front_end.DT_S
    assert c == pytest.approx(c_per_v2, abs=0.01 * max(1.0, abs(c_per_v2)))
    assert np.max(np.abs(pulse - _known_pulse(grid))) < 2e-4
    assert dc_v == pytest.approx(0.002, abs=1e-4)
    assert rms_v < 1e-4
    assert held == 0.0
    if c_per_v2 == -1.0:
        _, _, _, rms_linear_v = front_end.pulse_figures(t, v, LEVELS)
        assert rms_linear_v > 10 * rms_v


def test_wiener_fit_refuses_a_cubic_that_turns_inside_the_swing():
    """A compression that turns over inside the swing (g(x) = x - 4 x^3 on a swing past x_turn =
    0.29 V: a larger input gives a smaller output) is refused, never recorded as a Wiener model."""
    t, v = _received(-4.0, peak_v=0.11)
    with pytest.raises(spice_run.BenchError, match="Wiener pulse fit"):
        front_end.wiener_figures(t, v, LEVELS)


def test_wiener_fit_refuses_too_few_passes_and_a_short_waveform():
    """Two passes are the least that judge convergence; a waveform that ends before the last
    launch + t0 leaves the fit window uncovered."""
    t, v = _received(-0.5)
    launch = front_end.launch_mid_s(LEVELS.size)
    with pytest.raises(ValueError, match="min_passes"):
        wave.fit_wiener_pulse(t, v, launch, LEVELS, 0.2e-9, 1e-12, 2500, min_passes=1)
    keep = t < launch[-1]
    with pytest.raises(ValueError, match="fit window"):
        wave.fit_wiener_pulse(t[keep], v[keep], launch, LEVELS, 0.2e-9, 1e-12, 2500)


def _fake_run(tmp_path):
    return spice_run.Run("tt", tmp_path, tmp_path / "h", tmp_path / "n", 0.7, 25.0, {"cwire": 1.5e-16})


def _fake_decks(monkeypatch, calls):
    """measure_front_end without ngspice: a made-up waveform per code (compression growing with
    the code), a fixed slicer capacitance and noise."""
    monkeypatch.setattr(front_end, "slicer_input_capacitance", lambda run, cm_v=0.5: (2e-16, {"low": 1e-16, "high": 3e-16}))
    monkeypatch.setattr(front_end, "noise_run", lambda run, c_load_f: (0.5e-3, 0.5e-3))

    def fake_pulse_run(run, c_load_f, symbols=front_end.SYMBOLS, name="fe_pulse", channel="bench", boost_code=2):
        calls.append((name, channel, boost_code))
        front_end.channel_subckt(channel)
        t, v = _received(-0.3 * boost_code, peak_v=0.05 + 0.01 * boost_code)
        return {"time": t, "v(sp)": 0.5 + v / 2, "v(sn)": 0.5 - v / 2}, LEVELS

    monkeypatch.setattr(front_end, "pulse_run", fake_pulse_run)


def test_measure_front_end_records_every_code(tmp_path, monkeypatch):
    """The record's top level is the default code's, boosts hold codes 0..3 (each its own deck,
    fe_pulse_b<N>), and the record validates with the model's checks (model/blocks.py _boosts);
    model/pulse.py reads each code's pulse and compression."""
    calls = []
    _fake_decks(monkeypatch, calls)
    record = front_end.measure_front_end(_fake_run(tmp_path), channel="ch4db")
    assert sorted(calls) == [(f"fe_pulse_b{code}", "ch4db", code) for code in range(4)]
    assert record["channel"] == "ch4db" and record["boost_code"] == common.BOOST_DEFAULT_CODE == 2
    assert [b["boost_code"] for b in record["boosts"]] == [0, 1, 2, 3]
    top = record["boosts"][2]
    assert record["pulse_v"] == top["pulse_v"] and record["compress_per_v2"] == top["compress_per_v2"]
    blocks = validate(dict(example.make_blocks(), front_end=record))
    for code in range(4):
        pulse = model_pulse.Pulse(blocks, boost_code=code)
        assert pulse.compress_per_v2 == pytest.approx(-0.3 * code, abs=0.01)
        assert max(pulse.pulse_v) == pytest.approx(max(_known_pulse(pulse.t_pulse_s, 0.05 + 0.01 * code)), rel=0.01)


def test_a_boost_record_at_code_0_validates():
    """model/blocks.py BOOST_RECORD: boost_code 0 is a code (the kind "int" once refused it as not
    positive), a code of 4 or a repeated code is refused."""
    blocks = example.make_blocks()
    fe = blocks["front_end"]
    boost = {"boost_code": 0, "t0_s": fe["t0_s"], "pulse_v": fe["pulse_v"], "dc_v": 0.0, "fit_rms_v": 1e-3,
             "compress_per_v2": -0.4}
    fe.update(boost_code=2, compress_per_v2=-0.8, boosts=[boost])
    validate(blocks)
    for bad in (dict(boost, boost_code=4), dict(boost, boost_code=-1)):
        broken = copy.deepcopy(blocks)
        broken["front_end"]["boosts"] = [bad]
        with pytest.raises(ValueError, match="boost_code"):
            validate(broken)
    broken = copy.deepcopy(blocks)
    broken["front_end"]["boosts"] = [boost, boost]
    with pytest.raises(ValueError, match="new code"):
        validate(broken)


def test_unknown_channel_and_boost_code_are_refused_before_any_deck(tmp_path, monkeypatch):
    """An unknown host channel or boost code is a BenchError naming it, before ngspice runs."""
    def no_simulation(*args, **kwargs):
        raise AssertionError("no deck may run")

    monkeypatch.setattr(spice_run, "simulate", no_simulation)
    run = _fake_run(tmp_path)
    with pytest.raises(spice_run.BenchError, match="unknown host channel 'ch3db'"):
        front_end.measure_front_end(run, channel="ch3db")
    with pytest.raises(spice_run.BenchError, match="unknown host channel"):
        front_end.blocks_on_channel(run, example.make_blocks(), "ch12db")
    with pytest.raises(spice_run.BenchError, match="boost code 4"):
        front_end.pulse_run(run, 1e-15, boost_code=4)
    with pytest.raises(spice_run.BenchError, match="boost code"):
        front_end.pulse_run(run, 1e-15, channel="ch2db", boost_code=-1)


def test_blocks_on_channel_drops_the_drift_and_says_so(tmp_path, monkeypatch):
    """The copy holds the front end measured on the channel, the record's other blocks unchanged,
    no drift record (its pulses are the bench channel's) and a note saying so; the original is
    untouched."""
    _fake_decks(monkeypatch, [])
    blocks = example.make_blocks()
    blocks["drift"] = {"placeholder": True}
    copied = front_end.blocks_on_channel(_fake_run(tmp_path), blocks, "ch2db")
    assert copied["front_end"]["channel"] == "ch2db"
    assert "drift" not in copied and copied["channel_note"] == front_end.DRIFT_NOTE
    assert copied["slicer"] == blocks["slicer"] and "drift" in blocks and "channel" not in blocks["front_end"]
    validate(copied)
    plain = front_end.blocks_on_channel(_fake_run(tmp_path), example.make_blocks(), "ch10db")
    assert "channel_note" not in plain
