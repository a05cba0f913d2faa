"""The slicer's measurement (benches/blocks/slicer.py measure_slicer): decisions that are no
decision, and thresholds outside the bisection's span, are refused."""

import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

from benches.blocks import slicer  # noqa: E402
from benches import spice_run  # noqa: E402

RUN = spice_run.Run("tt", pathlib.Path("/tmp"), None, None, 0.7, 25.0, {"cwire": 1.5e-16})


def test_decision_reads_q_against_qb():
    """q above qb is a 1, below a 0."""
    t = np.array([0.0, 1e-9])
    data = {"time": t, "v(q0)": np.array([0.0, 0.7]), "v(qb0)": np.array([0.7, 0.0])}
    assert slicer._decision(RUN, data, 0, 1e-9) is True
    assert slicer._decision(RUN, data, 0, 0.0) is False


def test_undecided_latch_raises_bench_error():
    """q and qb near each other at the read time are no decision: BenchError."""
    t = np.array([0.0, 1e-9])
    data = {"time": t, "v(q0)": np.array([0.36, 0.36]), "v(qb0)": np.array([0.34, 0.34])}
    with pytest.raises(spice_run.BenchError):
        slicer._decision(RUN, data, 0, 0.5e-9)


def test_threshold_outside_the_span_raises_bench_error(monkeypatch):
    """A slicer that decides 1 at every input (its threshold far below the span) is refused,
    not reported at the span's edge."""
    def always_one(run, name, units, t_stop_s, count):
        t = np.linspace(0, t_stop_s, 200)
        clk = np.where(t > 30e-12, 0.7, 0.0)
        data = {"time": t, "v(clk)": clk}
        for k in range(count):
            data[f"v(q{k})"] = np.full(t.size, 0.7)
            data[f"v(qb{k})"] = np.zeros(t.size)
        return data
    monkeypatch.setattr(slicer, "_run", always_one)
    with pytest.raises(spice_run.BenchError):
        slicer.slicer_thresholds(RUN, 0.5)


def test_late_clock_raises_bench_error(monkeypatch):
    """A clock that rises too late to read the decision within the run is a BenchError."""
    def late(run, name, units, t_stop_s, count):
        t = np.linspace(0, t_stop_s, 200)
        data = {"time": t, "v(clk)": np.where(t > t_stop_s - 5e-12, 0.7, 0.0)}
        for k in range(count):
            data[f"v(q{k})"] = np.full(t.size, 0.7)
            data[f"v(qb{k})"] = np.zeros(t.size)
        return data
    monkeypatch.setattr(slicer, "_run", late)
    with pytest.raises(spice_run.BenchError):
        slicer.slicer_thresholds(RUN, 0.5)
