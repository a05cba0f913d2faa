"""Tests of model/budget.py: the voltage and timing budget and its error-rate estimates."""

import dataclasses
import json
import math
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
from model import budget as bm  # noqa: E402
from model.cdr import CdrGains  # noqa: E402
from test_model_pulse import blocks_with_taps  # noqa: E402

EXAMPLE = ROOT / "tests" / "cases" / "blocks_example.json"
SLICER_NOISE = ROOT / "tests" / "cases" / "slicer_noise_tt.json"   # the slicer's noise keys of a design run
UI = 125e-12
LSB_S = 1e-9 / 256


def test_q_function_at_1e12():
    """Guards [B2]: Q^-1(1e-12) = 7.034 and Q(7.034) = 1e-12 (not the two-sided 7.13)."""
    assert bm.q_inverse(1e-12) == pytest.approx(7.034, abs=0.001)
    assert float(bm.q_function(7.034)) == pytest.approx(1e-12, rel=0.01, abs=0)
    assert bm.log10_q(40.0) < -300


def test_voltage_margin_by_hand():
    """Guards [B1]: M = h/2 - (step/2 + residual) - step/2 - Q sigma with sigma = sqrt(noise^2 +
    fit^2), for a symmetric pulse of known cursors (locks at its peak; h = 2 h0 - 6 S = 0.032 V)."""
    b = blocks_with_taps({-2: -0.004, -1: 0.01, 0: 0.1, 1: 0.01, 2: -0.004})
    b["front_end"].update({"noise_vrms": 1.2e-3, "fit_rms_v": 0.5e-3})
    b["slicer"]["thr_v_per_code"] = 2e-3
    res = bm.budget(b, bm.Assumptions(trim_residual_v=0.4e-3))
    sigma = math.hypot(1.2e-3, 0.5e-3)
    expected_mv = (0.032 / 2 - (1e-3 + 0.4e-3) - 1e-3 - 7.034 * sigma) * 1e3
    assert res["ber1e12_voltage_margin_mv"] == pytest.approx(expected_mv, abs=0.02)


def test_timing_margin_by_hand():
    """Guards [B3-B5] on a triangle pulse (open span +-UI/4 where the opening exceeds zero,
    less where it must exceed 2 (det_v + Q sigma_v): the random voltage term at the error rate's
    Q, the review's find that the span's edges kept no room for it): every deterministic term and
    Q sigma_t come off the nearer end, and the assumed ripple term is (Kvco Vpp/2 / f_ring) /
    (2 pi f_ripple)."""
    b = blocks_with_taps({0: 0.1})
    ass = bm.Assumptions(rj_rms_s=1e-12, vctl_ripple_vpp=10e-3, trim_residual_v=0.0)
    res = bm.budget(b, ass)
    det_v = b["slicer"]["thr_v_per_code"]                      # step/2 + step/2
    required = 2 * (det_v + 7.034 * res["sigma_v"])
    assert res["required_opening_v"] == pytest.approx(required, rel=1e-4, abs=0)
    open_half_s = (UI / 4) * (1 - required / 0.2)              # opening 0.2 - 0.8 |x| / UI >= required
    det = res["deterministic_timing_s"]
    ripple = res["kvco_hz_per_v"] * 5e-3 / 4e9 / (2 * math.pi * 2e9)
    assert det["vctl ripple into phase"] == pytest.approx(ripple, rel=1e-6, abs=0)
    sigma_t = math.hypot(1e-12, res["sigma_supply_s"])
    expected_ui = (open_half_s - sum(det.values()) - 7.034 * sigma_t) / UI
    assert res["ber1e12_timing_margin_ui"] == pytest.approx(expected_ui, abs=0.003)


def test_more_jitter_less_margin():
    """Guards the signs of the random timing terms: more random jitter or supply noise, or a
    larger proportional step, never raises the timing margin."""
    b = json.loads(EXAMPLE.read_text())
    base = bm.budget(b)["ber1e12_timing_margin_ui"]
    assert bm.budget(b, bm.Assumptions(rj_rms_s=2e-12))["ber1e12_timing_margin_ui"] < base
    b2 = json.loads(EXAMPLE.read_text())
    b2["ring"]["df_dvdd_hz_per_v"] *= 3                         # the stated supply noise, a larger gain
    assert bm.budget(b2)["ber1e12_timing_margin_ui"] < base
    big_step = bm.Assumptions(gains=CdrGains(kp_lsb=3 * 4096))
    assert bm.budget(b, big_step)["ber1e12_timing_margin_ui"] < base


