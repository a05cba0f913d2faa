"""The composer benches/blocks/measure_all.py: blocks.json holds exactly the interface's keys, and
a failing measurement is not papered over."""

import json
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

from benches.blocks import measure_all  # noqa: E402
from benches import spice_run  # noqa: E402

INTERFACE = {  # docs/model-interface.md, blocks.json
    "front_end": {"dt_s", "t0_s", "pulse_v", "dc_v", "cm_v", "noise_vrms", "fit_rms_v"},
    "slicer": {"thr_v_per_code", "thr_offset_v", "aperture_s", "clk_to_q_s"},
    "ring": {"bands", "vctl_v", "f_hz", "vctl_range_v", "df_dvdd_hz_per_v", "df_dtemp_hz_per_c"},
    "rotator": {"codes", "ref_after_c0_s", "icp_a_per_s"},
    "loop_filter": {"r1_ohm", "c1_f", "c2_f", "preset_v"},
    "pll_step": {"step_s", "t_s", "phase_error_s", "overshoot_s", "settle_s"},
}
SLICER_NOISE = {"noise_vrms", "noise_fit_vrms", "noise_fit_se_vrms", "noise_dac_vrms", "noise_dac_v2_per_hz",
                "noise_decisions", "noise_half_fraction"}   # bench model's, the budget's (model/blocks.py BUDGET_KEYS)


def _fake(monkeypatch, fail=None):
    def make(name, record, detail):
        def function(*args, **kwargs):
            if name == fail:
                raise spice_run.BenchError(f"{name}: a made-up failure")
            function.detail = detail
            return record
        return function
    monkeypatch.setattr(measure_all.ring_osc, "measure_ring", make("ring", {k: 1.0 for k in INTERFACE["ring"]},
                                                                    {"lock_band": 9, "lock_vctl_v": 0.34, "lock_f_hz": 4e9}))
    monkeypatch.setattr(measure_all.ring_jitter, "measure_ring_jitter", make("ring_jitter", {"kappa2_s": 1e-16}, {}))
    monkeypatch.setattr(measure_all.front_end, "measure_front_end", make("front_end", {k: 1.0 for k in INTERFACE["front_end"]}, {}))
    monkeypatch.setattr(measure_all.slicer, "measure_slicer", make("slicer", {k: 1.0 for k in INTERFACE["slicer"]}, {}))
    monkeypatch.setattr(measure_all.slicer_noise, "measure_slicer_noise",
                        make("slicer_noise", {k: 1.0 for k in SLICER_NOISE}, {}))
    monkeypatch.setattr(measure_all.loop_filter, "measure_loop_filter", make("loop_filter", {k: 1.0 for k in INTERFACE["loop_filter"]}, {}))
    monkeypatch.setattr(measure_all.rotator, "measure_rotator", make("rotator", {k: 1.0 for k in INTERFACE["rotator"]}, {}))
    monkeypatch.setattr(measure_all.pll_step, "measure_pll_step", make("pll_step", {k: 1.0 for k in INTERFACE["pll_step"]}, {}))


def test_blocks_json_has_the_interface_keys(tmp_path, monkeypatch):
    """blocks.json: the corner's header keys and exactly the blocks and keys of the interface."""
    _fake(monkeypatch)
    run = spice_run.Run("tt", tmp_path, tmp_path / "h", tmp_path / "n", 0.7, 25.0, {"cwire": 1.5e-16})
    measure_all.measure_blocks(run, say=lambda text: None)
    blocks = json.loads((tmp_path / "blocks.json").read_text())
    assert set(blocks) == {"corner", "vdd_v", "temp_c", "cwire_f", "ui_s", *INTERFACE}
    for name, keys in INTERFACE.items():
        extra = {"ring": {"jitter"}, "slicer": SLICER_NOISE}.get(name, set())
        assert set(blocks[name]) == keys | extra, name
    assert blocks["ring"]["jitter"] == {"kappa2_s": 1e-16}        # bench model's: the budget's ring term
    assert "slicer_noise" in json.loads((tmp_path / "blocks_detail.json").read_text())["cpu_s"]
    assert blocks["corner"] == "tt" and blocks["ui_s"] == 125e-12
    assert "cpu_s" in json.loads((tmp_path / "blocks_detail.json").read_text())


