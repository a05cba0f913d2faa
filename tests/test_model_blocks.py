"""Tests of model/blocks.py: a missing or garbled blocks record fails with a clear ValueError."""

import copy
import json
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
from model import blocks as bm  # noqa: E402
from model.pulse import Pulse  # noqa: E402
from model.plant import Plant  # noqa: E402

EXAMPLE = ROOT / "tests" / "cases" / "blocks_example.json"


@pytest.fixture()
def record():
    return json.loads(EXAMPLE.read_text())


def test_example_is_complete_and_says_it_is_made_up(record):
    """Guards tests/cases/blocks_example.json: complete, and marked as no measurement."""
    bm.validate(record)
    assert "NOT a measurement" in record["source"]


@pytest.mark.parametrize("path", ["ui_s", "front_end.pulse_v", "front_end.noise_vrms", "slicer.thr_v_per_code",
                                  "ring.f_hz", "ring.vctl_range_v", "rotator.icp_a_per_s",
                                  "loop_filter.c2_f", "pll_step.phase_error_s"])
def test_missing_key_is_named(record, path):
    """Guards docs/model-interface.md: every key is required and a missing one is named."""
    node = record
    *parents, last = path.split(".")
    for key in parents:
        node = node[key]
    del node[last]
    with pytest.raises(ValueError, match=path.replace(".", r"\.")):
        bm.validate(record)


def test_garbled_values(record):
    """Guards the shape checks: table rows against bands and grid, short pulse, gaps, types."""
    cases = []
    r = copy.deepcopy(record); r["ring"]["f_hz"] = r["ring"]["f_hz"][:-1]; cases.append((r, "ring.f_hz has 31 rows"))
    r = copy.deepcopy(record); r["ring"]["f_hz"][3] = r["ring"]["f_hz"][3][:-1]; cases.append((r, r"ring.f_hz\[3\]"))
    r = copy.deepcopy(record); r["front_end"]["pulse_v"] = r["front_end"]["pulse_v"][:1000]; cases.append((r, "at least 16 UI"))
    r = copy.deepcopy(record); r["rotator"]["codes"] = r["rotator"]["codes"][::8]
    r["rotator"]["ref_after_c0_s"] = r["rotator"]["ref_after_c0_s"][::8]; cases.append((r, "gap of 64"))
    r = copy.deepcopy(record); r["rotator"]["ref_after_c0_s"] = r["rotator"]["ref_after_c0_s"][:-1]; cases.append((r, "rotator.ref_after_c0_s has"))
    r = copy.deepcopy(record); r["loop_filter"]["r1_ohm"] = "2.7k"; cases.append((r, "loop_filter.r1_ohm"))
    r = copy.deepcopy(record); r["loop_filter"]["c1_f"] = -1e-12; cases.append((r, "loop_filter.c1_f must be positive"))
    r = copy.deepcopy(record); r["front_end"]["pulse_v"][7] = None; cases.append((r, r"front_end.pulse_v\[7\]"))
    r = copy.deepcopy(record); r["ring"]["vctl_v"] = r["ring"]["vctl_v"][::-1]; cases.append((r, "strictly rising"))
    r = copy.deepcopy(record); r["front_end"] = [1, 2]; cases.append((r, "front_end must be an object"))
    for broken, message in cases:
        with pytest.raises(ValueError, match=message):
            bm.validate(broken)


def test_consumers_refuse_a_broken_record(record, tmp_path):
    """Guards the entry points: Pulse, Plant and load refuse a bad record with ValueError."""
    del record["slicer"]["aperture_s"]
    with pytest.raises(ValueError, match=r"slicer\.aperture_s"):
        Pulse(record)
    with pytest.raises(ValueError, match=r"slicer\.aperture_s"):
        Plant(record)
    bad = tmp_path / "blocks.json"
    bad.write_text("{ not json")
    with pytest.raises(ValueError, match="cannot read"):
        bm.load(bad)


def _without_pll_step(record):
    record = copy.deepcopy(record)
    del record["pll_step"]
    record["omitted"] = ["pll_step"]
    return record


def test_a_record_may_omit_the_pll_step_when_it_says_so(record):
    """Bench lane measures no PLL step (no lane row reads it, about 125 CPU
    seconds a corner); its record says "omitted": ["pll_step"] and passes, while a record that
    lacks pll_step without saying so still fails (the interface's every key is required)."""
    bm.validate(_without_pll_step(record))
    silent = copy.deepcopy(record)
    del silent["pll_step"]
    with pytest.raises(ValueError, match="lacks the key pll_step"):
        bm.validate(silent)


@pytest.mark.parametrize("names, message", [(["ring"], "only pll_step may be left out"),
                                            (["pll_step"], "holds all the same"),
                                            ("pll_step", "must be a list")])
def test_omitted_names_only_an_omittable_block_that_is_absent(record, names, message):
    """Guards model/blocks.py OMITTABLE: no other block may be declared left out, and a block both
    declared omitted and present is refused (a record says one thing)."""
    record = copy.deepcopy(record)
    record["omitted"] = names
    with pytest.raises(ValueError, match=message):
        bm.validate(record)


