"""Tests of model/cdr.py: the PLL's linear loop, the rotator's law, the bang-bang CDR."""

import json
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import cdr  # noqa: E402

EXAMPLE = ROOT / "tests" / "cases" / "blocks_example.json"
LSB_S = 1e-9 / 256


@pytest.fixture()
def blocks():
    return json.loads(EXAMPLE.read_text())


def test_pll_matches_the_loop_filter_header(blocks):
    """Guards [P1-P4] against circuits/loop_filter.sp: R1 2.7k, C1 3.7p, C2 0.23p, Kpd 12.7 uA/rad,
    Kvco 8 GHz/V give a closed-loop -3 dB at 98 MHz with 1.5 dB of peaking."""
    blocks["rotator"]["icp_a_per_s"] = 12.7e-6 * 2 * math.pi * 1e9
    f3, peak = cdr.pll_bandwidth(blocks, kvco=8e9)
    assert f3 == pytest.approx(98e6, rel=0.05, abs=0)
    assert peak == pytest.approx(1.5, abs=0.2)


def test_pll_second_order_bandwidth(blocks):
    """Guards the state form against the textbook type-II loop (Gardner 1980): with C2 << C1,
    wn^2 = Icp Kv / C1 and 2 zeta wn = Icp Kv R1; at zeta = 1/sqrt(2) the -3 dB point is
    sqrt(2 + sqrt 5) fn = 2.058 fn."""
    kv = 8e9 / 4e9
    icp = blocks["rotator"]["icp_a_per_s"]
    fn = 20e6
    wn = 2 * math.pi * fn
    c1 = icp * kv / wn ** 2
    r1 = 2 * (1 / math.sqrt(2)) * wn / (icp * kv)
    blocks["loop_filter"].update({"r1_ohm": r1, "c1_f": c1, "c2_f": c1 * 1e-5})
    f3, _ = cdr.pll_bandwidth(blocks, kvco=8e9)
    assert f3 == pytest.approx(2.058 * fn, rel=0.02, abs=0)


def test_pll_step_cross_check(blocks):
    """Guards pll_step_check: the record's step (the plant's nonlinear loop in the example)
    and the linear model agree; a doubled C1 would not."""
    check = cdr.pll_step_check(blocks)
    assert check["rms_difference_s"] < 0.1e-12
    assert check["overshoot_model_s"] == pytest.approx(check["overshoot_measured_s"], rel=0.1, abs=0)
    blocks["loop_filter"]["c1_f"] *= 2
    assert cdr.pll_step_check(blocks)["rms_difference_s"] > 0.3e-12


def test_rotator_law(blocks):
    """Guards the unwrapping of ref_after_c0_s: 256 codes span one reference period, rising by
    one LSB a code, and the example's 0.3 LSB INL is read back."""
    lead = cdr.rotator_lead_s(blocks)
    assert lead.size == 256
    assert np.all(np.diff(lead) > 0)
    assert (lead[-1] - lead[0]) == pytest.approx(255 * LSB_S, rel=0.01, abs=0)
    inl, dnl = cdr.rotator_linearity(blocks)
    assert inl == pytest.approx(0.3, abs=0.05)
    assert dnl < 0.1


def test_lock_point_and_kvco(blocks):
    """Guards lock_point: the example's code 11 reaches 4 GHz at 0.345 V with about 8 GHz/V."""
    band, vctl, kvco = cdr.lock_point(blocks)
    assert band == 11
    assert vctl == pytest.approx(0.345, abs=0.005)
    assert kvco == pytest.approx(7.8e9, rel=0.05, abs=0)
    blocks["ring"]["f_hz"] = [[f * 0.2 for f in row] for row in blocks["ring"]["f_hz"]]
    with pytest.raises(ValueError, match="no band"):
        cdr.lock_point(blocks)


def _din(levels, edges):
    """din of one 2 GHz cycle from four levels and four edge bits (thermometer lo mid hi)."""
    word = 0
    for u, (a, e) in enumerate(zip(levels, edges)):
        count = {-3: 0, -1: 1, 1: 2, 3: 3}[a]
        bits = [1 if count > s else 0 for s in range(3)] + [e]
        for s, bit in enumerate(bits):
            word |= bit << (4 * u + s)
    return word


