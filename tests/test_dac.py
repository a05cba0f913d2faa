"""Tests of the pure functions of benches/blocks/dac.py (the DAC design check); no ngspice run."""

import pathlib

import numpy as np
import pytest

from benches.blocks import dac  # noqa: E402
from benches import spice_run as sr  # noqa: E402


def test_gray_walks_every_code_one_bit_at_a_time():
    """Guards the sweep order: each code is visited once and successive codes differ in one bit."""
    codes = [dac.gray(i) for i in range(256)]
    assert sorted(codes) == list(range(256))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(codes, codes[1:]))


def test_gray_rejects_negative_index():
    """Guards bad input: a negative sweep index raises ValueError."""
    with pytest.raises(ValueError):
        dac.gray(-1)


def test_sweep_rows_maps_codes_to_integer_points():
    """Guards the read-back: the row of code gray(i) is the point where the sweep variable equals i."""
    bits = 3
    x = np.arange((2 ** bits - 1) * dac.SUBSTEPS + 1) / dac.SUBSTEPS
    rows = dac.sweep_rows(x, bits)
    for i in range(2 ** bits):
        assert rows[dac.gray(i)] == i * dac.SUBSTEPS


def test_sweep_rows_rejects_a_short_sweep():
    """Guards against a truncated ngspice table being read as a transfer."""
    with pytest.raises(sr.BenchError):
        dac.sweep_rows(np.arange(10) / dac.SUBSTEPS, 3)


def test_linearity_of_an_ideal_and_a_bent_transfer():
    """Guards INL/DNL: a straight line has none; one wide step shows as DNL and as INL."""
    inl, dnl, lsb = dac.linearity(2.0 * np.arange(16) + 5.0)
    assert lsb == pytest.approx(2.0)
    assert np.max(np.abs(inl)) < 1e-9 and np.max(np.abs(dnl)) < 1e-9
    y = np.arange(16, dtype=float)
    y[8:] += 1.0                     # one step of 2 LSB at 7 -> 8
    inl, dnl, _ = dac.linearity(y)
    assert np.argmax(dnl) == 7 and dnl[7] > 0.8


def test_linearity_rejects_flat_or_short_input():
    """Guards bad input: too few codes or a flat transfer raise ValueError."""
    with pytest.raises(ValueError):
        dac.linearity([1.0, 2.0])
    with pytest.raises(ValueError):
        dac.linearity(np.zeros(8))


def test_nonmonotonic_counts_flat_and_falling_steps():
    """Guards the monotonicity count: zero and negative steps count for a rising transfer."""
    assert dac.nonmonotonic([0, 1, 2, 3]) == 0
    assert dac.nonmonotonic([0, 1, 1, 0.5, 2]) == 2
    assert dac.nonmonotonic([3, 2, 2, 1], rising=False) == 1


def test_mismatch_copy_sets_delvtrand_on_every_device_line():
    """Guards the mismatch draw: every transistor line of the renamed copy gets its own delvtrand,
    other lines are untouched, and the same seed gives the same draw."""
    body = (".subckt cell a b vdd vss\nN1 a b vss vss nmos_lvt nfin=1 asej=1e-15\n"
            "N2 b a vdd vdd pmos_lvt nfin=2\nR1 a b {1k*rscale}\n.ends cell")
    one = dac.mismatch_copy(body, "cell", "mm01", np.random.default_rng(1), 0.01)
    two = dac.mismatch_copy(body, "cell", "mm01", np.random.default_rng(1), 0.01)
    assert one == two
    assert ".subckt cell_mm01 " in one and ".ends cell_mm01" in one
    lines = [line for line in one.split("\n") if line.startswith("N")]
    assert len(lines) == 2 and all("delvtrand=" in line for line in lines)
    assert "R1 a b {1k*rscale}" in one


def test_mismatch_copy_refuses_a_cell_without_devices():
    """Guards against a silent pass: a copy with no transistor to draw for is an error."""
    with pytest.raises(sr.BenchError):
        dac.mismatch_copy(".subckt cell a b\nR1 a b 1k\n.ends cell", "cell", "mm01", np.random.default_rng(1), 0.01)


def test_seed_names_are_fixed_and_counted():
    """Guards the seed list: fixed integers 1 ... N with fixed names; zero or fewer is refused."""
    assert dac.seed_names(3) == [("mm01", 1), ("mm02", 2), ("mm03", 3)]
    with pytest.raises(ValueError):
        dac.seed_names(0)


def test_product_dacs_have_their_ports_and_junction_areas():
    """Guards the circuit files: the blocks page's ports in order, and every transistor line with
    nfin and the four junction parameters."""
    root = pathlib.Path(__file__).resolve().parents[1] / "circuits"
    for cell, ports in (("thr_dac", dac.THR_PORTS), ("cp_dac", dac.CP_PORTS)):
        body = dac.subckt_text(root / f"{cell}.sp", cell)
        assert body.split("\n")[0].split()[2:] == ports
        for line in dac.device_lines(body):
            for word in ("nfin=", "asej=", "adej=", "psej=", "pdej="):
                assert word in line, f"{cell}: {line} lacks {word}"
