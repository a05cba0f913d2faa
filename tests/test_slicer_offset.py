"""Tests of the slicer_offset bench (benches/slicer_offset.py, tb/offset_trim_cosim.py): the
mismatch copies, the raw_i bit packing against offset_trim's own index expression, the deck
pieces, the bisection and figure logic, errors on bad input, and the RTL closed around a
stand-in plant (Icarus, a few seconds). No ngspice run."""

import pathlib
import re
import shutil
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
from benches import mismatch  # noqa: E402
from benches import offset_decks  # noqa: E402
from benches import offset_figures  # noqa: E402
from benches import offset_spice  # noqa: E402
from benches import trim as trim_chain  # noqa: E402
from benches.blocks import common as blocks_common  # noqa: E402
from benches.blocks import dac as dac_helpers  # noqa: E402
from tb import offset_trim_cosim as cosim  # noqa: E402
from benches import spice_run as sr  # noqa: E402

RTL = (ROOT / "rtl" / "offset_trim.sv").read_text()


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    """A cell netlist as a dev run writes it: the circuits' files one after the other."""
    path = tmp_path_factory.mktemp("cells") / "cells.spice"
    path.write_text("\n".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in ("rx_term", "ctle", "slicer", "thr_dac")))
    return path


# ----------------------------------------------------------------------------- mismatch copies
def subckts(text):
    return re.findall(r"^\.subckt (\S+)", text, flags=re.M)


def test_copies_are_renamed_one_per_instance(netlist):
    text, draws = mismatch.mismatch_cells("mm01", 1, netlist)
    names = subckts(text)
    assert names == ["ctle_mm01"] + [f"slicer_mm01_k{k}" for k in range(8)] + [f"thr_dac_mm01_k{k}" for k in range(8)]
    assert len(re.findall(r"^\.ends ", text, flags=re.M)) == 17
    devices = [line for line in text.split("\n") if re.match(r"^N\w*\s", line)]
    assert len(devices) == draws
    assert all(re.search(r" delvtrand=\S+$", line) for line in devices)


def test_draw_count_and_order(netlist):
    text, draws = mismatch.mismatch_cells("mm07", 7, netlist)
    counts = [len(dac_helpers.device_lines(dac_helpers.subckt_text(netlist, c)))
              for c in ("ctle", "slicer", "thr_dac")]
    assert draws == counts[0] + 8 * (counts[1] + counts[2])
    values = [float(v) for v in re.findall(r"delvtrand=(\S+)", text)]
    expected = np.random.default_rng(7).normal(0.0, mismatch.SIGMA_V, draws)
    assert np.allclose(values, expected, rtol=1e-6, atol=0)   # one generator, file order
    assert 0.008 < np.std(values) < 0.012


def test_seeds_differ_and_repeat(netlist):
    assert mismatch.mismatch_cells("mm01", 1, netlist) == mismatch.mismatch_cells("mm01", 1, netlist)
    a = re.findall(r"delvtrand=(\S+)", mismatch.mismatch_cells("mm01", 1, netlist)[0])
    b = re.findall(r"delvtrand=(\S+)", mismatch.mismatch_cells("mm01", 2, netlist)[0])
    assert a != b
    assert [tag for tag, _ in mismatch.seed_list(30)] == [f"mm{s:02d}" for s in range(1, 31)]


@pytest.mark.parametrize("seed", [-1, 1.5, True, "1"])
def test_bad_seed(seed, netlist):
    with pytest.raises(ValueError):
        mismatch.mismatch_cells("mmx", seed, netlist)


@pytest.mark.parametrize("sigma", [0.0, -0.01, float("nan"), 1])
def test_bad_sigma(sigma, netlist):
    with pytest.raises(ValueError):
        mismatch.mismatch_cells("mm01", 1, netlist, sigma)