def test_supply_jitter_scales_with_noise():
    """Guards [B4]: the supply term is linear in the supply noise and in df/dvdd."""
    b = json.loads(EXAMPLE.read_text())
    one = bm.supply_jitter_rms_s(b, 1e-3, 1e9)
    assert bm.supply_jitter_rms_s(b, 2e-3, 1e9) == pytest.approx(2 * one, rel=1e-9, abs=0)
    b["ring"]["df_dvdd_hz_per_v"] *= 3
    assert bm.supply_jitter_rms_s(b, 1e-3, 1e9) == pytest.approx(3 * one, rel=1e-9, abs=0)


def test_timing_window_and_estimates_text():
    """Guards timing_window_s (what the tolerance run may use) and the printed estimates:
    they name the noise and jitter assumed."""
    b = json.loads(EXAMPLE.read_text())
    lo, hi = bm.timing_window_s(b)
    assert lo < 0 < hi
    text = "\n".join(bm.format_estimates(bm.budget(b)))
    assert "estimate" in text and "ps rms" in text and "mV rms" in text


def test_bad_assumptions_fail_clearly():
    """Guards Assumptions.check: a negative jitter or a BER outside (0, 0.5)."""
    b = json.loads(EXAMPLE.read_text())
    with pytest.raises(ValueError, match="rj_rms_s"):
        bm.budget(b, bm.Assumptions(rj_rms_s=-1e-12))
    with pytest.raises(ValueError, match="ber"):
        bm.budget(b, dataclasses.replace(bm.Assumptions(), ber=0.0))


ROTATOR_CASE = ROOT / "tests" / "cases" / "rotator_codes_tt.json"


def measured_law():
    """A rotator.law record from a real 256-code table: bench rotator's lead table and printed
    figures of the signoff sim run in tests/cases/rotator_codes_tt.json (tt)."""
    case = json.loads(ROTATOR_CASE.read_text())
    printed = case["printed"]
    return {"codes_measured": len(case["zero_phase_s"]), "lead_s": case["zero_phase_s"], "lsb_s": printed["lsb_ps"] * 1e-12,
            "inl_max_lsb": printed["inl_max_lsb"], "dnl_max_lsb": printed["dnl_max_lsb"],
            "nonmonotonic_steps": int(printed["nonmonotonic_steps"])}


def measured_example():
    """The example record with every measured budget key (made-up values of the measured kinds;
    the rotator's law a real one, measured_law)."""
    b = json.loads(EXAMPLE.read_text())
    b["rotator"]["law"] = measured_law()
    b["front_end"]["fit_peak_v"] = 2e-3
    b["front_end"]["tail_v"] = [0.0] * 125 * 20
    b["ring"]["jitter"] = {"kappa2_s": 1e-16, "sigma_period_s": 1.6e-13, "period_s": 250e-12, "noise_a2_per_hz": 4e-23}
    b["pll_step"].update({"vctl_ripple_vpp": 6e-3, "vctl_ripple_hz": 2e9, "vctl_ripple_vs_pp": 6e-13})
    b["slicer"].update(json.loads(SLICER_NOISE.read_text())["slicer"])
    return b


def without_slicer_noise(b):
    """The record b less the slicer's noise keys (those of tests/cases/slicer_noise_tt.json)."""
    for key in json.loads(SLICER_NOISE.read_text())["slicer"]:
        del b["slicer"][key]
    return b


def test_measured_terms_replace_the_assumptions():
    """Guards the measured budget: with every measured key the budget takes none of the
    assumptions (the trim residual derived [T]), the CTLE's nonlinearity is a deterministic term
    equal to front_end.fit_peak_v (bounded, not the fit's rms times Q: the review's find), sigma_v
    is the front end's noise and the slicer's in quadrature, and every term names its source;
    without them require_measured refuses the record, naming the missing keys."""
    b = measured_example()
    res = bm.budget(b, require_measured=True)
    assert res["assumed"] == []
    assert res["terms"]["CTLE nonlinearity (the fit's largest residual)"][:2] == (2e-3, "deterministic")
    assert res["sigma_v"] == pytest.approx(math.hypot(b["front_end"]["noise_vrms"], b["slicer"]["noise_vrms"]), rel=1e-12)
    assert "slicer_noise sn_tran" in res["terms"]["slicer noise"][2]
    assert "rtl/offset_trim.sv" in res["terms"]["trim residual (the majority's noise at Q)"][2]
    assert all(source for _, _, source in res["terms"].values())
    assert "bench model" in bm.format_table(res)
    with pytest.raises(ValueError, match="ring.jitter"):
        bm.budget(json.loads(EXAMPLE.read_text()), require_measured=True)
    b = measured_example()
    del b["rotator"]["law"]
    with pytest.raises(ValueError, match=r"measured rotator\.law \("):
        bm.budget(b, require_measured=True)