def test_the_lanes_model_reads_no_pll_step(record):
    """What bench lane builds from its blocks (the plant the logic trains on,
    the pulse and the model-against-lane comparison) runs on a record without pll_step, and the
    one figure that needs it (cdr.pll_step_check, bench model's) says so."""
    from model import cdr, report
    lane_record = _without_pll_step(record)
    Plant(lane_record, ppm=100.0, seed="model_default")
    Pulse(lane_record)
    levels = [-3, -1, 1, 3] * 8
    compared = list(range(8, 24))
    t_s = [n * lane_record["ui_s"] + 60e-12 for n in compared]
    report.compare_with_lane(lane_record, levels, compared, t_s, [-0.05, 0.0, 0.05])
    with pytest.raises(ValueError, match="omits pll_step"):
        cdr.pll_step_check(lane_record)


def _point(record):
    fe = record["front_end"]
    return {"vdd_v": 0.735, "temp_c": 0.0, "front_end": {"pulse_v": list(fe["pulse_v"]), "dc_v": 0.0, "cm_v": fe["cm_v"]},
            "slicer": {"thr_v_per_code": 2e-3, "thr_offset_v": 0.0}, "icp_a_per_s": 7e4, "ring_df_hz": 1e8}


def test_a_drift_record_is_optional_and_checked_when_present(record):
    """The drift record (bench model's) is optional; when present its box, each point's
    keys and its pulse's length (the record's own) are checked, naming the key."""
    bm.validate(record)
    record["drift"] = {"box_vdd_v": [0.665, 0.735], "box_temp_c": [0.0, 105.0], "points": [_point(record)]}
    bm.validate(record)
    bad = copy.deepcopy(record)
    del bad["drift"]["points"][0]["icp_a_per_s"]
    with pytest.raises(ValueError, match=r"drift\.points\[0\]\.icp_a_per_s"):
        bm.validate(bad)
    bad = copy.deepcopy(record)
    bad["drift"]["points"][0]["front_end"]["pulse_v"].pop()
    with pytest.raises(ValueError, match=r"drift\.points\[0\]\.front_end\.pulse_v has"):
        bm.validate(bad)
    bad = copy.deepcopy(record)
    bad["drift"]["box_temp_c"] = [105.0, 0.0]
    with pytest.raises(ValueError, match=r"drift\.box_temp_c"):
        bm.validate(bad)


def test_the_rotators_law_is_checked_when_present(record):
    """Guards rotator.law (bench model's 256-code law, docs/model-interface.md): optional (the
    example and bench lane's records hold none), checked when present: every key of its kind,
    all 256 codes and as many leads."""
    import test_model_budget
    bm.validate(record)
    law = test_model_budget.measured_law()
    good = copy.deepcopy(record)
    good["rotator"]["law"] = law
    bm.validate(good)
    cases = []
    r = copy.deepcopy(good); del r["rotator"]["law"]["lsb_s"]; cases.append((r, r"rotator\.law\.lsb_s"))
    r = copy.deepcopy(good); r["rotator"]["law"]["inl_max_lsb"] = -0.1; cases.append((r, r"rotator\.law\.inl_max_lsb must not"))
    r = copy.deepcopy(good); r["rotator"]["law"]["lead_s"] = law["lead_s"][::32]
    r["rotator"]["law"]["codes_measured"] = 8; cases.append((r, "every one of the 256"))
    r = copy.deepcopy(good); r["rotator"]["law"]["lead_s"] = law["lead_s"][:-1]; cases.append((r, "255 leads"))
    r = copy.deepcopy(good); r["rotator"]["law"]["nonmonotonic_steps"] = 1.5; cases.append((r, "nonmonotonic_steps"))
    r = copy.deepcopy(good); r["rotator"]["law"] = [1, 2]; cases.append((r, "rotator.law must be an object"))
    for broken, message in cases:
        with pytest.raises(ValueError, match=message):
            bm.validate(broken)


SLICER_NOISE_CASE = ROOT / "tests" / "cases" / "slicer_noise_tt.json"


def test_the_slicers_noise_keys_come_together_and_agree(record):
    """Guards model/blocks.py BUDGET_KEYS["slicer"]: the slicer's noise keys are optional, but
    noise_vrms comes with what it rests on, equals the fit's and the DAC's in quadrature, and its
    fraction is a fraction; each key's kind is checked."""
    noise = json.loads(SLICER_NOISE_CASE.read_text())["slicer"]
    bm.validate(record)                                        # without them: valid
    record["slicer"].update(noise)
    bm.validate(record)
    partial = copy.deepcopy(record)
    del partial["slicer"]["noise_dac_v2_per_hz"]
    with pytest.raises(ValueError, match=r"slicer\.noise_dac_v2_per_hz"):
        bm.validate(partial)
    off = copy.deepcopy(record)
    off["slicer"]["noise_vrms"] *= 1.1
    with pytest.raises(ValueError, match="quadrature"):
        bm.validate(off)
    bad = copy.deepcopy(record)
    bad["slicer"]["noise_decisions"] = 0
    with pytest.raises(ValueError, match=r"slicer\.noise_decisions"):
        bm.validate(bad)
    bad = copy.deepcopy(record)
    bad["slicer"]["noise_half_fraction"] = 1.5
    with pytest.raises(ValueError, match="fraction"):
        bm.validate(bad)