def test_a_failed_measurement_fails_the_composer(tmp_path, monkeypatch):
    """A measurement's BenchError reaches the caller, and no blocks.json is written."""
    _fake(monkeypatch, fail="rotator")
    run = spice_run.Run("tt", tmp_path, tmp_path / "h", tmp_path / "n", 0.7, 25.0, {"cwire": 1.5e-16})
    with pytest.raises(spice_run.BenchError):
        measure_all.measure_blocks(run, say=lambda text: None)
    assert not (tmp_path / "blocks.json").exists()


def _fail_ring_jitter(*args, **kwargs):
    raise spice_run.BenchError("ring_jitter: a made-up failure")


def _fail_slicer_noise(*args, **kwargs):
    raise spice_run.BenchError("slicer_noise: a made-up failure")


def test_bench_lanes_blocks_run_no_pll_step(tmp_path, monkeypatch):
    """measure_blocks(pll_step_response=False) never starts the PLL step, the
    ring's jitter or the slicer's noise deck (a made-up failure there would surface) and writes a
    record that says it left the PLL step out."""
    _fake(monkeypatch, fail="pll_step")
    monkeypatch.setattr(measure_all.ring_jitter, "measure_ring_jitter", _fail_ring_jitter)
    monkeypatch.setattr(measure_all.slicer_noise, "measure_slicer_noise", _fail_slicer_noise)
    run = spice_run.Run("tt", tmp_path, tmp_path / "h", tmp_path / "n", 0.7, 25.0, {"cwire": 1.5e-16})
    measure_all.measure_blocks(run, say=lambda text: None, pll_step_response=False)
    blocks = json.loads((tmp_path / "blocks.json").read_text())
    assert "pll_step" not in blocks and blocks["omitted"] == ["pll_step"]
    assert "jitter" not in blocks["ring"]                          # bench lane: no budget, no ring jitter run
    assert set(blocks["slicer"]) == INTERFACE["slicer"]            # nor the slicer's noise deck
    assert set(blocks) == {"corner", "vdd_v", "temp_c", "cwire_f", "ui_s", "omitted", *INTERFACE} - {"pll_step"}
    assert "pll_step" not in json.loads((tmp_path / "blocks_detail.json").read_text())["cpu_s"]


def test_only_bench_model_measures_the_drift_corners(tmp_path, monkeypatch):
    """measure_blocks(drift_corners=True) (bench model) adds the drift record
    from drift.measure_drift, after the blocks it reads; by default (bench lane) it never runs (a
    made-up failure there would surface) and the record holds no drift."""
    _fake(monkeypatch)
    seen = {}

    def fake_drift(run, blocks, detail, say=None):
        seen["keys"] = set(blocks)
        fake_drift.detail = {"cpu_s": 0.0}
        return {"box_vdd_v": [0.665, 0.735], "box_temp_c": [0.0, 105.0], "points": []}
    monkeypatch.setattr(measure_all.drift, "measure_drift", fake_drift)
    run = spice_run.Run("tt", tmp_path, tmp_path / "h", tmp_path / "n", 0.7, 25.0, {"cwire": 1.5e-16})
    measure_all.measure_blocks(run, say=lambda text: None, drift_corners=True)
    blocks = json.loads((tmp_path / "blocks.json").read_text())
    assert blocks["drift"]["box_vdd_v"] == [0.665, 0.735]
    assert {"front_end", "slicer", "ring", "rotator", "vdd_v", "temp_c"} <= seen["keys"]

    def failing(*args, **kwargs):
        raise spice_run.BenchError("drift: a made-up failure")
    monkeypatch.setattr(measure_all.drift, "measure_drift", failing)
    measure_all.measure_blocks(run, say=lambda text: None, pll_step_response=False)
    assert "drift" not in json.loads((tmp_path / "blocks.json").read_text())


def test_a_corner_run_rewrites_only_the_supply_and_temperature(tmp_path):
    """drift.condition_run: the same model card, passives and netlist, the header's .temp and
    .param vdd= lines rewritten; a header without exactly one of each is refused."""
    from benches.blocks import drift
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm\n.option seed=1\n.temp 105\n"
                      ".param vdd=0.665\n.param rscale=1.15\n.param cwire=1.5e-16\n")
    run = spice_run.Run("ss", tmp_path, str(header), str(tmp_path / "cells.spice"), 0.665, 105.0, {"rscale": 1.15})
    c = drift.condition_run(run, 0.735, 0.0, "drift_v735_t0")
    text = pathlib.Path(c.header).read_text()
    assert ".temp 0\n" in text and ".param vdd=0.735\n" in text and "7nm_SS.pm" in text and ".param rscale=1.15" in text
    assert ".temp 105" not in text and "vdd=0.665" not in text
    assert (c.vdd, c.temp, c.netlist, c.corner) == (0.735, 0.0, run.netlist, "ss")
    header.write_text("* no temperature line\n.param vdd=0.7\n")
    with pytest.raises(spice_run.BenchError, match="exactly one"):
        drift.condition_run(run, 0.735, 0.0, "x")


