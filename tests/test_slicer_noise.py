"""The slicer's noise measurement (benches/blocks/slicer_noise.py): the probit fit, its refusals,
the check at the noise-free threshold, the device lines it sizes from, and the deck's sources."""

import json
import math
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

from benches.blocks import slicer_noise as sn  # noqa: E402
from benches import spice_run  # noqa: E402

CASE = json.loads((ROOT / "tests" / "cases" / "slicer_noise_tt.json").read_text())
RUN = spice_run.Run("tt", pathlib.Path("/tmp"), None, None, 0.7, 25.0, {"cwire": 1.5e-16})


def test_probit_fit_reproduces_the_runs_sigma():
    """The fit of the design run's counts gives back the record's sigma and standard error."""
    s = CASE["s_curve"]
    mu, sigma, se, p = sn.probit_fit(s["inputs_v"], s["ones"], s["decisions"])
    assert sigma == pytest.approx(CASE["slicer"]["noise_fit_vrms"], rel=1e-3)
    assert se == pytest.approx(CASE["slicer"]["noise_fit_se_vrms"], rel=1e-2)
    assert 0 < p <= 1 and abs(mu - s["mu0_v"]) < 2 * sigma


def test_probit_fit_finds_a_known_curve():
    """Counts drawn from Phi((x - 0.3 mV) / 2 mV) at many decisions give back mu and sigma."""
    x = np.linspace(-5e-3, 5e-3, 7)
    n = np.full(x.size, 20000)
    rng = np.random.default_rng(7)
    from scipy.stats import norm
    ones = rng.binomial(n, norm.cdf((x - 0.3e-3) / 2e-3))
    mu, sigma, se, p = sn.probit_fit(x, ones, n)
    assert mu == pytest.approx(0.3e-3, abs=0.05e-3) and sigma == pytest.approx(2e-3, rel=0.03)
    assert se < 0.03 * sigma and p > 1e-3


def test_a_step_with_no_point_between_is_refused():
    """All zeros below and all ones above (the noise far below the inputs' step): no sigma."""
    with pytest.raises(spice_run.BenchError, match="unusable"):
        sn.probit_fit([-6e-3, 0.0, 6e-3], [0, 0, 32], [32, 32, 32])


def test_half_tolerance_grows_with_fewer_decisions_and_a_steeper_curve():
    """Z_CHECK binomial sigmas plus the threshold's half resolution on the slope phi(0) / sigma."""
    t = sn.half_tolerance(32, 5e-3, 25e-6)
    assert t == pytest.approx(sn.Z_CHECK / (2 * math.sqrt(32)) + 12.5e-6 / (math.sqrt(2 * math.pi) * 5e-3))
    assert sn.half_tolerance(8, 5e-3, 25e-6) > t and sn.half_tolerance(32, 0.5e-3, 25e-6) > t


SLICER_TEXT = (ROOT / "circuits" / "slicer.sp").read_text()


def test_the_devices_come_from_the_runs_netlist():
    """N1-N4 with their nodes, model, fins and junction areas as circuits/slicer.sp writes them; a
    netlist without one of them is refused."""
    devices = sn.slicer_devices(SLICER_TEXT)
    assert set(devices) == set(sn.NOISY_DEVICES)
    assert devices["N1"][:4] == ("da", "inp", "tail", "vss") and "asej=" in devices["N1"][4]
    assert {devices[n][1] for n in devices} == {"inp", "inn", "thp", "thn"}
    with pytest.raises(spice_run.BenchError, match="N3"):
        sn.slicer_devices(SLICER_TEXT.replace("\nN3 ", "\nN33 "))


def test_each_pin_carries_its_devices_gate_noise():
    """sources_of: one trrandom voltage in series with each of inp, inn, thp, thn, of rms
    sqrt(S / (2 TS_S)); the deck holds them with the seed set before the run."""
    devices = sn.slicer_devices(SLICER_TEXT)
    dens = {name: (4e-17, 1.0) for name in devices}
    sources = sn.sources_of(devices, dens)
    assert set(sources) == {"inp", "inn", "thp", "thn"}
    assert sources["inp"][0] == pytest.approx(math.sqrt(4e-17 / (2 * sn.TS_S)))
    vectors, deck = sn.tran_deck(RUN, 0.52, [-6e-3, 0.0, 6e-3], sources, 5e-9)
    assert deck.count("trrandom(2 ") == 4 * sn.SLICERS and "trnoise" not in deck.lower()
    assert deck.index(f"setseed {sn.SEED}") < deck.index("tran 1p")
    assert "Rcks0 cks ckin0 50" in deck and "Rip0 sp0 rinp0 500" in deck
    quiet = sn.unit(0, "clk0", 0.52, 0.52)
    assert "trrandom" not in quiet and "Vs0_inp rinp0 inp0 dc 0" in quiet


