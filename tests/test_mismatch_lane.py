"""benches/mismatch.py and benches/seed_lanes.py: the die of a seed lane and the offsets its training's plant gets."""

import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

from benches.blocks import common  # noqa: E402
from benches import mismatch  # noqa: E402
from benches import seed_lanes  # noqa: E402
from benches import spice_run as sr  # noqa: E402

CELLS = ["rx_term", "ctle", "slicer", "thr_dac", "demux12", "ring_osc", "clk_buf", "div2", "quad_mux", "cp_dac",
         "xor_cp", "loop_filter", "bias"]


def cell_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("\n".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in CELLS))
    return path


def test_tree_copy_draws_every_device_and_gives_each_call_its_own_helper():
    """The specification's mismatch is on every matched device: a cell with helper cells (demux12
    calls demux12_ff three times) must get three helper copies, each device line its own draw."""
    import numpy as np
    text = (ROOT / "circuits" / "demux12.sp").read_text()
    texts, name = mismatch.tree_copy(text, "demux12", "mm99_xdm0", np.random.default_rng(0))
    assert name == "demux12_mm99_xdm0"
    names = [re.match(r"\.subckt (\S+)", t).group(1) for t in texts]
    assert len(names) == 4 and len(set(names)) == 4 and names[-1] == name
    whole = "\n".join(texts)
    devices = [line for line in whole.split("\n") if re.match(r"^N\w*\s", line)]
    nominal = [line for line in text.split("\n") if re.match(r"^N\w*\s", line)]
    assert devices and all("delvtrand=" in line for line in devices)
    # the helper's devices once a call, the top's once
    helper = mismatch.subckt_text(text, "demux12_ff")
    top = mismatch.subckt_text(text, "demux12")
    count = lambda body: sum(1 for line in body.split("\n") if re.match(r"^N\w*\s", line))  # noqa: E731
    assert len(devices) == count(top) + 3 * count(helper) and len(nominal) >= count(top) + count(helper)
    calls = [line.split()[-1] for line in texts[-1].split("\n") if line.startswith("X")]
    assert len(set(calls)) == 3 and set(calls) == set(names[:-1])
    assert len({float(line.split("delvtrand=")[1]) for line in devices}) == len(devices)


def test_die_files_put_every_instance_on_its_own_copy(tmp_path):
    """Every instance of rx_lane on its own mismatched copy; the CTLE, slicers and DACs on bench
    slicer_offset's copies of the seed (its trim is that bench's); the die's cells define every copy
    beside the run's own cells, and the clocking is placed from the die's lane file."""
    netlist = cell_netlist(tmp_path)
    seed_cells, _ = mismatch.mismatch_cells("mm99", 99, netlist)
    cells, lane_text, devices = mismatch.die_files(netlist, mismatch.LANE_SP, "mm99", 99, seed_cells)
    lane = tmp_path / "rx_lane_mm99.sp"
    lane.write_text(lane_text)
    body = mismatch.subckt_text(lane_text, "rx_lane")
    used = [line.split()[-1] for line in body.split("\n") if line[:1] and line[0] in "Xx"]
    defined = re.findall(r"^\.subckt (\S+)", cells, re.M)
    assert len(used) == len(set(used)) == 41          # 38 and the eye monitor's DAC, slicer and demux12
    assert {"thr_dac_mm99_xmdac", "slicer_mm99_xmsl", "demux12_mm99_xmdmx"} <= set(used)
    assert all(cell in defined for cell in used)
    assert len(defined) == len(set(defined))          # no cell defined twice
    assert "ctle_mm99" in used and "slicer_mm99_k7" in used and "thr_dac_mm99_k0" in used
    assert "rx_lane" not in defined and devices > 0
    assert cells.startswith(netlist.read_text())       # the run's own cells stay, nominal
    ring = common.lane_lines(["Xring"], lane)
    assert ring.split()[-1] == "ring_osc_mm99_xring"
    # the copies' own X lines (xor_cp's Xpa1, demux12's Xa ...) never stand for a lane instance
    assert common.lane_lines(["Xxorcp"], lane).split()[-1] == "xor_cp_mm99_xxorcp"