LAW = {"codes_measured": 256, "lead_s": [k * 3.9e-12 for k in range(256)], "lsb_s": 3.9e-12, "inl_max_lsb": 2.4,
       "dnl_max_lsb": 1.0, "nonmonotonic_steps": 0}


def test_only_bench_model_measures_the_rotators_law(tmp_path, monkeypatch):
    """measure_blocks(rotator_law=True) (bench model) runs rotator.measure_rotator_law at the ring
    part's own lock vctl (no second ring search), after the rotator, and writes rotator.law with
    the part's CPU seconds in blocks_detail.json; by default (bench lane) it never runs (a made-up
    failure there would surface) and the rotator record holds exactly its three keys."""
    _fake(monkeypatch)
    order, seen = [], {}
    for name in ("measure_rotator", "measure_pll_step"):
        module = measure_all.pll_step if name == "measure_pll_step" else measure_all.rotator
        inner = getattr(module, name)

        def spy(*args, _inner=inner, _name=name, **kwargs):
            order.append(_name)
            return _inner(*args, **kwargs)
        spy.detail = getattr(inner, "detail", {})
        monkeypatch.setattr(module, name, spy)

    def fake_law(run, vctl_v):
        order.append("measure_rotator_law")
        seen["vctl_v"] = vctl_v
        fake_law.detail = {"figures": {}}
        return dict(LAW)
    monkeypatch.setattr(measure_all.rotator, "measure_rotator_law", fake_law)
    monkeypatch.setattr(measure_all.ring_osc, "lock_point", lambda *a, **k: pytest.fail("a second ring search"), raising=False)
    run = spice_run.Run("tt", tmp_path, tmp_path / "h", tmp_path / "n", 0.7, 25.0, {"cwire": 1.5e-16})
    measure_all.measure_blocks(run, say=lambda text: None, rotator_law=True)
    blocks = json.loads((tmp_path / "blocks.json").read_text())
    assert blocks["rotator"]["law"] == LAW and seen["vctl_v"] == 0.34
    assert set(blocks["rotator"]) == INTERFACE["rotator"] | {"law"}
    assert order == ["measure_rotator", "measure_rotator_law", "measure_pll_step"]
    assert "rotator_law" in json.loads((tmp_path / "blocks_detail.json").read_text())["cpu_s"]
    assert "rotator_law" not in blocks

    def failing(*args, **kwargs):
        raise spice_run.BenchError("rotator_law: a made-up failure")
    _fake(monkeypatch)                        # fresh records (the stand-ins hand out one dict each)
    monkeypatch.setattr(measure_all.rotator, "measure_rotator_law", failing)
    measure_all.measure_blocks(run, say=lambda text: None, pll_step_response=False)
    blocks = json.loads((tmp_path / "blocks.json").read_text())
    assert set(blocks["rotator"]) == INTERFACE["rotator"]
    assert "rotator_law" not in json.loads((tmp_path / "blocks_detail.json").read_text())["cpu_s"]
    with pytest.raises(spice_run.BenchError, match="rotator_law"):
        measure_all.measure_blocks(run, say=lambda text: None, rotator_law=True)


def test_bench_lane_asks_for_no_law_and_bench_model_does():
    """benches/lane.py's one call of measure_blocks: the rotator's law, the PLL step and the drift
    corners for bench model alone (read from the source: the call's flags)."""
    text = (ROOT / "benches" / "lane.py").read_text()
    call = text[text.index("measure_all.measure_blocks("):]
    call = call[:call.index(")\n") + 1]
    assert 'rotator_law=bench == "model"' in call and 'drift_corners=bench == "model"' in call


def test_a_failed_slicer_noise_deck_fails_bench_models_blocks(tmp_path, monkeypatch):
    """The slicer's noise deck (bench model's) failing is no silent skip: BenchError, no blocks.json."""
    _fake(monkeypatch, fail="slicer_noise")
    run = spice_run.Run("tt", tmp_path, tmp_path / "h", tmp_path / "n", 0.7, 25.0, {"cwire": 1.5e-16})
    with pytest.raises(spice_run.BenchError, match="slicer_noise"):
        measure_all.measure_blocks(run, say=lambda text: None)
    assert not (tmp_path / "blocks.json").exists()
