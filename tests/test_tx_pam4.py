"""Tests of the bench transmitter stimulus/tx_pam4.py (PRBS7 Gray PAM4)."""

import pathlib
import re

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
from stimulus import tx_pam4  # noqa: E402
from benches.spice_run import dev_run, figures, simulate  # noqa: E402


def test_prbs7_bit_period_is_127():
    """Guards the polynomial x^7 + x^6 + 1: the bit stream repeats after 127 bits and not sooner."""
    stream = tx_pam4.bits("lane_default", 3 * 127)
    assert stream[127:] == stream[:-127]
    assert len(set(stream[:127])) == 2          # period 1 (the only divisor of 127 below it) ruled out
    assert sum(stream[:127]) == 64               # an m-sequence of length 127 holds 64 ones


def test_prbs7_recurrence():
    """Guards the tap choice: b[n] = b[n-7] xor b[n-6] (taps 7 and 6)."""
    stream = tx_pam4.bits("all_ones", 300)
    assert all(stream[n] == stream[n - 7] ^ stream[n - 6] for n in range(7, 300))


def test_every_nonzero_state_once():
    """Guards the maximal length: every non-zero 7-bit state appears exactly once a period."""
    for name, seed in tx_pam4.SEEDS.items():
        states = tx_pam4.prbs7_states(seed, 127)
        assert sorted(states) == list(range(1, 128)), name


def test_symbol_period_is_127():
    """Guards the pairing of bits: with bits taken in pairs the PAM4 sequence repeats after 127 symbols."""
    levels = tx_pam4.symbols("lane_default", 3 * 127)
    assert levels[127:] == levels[:-127]
    assert len(set(levels[:127])) == 4
    counts = {level: levels[:127].count(level) for level in (-3, -1, 1, 3)}
    assert counts == {-3: 31, -1: 32, 1: 32, 3: 32}   # all 2-bit windows of the m-sequence, 00 once less


def test_gray_map():
    """Guards the logic's Gray map: levels -3 -1 +1 +3 = 00 01 11 10, MSB first."""
    assert tx_pam4.GRAY == {(0, 0): -3, (0, 1): -1, (1, 1): 1, (1, 0): 3}
    stream = tx_pam4.bits("model_check", 2 * 200)
    levels = tx_pam4.symbols("model_check", 200)
    for n, level in enumerate(levels):
        assert tx_pam4.GRAY[(stream[2 * n], stream[2 * n + 1])] == level
    # neighbouring levels differ in one bit (Gray)
    code = {level: bits for bits, level in tx_pam4.GRAY.items()}
    for low, high in ((-3, -1), (-1, 1), (1, 3)):
        assert sum(a != b for a, b in zip(code[low], code[high])) == 1


def test_refuses_zero_seed(monkeypatch):
    """Guards against a zero seed, which would lock the register at zero."""
    monkeypatch.setitem(tx_pam4.SEEDS, "zero", 0)
    with pytest.raises(ValueError, match="zero"):
        tx_pam4.symbols("zero", 127)
    with pytest.raises(ValueError, match="non-zero"):
        tx_pam4.prbs7_states(0, 10)


def test_refuses_unknown_seed_name():
    """Guards the named seeds: a name not in SEEDS is refused and named."""
    with pytest.raises(ValueError, match="unknown seed name 'nokit_seed'"):
        tx_pam4.symbols("nokit_seed", 127)


def test_refuses_counts_under_127(tmp_path):
    """Guards the least run of one PRBS7 period: 126 symbols or bits are refused."""
    with pytest.raises(ValueError, match="symbol count 126 is under 127"):
        tx_pam4.symbols("lane_default", 126)
    with pytest.raises(ValueError, match="bit count 100 is under 127"):
        tx_pam4.bits("lane_default", 100)
    with pytest.raises(ValueError, match="under 127"):
        tx_pam4.write_subckt(tmp_path / "tx.sp", "lane_default", 10)
    assert len(tx_pam4.symbols("lane_default", 127)) == 127


def test_launch_times():
    """Guards the alignment API: symbol n launches at t_first + n * 125 ps; its centre 75 ps later."""
    assert tx_pam4.launch_time_s(0, 1e-9) == pytest.approx(1e-9)
    assert tx_pam4.launch_time_s(8, 1e-9) - tx_pam4.launch_time_s(0, 1e-9) == pytest.approx(1e-9)
    assert tx_pam4.center_time_s(0, 1e-9) == pytest.approx(1e-9 + 12.5e-12 + 62.5e-12)
    with pytest.raises(ValueError):
        tx_pam4.launch_time_s(-1)


def _pwl(text, source):
    body = text.split(source)[1].split("+ )")[0]
    numbers = re.findall(r"([-\d.]+)p\s+([-\d.]+)", body)
    return [(float(t) * 1e-12, float(v)) for t, v in numbers]


def test_pwl_breakpoints_and_levels(tmp_path):
    """Guards the PWL form: a breakpoint at every symbol boundary, 25 ps edges, Thevenin +-300/+-100 mV a side."""
    path = tmp_path / "tx.sp"
    levels = tx_pam4.write_subckt(path, "lane_default", 127, t_first_s=0.5e-9)
    text = path.read_text()
    assert ".subckt tx_pam4 outp outn vss" in text and "Rp srcp outp 50" in text and "Cp outp vss 150f" in text
    points_p, points_n = _pwl(text, "Vp srcp vss PWL("), _pwl(text, "Vn srcn vss PWL(")
    times = [t for t, _ in points_p]
    assert all(b >= a for a, b in zip(times, times[1:]))
    for n in range(128):
        assert any(abs(t - (0.5e-9 + n * 125e-12)) < 1e-16 for t in times), n
    for n, level in enumerate(levels):
        t_top = 0.5e-9 + n * 125e-12 + 25e-12
        vp = [v for t, v in points_p if abs(t - t_top) < 1e-16]
        vn = [v for t, v in points_n if abs(t - t_top) < 1e-16]
        assert vp == [pytest.approx(0.45 + 0.1 * level)] and vn == [pytest.approx(0.45 - 0.1 * level)]


def test_levels_into_matched_load(tmp_path):
    """Guards the meaning of 600 mVppd: -300 -100 +100 +300 mV differential into 50 ohm a side (ngspice)."""
    run = dev_run("tt", tmp_path, [])
    levels = tx_pam4.write_subckt(tmp_path / "tx.sp", "lane_default", 127, t_first_s=0.2e-9)
    centres = [tx_pam4.center_time_s(n, 0.2e-9) for n in range(127)]
    body = (f'.include "{tmp_path / "tx.sp"}"\nXtx p n 0 tx_pam4\nRp p cm 50\nRn n cm 50\nVcm cm 0 dc 0.45\n'
            ".control\ntran 1p 16.2n 0 1p\nlet vd = v(p) - v(n)\nwrdata tx_levels.dat vd\n"
            "let points = length(time)\necho points = $&points\n.endc\n")
    figures(simulate(run, "tx_levels", body), ["points"])
    data = np.loadtxt(tmp_path / "tx_levels.dat")
    sampled = np.interp(centres, data[:, 0], data[:, 1])
    assert np.allclose(sampled, 0.1 * np.array(levels), atol=1e-3)
    assert sampled.max() - sampled.min() == pytest.approx(0.600, abs=2e-3)


def test_baseline_wander_figure():
    """Guards the running-sum figure quoted in rx_ac_coupling.sp (|S| <= 49 over 1270 symbols, lane_default)."""
    assert tx_pam4.running_sum_max("lane_default", 1270) == 49