def test_bias_point_deck_places_the_die_bias_block(tmp_path, monkeypatch):
    """The bias point that every uic deck's .ic takes (common.bias_point_deck) is the lane's own
    Xbias: the nominal cell on the nominal lane, and on a die that die's copy, whose nbias is its
    own (mm01 at ff: 0.3153 V against the nominal 0.3249 V, docs/failures/
    mismatch-lane-nominal-bias-point.md)."""
    nominal = common.bias_point_deck()
    assert re.search(r"^Xbias\s+ibias nbias pbias vdd vss bias$", nominal, re.M)
    assert re.search(r"^Vss vss 0 0$", nominal, re.M)
    netlist = cell_netlist(tmp_path)
    seed_cells, _ = mismatch.mismatch_cells("mm99", 99, netlist)
    _, lane_text, _ = mismatch.die_files(netlist, mismatch.LANE_SP, "mm99", 99, seed_cells)
    lane = tmp_path / "rx_lane_mm99.sp"
    lane.write_text(lane_text)
    monkeypatch.setattr(common, "LANE_SP", lane)
    die = common.bias_point_deck()
    assert re.search(r"^Xbias\s+ibias nbias pbias vdd vss bias_mm99_xbias$", die, re.M)
    assert not re.search(r"^Xbias .* bias$", die, re.M)


def test_plant_offsets_put_the_model_trim_at_the_transistor_zero_codes():
    """[O]: offset_trim's zero code is the largest code whose decisions are 1 at zero input; with the
    plant's law [D] the offsets of [O] give back exactly the transistors' zero codes."""
    step, thr0 = 2.1e-3, 0.8e-3
    zero = [0, 1, 60, 127, 128, 129, 200, 254]
    offsets = seed_lanes.plant_offsets_v(zero, thr0, step)
    for z, offset in zip(zero, offsets):
        ones = [c for c in range(256) if offset > thr0 + (c - 128) * step]
        assert max(ones) == z
    with pytest.raises(ValueError):
        seed_lanes.plant_offsets_v([128] * 7, thr0, step)
    with pytest.raises(ValueError):
        seed_lanes.plant_offsets_v([256] + [128] * 7, thr0, step)
    with pytest.raises(ValueError):
        seed_lanes.plant_offsets_v([128] * 8, thr0, 0.0)


def test_seed_lanes_run_at_their_corner_with_its_own_wire_load_only():
    """The seeds run at the corner where the die screen predicts their least margin, at least one at
    ff (the nominal lane's least margin); the wires-doubled run is a stretch row of the nominal lane
    and runs none; three dies, no more (CI's cost)."""
    def run(corner, cwire=None):
        params = dict(sr.corner(corner).get("params", {}))
        if cwire is not None:
            params["cwire"] = cwire
        return sr.Run(corner, "/tmp", "h", "n", 0.7, 25.0, params)
    at = {corner for _, _, corner in seed_lanes.MISMATCH_LANES}
    for corner in ("tt", "ss", "ff"):
        assert [tag for tag, _ in seed_lanes.seeds_at(run(corner))] == [t for t, _, c in seed_lanes.MISMATCH_LANES if c == corner]
    nominal = float(sr.corner("ss")["params"]["cwire"])
    assert seed_lanes.seeds_at(run("ss", 2 * nominal)) == []
    assert at <= {"tt", "ss", "ff"} and "ff" in at and len(seed_lanes.MISMATCH_LANES) == 3


def test_outer_spare_reads_the_outer_data_slicers_only():
    codes = [10, 128, 250, 128, 40, 128, 200, 3]
    assert seed_lanes.outer_spare(codes) == 5