def test_rotator_terms_from_the_law_or_the_eight_codes():
    """Guards [B6]: with rotator.law the rotator INL and DNL are its inl_max_lsb and dnl_max_lsb
    times its endpoint LSB (2.40 and 1.02 LSB of 3.898 ps on the signoff run's table: 9.35 and
    3.99 ps), their source naming bench model's 256-code deck; without it they are the eight
    codes' reading (model/loop.py rotator_linearity in 1 ns / 256), the source saying every 32nd
    code. The margin and the timing window lose exactly the difference of the deterministic
    terms. On the example without the slicer's noise keys: with them the example's eye leaves no
    timing window at all (the budget's measured slicer noise, test_measured_terms_replace_the_assumptions)."""
    b = without_slicer_noise(measured_example())
    law = b["rotator"]["law"]
    with_law = bm.budget(b)
    terms = with_law["terms"]
    assert terms["rotator INL"][0] == pytest.approx(law["inl_max_lsb"] * law["lsb_s"], rel=1e-12)
    assert terms["rotator DNL"][0] == pytest.approx(law["dnl_max_lsb"] * law["lsb_s"], rel=1e-12)
    assert terms["rotator INL"][0] == pytest.approx(9.35e-12, abs=0.01e-12)
    assert terms["rotator DNL"][0] == pytest.approx(3.99e-12, abs=0.01e-12)
    for name in ("rotator INL", "rotator DNL"):
        assert "256-code rotator deck" in terms[name][2] and "bench model" in terms[name][2]
        assert "every 32nd" not in terms[name][2]
    del b["rotator"]["law"]
    eight = bm.budget(b)
    inl_lsb, dnl_lsb = bm.rotator_linearity(b)
    assert eight["terms"]["rotator INL"][0] == pytest.approx(inl_lsb * LSB_S, rel=1e-12)
    assert eight["terms"]["rotator DNL"][0] == pytest.approx(dnl_lsb * LSB_S, rel=1e-12)
    assert all("every 32nd code" in eight["terms"][name][2] for name in ("rotator INL", "rotator DNL"))
    extra_s = sum(with_law["deterministic_timing_s"].values()) - sum(eight["deterministic_timing_s"].values())
    assert extra_s == pytest.approx(terms["rotator INL"][0] + terms["rotator DNL"][0] - eight["terms"]["rotator INL"][0]
                                    - eight["terms"]["rotator DNL"][0], rel=1e-9)
    assert eight["ber1e12_timing_margin_ui"] - with_law["ber1e12_timing_margin_ui"] == pytest.approx(extra_s / UI, rel=1e-9)
    lo_law, hi_law = bm.timing_window_s(without_slicer_noise(measured_example()))
    lo, hi = bm.timing_window_s(b)
    assert (hi - lo) - (hi_law - lo_law) == pytest.approx(2 * extra_s, rel=1e-6)


def test_ring_jitter_integral():
    """Guards [B4], the ring term: sigma_ring^2 = 2 kappa^2 integral |y/d|^2 df, so sigma_ring is
    linear in kappa and, far above the PLL's band, |y/d| = 1 / (2 pi f) (the free ring)."""
    b = measured_example()
    one = bm.ring_jitter_rms_s(b)
    b["ring"]["jitter"]["kappa2_s"] *= 4
    assert bm.ring_jitter_rms_s(b) == pytest.approx(2 * one, rel=1e-9, abs=0)
    g2 = bm.disturbance_gain2(b, [20e9])[0]
    assert g2 == pytest.approx(1 / (2 * math.pi * 20e9) ** 2, rel=1e-2, abs=0)


def test_supply_network_gain():
    """Guards the supply path of the noisy lane's stated noise (stimulus/lane_noise.py): the
    network passes DC whole (|H(0)| = 1) and peaks near its LC resonance 1 / (2 pi sqrt(L C))."""
    from stimulus.lane_noise import C_DIE_F, L_PKG_H
    assert bm.supply_network_gain(1e3) == pytest.approx(1.0, abs=1e-6)
    f_res = 1 / (2 * math.pi * math.sqrt(L_PKG_H * C_DIE_F))
    assert bm.supply_network_gain(f_res) > 1.5 > bm.supply_network_gain(20 * f_res)


def test_eyes_with_the_tail():
    """Guards [B1]'s 40 UI pulse: a tail of constant t past the record's window adds 3 |t| per
    UI of interferer to each bound, so a linear eye closes by 6 |t| for each tail UI."""
    b = blocks_with_taps({0: 0.1})
    p = bm.Pulse(b)
    base = bm.eyes_v(p, [600e-12])[:, 0]
    tail = [0.5e-3] * (5 * 125)                                # 5 UI of 0.5 mV
    closed = bm.eyes_v(p, [600e-12], tail)[:, 0]
    assert base - closed == pytest.approx([6 * 5 * 0.5e-3] * 3, abs=0.2e-3)