def test_an_undecided_read_fails_the_count():
    """count_ones: q and qb near each other at a read is no decision: BenchError."""
    t = np.linspace(0, 12e-9, 12001)
    clk = np.where((t % 250e-12) < 125e-12, 0.7, 0.0)
    data = {"time": t, "v(clk0)": clk}
    for k in range(3):
        data[f"v(q{k})"] = np.full(t.size, 0.7 if k else 0.36)
        data[f"v(qb{k})"] = np.full(t.size, 0.0 if k else 0.34)
    with pytest.raises(spice_run.BenchError, match="no decision"):
        sn.count_ones(RUN, data, 3)
    data["v(q0)"], data["v(qb0)"] = np.zeros(t.size), np.full(t.size, 0.7)
    ones, n = sn.count_ones(RUN, data, 3)
    assert ones.tolist() == [0, sn.DECISIONS, sn.DECISIONS] and n.tolist() == [sn.DECISIONS] * 3


def _doc_slicer_keys():
    """The keys of the slicer block of docs/model-interface.md's blocks.json."""
    import re
    text = (ROOT / "docs" / "model-interface.md").read_text()
    block = text[text.index('  "slicer": {'):]
    block = block[:block.index("\n  },")]
    return set(re.findall(r"\"(\w+)\":", block)) - {"slicer"}


def test_the_record_holds_exactly_the_documented_and_validated_keys(tmp_path, monkeypatch):
    """measure_slicer_noise's record (its decks stood in for) has exactly the noise keys that
    model/blocks.py validates and docs/model-interface.md documents, and validates with them."""
    from model import blocks as model_blocks
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SLICER_TEXT)
    run = spice_run.Run("tt", tmp_path, tmp_path / "h", netlist, 0.7, 25.0, {"cwire": 1.5e-16})
    devices = sn.slicer_devices(SLICER_TEXT)
    monkeypatch.setattr(sn.slicer, "slicer_thresholds", lambda *a, **k: {128: 1e-4})
    monkeypatch.setattr(sn.spice_run, "simulate", lambda *a, **k: "")
    monkeypatch.setattr(sn.common, "read", lambda *a, **k: {})
    monkeypatch.setattr(sn, "bias_point", lambda *a, **k: ({}, 2.5e-12))
    monkeypatch.setattr(sn, "device_deck", lambda *a, **k: "")
    monkeypatch.setattr(sn, "densities", lambda *a, **k: ({n: (6e-17, 1.0) for n in devices}, (0.29e-3, 7.7e-16)))
    monkeypatch.setattr(sn, "count_ones", lambda *a, **k: (np.array([5, 16, 27]), np.array([32, 32, 32])))
    record = sn.measure_slicer_noise(run, 0.52, 1e-4)
    assert set(record) == set(model_blocks.BUDGET_KEYS["slicer"])
    assert _doc_slicer_keys() == set(model_blocks.SCHEMA["slicer"]) | set(record)
    assert record["noise_vrms"] == pytest.approx(math.hypot(record["noise_fit_vrms"], 0.29e-3))
    example = json.loads((ROOT / "tests" / "cases" / "blocks_example.json").read_text())
    example["slicer"].update(record)
    model_blocks.validate(example)
    # the curve's centre 2.5 mV below the noise-free threshold: 28 of 32 ones there, not one half
    monkeypatch.setattr(sn, "count_ones", lambda *a, **k: (np.array([2, 28, 32]), np.array([32, 32, 32])))
    with pytest.raises(spice_run.BenchError, match="one half"):
        sn.measure_slicer_noise(run, 0.52, 1e-4)
    # a step between two inputs: sigma not fixed by the counts (its standard error far above 35 %)
    monkeypatch.setattr(sn, "count_ones", lambda *a, **k: (np.array([0, 4, 32]), np.array([32, 32, 32])))
    with pytest.raises(spice_run.BenchError, match="unusable"):
        sn.measure_slicer_noise(run, 0.52, 1e-4)