def test_copies_from_a_netlist_without_the_cell(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text((ROOT / "circuits" / "ctle.sp").read_text())
    with pytest.raises(sr.BenchError):
        mismatch.mismatch_cells("mm01", 1, path)


# ----------------------------------------------------------------------------- raw_i packing
def test_rtl_index_expression_is_the_one_packed():
    # raw_word follows this expression of offset_trim's ones_word; a change in the RTL must show here
    assert "raw_i[16*c + 4*(2*ui + 1 - k/4) + (k%4)]" in RTL
    assert re.search(r"for \(int c = 0; c < 4; c\+\+\)", RTL)
    assert re.search(r"for \(int ui = 0; ui < 2; ui\+\+\)", RTL)


def rtl_ones(raw, k):
    """offset_trim's ones_word for slicer k, evaluated as the RTL writes it."""
    return sum((raw >> (16 * c + 4 * (2 * ui + 1 - k // 4) + (k % 4))) & 1 for c in range(4) for ui in range(2))


def test_raw_word_counts_eight_samples_per_slicer():
    for k in range(8):
        decisions = [0] * 8
        decisions[k] = 1
        raw = cosim.raw_word(decisions)
        assert bin(raw).count("1") == 8
        assert [rtl_ones(raw, j) for j in range(8)] == [8 if j == k else 0 for j in range(8)]


def test_raw_word_follows_the_readme_order():
    # rtl/README.md: raw[16c + 4u + s]; phase A (k < 4) samples u = 1, 3, phase B u = 0, 2; s = k % 4
    for k in range(8):
        uis = {1, 3} if k < 4 else {0, 2}
        assert set(cosim.slicer_bits(k)) == {16 * c + 4 * u + k % 4 for c in range(4) for u in uis}
    assert sorted(b for k in range(8) for b in cosim.slicer_bits(k)) == list(range(64))
    assert cosim.raw_word([1] * 8) == 2 ** 64 - 1
    assert cosim.raw_word([0] * 8) == 0


@pytest.mark.parametrize("bad", [[1] * 7, [1] * 9, [2] + [0] * 7, [None] * 8])
def test_raw_word_bad_input(bad):
    with pytest.raises(ValueError):
        cosim.raw_word(bad)


def test_slicer_bits_bad_index():
    for k in (-1, 8, 1.0, True):
        with pytest.raises(ValueError):
            cosim.slicer_bits(k)


def test_vector_fields_round_trip():
    codes = [[(17 * j + 5 * k) % 256 for k in range(8)] for j in range(3)]
    value = cosim.pack([cosim.pack(c, 8) for c in codes])
    assert cosim.codes_of(value, 3) == codes
    fails = [[1, 0, 0, 0, 0, 0, 0, 1], [0] * 8, [0, 1] * 4]
    assert cosim.bits_of(cosim.pack([cosim.pack(f, 1) for f in fails], 8), 3) == fails
    with pytest.raises(ValueError):
        cosim.split(1 << 64, 1, 64)
    with pytest.raises(ValueError):
        cosim.pack([256], 8)


def test_trim_module_parameters_as_rx_logic():
    lockstep = (ROOT / "tb" / "offset_trim_lockstep.sv").read_text()
    rx_logic = (ROOT / "rtl" / "rx_logic.sv").read_text()
    assert re.search(r"^\s*offset_trim u_trim \(", rx_logic, flags=re.M)        # no #( ... ) override
    assert re.search(r"^\s*offset_trim u_trim \(", lockstep, flags=re.M)


# ----------------------------------------------------------------------------- the RTL around a stand-in
def test_rtl_finds_the_toggle_codes(tmp_path):
    # a missing simulator fails this test (a check that can't run is no pass and no skip)
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus (iverilog, vvp) is not on PATH"
    toggles = {"mm01": [0, 1, 127, 128, 129, 200, 254, 37], "mm02": [255, -1, 64, 63, 190, 2, 100, 128]}
    job = {"seeds": [["mm01", 1], ["mm02", 2]], "jobs": 1, "toggle_codes": toggles}
    record = trim_chain.cosim(job, tmp_path / "cosim")
    for tag, codes in toggles.items():
        got = record["seeds"][tag]
        assert got["zero"] == [max(c, 0) for c in codes]
        assert got["fail"] == [int(c in (255, -1)) for c in codes]
        assert [s["codes"] for s in got["steps"]][0] == [128] * 8
    assert record["word_clocks"] < 200
    assert 8 * 2 <= record["decks"] <= 9 * 2


# ----------------------------------------------------------------------------- deck pieces
def test_lane_clocks_match_rx_lane():
    clock_of, buffers = offset_decks.lane_clocks()
    assert clock_of == {0: "c0", 1: "c0", 2: "c0", 3: "c90", 4: "c180", 5: "c180", 6: "c180", 7: "c270"}
    assert {net: lag for net, (_, _, lag) in buffers.items()} == {"c0": 0.0, "c90": 90.0, "c180": 180.0, "c270": 270.0}


def test_quadrature_start_state():
    clock_of, buffers = offset_decks.lane_clocks()
    high = offset_decks.clock_high_at_start(buffers, clock_of, True)
    assert [k for k in range(8) if high[k]] == [4, 5, 6, 7]          # c180 and c270 high at t = 0
    assert not any(offset_decks.clock_high_at_start(buffers, clock_of, False).values())
    assert offset_decks.tap_rise_s(270.0) == pytest.approx(offset_decks.T_LEAD_S + 187.5e-12)


def test_state_lines():
    high = {k: k >= 4 for k in range(8)}
    text = offset_decks.state_lines(0.7, 1, high)
    held, guessed = text.split("\n")
    assert held.startswith(".ic ") and guessed.startswith(".nodeset ")
    assert "v(s0q)=0.7 v(s0qb)=0" in held and "v(xsl5.oa)=0 v(xsl5.ob)=0.7" in held
    assert "v(xsl0.oa)" not in held and "v(xsl0.oa)=0.7" in guessed
    with pytest.raises(ValueError):
        offset_decks.state_lines(0.7, 2, high)


def test_copied_nodes():
    for name in ("t0_1", "th3p", "th7n", "up0", "un7", "sp2", "sn5", "s4q", "s4qb", "xdac1.b0", "xdac7.lp3",
                 "xsl2.oa", "xsl0.tail", "n.xsl0.n1#t", "i(vdd)", "time"):
        assert not offset_decks.copied_node(name), name
    for name in ("sp", "sn", "c0", "xcb0.x", "xctle.cmg", "nbias", "r90", "xsl3.x"):
        assert offset_decks.copied_node(name), name


def test_first_guesses(tmp_path, monkeypatch):
    """A seed's first deck of a kind takes the guess seed's guesses (GUESSES["seed"], a named seed),
    never those of whichever seed wrote first: make_nodeset writes the seed's own alone."""
    run = sr.Run("tt", tmp_path, tmp_path / "h", tmp_path / "n", 0.7, 25.0, {})
    monkeypatch.setitem(offset_decks.GUESSES, "seed", "mm01")
    (tmp_path / "mm02_units_all.dat").write_text("time c0 s0q\n0 0.2 0.7\n")
    offset_decks.make_nodeset(run, "mm02", "units", "mm02_units")      # another seed wrote first
    assert sorted(p.name for p in (tmp_path / "nodeset").iterdir()) == ["mm02_units.sp"]
    assert offset_decks.tran_control(run, "mm03", "units", "d", 1e-10, ["v(c0)"]).count(".include") == 0
    (tmp_path / "mm01_units_all.dat").write_text("time c0 s0q\n0 0.1 0.7\n")
    offset_decks.make_nodeset(run, "mm01", "units", "mm01_units")
    assert offset_decks.nodeset_path(run, "mm01", "units").read_text().endswith(".nodeset v(c0)=0.1\n")
    assert not (tmp_path / "mm01_units_all.dat").exists()
    control = offset_decks.tran_control(run, "mm03", "units", "d", 1e-10, ["v(c0)"])
    assert f'.include "{offset_decks.nodeset_path(run, "mm01", "units")}"' in control and "wrdata d_all.dat all" in control
    control = offset_decks.tran_control(run, "mm02", "units", "d", 1e-10, ["v(c0)"])
    assert f'.include "{offset_decks.nodeset_path(run, "mm02", "units")}"' in control and "_all.dat" not in control
    monkeypatch.setitem(offset_decks.GUESSES, "seed", None)             # one die's trim: its own alone
    assert offset_decks.guess_file(run, "mm03", "units") is None
    # the seed's ngspice (SeedSpice._guess) alike: the guess seed's of the state, then of the other
    spice = offset_spice.SeedSpice.__new__(offset_spice.SeedSpice)
    spice.run, spice.tag = run, "mm03"
    monkeypatch.setitem(offset_decks.GUESSES, "seed", "mm01")
    offset_decks.nodeset_path(run, "mm01", "units1").write_text("* guess\n")
    offset_decks.nodeset_path(run, "mm02", "units0").write_text("* guess\n")
    assert spice._guess("units", 0) == offset_decks.nodeset_path(run, "mm01", "units1")   # mm03 has none of its own
    spice.tag = "mm01"
    assert spice._guess("units", 0) == offset_decks.nodeset_path(run, "mm01", "units1")   # its own, of the other state
    assert spice._guess("lane", 0) is None
    # a seed's first trial of a kind and state takes the guess seed's of that kind and
    # state before its own of the other state or its trim's (the CTLE in cal mode), which sent the
    # first after0 and after1 trials of most seeds to gmin stepping
    spice.tag = "mm03"
    for name in ("lane0", "trim0", "lane1"):
        offset_decks.nodeset_path(run, "mm03", name).write_text("* guess\n")
    offset_decks.nodeset_path(run, "mm01", "lane0").write_text("* guess\n")
    offset_decks.nodeset_path(run, "mm03", "lane0").unlink()
    assert spice._guess("lane", 0) == offset_decks.nodeset_path(run, "mm01", "lane0")
    offset_decks.nodeset_path(run, "mm03", "lane0").write_text("* guess\n")
    assert spice._guess("lane", 0) == offset_decks.nodeset_path(run, "mm03", "lane0")      # its own first
    offset_decks.nodeset_path(run, "mm03", "lane1").unlink()
    assert spice._guess("lane", 1) == offset_decks.nodeset_path(run, "mm03", "lane0")      # the guess seed has no lane1
    offset_decks.nodeset_path(run, "mm01", "lane1").write_text("* guess\n")
    assert spice._guess("lane", 1) == offset_decks.nodeset_path(run, "mm01", "lane1")


def test_guess_seed_runs_alone_first(tmp_path, monkeypatch):
    """The guess seed (the list's first) runs its whole chain before any other seed starts, so that
    every other seed's first trials find its guesses of every kind and state (a seed's decks once
    started from whichever seed wrote a kind first, which the order of the processes decided)."""
    import threading
    events, lock = [], threading.Lock()

    def fake_seed(run, tag, seed, folder, chain=True):
        with lock:
            events.append(("start", tag, offset_decks.GUESSES["seed"]))
        with lock:
            events.append(("end", tag))
        return {"seeds": {tag: {}}}
    monkeypatch.setattr(trim_chain, "run_seed", fake_seed)
    monkeypatch.setitem(offset_decks.GUESSES, "seed", None)
    run = sr.Run("tt", tmp_path, tmp_path / "h", tmp_path / "n", 0.7, 25.0, {})
    seeds = mismatch.seed_list(5)
    monkeypatch.setenv("SRX_CORES", "3")
    records = trim_chain.run_chains(run, seeds)
    assert list(records) == [tag for tag, _ in seeds]
    assert events[:2] == [("start", "mm01", "mm01"), ("end", "mm01")]
    assert all(event[2] == "mm01" for event in events if event[0] == "start")


def test_nodeset_lines():
    text = offset_decks.nodeset_lines("time c0 s0q xcb0.x n.xcb0.nn1#t\n", "0 1e-5 0.7 0.29 300\n")
    assert text == ".nodeset v(c0)=1e-05\n.nodeset v(xcb0.x)=0.29\n"
    with pytest.raises(ValueError):
        offset_decks.nodeset_lines("time c0\n", "0 1 2\n")
    with pytest.raises(ValueError):
        offset_decks.nodeset_lines("c0 time\n", "1 0\n")


def test_dac_guess_and_ties():
    guess = offset_decks.dac_guess_lines([128, 0, 255, 1, 2, 3, 4, 5], 0.7)
    assert "v(xdac0.t7)=0.7 v(xdac0.b7)=0" in guess and "v(xdac0.t0)=0 v(xdac0.b0)=0.7" in guess
    ties = offset_decks.code_ties([128] * 8)
    assert "Vtie_t0_7 t0_7 0 {vdd*1}" in ties and "Vtie_t0_0 t0_0 0 {vdd*0}" in ties
    for bad in ([128] * 7, [256] + [0] * 7, [-1] + [0] * 7, [True] + [0] * 7, [1.5] + [0] * 7):
        with pytest.raises(ValueError):
            offset_decks.code_ties(bad)


def test_placed_renames_the_cell():
    assert offset_decks.placed("Xsl3", "slicer_mm01_k3", {1: "sp3", 2: "sn3"}).split() == \
        ["Xsl3", "sp3", "sn3", "th3p", "th3n", "c90", "s3q", "s3qb", "vdd", "vss", "slicer_mm01_k3"]
    with pytest.raises(ValueError):
        offset_decks.placed("Xsl3", "x", {10: "n"})
    with pytest.raises(sr.BenchError):
        offset_decks.placed("Xnothere", "x")


def test_run_record_round_trip(tmp_path):
    run = sr.Run("tt", tmp_path, tmp_path / "h", tmp_path / "n", 0.7, 25.0, {"cwire": 1.5e-16})
    back = trim_chain.run_from_record(trim_chain.run_record(run))
    assert (back.corner, back.vdd, back.params) == ("tt", 0.7, {"cwire": 1.5e-16})
    with pytest.raises(ValueError):
        trim_chain.run_from_record({"corner": "tt"})


# ----------------------------------------------------------------------------- bisection and figures
class FakeSpice:
    """A seed's ngspice stand-in (SeedSpice.trial): slicer k decides 1 when its input lies above
    truth[tag][k]; the trial's name is NAME_TAG_STEP as Bisection names it."""

    def __init__(self, truth):
        self.truth = truth

    def trial(self, kind, prev, codes, vin_v, cm_v, cal, name, delay_s, extra=()):
        tag = name.split("_")[-2]
        return list(np.array(vin_v) > self.truth[tag]), None, 20e-12, 1


def test_bisection_finds_thresholds(tmp_path):
    truth = {"mmA": np.linspace(-0.1, 0.1, 8), "mmB": np.array([0.0, 0.3, -0.3, 0.01, 0.02, 0.03, 0.5, -0.39])}
    run = sr.Run("tt", tmp_path, tmp_path / "h", tmp_path / "n", 0.7, 25.0, {})
    bis = trim_chain.Bisection(run, FakeSpice(truth), None, None)
    windows = {tag: ([128] * 8, 0.47, np.full(8, -0.4), np.full(8, 0.4)) for tag in truth}
    found = bis.search("before0", "units", 0, windows, 12)
    inside = {"mmA": np.ones(8, bool), "mmB": np.array([1, 1, 1, 1, 1, 1, 0, 1], bool)}
    for tag in truth:
        assert np.allclose(found[tag][0][inside[tag]], truth[tag][inside[tag]], atol=0.8 / 2 ** 12)
        assert not np.any(found[tag][1][inside[tag]])
    assert found["mmB"][1][6]                      # 0.5 V lies beyond the window: flagged
    assert bis.decks == {"units": 24}
    assert bis.resolution_mv("before0") == pytest.approx(800 / 4096)
    truth["mmD"] = np.array([0.0, 0.3, -0.3, 0.01, 0.02, 0.03, 0.2, -0.39])
    narrow = {"mmD": ([128] * 8, 0.47, np.full(8, -0.05), np.full(8, 0.05))}
    again = bis.search_with_fallback("after0", "units", 0, narrow, 6)   # the far ones are searched again, wide
    assert np.allclose(again["mmD"], truth["mmD"], atol=0.8 / 2 ** 10)
    assert bis.resolution_mv("after0") == pytest.approx(100 / 2 ** 6)    # the coarser of the narrow and the wide
    truth["mmC"] = np.full(8, 0.45)                           # beyond +-400 mV even when searched wide
    with pytest.raises(sr.BenchError):
        bis.search_with_fallback("x", "units", 0, {"mmC": ([128] * 8, 0.47, np.full(8, -0.05), np.full(8, 0.05))}, 2)
    with pytest.raises(ValueError):
        bis.search("z", "cells", 0, windows, 3)
    with pytest.raises(ValueError):
        bis.search("y", "units", 0, {"mmA": ([128] * 8, 0.47, np.full(8, 0.1), np.full(8, -0.1))}, 3)


def test_narrow_windows_give_the_full_search_estimate(tmp_path):
    """Fewer trials a seed, the same resolutions: a narrow window whose ends lie
    on the full window's grid ends a threshold inside it in the full search's own final interval,
    so the estimate is the same; a threshold at a narrow window's end is searched again over the
    full window (and then wide), and the resolution printed is the full pass's."""
    truth = {"mmA": np.array([-0.0021, -0.0003, 0.0001, -0.0015, -0.0023, -0.0004, -0.0011, 0.0002]),
             "mmB": np.array([-0.0021, -0.0003, 0.0001, -0.0015, -0.0023, -0.0004, -0.0011, -0.0040])}
    run = sr.Run("tt", tmp_path, tmp_path / "h", tmp_path / "n", 0.7, 25.0, {})
    full = {tag: ([128] * 8, None, np.full(8, -trim_chain.AFTER0_BELOW_V), np.full(8, trim_chain.AFTER0_ABOVE_V)) for tag in truth}
    narrow = {tag: ([128] * 8, None, np.full(8, -trim_chain.AFTER0_NARROW_BELOW_V), np.full(8, trim_chain.AFTER0_NARROW_ABOVE_V))
              for tag in truth}
    reference = trim_chain.Bisection(run, FakeSpice(truth), None, None)
    want = reference.search_with_fallback("after0", "lane", 0, full, trim_chain.AFTER_STEPS)
    bis = trim_chain.Bisection(run, FakeSpice(truth), None, None)
    got = bis.search_narrow_first("after0", "lane", 0, narrow, trim_chain.AFTER_NARROW_STEPS, full, trim_chain.AFTER_STEPS)
    for tag in truth:
        assert np.allclose(got[tag], want[tag], rtol=0, atol=1e-12)
    assert bis.decks["lane"] == 2 * trim_chain.AFTER_NARROW_STEPS + trim_chain.AFTER_STEPS      # mmB's -4 mV: the full window again
    assert bis.resolution_mv("after0") == reference.resolution_mv("after0") == pytest.approx(7 / 16)
    grid = 2 * trim_chain.BEFORE_SPAN_V / 2 ** trim_chain.BEFORE_STEPS
    assert 2 * trim_chain.BEFORE_NARROW_SPAN_V / 2 ** trim_chain.BEFORE_NARROW_STEPS == pytest.approx(grid)
    assert 2 * trim_chain.HYST_NARROW_V / 2 ** trim_chain.HYST_NARROW_STEPS == pytest.approx(2 * trim_chain.HYST_SPAN_V / 2 ** trim_chain.HYST_STEPS)
    lo = trim_chain.on_grid_v(np.array([0.0123, -0.05]), -trim_chain.BEFORE_SPAN_V, grid)
    assert np.allclose((lo + trim_chain.BEFORE_SPAN_V) / grid, np.round((lo + trim_chain.BEFORE_SPAN_V) / grid)) and np.all(lo <= np.array([0.0123, -0.05]) + 1e-12)
    for edge in (-trim_chain.AFTER0_NARROW_BELOW_V, trim_chain.AFTER0_NARROW_ABOVE_V):       # after0's narrow ends on the full grid
        steps = (edge + trim_chain.AFTER0_BELOW_V) / ((trim_chain.AFTER0_BELOW_V + trim_chain.AFTER0_ABOVE_V) / 2 ** trim_chain.AFTER_STEPS)
        assert steps == pytest.approx(round(steps))


def test_unit_threshold_guess():
    """before0's narrow window centre: T_k = cal_offset + step (127.5 - z_k), the step the DAC's at
    the run's vdd. The CI run of b8e8322 (2026-12-23) had every unit threshold within 5.4 mV of it
    at tt, ss and ff, inside the +-12.5 mV narrow window."""
    guess = trim_chain.unit_threshold_guess_v(-0.0085, [128, 108, 140, 146, 118, 105, 130, 142], 0.7)
    step = trim_chain.DAC_STEP_GUESS_PER_VDD * 0.7
    assert step == pytest.approx(2.1016e-3, abs=1e-6)          # circuits/thr_dac.sp: 2.102 mV a code at 0.70 V
    assert guess[0] == pytest.approx(-0.0085 - 0.5 * step)
    assert guess[1] == pytest.approx(-0.0085 + 19.5 * step)
    assert trim_chain.unit_threshold_guess_v(0.0, [118] * 8, 0.665)[0] == pytest.approx(9.5 * trim_chain.DAC_STEP_GUESS_PER_VDD * 0.665)
    with pytest.raises(ValueError):
        trim_chain.unit_threshold_guess_v(0.0, [128] * 7, 0.7)
    with pytest.raises(ValueError):
        trim_chain.unit_threshold_guess_v(0.0, [128] * 8, 0.0)


def test_narrow_windows_are_runs_of_the_full_grid():
    """Fewer trials, the same estimates: before1 / after1 over T0 +-0.5 mV in 2 steps and
    before0 over the guess +-12.5 mV in 6 steps are runs of their full windows' own intervals (the
    same width a step), so a threshold inside one ends in the full search's final interval."""
    hyst_grid = 2 * trim_chain.HYST_SPAN_V / 2 ** trim_chain.HYST_STEPS
    assert 2 * trim_chain.HYST_NARROW_V / 2 ** trim_chain.HYST_NARROW_STEPS == pytest.approx(hyst_grid)
    offset = (trim_chain.HYST_SPAN_V - trim_chain.HYST_NARROW_V) / hyst_grid    # the narrow ends on the full grid
    assert offset == pytest.approx(round(offset))
    grid = 2 * trim_chain.BEFORE_SPAN_V / 2 ** trim_chain.BEFORE_STEPS
    assert 2 * trim_chain.BEFORE_NARROW_SPAN_V / 2 ** trim_chain.BEFORE_NARROW_STEPS == pytest.approx(grid)
    truth = {"mmA": np.array([-0.0001, 0.0002, 0.00012, -0.0002, 0.0, 0.00005, -0.00013, 0.0004])}
    run = sr.Run("tt", pathlib.Path("/nonexistent"), pathlib.Path("h"), pathlib.Path("n"), 0.7, 25.0, {})
    t0 = np.zeros(8)
    full = {"mmA": ([128] * 8, None, t0 - trim_chain.HYST_SPAN_V, t0 + trim_chain.HYST_SPAN_V)}
    narrow = {"mmA": ([128] * 8, None, t0 - trim_chain.HYST_NARROW_V, t0 + trim_chain.HYST_NARROW_V)}
    want = trim_chain.Bisection(run, FakeSpice(truth), None, None).search_with_fallback("after1", "lane", 1, full,
                                                                                        trim_chain.HYST_STEPS)
    bis = trim_chain.Bisection(run, FakeSpice(truth), None, None)
    got = bis.search_narrow_first("after1", "lane", 1, narrow, trim_chain.HYST_NARROW_STEPS, full, trim_chain.HYST_STEPS)
    assert np.allclose(got["mmA"], want["mmA"], rtol=0, atol=1e-12)
    assert bis.decks["lane"] == trim_chain.HYST_NARROW_STEPS + trim_chain.HYST_STEPS   # 0.4 mV: at the narrow end, again


def tables(tags, value=0.0):
    return {tag: np.full(8, value) for tag in tags}


def test_offset_figures():
    tags = ["mm01", "mm02"]
    b0 = {"mm01": np.array([10, -20, 5, 0, 0, 0, 0, 0.0]), "mm02": np.array([0, 0, 0, 0, 0, 0, 0, -30.0])}
    b1 = {tag: b0[tag] + 4 for tag in tags}
    a0 = {"mm01": np.full(8, -1.0), "mm02": np.array([-1, -1, -1, -1, -1, -1, -3, -1.0])}
    a1 = {tag: a0[tag] + 4 for tag in tags}
    a1["mm01"][2] = a0["mm01"][2] + 5
    fails = {tag: [0] * 8 for tag in tags}
    fails["mm02"][3] = 1
    fig = offset_figures.offset_figures(b0, b1, a0, a1, {"mm01": 40.0, "mm02": -10.0}, {"mm01": 0.1, "mm02": -0.2}, fails, tags)
    assert fig["before_trim_max_mv"] == 30.0           # |-30| after a 0 (after a 1: -26)
    assert fig["after_trim_max_mv"] == 4.0              # mm01 k2: -1 + 5
    assert fig["worst_seed_index"] == 0
    assert fig["samples"] == 2
    assert fig["hysteresis_max_mv"] == 5.0 and fig["hysteresis_min_mv"] == 4.0
    assert fig["after_trim_mid_max_mv"] == 1.5
    assert fig["ctle_offset_max_mv"] == 40.0 and fig["ctle_cal_data_diff_max_mv"] == 0.2
    assert fig["trim_fail_bits"] == 1
    mids = np.concatenate([(a0[t] + a1[t]) / 2 for t in tags])
    assert fig["after_trim_sigma_mv"] == pytest.approx(np.std(mids, ddof=1))


def test_offset_figures_bad_input():
    tags = ["mm01"]
    good = [tables(tags), tables(tags), tables(tags), tables(tags), {"mm01": 1.0}, {"mm01": 0.0}, {"mm01": [0] * 8}]
    offset_figures.offset_figures(*good, tags)
    with pytest.raises(ValueError):
        offset_figures.offset_figures(*good, [])
    for place, bad in ((0, {"mm01": np.zeros(7)}), (1, {}), (4, {}), (6, {"mm01": [0] * 7}),
                       (2, {"mm01": np.full(8, np.nan)})):
        args = list(good)
        args[place] = bad
        with pytest.raises(ValueError):
            offset_figures.offset_figures(*args, tags)


def test_trim_disagreement():
    tags = ["mm01"]
    zero = {"mm01": [108, 148, 128, 100, 60, 200, 0, 255]}
    a0 = {"mm01": np.array([-1.0, -0.5, -1.5, -2.5, -0.1, -1.9, 0.0, 0.0])}
    b0 = {"mm01": a0["mm01"] + 2.0 * (128 - np.array(zero["mm01"]))}
    fails = {"mm01": [0, 0, 0, 0, 0, 0, 1, 1]}
    lsb, worst = offset_figures.trim_disagreement(b0, a0, zero, {"mm01": 0.0}, fails, tags)
    assert lsb == pytest.approx(2.0)
    assert worst == pytest.approx(0.5)                 # slicer 3: -2.5 lies 0.5 mV below -lsb
    with pytest.raises(ValueError):
        offset_figures.trim_disagreement(b0, a0, {"mm01": [128] * 8}, {"mm01": 0.0}, fails, tags)


def test_deck_texts(tmp_path):
    run = sr.Run("tt", tmp_path, tmp_path / "h", tmp_path / "n", 0.7, 25.0, {})
    with pytest.raises(sr.BenchError):                       # the seed's copies not written
        offset_decks.seed_include(run, "mm01")
    (tmp_path / "mm").mkdir()
    (tmp_path / "mm" / "mm01.sp").write_text("* copies\n")
    clock_of, buffers = offset_decks.lane_clocks()
    codes = [128, 100, 150, 128, 128, 128, 128, 7]
    lane = offset_decks.lane_deck(run, "mm01", codes, [0.0, 0.0, 0.0, 0.002, 0.0, 0.0, 0.0, -0.004], 0, "d", buffers, clock_of, 3e-10)
    assert "Vofp3 ip3 sp dc 0.0010000" in lane and "Vofn3 sn in3 dc 0.0010000" in lane     # ip - in = sp - sn + v
    assert "Vofp7 ip7 sp dc -0.0020000" in lane
    assert "Vcal cal 0 dc 0" in lane and "Xsl3 ip3 in3 th3p th3n c90 s3q s3qb vdd vss slicer_mm01_k3" in lane
    assert "Xctle padp padn sp sn cal bst0 bst1 nbias vdd vss ctle_mm01" in lane
    assert "Vtie_bst0 bst0 0 {vdd*0}" in lane and "Vtie_bst1 bst1 0 {vdd*1}" in lane   # boost at the default, code 2
    trim = offset_decks.trim_deck(run, "mm01", codes, "t", buffers, clock_of, 3e-10)
    assert "Vcal cal 0 {vdd}" in trim and "Xsl3 sp sn th3p th3n c90" in trim and "Vofp" not in trim
    assert "Xdac7 t7_0 t7_1 t7_2 t7_3 t7_4 t7_5 t7_6 t7_7 th7p th7n nbias vdd vss thr_dac_mm01_k7" in trim
    units = offset_decks.unit_deck(run, "mm01", codes, [0.01] * 8, 0.47, 1, "u", buffers, clock_of, 1.2e-10)
    assert "Vup0 up0 0 dc 0.4750000" in units and "Vun0 un0 0 dc 0.4650000" in units
    assert "Xsl0 sp0 sn0 th0p th0n c0" in units and "v(s0q)=0.7 v(s0qb)=0" in units
    for text in (lane, trim, units):
        assert text.count(".ic v(xcb") == 1 and "tran 1.0e-12" in text
    with pytest.raises(ValueError):
        offset_decks.lane_deck(run, "mm01", codes, [0.0] * 7, 0, "d", buffers, clock_of, 3e-10)


def test_rerun_of_an_undecided_deck_is_its_own(monkeypatch):
    calls = []
    monkeypatch.setattr(offset_spice, "simulate_with_rescue", lambda run, name, body: calls.append((name, body)) or name)
    monkeypatch.setattr(offset_spice, "make_nodeset", lambda *args: None)
    monkeypatch.setattr(blocks_common, "read", lambda run, file, vectors: {"file": file})

    def decide(run, data, name, clock_of, buffers, quadrature, prev, read_s):
        if not data["file"].endswith("_long.dat"):
            raise offset_decks.Undecided("slow")
        assert read_s == offset_spice.READ_AFTER_LONG_S
        return [True] * 8, 25e-12
    monkeypatch.setattr(offset_spice, "read_decisions", decide)
    _, buffers = offset_decks.lane_clocks()
    got = offset_spice.run_deck(None, "mm01", "units", "x", lambda t, deck: f"wrdata {deck}.dat stop {t:.4e}", buffers, None,
                      False, 0, 30e-12)
    assert got[0] == [True] * 8 and got[3] == 2
    assert [name for name, _ in calls] == ["x", "x_long"]
    assert "wrdata x_long.dat" in calls[1][1]
    t_first, t_long = (float(body.split()[-1]) for _, body in calls)
    assert t_long - t_first == pytest.approx(offset_spice.READ_AFTER_LONG_S - offset_spice.READ_AFTER_S + offset_decks.BUFFER_DELAY_MAX_S - 30e-12)


def test_rescue_of_a_failed_operating_point(monkeypatch, tmp_path):
    calls = []

    def simulate(run, name, body):
        calls.append((name, body))
        if len(calls) == 1:
            raise sr.BenchError(f"ngspice failed on {name}.sp: Error: Transient op failed, timestep too small")
        return ""
    monkeypatch.setattr(sr, "simulate", simulate)
    body = "X\n.control\ntran 1p 1n\nwrdata d.dat v(a)\nwrdata d_all.dat all\n.endc\n"
    assert offset_spice.simulate_with_rescue(None, "d", body) == "d_rescue"
    assert calls[1][0] == "d_rescue" and offset_spice.OP_RESCUE + "\n.control" in calls[1][1]
    assert "wrdata d_rescue.dat v(a)" in calls[1][1] and "wrdata d_rescue_all.dat all" in calls[1][1]
    calls.clear()

    def broken(run, name, body):
        raise sr.BenchError("ngspice failed on d.sp: Error on line 3")
    monkeypatch.setattr(sr, "simulate", broken)
    with pytest.raises(sr.BenchError):                       # any other failure is not retried
        offset_spice.simulate_with_rescue(None, "d", body)


def test_no_guesses(tmp_path, monkeypatch):
    run = sr.Run("tt", tmp_path, tmp_path / "h", tmp_path / "n", 0.7, 25.0, {})
    (tmp_path / "nodeset").mkdir()
    offset_decks.nodeset_path(run, "mm01", "units").write_text(".nodeset v(c0)=0\n")
    monkeypatch.setitem(offset_decks.GUESSES, "seed", "mm01")
    monkeypatch.setitem(offset_decks.GUESSES, "copy", False)
    control = offset_decks.tran_control(run, "mm02", "units", "d", 1e-10, ["v(c0)"])
    assert ".include" not in control and "_all.dat" not in control and "wrdata d.dat v(c0)" in control


def test_guess_chain(tmp_path, monkeypatch):
    run = sr.Run("tt", tmp_path, tmp_path / "h", tmp_path / "n", 0.7, 25.0, {})
    assert offset_decks.guess_file(run, "mm02", "lane") is None
    (tmp_path / "nodeset").mkdir()
    monkeypatch.setitem(offset_decks.GUESSES, "seed", "mm01")
    for tag, kind in (("mm01", "trim"), ("mm02", "trim"), ("mm01", "lane")):
        offset_decks.nodeset_path(run, tag, kind).write_text("* guess\n")
    assert offset_decks.guess_file(run, "mm02", "lane") == offset_decks.nodeset_path(run, "mm02", "trim")    # the seed's own trim first
    assert offset_decks.guess_file(run, "mm03", "lane") == offset_decks.nodeset_path(run, "mm01", "lane")
    assert offset_decks.guess_file(run, "mm03", "units") is None
    offset_decks.nodeset_path(run, "mm03", "lane").write_text("* guess\n")
    assert offset_decks.guess_file(run, "mm03", "lane") == offset_decks.nodeset_path(run, "mm03", "lane")
    assert not offset_decks.copied_node("cal")


# ----------------------------------------------------------------------------- the outer thresholds' reach
def test_outer_spare_arithmetic():
    """outer_codes_spare: c_k(s) = zero_k(s) + d_k with d_k = thr_code_k -
    zero_code_k of the model's training; a low threshold (k = 0, 4) keeps c codes under it, a
    high one (k = 2, 6) 255 - c above it, negative when c lies beyond the DAC. Guards the sides
    (a low threshold counted against 255 would hide the -29 codes that the design review read
    for the worst seeds) and the least over seeds and slicers."""
    distance = offset_figures.outer_distances([55, 128, 201, 130, 57, 127, 200, 129], [128, 128, 128, 128, 129, 128, 127, 128])
    assert distance == {0: -73, 2: 73, 4: -72, 6: 73}
    zero = {"mm01": [36, 0, 195, 0, 120, 0, 130, 0], "mm02": [128] * 8, "mm03": [80, 0, 176, 0, 81, 0, 175, 0]}
    fig, spare = offset_figures.outer_spare(zero, distance, ["mm01", "mm02", "mm03"])
    assert spare["mm01"] == {0: 36 - 73, 2: 255 - (195 + 73), 4: 120 - 72, 6: 255 - (130 + 73)}
    assert spare["mm02"] == {0: 55, 2: 54, 4: 56, 6: 54}
    assert spare["mm03"] == {0: 7, 2: 6, 4: 9, 6: 7}
    assert fig["outer_codes_spare_min"] == -37 and fig["outer_spare_worst_index"] == 0
    assert fig["outer_codes_spare_low_min"] == -37 and fig["outer_codes_spare_high_min"] == -13
    assert fig["outer_spare_below_8"] == 5                # mm01 k0 and k2, mm03 k0, k2 and k6
    assert (fig["outer_distance_codes_min"], fig["outer_distance_codes_max"]) == (72, 73)


def test_outer_spare_bad_input():
    """Bad input raises ValueError: a threshold on the wrong side of its zero code (a training
    that did not centre), codes outside 0 ... 255 or not eight, a seed without zero codes."""
    good_thr, good_zero = [55, 128, 201, 130, 57, 127, 200, 129], [128] * 8
    offset_figures.outer_distances(good_thr, good_zero)
    for thr in ([130] + good_thr[1:], good_thr[:2] + [120] + good_thr[3:], good_thr[:7], [256] + good_thr[1:],
                [55.0] + good_thr[1:]):
        with pytest.raises(ValueError):
            offset_figures.outer_distances(thr, good_zero)
    distance = offset_figures.outer_distances(good_thr, good_zero)
    with pytest.raises(ValueError):
        offset_figures.outer_spare({"mm01": [128] * 8}, distance, [])
    with pytest.raises(ValueError):
        offset_figures.outer_spare({"mm01": [128] * 8}, distance, ["mm02"])
    with pytest.raises(ValueError):
        offset_figures.outer_spare({"mm01": [128] * 8}, {0: -70, 2: 70}, ["mm01"])


def test_slicer_dac_offsets_are_the_unit_thresholds():
    """slicer_dac_offset_*: the unit threshold T at code 128 itself (the bench's before-trim
    offset is T less the CTLE's output offset), max of |T| over both states, sigma of the mean."""
    t0 = {"mm01": np.array([0.010, -0.020, 0, 0, 0, 0, 0, 0.0]), "mm02": np.full(8, 0.001)}
    t1 = {tag: t0[tag] + 0.004 for tag in t0}
    fig = offset_figures.slicer_dac_figures(t0, t1, ["mm01", "mm02"])
    assert fig["slicer_dac_offset_max_mv"] == pytest.approx(20.0)
    mids = 1e3 * np.concatenate([(t0[t] + t1[t]) / 2 for t in ("mm01", "mm02")])
    assert fig["slicer_dac_offset_sigma_mv"] == pytest.approx(np.std(mids, ddof=1))
    with pytest.raises(ValueError):
        offset_figures.slicer_dac_figures(t0, {"mm01": t1["mm01"]}, ["mm01", "mm02"])


def test_the_bench_draws_on_the_core_budget_alone():
    """The bench's private slots, $SLICER_OFFSET_JOBS, --jobs and its nice are gone; the
    seeds' processes and the model's simulators take the cores of the project's budget
    (benches/cores.py), and the seeds' pool is as wide as the budget."""
    text = (ROOT / "benches" / "slicer_offset.py").read_text().split('"""', 2)[2]    # the code, not the docstring
    for gone in ("Slots", "SLICER_OFFSET_JOBS", "yield_to_serial_benches", "os.nice", "--jobs"):
        assert gone not in text
    assert not hasattr(offset_spice, "Slots") and not hasattr(offset_spice, "SLOTS")
    import inspect
    assert "cores.budget()" in inspect.getsource(trim_chain.run_chains)


def test_the_models_process_holds_no_core_and_shares_the_budget(tmp_path, monkeypatch):
    """The model's process starts several decks at once (the front end's boost codes): it holds no
    core itself, so that each of its simulators takes one of the budget's ($SRX_CORES and
    $SRX_CORE_DIR in its environment, $SRX_CORE_HELD not set)."""
    from benches import slicer_offset
    from benches import cores
    seen = {}

    class FakeProcess:
        def __init__(self, argv, **kwargs):
            seen.update(kwargs, argv=argv)
    monkeypatch.setattr(slicer_offset.subprocess, "Popen", FakeProcess)
    monkeypatch.setenv("SRX_CORES", "2")
    monkeypatch.setenv("SRX_CORE_DIR", str(tmp_path / "cores"))
    monkeypatch.setenv("SRX_CORE_HELD", "1")
    run = sr.Run("tt", tmp_path, tmp_path / "h", tmp_path / "n", 0.7, 25.0, {})
    _, out = slicer_offset.start_model(run, tmp_path / "model")
    assert out == tmp_path / "model" / "model.json"
    assert "--model-job" in seen["argv"] and "pass_fds" not in seen
    assert seen["env"]["SRX_CORES"] == "2" and seen["env"]["SRX_CORE_DIR"] == str(tmp_path / "cores")
    assert cores.HELD_ENV not in seen["env"]


def test_the_models_blocks_are_bench_lanes(tmp_path, monkeypatch):
    """The model's process measures the blocks as bench lane does (no PLL step response, ring
    jitter or slicer noise: no training reads them) and trains on them."""
    from benches import slicer_offset
    from benches.blocks import measure_all
    calls = {}
    monkeypatch.setattr(measure_all, "measure_blocks", lambda run, **kw: calls.update(kw, folder=run.folder))
    monkeypatch.setattr(slicer_offset.lane_training, "train_handover",
                        lambda run, path, log: {"thr_code": [1] * 8, "zero_codes": [128] * 8, "state": "done",
                                                "lock_word_clocks": 5, "cpu_s": 0.0})
    run = sr.Run("tt", tmp_path, tmp_path / "h", tmp_path / "n", 0.7, 25.0, {})
    job = tmp_path / "job.json"
    import json
    job.write_text(json.dumps({"run": trim_chain.run_record(run), "out": str(tmp_path / "model.json")}))
    assert slicer_offset.model_job(job) == 0
    assert calls == {"pll_step_response": False, "folder": tmp_path / "model"}
    assert json.loads((tmp_path / "model.json").read_text())["lock_word_clocks"] == 5


def test_signoff_bench_has_the_models_cells():
    """The model that the bench builds needs every cell of measure_all (the ring, the PLL's
    parts): under signoff the cell netlist holds only the bench's `cell` list."""
    import tomllib
    from benches.blocks import measure_all
    config = tomllib.loads((ROOT / "signoff" / "shortreach_pam4_rx.toml").read_text())
    cells = next(bench["cell"] for bench in config["bench"] if bench["name"] == "slicer_offset")
    assert set(measure_all.CELLS) <= set(cells)


def test_the_last_operating_point_rescue_drops_only_the_slicer_guesses():
    """The CI run of d146117: at ff one lane deck found no operating point with the slicers'
    internal-node guesses, even with OP_RESCUE, and found it without them. The last rescue drops
    that .nodeset line alone; the .ic of the slicers' stated decisions stays."""
    body = "\n".join([".nodeset v(ibias)=0.34", ".ic v(s0q)=0 v(s0qb)=0.7", ".nodeset v(xsl0.oa)=0.7 v(xsl0.sa)=0",
                      ".nodeset v(xdac0.t0)=0.7", ".control", ".endc"])
    kept = offset_spice.without_slicer_guesses(body).split("\n")
    assert ".nodeset v(xsl0.oa)=0.7 v(xsl0.sa)=0" not in kept
    assert ".ic v(s0q)=0 v(s0qb)=0.7" in kept and ".nodeset v(ibias)=0.34" in kept and ".nodeset v(xdac0.t0)=0.7" in kept
    with pytest.raises(ValueError):
        offset_spice.without_slicer_guesses(".control\n.endc")


def test_fresh_rescue_after_two_failed_operating_points(monkeypatch):
    """The CI run of d146117 and signoff sim run build/dev/so_ff13 (ff, seed mm25's after0 deck):
    the operating point failed with the slicers' guesses, with OP_RESCUE, and without the guesses
    but with OP_RESCUE; it converged without both. The third deck drops only the slicers' .nodeset
    line and has no OP_RESCUE, the fourth adds OP_RESCUE back, and a fourth failure stops the bench."""
    calls = []

    def failing(times):
        """A simulate whose first `times` decks find no operating point."""
        def simulate(run, name, body):
            calls.append((name, body))
            if len(calls) <= times:
                raise sr.BenchError(f"ngspice failed on {name}.sp: Error: Transient op failed, timestep too small")
            return ""
        return simulate
    monkeypatch.setattr(sr, "simulate", failing(2))
    body = "X\n.nodeset v(xsl0.oa)=0.7\n.control\ntran 1p 1n\nwrdata d.dat v(a)\n.endc\n"
    assert offset_spice.simulate_with_rescue(None, "d", body) == "d_fresh"
    name, text = calls[2]
    assert name == "d_fresh" and offset_spice.OP_RESCUE not in text and "v(xsl0.oa)" not in text
    assert "wrdata d_fresh.dat v(a)" in text

    calls.clear()
    monkeypatch.setattr(sr, "simulate", failing(3))
    assert offset_spice.simulate_with_rescue(None, "d", body) == "d_fresh_rescue"
    name, text = calls[3]
    assert offset_spice.OP_RESCUE + "\n.control" in text and "v(xsl0.oa)" not in text and "wrdata d_fresh_rescue.dat v(a)" in text

    def always(run, name, body):
        raise sr.BenchError(f"ngspice failed on {name}.sp: Error: Transient op failed, timestep too small")
    monkeypatch.setattr(sr, "simulate", always)
    with pytest.raises(sr.BenchError):
        offset_spice.simulate_with_rescue(None, "d", body)


# ----------------------------------------------------------------------------- one ngspice a seed
class FakeLibrary:
    """ngspice's shared library stand-in: ngSpice_Command prints the lines given for a command's
    first word through the output callback, as the library does."""

    def __init__(self, owner, printed):
        self.owner, self.printed = owner, printed

    def ngSpice_Command(self, text):
        for line in self.printed.get(text.decode().split()[0], []):
            self.owner._take(f"stdout {line}".encode(), 0, None)
        return 0


def fake_library(tmp_path, printed):
    from benches import ngspice_shared
    lib = ngspice_shared.Library.__new__(ngspice_shared.Library)
    lib.lines, lib.exited, lib.log = [], None, open(tmp_path / "spice.log", "a")
    lib.lib = FakeLibrary(lib, printed)
    return lib


def test_shared_library_judges_lines_as_a_batch_log(tmp_path):
    """A shared-library command is judged as spice_run judges a batch log (spice_run.error_lines):
    ngspice on ASAP7 reports a failed operating point or a too-small time step in its output and
    goes on, so the printed lines decide, never the return code; a controlled exit is a failure."""
    lib = fake_library(tmp_path, {"tran": ["Warning: singular matrix:  check node n.xsl0.n19#t", "Doing analysis"],
                                  "op": ["Error: Transient op failed, timestep too small"]})
    assert lib.command("tran 1e-12 3e-10") == ["Warning: singular matrix:  check node n.xsl0.n19#t", "Doing analysis"]
    with pytest.raises(sr.BenchError, match="Transient op failed"):
        lib.command("op")
    lib.exited = 1
    with pytest.raises(sr.BenchError, match="exit"):
        lib.command("echo x")
    assert "> op" in (tmp_path / "spice.log").read_text()


def test_trim_alone_is_a_seed_chain_without_its_bisections(tmp_path, monkeypatch):
    """benches/mismatch_lane.py trims each mismatched die with run_trim (bench slicer_offset's own
    trim): with one ngspice a seed it is that seed's chain (run_seed, SeedChain) with
    "chain" off, so that the lane's and units' bisections are not run for a trim; more than one
    seed or job is refused (one process, one ngspice a seed)."""
    run = sr.Run("tt", tmp_path, tmp_path / "h", tmp_path / "n", 0.7, 25.0, {})
    jobs = []
    monkeypatch.setattr(trim_chain, "cosim", lambda job, folder: jobs.append((job, folder)) or {"seeds": {}})
    trim_chain.run_trim(run, [("mm07", 7)], 1, tmp_path / "cosim")
    trim_chain.run_seed(run, "mm07", 7, tmp_path / "cosim")
    assert [job["chain"] for job, _ in jobs] == [False, True]
    assert jobs[0][0]["seeds"] == [["mm07", 7]] and jobs[0][1] == tmp_path / "cosim"
    with pytest.raises(ValueError, match="one seed"):
        trim_chain.run_trim(run, [("mm07", 7), ("mm08", 8)], 2, tmp_path / "cosim")


def test_failed_operating_point_runs_as_a_batch_deck(tmp_path, monkeypatch):
    """A trial whose operating point fails in the seed's ngspice runs as a batch deck with
    simulate_with_rescue's rescues (the CI run of d146117 and signoff sim run build/dev/so_ff13:
    at ff one lane deck needed them); any other failure stops the bench."""
    run = sr.Run("tt", tmp_path, tmp_path / "h", tmp_path / "n", 0.7, 25.0, {})
    clock_of, buffers = offset_decks.lane_clocks()
    spice = offset_spice.SeedSpice.__new__(offset_spice.SeedSpice)
    spice.run, spice.tag, spice.clock_of, spice.buffers = run, "mm01", clock_of, buffers
    spice.loaded, spice.decks, spice.batch_decks = None, {}, 0
    spice.lib = fake_library(tmp_path, {"tran": ["Error: Transient op failed, timestep too small"]})
    monkeypatch.setattr(offset_spice.SeedSpice, "_circuit", lambda self, kind, prev, codes, cm_v, cal: None)
    calls = []

    def batch(run_, tag, kind, name, build, *args):
        calls.append((tag, kind, name))
        return [True] * 8, None, 27e-12, 1
    monkeypatch.setattr(offset_spice, "run_deck", batch)
    got = spice.trial("lane", 0, [128] * 8, [0.0] * 8, None, False, "after0_mm01_00", offset_decks.BUFFER_DELAY_MAX_S, ("v(sp)", "v(sn)"))
    assert got[0] == [True] * 8 and got[3] == 2 and spice.batch_decks == 1
    assert calls == [("mm01", "lane", "after0_mm01_00_batch")]
    spice.lib = fake_library(tmp_path, {"tran": ["Error: unknown parameter (xyz)"]})
    with pytest.raises(sr.BenchError):
        spice.trial("units", 0, [128] * 8, [0.0] * 8, 0.5, False, "before0_mm01_00", offset_decks.BUFFER_DELAY_MAX_S)