def test_the_die_model_counts_the_ctle_offset_once():
    """The trim runs with the CTLE's input nulled, so the zero codes hold the CTLE's
    cal-mode offset beside the slicers' own, and the die's pulse fit carried the CTLE's offset again
    as its DC term. With [O] on the slicers and [C] on the pulse, the model's slicers see the CTLE's
    offset once: in cal mode (plant: v = 0) v_cal + s_k, so its trim finds the transistors' zero
    codes; in data mode dc_v + s_k, within half a DAC step; and the lane's thresholds take the
    slicers' own offsets [S] only."""
    step, thr0 = 2.1e-3, 0.4e-3
    v_cal, dc = -16.0e-3, -16.9e-3             # mm15 at ss: the CTLE's cal-mode and data-mode offsets
    s_true = [12e-3, -30e-3, 4e-3, 0.0, 60e-3, -2e-3, -99e-3, 25e-3]
    # the transistors' trim: the largest code whose decision at zero input is 1
    zero = [max(c for c in range(256) if v_cal + s > thr0 + (c - 128) * step) for s in s_true]
    trim_offsets = seed_lanes.plant_offsets_v(zero, thr0, step)
    own = seed_lanes.own_offsets_v(trim_offsets, v_cal)
    blocks = seed_lanes.training_blocks({"front_end": {"dc_v": dc, "pulse_v": [0.1]}, "slicer": {}}, v_cal)
    for k in range(8):
        # cal mode: the plant's front end at 0 V, its slicers at [O]: the transistors' zero code
        ones = [c for c in range(256) if 0.0 + trim_offsets[k] > thr0 + (c - 128) * step]
        assert max(ones) == zero[k]
        # data mode: the pulse's DC term plus the slicer's offset is the die's, once
        assert abs(blocks["front_end"]["dc_v"] + trim_offsets[k] - (dc + s_true[k])) <= step / 2 + 1e-12
        assert abs(own[k] - s_true[k]) <= step / 2 + 1e-12
        # the old model: twice
        assert abs(dc + trim_offsets[k] - (dc + s_true[k]) - v_cal) <= step / 2 + 1e-12
    assert blocks["front_end"]["pulse_v"] == [0.1] and blocks["slicer"] == {}


def test_trim_cal_offset_is_the_median_of_the_trim_decks():
    """v_cal of [S] comes from the trim's own decks (cal-mode v(sp) - v(sn) at t = 0 of each trial);
    a trim record without it fails the seed rather than counting the offset twice."""
    record = {"seeds": {"mm99": {"steps": [{"cal_offset_mv": -16.1}, {"cal_offset_mv": -16.3}, {"cal_offset_mv": -16.2}]}}}
    assert seed_lanes.trim_cal_offset_v(record, "mm99") == pytest.approx(-16.2e-3)
    with pytest.raises(sr.BenchError):
        seed_lanes.trim_cal_offset_v({"seeds": {"mm99": {"steps": []}}}, "mm99")


