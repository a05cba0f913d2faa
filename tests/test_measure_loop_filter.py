"""The loop filter's measurement (benches/blocks/loop_filter.py): the R1 C1 || C2 fit and its refusals."""

import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

from benches.blocks import loop_filter  # noqa: E402
from benches import spice_run  # noqa: E402


def test_fit_recovers_known_rc():
    """The fit of an exact impedance gives back R1, C1 and C2."""
    f = np.logspace(5, 10, 51)
    z = loop_filter.impedance(2.7e3, 3.7e-12, 0.23e-12, f)
    r1, c1, c2, leak, worst = loop_filter.fit_rc(f, z)
    assert r1 == pytest.approx(2.7e3, rel=1e-4)
    assert c1 == pytest.approx(3.7e-12, rel=1e-4)
    assert c2 == pytest.approx(0.23e-12, rel=1e-4)
    assert worst < 1e-6


def test_fit_recovers_known_rc_with_a_leak():
    """A leak of 2 Mohm (the off switches at 105 C) is fitted apart from R1, C1 and C2."""
    f = np.logspace(5, 10, 51)
    z = loop_filter.impedance(3.1e3, 4.3e-12, 0.27e-12, f, 2e6)
    r1, c1, c2, leak, worst = loop_filter.fit_rc(f, z)
    assert (r1, c1, c2, leak) == pytest.approx((3.1e3, 4.3e-12, 0.27e-12, 2e6), rel=1e-3)
    assert worst < 1e-5


def test_fit_refuses_no_capacitor():
    """A flat (resistive) impedance is no loop filter."""
    f = np.logspace(5, 10, 51)
    with pytest.raises(ValueError):
        loop_filter.fit_rc(f, np.full(f.size, 1e3 + 0j))


def _fake(tmp_path, monkeypatch, preset_log):
    run = spice_run.Run("tt", tmp_path, tmp_path / "h", tmp_path / "n", 0.7, 25.0, {"cwire": 1.5e-16})

    def fake_simulate(run_, name, body):
        if name == "lf_ac":
            f = np.logspace(5, 10, 51)
            z = loop_filter.impedance(2.7e3, 3.7e-12, 0.23e-12, f)
            (run_.folder / "lf_ac.dat").write_text(" frequency zr zi\n" + "".join(
                f" {a:.9e} {b.real:.9e} {b.imag:.9e}\n" for a, b in zip(f, z)))
            return ""
        return preset_log

    monkeypatch.setattr(spice_run, "simulate", fake_simulate)
    return run


def test_record_from_a_run(tmp_path, monkeypatch):
    """The record holds exactly the interface's keys, from the run's impedance and preset."""
    run = _fake(tmp_path, monkeypatch, "preset_v = 0.3535\n")
    record = loop_filter.measure_loop_filter(run)
    assert set(record) == {"r1_ohm", "c1_f", "c2_f", "preset_v"}
    assert record["preset_v"] == pytest.approx(0.3535)
    assert record["c2_f"] == pytest.approx(0.23e-12, rel=1e-3)


def test_missing_preset_raises_bench_error(tmp_path, monkeypatch):
    """A preset run whose log lacks preset_v is a BenchError, never a made-up preset."""
    run = _fake(tmp_path, monkeypatch, "Error: no convergence\n")
    with pytest.raises(spice_run.BenchError):
        loop_filter.measure_loop_filter(run)
