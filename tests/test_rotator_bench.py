"""The figure logic of bench rotator (benches/rotator_bench.py; its functions live in
benches/blocks/rotator.py, shared with bench model's rotator.law) on synthetic zero tables and on
a signoff run's table (no ngspice): INL against the endpoint line, DNL with the wrap 255 -> 0,
non-monotonic steps counted, the chunks, the refusals (too few codes, codes that do not cover the
circle, a NaN), and bench model's law from the same functions and settings."""

import pathlib
import sys
import types

import json

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

from benches.blocks import rotator  # noqa: E402
from benches import rotator_bench as rb  # noqa: E402

T_REF = 1e-9
LSB = T_REF / 256
CODES = np.arange(256)


def test_ideal_rotator_has_no_error():
    """A lead of exactly one 256th of a period a code: 64 codes a quarter period, no INL or DNL."""
    figures, inl, dnl = rb.rotator_figures(CODES, 17e-12 + CODES * LSB, T_REF)
    assert figures["codes_per_period"] == 64
    assert figures["lsb_ps"] == pytest.approx(LSB * 1e12)
    assert figures["inl_max_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["dnl_max_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["nonmonotonic_steps"] == 0
    assert figures["codes_measured"] == 256


def test_inl_is_against_the_endpoint_line():
    """A symmetric bow k (c - 127.5)^2 has equal ends, so the endpoint line is the ideal slope
    and the INL is k ((c - 127.5)^2 - 127.5^2): about -2 LSB in the middle for k = 2 / 127.5^2;
    a lead offset by a constant or with a gain error shows no INL at all. The least-squares
    reading stands beside it as a detail (its line through the mean: 4/3 LSB at the ends)."""
    k = 2 / 127.5 ** 2
    bow = k * LSB * (CODES - 127.5) ** 2
    figures, inl, _ = rb.rotator_figures(CODES, CODES * LSB + bow, T_REF)
    assert figures["inl_max_lsb"] == pytest.approx(2.0, rel=1e-3)
    assert inl[0] == pytest.approx(0.0, abs=1e-9) and inl[128] == pytest.approx(k * (0.25 - 127.5 ** 2), rel=1e-6)
    assert figures["inl_fit_max_lsb"] == pytest.approx(2.0 - 2.0 * 5461.25 / 127.5 ** 2, rel=2e-2)
    figures, _, _ = rb.rotator_figures(CODES, 5e-12 + CODES * LSB * 1.01, T_REF)
    assert figures["inl_max_lsb"] == pytest.approx(0, abs=1e-9)


def test_endpoint_count_against_a_tilted_fit():
    """The last quadrant one LSB longer than the others (its extra spread over its codes), the
    wrap step one LSB shorter (zero): the endpoint line reads 255 codes over 256 LSB, 63.75 codes
    a period (64), the least-squares line about the same; the wrap is a step of zero, counted as
    not advancing."""
    lead = CODES * LSB
    lead[192:] += (CODES[192:] - 191) / 64 * LSB
    figures, _, _ = rb.rotator_figures(CODES, lead, T_REF)
    assert figures["codes_per_period"] == 64
    assert figures["codes_per_period_raw"] == pytest.approx(64 * 255 / 256)
    assert 63.5 < figures["codes_per_period_fit"] < 64.5
    assert figures["wrap_step_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["nonmonotonic_steps"] == 1


def test_dnl_and_the_wrap():
    """A step of 1.5 LSB into code 100 is a DNL of about +0.5 there and leaves 0.5 LSB for the wrap
    (about -0.5 at code 0); 1.2 extra LSB at code 100 leave a wrap step of -0.2 LSB, a
    non-monotonic step. Code 255 1.5 LSB late makes its
    own step 2.5 LSB and the wrap step into code 0 (from 255, one period earlier) -0.5 LSB: a
    DNL of about -1.5 at code 0 and a non-monotonic step."""
    lead = CODES * LSB
    lead[100:] += 0.5 * LSB
    figures, _, dnl = rb.rotator_figures(CODES, lead, T_REF)
    assert int(np.argmax(dnl)) == 100
    assert dnl[100] == pytest.approx(0.5, abs=0.02)
    assert dnl[0] == pytest.approx(-0.5, abs=0.02)
    assert figures["nonmonotonic_steps"] == 0
    lead[100:] += 0.7 * LSB
    figures, _, _ = rb.rotator_figures(CODES, lead, T_REF)
    assert figures["nonmonotonic_steps"] == 1
    lead = CODES * LSB
    lead[-1] += 1.5 * LSB
    figures, _, dnl = rb.rotator_figures(CODES, lead, T_REF)
    assert dnl[255] == pytest.approx(1.5, abs=0.03)
    assert dnl[0] == pytest.approx(-1.5, abs=0.03)
    assert figures["nonmonotonic_steps"] == 1


def test_a_non_monotonic_step_is_counted():
    """Code 40 one and a half LSB late: the step 40 -> 41 goes back; a zero step counts too."""
    lead = CODES * LSB
    lead[40] += 1.5 * LSB
    figures, _, _ = rb.rotator_figures(CODES, lead, T_REF)
    assert figures["nonmonotonic_steps"] == 1
    lead = CODES * LSB
    lead[41] = lead[40]
    lead[200] -= 1.2 * LSB
    figures, _, _ = rb.rotator_figures(CODES, lead, T_REF)
    assert figures["nonmonotonic_steps"] == 2


def test_every_fourth_code_gives_the_same_figures_scaled():
    """A subset of every 4th code: steps are compared with 4 LSB."""
    codes = CODES[::4]
    figures, _, dnl = rb.rotator_figures(codes, codes * LSB, T_REF)
    assert figures["codes_per_period"] == 64
    assert figures["codes_measured"] == 64
    assert np.allclose(dnl, 0, atol=1e-9)


def test_codes_per_period_of_a_rotator_short_of_a_period():
    """A lead of one 252nd of a period a code, read over its codes, is 63 codes a quarter period."""
    figures, _, _ = rb.rotator_figures(CODES, CODES * T_REF / 252, T_REF)
    assert figures["codes_per_period"] == 63


@pytest.mark.parametrize("codes, lead, why", [
    (CODES[:8], CODES[:8] * LSB, "at least"),
    (CODES[::32], CODES[::32] * LSB, "at least"),
    (CODES[:64], CODES[:64] * LSB, "not every"),
    (CODES[1:], CODES[1:] * LSB, "not every"),
    (CODES, np.where(CODES == 77, np.nan, CODES * LSB), "77"),
    (CODES, CODES * LSB + np.where(CODES == 3, np.inf, 0), "3"),
    (CODES, -CODES * LSB, "does not rise"),
    (CODES, CODES[:-1] * LSB, "codes but"),
])
def test_bad_tables_are_refused(codes, lead, why):
    with pytest.raises(ValueError, match=why):
        rb.rotator_figures(codes, lead, T_REF)


def test_chunks_cover_every_code_once_with_their_leaders():
    """Four chunks of 256 codes: each led by the code before it (chunk 0 by 255), every code
    measured at one point in exactly one chunk."""
    chunks = rb.chunks_of(range(256), 4)
    assert [c[0] for c in chunks] == [255, 63, 127, 191]
    one_point = [code for chunk in chunks for code in chunk[1:]]
    assert one_point == list(range(256))
    sub = rb.chunks_of(range(44, 76), 2)
    assert sub[0][0] == 43 and sub[1][0] == sub[0][-1]
    assert rb.chunks_of(range(0, 256, 4), 4)[0][0] == 252
    with pytest.raises(ValueError):
        rb.chunks_of(range(3), 4)


def test_unwrap_lead_undoes_quarter_period_wraps():
    """Lags given modulo a quarter period come back as a lead rising a 256th of a period a code,
    from any first code (a chunk led by code 255 included)."""
    quarter = T_REF / 4
    codes = list(range(256))
    true = 30e-12 + np.arange(256) * LSB + 3 * LSB * np.sin(np.arange(256) / 9)
    lead = rotator.unwrap_lead(codes, true % quarter, T_REF)
    assert np.allclose(lead - lead[0], true - true[0], atol=1e-18)
    codes = [255] + list(range(10))
    true = 100e-12 + np.arange(11) * LSB
    lead = rotator.unwrap_lead(codes, true % quarter, T_REF)
    assert np.allclose(np.diff(lead), LSB)


def test_usage_parses_ngspice_counts_and_refuses_a_missing_line():
    text = ("Total analysis time (seconds) = 71.1343\n\nTransient analysis time = 70.0361\n\nTransient timepoints = 20078\n\n"
            "Transient iterations = 72627\n\nRejected timepoints = 0\n\nMatrix load time = 65.3282\n")
    usage = rotator.ngspice_usage(text)
    assert usage["points"] == 20078 and usage["load_s"] == pytest.approx(65.3282)
    with pytest.raises(rb.sr.BenchError):
        rotator.ngspice_usage(text.replace("Transient timepoints = 20078", ""))


def test_doubled_views_double_every_wire_load(tmp_path):
    views = rb.sr.doubled_wire_views(tmp_path, ["div2"], rb.CELLS, "rotator bench")
    text = views["div2"].read_text()
    assert "{cwire}" not in text
    assert text.count("{2*cwire}") == (ROOT / "circuits" / "div2.sp").read_text().count("{cwire}")
    with pytest.raises(ValueError):
        rb.sr.doubled_wire_views(tmp_path, ["ctle"], rb.CELLS, "rotator bench")


def test_the_bench_refuses_arguments_under_signoff(monkeypatch):
    """Under signoff the corner comes from signoff: a --corner without --dev is refused."""
    monkeypatch.setattr(sys, "argv", ["rotator_bench.py", "--corner", "tt"])
    with pytest.raises(ValueError, match="takes no arguments"):
        rb.main()
    monkeypatch.setattr(sys, "argv", ["rotator_bench.py"])
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(rb.sr.BenchError, match="runs under signoff"):
        rb.main()


def _fake_deck(zero_of, t_i_s, gain_c_per_s=-1e-3):
    """A stand-in for rotator.rotator_deck: the charge of a segment is gain x (delay - zero of its
    code, modulo a period), 1.23 times that in a segment whose delay moved by more than 10 ps (modulo a period) from the one before
    (an unsettled reading, as after the first code's 12 ps step); I rises at t_i_s + m t_ref,
    c0 at t_i_s + m t_ref / 4."""
    t_ref = 1 / rotator.F_REF_HZ

    def deck(run, name, codes, delays_s, vctl_v, seg_s, measure_from_s, lead_s=0.0, **keywords):
        charges = []
        for j, (code, delay) in enumerate(zip(codes, delays_s)):
            q = gain_c_per_s * rb.wrap(delay - zero_of(code), t_ref)
            if j and abs(rb.wrap(delay - delays_s[j - 1], t_ref)) > 10e-12:      # a delay's wrap is no step
                q *= 1.23
            charges.append(q)
        t = np.arange(0, lead_s + len(codes) * seg_s, 0.5e-12)
        wave_i = 0.7 * (((t - t_i_s) % t_ref) < t_ref / 2)
        wave_c0 = 0.7 * (((t - t_i_s) % (t_ref / 4)) < t_ref / 8)
        return charges, {"time": t, "v(i1)": wave_i, "v(c0)": wave_c0, "v(ref)": 0 * t}
    return deck


@pytest.mark.parametrize("hold", [1, 2, 3])
def test_zero_phases_finds_the_zeros_of_a_linear_detector(monkeypatch, hold):
    """With charges linear in the delay around each code's zero, zero_phases returns the zeros;
    an unsettled reading of the first code's later point biases every one-point zero unless the
    point is held for more than one segment (slope_hold), whose zeros are exact."""
    t_ref = 1 / rotator.F_REF_HZ
    t_i = 0.3e-9
    offset = {c: 3e-12 * np.sin(c / 7) for c in range(256)}

    def zero_of(code):
        return t_i + (0.25 + code / 256) * t_ref - rotator.ROT_EDGE_S / 2 + offset[code]
    monkeypatch.setattr(rotator, "rotator_deck", _fake_deck(zero_of, t_i))
    run = rb.sr.Run("tt", pathlib.Path("/tmp"), None, None, 0.7, 25.0, {"cwire": 1.5e-16})
    codes = [255] + list(range(0, 20))
    found = rotator.zero_phases(run, 0.37, codes, settle=1, slope_hold=hold, lead_periods=12)
    wrapped = [(z - zero_of(c) + t_ref / 2) % t_ref - t_ref / 2 for c, z in zip(codes, found["zero_s"])]
    if hold > 1:
        assert np.allclose(wrapped, 0, atol=1e-16)
    else:
        assert max(abs(w) for w in wrapped) > 0.1e-12      # every zero carries the slope's bias
    assert found["i1_phase_s"] == pytest.approx(t_i % t_ref, abs=1e-13)


def test_one_chunk_of_every_code_keeps_its_seam():
    """One chunk of all 256 codes is led by code 255 and ends on it: the leading two-point zero is
    the seam, the one-point zero at the end is the code's figure (the chunk's list holds 255 twice)."""
    (chunk,) = rb.chunks_of(range(256), 1)
    assert chunk[0] == 255 and chunk[1:] == list(range(256))
    lag = [(c * LSB) % (T_REF / 4) for c in chunk]
    lag[0] += 0.2e-12                       # the two-point zero of code 255, 0.2 ps later
    result = {"codes": chunk, "after_c0_s": lag, "after_i_s": [c * LSB for c in chunk]}
    after_c0, after_i, seams = rb.one_point_zeros([result])
    assert sorted(after_c0) == list(range(256))
    assert after_c0[255] == pytest.approx((255 * LSB) % (T_REF / 4))
    assert len(seams) == 1 and seams[0]["code"] == 255
    assert seams[0]["two_point_minus_one_point_s"] == pytest.approx(0.2e-12)


def test_zero_phases_keeps_a_repeated_code_by_position(monkeypatch):
    """zero_phases on a stand-in deck whose zero drifts by 1 fs a segment: code 255 at the head
    (two points) and again at the end (one point) keeps two zeros, each its own segments'."""
    t_ref = 1 / rotator.F_REF_HZ
    k_c_per_s = 6.6e-5                      # charge a second of delay (the current falls as ref is delayed)
    drift_s = 1e-15

    def true_zero(code, segment):
        # 5 ps after the law's zero (I's phase from the stand-in edges: 3/4 of a period)
        law_s = ((0.75 + 0.25 + code / 256) * t_ref - rotator.ROT_EDGE_S / 2) % t_ref
        return law_s + 5e-12 + drift_s * segment

    def deck(run, name, codes, delays, vctl_v, seg_s, measure_from_s, lead_s=0.0, t_step_s=0.0, rusage=False):
        if name.startswith("rot_probe"):
            return [0.0], {"time": np.array([0.0, 1.5 * t_ref])}
        charges = [k_c_per_s * (true_zero(c, j) - d) for j, (c, d) in enumerate(zip(codes, delays))]
        return charges, {"time": np.array([0.0, lead_s + len(codes) * seg_s])}

    monkeypatch.setattr(rotator, "rotator_deck", deck)
    monkeypatch.setattr(rotator.common, "rising_edges", lambda run, data, net, after_s=0.0, least=1: np.arange(8) * t_ref / 4)
    codes = [255] + list(range(256))
    found = rotator.zero_phases(types.SimpleNamespace(folder="stand-in"), 0.36, codes, settle=0.5, slope_hold=4, resettle=1)
    zeros = np.array(found["zero_s"])
    assert len(zeros) == len(codes)
    # the head: segment 0 at -delta, 1..4 at +delta (read in 4), code 0 held in 5, then code
    # j - 1 in segment 5 + j; within 10 fs (the drift tilts the slope by 4 fs in 12 ps)
    assert zeros[0] == pytest.approx(true_zero(255, 0), abs=10e-15)
    assert zeros[-1] == pytest.approx(true_zero(255, 5 + 256), abs=10e-15)
    assert zeros[-1] - zeros[0] == pytest.approx(261 * drift_s, abs=10e-15)
    assert zeros[1] == pytest.approx(true_zero(0, 6), abs=10e-15)
    # a code in rehold is held one segment more: code 128 read in segment 135, the codes after it one later
    found = rotator.zero_phases(types.SimpleNamespace(folder="stand-in"), 0.36, codes, settle=0.5, slope_hold=4, resettle=1,
                                rehold=(0, 128))
    zeros = np.array(found["zero_s"])
    assert zeros[1 + 127] == pytest.approx(true_zero(127, 6 + 127), abs=10e-15)
    assert zeros[1 + 128] == pytest.approx(true_zero(128, 6 + 129), abs=10e-15)
    assert zeros[-1] == pytest.approx(true_zero(255, 6 + 256), abs=10e-15)


CASE = ROOT / "tests" / "cases" / "rotator_codes_tt.json"


def test_a_signoff_runs_table_gives_its_printed_figures():
    """Bench rotator's figures stay the same with the figure functions moved into
    benches/blocks/rotator.py: on the lead table of a signoff sim run at tt (tests/cases/
    rotator_codes_tt.json: its rotator_codes.json and the figures its command.log printed, each
    to the 6 digits printed), rotator_figures, the mean offset and seam_max_lsb give every printed
    figure, and the per-code INL and DNL the table holds."""
    case = json.loads(CASE.read_text())
    printed = case["printed"]
    figures, inl, dnl = rotator.rotator_figures(case["codes"], case["zero_phase_s"], rotator.T_REF_S)
    for name, value in figures.items():
        assert value == pytest.approx(printed[name], rel=5e-6, abs=5e-6), name
    assert np.allclose(inl, case["inl_lsb"], rtol=0, atol=1e-12)
    assert np.allclose(dnl, case["dnl_lsb"], rtol=0, atol=1e-12)
    assert float(np.mean(case["offset_from_law_s"]) * 1e12) == pytest.approx(printed["lock_offset_ps"], rel=5e-6)
    assert rotator.seam_max_lsb(case["seams"], figures["lsb_ps"]) == pytest.approx(printed["seam_max_lsb"], rel=5e-5)


def test_the_bench_runs_the_shared_functions_and_settings():
    """Bench rotator's deck settings and figure functions are the law's of benches/blocks/rotator.py
    (the ones bench model's rotator_law part runs): the same objects and values."""
    assert rb.rotator_figures is rotator.rotator_figures and rb.chunks_of is rotator.chunks_of
    assert rb.one_point_zeros is rotator.one_point_zeros and rb.wrap is rotator.wrap
    assert (rb.SETTLE, rb.T_STEP_S, rb.SLOPE_HOLD, rb.LEAD_PERIODS, rb.RESETTLE, rb.REHOLD, rb.CODES, rb.CHUNKS) == (
        rotator.LAW_SETTLE, rotator.LAW_T_STEP_S, rotator.LAW_SLOPE_HOLD, rotator.LAW_LEAD_PERIODS,
        rotator.LAW_RESETTLE, rotator.LAW_REHOLD, rotator.LAW_CODES, 1)
    assert (rb.SETTLE, rb.T_STEP_S, rb.SLOPE_HOLD, rb.LEAD_PERIODS, rb.RESETTLE, rb.REHOLD) == (
        0.5, 4e-12, 4, 12, 1, (0, 64, 128, 192))


USAGE_LOG = ("Total analysis time (seconds) = 1.0\n\nTransient analysis time = 1.0\n\nTransient timepoints = 10\n\n"
             "Transient iterations = 40\n\nRejected timepoints = 0\n\nMatrix load time = 0.9\n")


def test_the_law_of_bench_model_is_bench_rotators_deck_and_figures(monkeypatch, tmp_path):
    """measure_rotator_law: one chunk of the 256 codes led by code 255, zero_phases with the law's
    settings and the tag _law (decks rot_probe_law, rot_codes_law), and the record of bench
    rotator's figures of its lead table: on a stand-in detector whose zeros lie off the law by a
    known bow, the lead is the true zeros' (unwrapped), and the record's INL, DNL, LSB and steps
    are rotator_figures' of that lead."""
    t_ref = 1 / rotator.F_REF_HZ
    t_i = 0.3e-9
    offset = {c: 3e-12 * np.sin(c / 7) + 2e-12 * ((c - 127.5) / 127.5) ** 2 for c in range(256)}

    def zero_of(code):
        return t_i + (0.25 + code / 256) * t_ref - rotator.ROT_EDGE_S / 2 + offset[code]
    seen = {}
    fake = _fake_deck(zero_of, t_i)

    def deck(run, name, codes, delays_s, vctl_v, seg_s, measure_from_s, lead_s=0.0, t_step_s=None, rusage=False):
        seen.setdefault("names", []).append(name)
        seen["t_step_s"], seen["rusage"] = t_step_s, rusage
        (tmp_path / f"{name}.log").write_text(USAGE_LOG)
        return fake(run, name, codes, delays_s, vctl_v, seg_s, measure_from_s, lead_s)
    monkeypatch.setattr(rotator, "rotator_deck", deck)
    calls = {}
    original = rotator.zero_phases

    def spy(run, vctl_v, codes, **keywords):
        calls.update(keywords, codes=list(codes))
        return original(run, vctl_v, codes, **keywords)
    monkeypatch.setattr(rotator, "zero_phases", spy)
    run = rb.sr.Run("tt", tmp_path, None, None, 0.7, 25.0, {"cwire": 1.5e-16})
    record = rotator.measure_rotator_law(run, 0.339)
    assert calls["codes"] == [255] + list(range(256))
    assert (calls["settle"], calls["t_step_s"], calls["slope_hold"], calls["lead_periods"], calls["resettle"],
            calls["rehold"], calls["tag"]) == (rb.SETTLE, rb.T_STEP_S, rb.SLOPE_HOLD, rb.LEAD_PERIODS, rb.RESETTLE,
                                                rb.REHOLD, "_law")
    assert seen["names"] == ["rot_probe_law", "rot_codes_law"] and seen["t_step_s"] == 4e-12
    assert set(record) == {"codes_measured", "lead_s", "lsb_s", "inl_max_lsb", "dnl_max_lsb", "nonmonotonic_steps"}
    true = np.array([zero_of(c) for c in range(256)])
    lead = np.array(record["lead_s"])
    assert np.allclose(lead - lead[0], true - true[0], rtol=0, atol=1e-16)
    figures, _, _ = rotator.rotator_figures(range(256), lead, t_ref)
    assert record["codes_measured"] == 256
    assert record["inl_max_lsb"] == figures["inl_max_lsb"] and record["dnl_max_lsb"] == figures["dnl_max_lsb"]
    assert record["lsb_s"] == pytest.approx(figures["lsb_ps"] * 1e-12, rel=1e-12)
    assert record["nonmonotonic_steps"] == figures["nonmonotonic_steps"] == 0
    assert record["inl_max_lsb"] > 0.5                  # the bow and the ripple, about 1.2 LSB
    detail = rotator.measure_rotator_law.detail
    assert detail["usage"]["rot_codes_law"]["points"] == 10 and detail["vctl_v"] == 0.339