def test_the_trim_count_is_the_rtls():
    """Guards [T]'s N: CountWords read from rtl/offset_trim.sv (16: 128 decisions a code), refused
    when rx_logic overrides offset_trim's parameters or the RTL's count is not 8 a word."""
    rtl = (ROOT / "rtl" / "offset_trim.sv").read_text()
    assert "parameter int CountWords  = 16" in rtl and bm.TRIM_COUNT_WORDS == 16


def test_the_trim_count_refuses_an_override(tmp_path):
    top = tmp_path / "rx_logic.sv"
    top.write_text("offset_trim #(.CountWords(32)) u_trim (.clk_i(wclk));\n")
    with pytest.raises(ValueError, match="sets offset_trim's parameters"):
        bm.read_trim_count_words(top=top)
    trim = tmp_path / "offset_trim.sv"
    trim.write_text((ROOT / "rtl" / "offset_trim.sv").read_text().replace("CountWords * 8", "CountWords * 4"))
    top.write_text("offset_trim u_trim (.clk_i(wclk));\n")
    with pytest.raises(ValueError, match="decisions"):
        bm.read_trim_count_words(path=trim, top=top)


def test_trim_residual_by_hand():
    """Guards [T]: r_trim = Q sigma_N, sigma_N^2 = (pi / (2 N)) (fe^2 + fit^2) + S_dac / (2 T_count),
    N = 8 x 16 = 128, T_count = 16 words of 16 UI; the budget's offset after trim is the DAC's half
    step and that residual; a record without the slicer's noise keeps the assumption, named."""
    b = measured_example()
    sl, fe = b["slicer"], b["front_end"]["noise_vrms"]
    sigma_w2 = fe ** 2 + sl["noise_fit_vrms"] ** 2
    sigma_n = math.sqrt(math.pi / 256 * sigma_w2 + sl["noise_dac_v2_per_hz"] / (2 * 16 * 16 * b["ui_s"]))
    res = bm.budget(b, require_measured=True)
    assert res["trim_residual_v"] == pytest.approx(7.034 * sigma_n, rel=1e-3)
    assert res["terms"]["trim residual (the majority's noise at Q)"][0] == res["trim_residual_v"]
    assert res["terms"]["trim quantisation (DAC step / 2)"][0] == b["slicer"]["thr_v_per_code"] / 2
    # more decisions, less residual: sqrt(2) less of the fast part at twice the count
    r2, _ = bm.trim_residual(math.sqrt(sigma_w2), 0.0, 7.034, b["ui_s"], count_words=32)
    r1, _ = bm.trim_residual(math.sqrt(sigma_w2), 0.0, 7.034, b["ui_s"], count_words=16)
    assert r1 / r2 == pytest.approx(math.sqrt(2))
    for key in [k for k in sl if k.startswith("noise_")]:
        del b["slicer"][key]
    res = bm.budget(b)
    assert res["trim_residual_v"] == bm.Assumptions().trim_residual_v
    assert res["assumed"] == ["trim residual", "slicer noise"]
    assert res["sigma_v"] == b["front_end"]["noise_vrms"]
    assert "assumed" in bm.format_estimates(res)[0] and "trim residual" in bm.format_estimates(res)[0]
    with pytest.raises(ValueError, match="slicer.noise_vrms"):
        bm.budget(b, require_measured=True)


def test_the_table_lists_the_slicer_noise_and_the_trim_residual():
    """budget.md's table: a row for each of the slicer's noise and the trim residual, with source."""
    table = bm.format_table(bm.budget(measured_example(), require_measured=True))
    rows = [line for line in table.split("\n") if "| slicer noise |" in line or "| trim residual" in line]
    assert len(rows) == 2 and all("bench model" in r or "rtl/offset_trim.sv" in r for r in rows)


def test_the_voltage_rows_random_terms_add_in_quadrature_to_sigma_v():
    """The voltage rows' random sigmas are the independent terms (the front end's and the slicer's),
    so a reader that adds them in quadrature (docs/make_margin.py) gets sigma_v, not twice it."""
    res = bm.budget(measured_example(), require_measured=True)
    randoms = [value for _, value, _, kind, _ in res["voltage_rows"] if kind == "random sigma"]
    assert len(randoms) == 2
    assert math.sqrt(sum(v * v for v in randoms)) == pytest.approx(res["sigma_v"] * 1e3, rel=1e-9)