@pytest.mark.parametrize("channel", ["bench", "ch2db", "ch10db"])
def test_the_die_model_counts_the_ctle_offset_once_at_every_boost_code(channel):
    """[C] at every boost code: the die's record holds a pulse at each of the CTLE's four boost codes
    (front_end.dc_v at its own code 2, front_end.boosts[].dc_v at 0, 1 and 3), and the training's
    boost search plays each code's table in the plant. With the plant's slicers at [O] = v_cal + s_k,
    the model's slicers must see dc_v_b + s_k at every code b, the CTLE's offset once: each code's
    pulse (model/pulse.py boost_record) and the plant's table of that code (model/plant.py, Boost) sit
    v_cal below the die's as measured. The correction of the top level alone (before this test) left
    codes 0, 1 and 3 at dc_v_b + v_cal + s_k: this test failed on it at those codes."""
    import json
    import numpy as np
    from model.pulse import Pulse, boost_codes, periodic_waveform
    from model.plant import Plant
    from model.cdr import PRBS_PERIOD, TABLE_POINTS_PER_UI, tx_pam4
    measured = json.loads((ROOT / "tests" / "cases" / f"blocks_tt_boosts_{channel}.json").read_text())
    assert boost_codes(measured) == [0, 1, 2, 3]
    v_cal = -10.06e-3                          # mm07 at ff: the trim decks' cal-mode offset (CI run of 093711e)
    s_true = [46.78e-3, 9.08e-3, 37.35e-3, -28.62e-3, 20.86e-3, -47.46e-3, 23.22e-3, -14.48e-3]
    slicer = measured["slicer"]
    step, thr0 = slicer["thr_v_per_code"], slicer["thr_offset_v"]
    zero = [max(c for c in range(256) if v_cal + s > thr0 + (c - 128) * step) for s in s_true]
    trim_offsets = seed_lanes.plant_offsets_v(zero, thr0, step)
    trained = seed_lanes.training_blocks(measured, v_cal)
    plant = Plant(trained, slicer_offsets_v=trim_offsets)
    levels = tx_pam4.symbols("lane_default", PRBS_PERIOD)
    for code in range(4):
        die, model = Pulse(measured, boost_code=code), Pulse(trained, boost_code=code)
        np.testing.assert_array_equal(model.pulse_v, die.pulse_v)
        for k in range(8):
            # data mode at this code: the model's DC term plus its slicer's offset is the die's, once
            assert abs(model.dc_v + trim_offsets[k] - (die.dc_v + s_true[k])) <= step / 2 + 1e-12, (code, k)
        # the plant's table at this code is the die's waveform less v_cal, at every point
        die_table = periodic_waveform(die, levels, TABLE_POINTS_PER_UI)
        np.testing.assert_allclose(plant._boost_base[code] - die_table, -v_cal, atol=1e-12)
    # the record's other keys are the die's own; the measured record is not changed
    assert trained["slicer"] == measured["slicer"] and trained["ring"] == measured["ring"]
    assert [b["dc_v"] for b in measured["front_end"]["boosts"]] != [b["dc_v"] for b in trained["front_end"]["boosts"]]


def test_training_blocks_refuses_a_drift_record_and_a_bad_offset():
    """[C] corrects the DC terms the trim's v_cal is measured for: a drift record's nodes (other
    supplies and temperatures) it cannot, and a non-finite v_cal fails rather than spreading NaN."""
    record = {"front_end": {"dc_v": 0.0, "pulse_v": [0.1]}, "slicer": {}}
    with pytest.raises(ValueError):
        seed_lanes.training_blocks(dict(record, drift={"points": []}), -1e-3)
    with pytest.raises(ValueError):
        seed_lanes.training_blocks(record, float("nan"))


def test_the_eye_monitor_leaves_the_other_instances_draws(tmp_path):
    """The eye monitor's instances stand last in rx_lane, so a die's draws of every other instance
    (one stream in the file's order) are those of the lane without them."""
    netlist = cell_netlist(tmp_path)
    seed_cells, _ = mismatch.mismatch_cells("mm99", 99, netlist)
    cells, _, _ = mismatch.die_files(netlist, mismatch.LANE_SP, "mm99", 99, seed_cells)
    bare = tmp_path / "rx_lane_bare.sp"
    bare.write_text("\n".join(line for line in mismatch.LANE_SP.read_text().split("\n")
                              if line.split()[:1] not in (["Xmdac"], ["Xmsl"], ["Xmdmx"])))
    cells_bare, _, _ = mismatch.die_files(netlist, bare, "mm99", 99, seed_cells)
    assert cells.startswith(cells_bare.rstrip("\n"))
    assert "slicer_mm99_xmsl" in cells and "slicer_mm99_xmsl" not in cells_bare