def test_vote_sign_late_and_early():
    """Guards [C1, C2, C4]: an edge equal to the new data is late and raises the code (clocks
    earlier); an edge equal to the old data is early and lowers it; asymmetric transitions do
    not vote in the 'symmetric' mode."""
    gains = cdr.CdrGains(kp_lsb=4096, ki_lsb=0, decimation_words=1, latency_words=0)
    levels = [3, -3, 1, -1]                      # symmetric transitions 3->-3, -3->... (-3->1 is not)
    late = [0, 1, 0, 1]                          # e_n = sign(a_{n+1}): after 3 comes -3 -> edge 0
    early = [1, 0, 1, 0]
    up = cdr.CdrLogic(gains, code=100)
    down = cdr.CdrLogic(gains, code=100)
    for _ in range(8):                           # two words
        up.cycle(_din(levels, late))
        down.cycle(_din(levels, early))
    assert up.code == 102 and down.code == 98
    skew = cdr.CdrLogic(gains, code=100)
    for _ in range(8):
        skew.cycle(_din([-3, 1, -3, 1], [0, 1, 0, 1]))   # no a -> -a transition: no vote
    assert skew.code == 100


def test_frequency_offset_direction(blocks):
    """Guards the sign of the ppm: a fast reference (+100 ppm) makes the code fall, a slow one
    rise, by about ppm 1e-6 of the time in LSBs, with no error."""
    for ppm, sign in ((100.0, -1), (-100.0, 1)):
        r = cdr.simulate(blocks, n_words=4000, ppm=ppm, seed=3)
        codes = np.unwrap(r["code"] * 2 * np.pi / 256) * 256 / (2 * np.pi)
        drift_codes = codes[-1] - codes[1000]
        expected_codes = -ppm * 1e-6 * (len(codes) - 1 - 1000) * 16 * 125e-12 / LSB_S   # about -+49
        assert drift_codes == pytest.approx(expected_codes, abs=3)
        assert math.copysign(1, drift_codes) == sign
        assert r["errors"] == 0


def test_bang_bang_jitter_transfer_bandwidth(blocks):
    """Guards the jitter-transfer run against the slew-limited bang-bang loop: with no noise,
    no integral path and no latency the -3 dB point of a sinusoid of amplitude A is
    2 SR / (pi^2 A / sqrt 2) = 0.2866 SR / A, SR = Kp LSB / (D words) (fundamental of the
    triangle the slewing loop makes). Kp 0.75 code, D 8: 8.4 MHz at 0.1 UIpp."""
    gains = cdr.CdrGains(kp_lsb=3072, ki_lsb=0, latency_words=0)
    sr = 0.75 * LSB_S / (8 * 16 * 125e-12)
    expected = 0.2866 * sr / (0.05 * 125e-12)
    f, g, bw, pk = cdr.jitter_transfer(blocks, gains, f_hz=np.array([2e6, 4e6, 6e6, 8e6, 11e6, 16e6, 24e6]),
                                       min_words=6000, settle_words=1000, ppm=0.0, noise_vrms=0.0)
    assert bw == pytest.approx(expected, rel=0.2, abs=0)
    assert abs(g[0]) < 0.5 and pk < 1.0


def test_jitter_tolerance_monotone_in_the_window(blocks):
    """Guards tolerance_run: a small jitter passes, a jitter of several UI fails, and a narrower
    timing window cannot tolerate more."""
    gains = cdr.CdrGains()
    window = (-25e-12, 25e-12)
    assert cdr.tolerance_run(blocks, gains, 0.1, 500e3, window, periods=2)[0]
    assert not cdr.tolerance_run(blocks, gains, 5.0, 500e3, window, periods=2)[0]
    wide = cdr.jitter_tolerance_uipp(blocks, gains=gains, window_s=window, steps=4, periods=2)
    narrow = cdr.jitter_tolerance_uipp(blocks, gains=gains, window_s=(-12e-12, 12e-12), steps=4, periods=2)
    assert narrow < wide


def test_bad_gains_fail_clearly():
    """Guards CdrGains.check: decimation past 8 words (specification) and unknown modes."""
    with pytest.raises(ValueError, match="decimation_words"):
        cdr.CdrGains(decimation_words=16).check()
    with pytest.raises(ValueError, match="transitions"):
        cdr.CdrGains(transitions="all").check()
    with pytest.raises(ValueError, match="kp_lsb"):
        cdr.CdrGains(kp_lsb=1.5).check()
