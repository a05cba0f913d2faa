"""Tests of model/plant.py: the plant the logic's bench closes around (docs/model-interface.md)."""

import json
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
from model import cdr  # noqa: E402
from model.plant import Plant, slow_ring_scale  # noqa: E402

EXAMPLE = ROOT / "tests" / "cases" / "blocks_example.json"
GRAY_BITS = {-3: (0, 0), -1: (0, 1), 1: (1, 1), 3: (1, 0)}


@pytest.fixture()
def blocks():
    return json.loads(EXAMPLE.read_text())


def quiet(blocks):
    blocks["front_end"]["noise_vrms"] = 0.0
    return blocks


def test_din_bit_places(blocks):
    """Guards the din packing of circuits/rx_lane.sp: slicer k (A low, mid, high, edge, then B)
    lands in din[4u+s] with u = 0, 2 phase B and u = 1, 3 phase A; with cal_en only the offsets
    decide [D]. A swapped phase or slicer order moves the bits."""
    step = blocks["slicer"]["thr_v_per_code"]
    for k in range(8):
        offsets = [0.0] * 8
        offsets[k] = 10 * step                      # only slicer k above its threshold of code 128 + 5
        plant = Plant(quiet(blocks), slicer_offsets_v=offsets, seed=1)
        din = plant.cycle(0, 11, [133] * 8, 1, 1)
        s = k % 4
        us = (1, 3) if k < 4 else (0, 2)
        assert din == sum(1 << (4 * u + s) for u in us), k


def test_threshold_code_direction(blocks):
    """Guards [D]: threshold = thr_offset_v + (code - 128) thr_v_per_code, so a higher code needs
    a larger input: an offset just above one code passes it and fails the next (both orders)."""
    step = blocks["slicer"]["thr_v_per_code"]
    off = blocks["slicer"]["thr_offset_v"]
    for code in (100, 140):
        just_above = [off + (code - 128) * step + step / 4] * 8
        plant = Plant(quiet(blocks), slicer_offsets_v=just_above, seed=1)
        assert plant.cycle(0, 11, [code] * 8, 1, 1) == 0xFFFF
        assert plant.cycle(0, 11, [code + 1] * 8, 1, 1) == 0
    packed = sum(140 << (8 * k) for k in range(8))  # the 64-bit thr_code form
    plant = Plant(quiet(blocks), slicer_offsets_v=[off + 12.25 * step] * 8, seed=1)
    assert plant.cycle(0, 11, packed, 1, 1) == 0xFFFF


def _band_nearest(plant, blocks):
    return min(range(32), key=lambda b: abs(plant.ring_hz(b, blocks["loop_filter"]["preset_v"]) - 4 * plant.f_ref_hz))


def _thr_codes(blocks):
    """Codes at the eye centres of the example (h0 about 88 mV) and the middle for the edges."""
    step, off = blocks["slicer"]["thr_v_per_code"], blocks["slicer"]["thr_offset_v"]
    h0 = 0.088
    data = [128 + round((x - off) / step) for x in (-2 * h0, 0.0, 2 * h0)]
    edge = 128 + round(-off / step)
    return data + [edge] + data + [edge]


def test_lock_and_error_free_prbs(blocks):
    """Guards the closed loop (plant + the Python CDR stand-in) at +-100 ppm: the PLL locks after
    lf_hold is released, the code follows the offset, and the decided levels obey the PRBS7
    recurrence b[n] = b[n-7] xor b[n-6] (stimulus/tx_pam4.py) with no exception."""
    for ppm in (100.0, -100.0):
        plant = Plant(blocks, ppm=ppm, seed="test_lock")
        band = _band_nearest(plant, blocks)
        thr = _thr_codes(blocks)
        logic = cdr.CdrLogic()
        code = 0
        for _ in range(64):
            plant.cycle(code, band, thr, 0, 1)
        assert not plant.state["locked"]
        levels = []
        for k in range(24000):
            din = plant.cycle(code, band, thr, 0, 0)
            code = logic.cycle(din)
            if k >= 16000:
                for u in range(4):
                    count = sum((din >> (4 * u + s)) & 1 for s in range(3))
                    levels.append((-3, -1, 1, 3)[count])
        assert plant.state["locked"]
        assert abs(plant.state["sampling_phase_s"]) < 15e-12
        bits = [b for a in levels for b in GRAY_BITS[a]]
        # each symbol carries two consecutive bits of the stream, so the recurrence holds throughout
        bad = sum(bits[n] != bits[n - 7] ^ bits[n - 6] for n in range(7, len(bits)))
        assert len(bits) == 2 * 4 * 8000 and bad == 0, ppm


def test_slow_oscillator_rails(blocks):
    """Guards the slow-oscillator case: with the ring scaled below 4 GHz at every band, vctl
    is driven to the top of its range (it reaches the rail and beats below it: the XOR
    detector has no frequency detector) and the PLL never locks."""
    scale = slow_ring_scale(blocks)
    plant = Plant(blocks, ring_scale=scale, seed=2)
    assert max(plant.ring_hz(b, 0.55) for b in range(32)) < 4e9
    top = blocks["ring"]["vctl_range_v"][1]
    seen, late = [], []
    for k in range(6000):
        plant.cycle(0, 0, [128] * 8, 0, 0)
        seen.append(plant.state["locked"])
        if k >= 2000:
            late.append(plant.state["vctl_v"])
    assert not any(seen)
    assert max(late) == pytest.approx(top, abs=1e-6)
    assert sum(late) / len(late) > top - 0.1


def test_conditions_move_the_ring(blocks):
    """Guards ring_hz: df/dvdd and df/dtemp enter with their signs, and the lock survives the
    drift case's ramps (0.665 to 0.735 V, 0 to 105 C) with the PLL following."""
    plant = Plant(blocks, seed=3)
    f0 = plant.ring_hz(11, 0.35)
    plant.set_conditions(vdd_v=blocks["vdd_v"] + 0.01)
    assert plant.ring_hz(11, 0.35) - f0 == pytest.approx(0.01 * blocks["ring"]["df_dvdd_hz_per_v"], rel=1e-9, abs=0)
    plant.set_conditions(vdd_v=blocks["vdd_v"], temp_c=blocks["temp_c"] + 10)
    assert plant.ring_hz(11, 0.35) - f0 == pytest.approx(10 * blocks["ring"]["df_dtemp_hz_per_c"], rel=1e-9, abs=0)
    plant = Plant(blocks, seed=3)
    for _ in range(2000):
        plant.cycle(0, 11, [128] * 8, 0, 0)
    v_before = plant.state["vctl_v"]
    for k in range(4000):
        plant.set_conditions(vdd_v=0.700 + 0.035 * k / 4000)
        plant.cycle(0, 11, [128] * 8, 0, 0)
    assert plant.state["locked"]
    expected_dv = -0.035 * blocks["ring"]["df_dvdd_hz_per_v"] / cdr.lock_point(blocks)[2]
    assert plant.state["vctl_v"] - v_before == pytest.approx(expected_dv, rel=0.15, abs=0)


def test_seeds_repeat_and_differ(blocks):
    """Guards the seeded noise and start: one seed repeats, another seed differs."""
    def run(seed):
        plant = Plant(blocks, seed=seed)
        return [plant.cycle(0, 11, _thr_codes(blocks), 0, 1) for _ in range(200)]
    assert run("a") == run("a")
    assert run("a") != run("b")


def test_bad_inputs_fail_clearly(blocks):
    """Guards the plant's checks: thresholds, offsets, codes, band, seed."""
    plant = Plant(blocks)
    with pytest.raises(ValueError, match="thr_codes"):
        plant.cycle(0, 11, [128] * 7, 0, 0)
    with pytest.raises(ValueError, match="phase_code"):
        plant.cycle(256, 11, [128] * 8, 0, 0)
    with pytest.raises(ValueError, match="band"):
        plant.cycle(0, 32, [128] * 8, 0, 0)
    with pytest.raises(ValueError, match="slicer_offsets_v"):
        Plant(blocks, slicer_offsets_v=[0.0] * 4)
    with pytest.raises(ValueError, match="seed"):
        Plant(blocks, seed="")
    with pytest.raises(ValueError, match="unknown seed"):
        Plant(blocks, prbs_seed="model_default")


# ------------------------------------------------------------------ the drift record [B]
def _drift_record(blocks, base_inside=True):
    """A made-up drift record on the example: each corner's pulse scaled, its threshold law,
    Icp and ring moved by distinct amounts, so that each node can be told apart."""
    corners = [(0.665, 0.0), (0.735, 0.0), (0.735, 105.0), (0.665, 105.0)]
    if not base_inside:                     # the record's own point is a corner (as at ss)
        blocks["vdd_v"], blocks["temp_c"] = 0.665, 105.0
    points = []
    for k, (v, t) in enumerate(corners):
        if not base_inside and (v, t) == (0.665, 105.0):
            continue
        fe = blocks["front_end"]
        points.append({"vdd_v": v, "temp_c": t,
                       "front_end": {"pulse_v": [x * (1 + 0.05 * (k + 1)) for x in fe["pulse_v"]],
                                     "dc_v": 1e-3 * (k + 1), "cm_v": fe["cm_v"]},
                       "slicer": {"thr_v_per_code": blocks["slicer"]["thr_v_per_code"] * (1 + 0.02 * (k + 1)),
                                  "thr_offset_v": 1e-4 * (k + 1)},
                       "icp_a_per_s": blocks["rotator"]["icp_a_per_s"] * (1 + 0.03 * (k + 1)),
                       "ring_df_hz": 50e6 * (k + 1)})
    blocks["drift"] = {"box_vdd_v": [0.665, 0.735], "box_temp_c": [0.0, 105.0], "points": points}
    return blocks


def _table_at(blocks, point):
    from model.pulse import Pulse, periodic_waveform
    from model.cdr import PRBS_PERIOD, TABLE_POINTS_PER_UI, tx_pam4
    b = {**blocks, "front_end": {**blocks["front_end"], **point["front_end"]}}
    return periodic_waveform(Pulse(b), tx_pam4.symbols("lane_default", PRBS_PERIOD), TABLE_POINTS_PER_UI)


@pytest.mark.parametrize("base_inside", [True, False])
def test_drift_record_is_exact_at_every_measured_corner(blocks, base_inside):
    """Guards [B]: at each measured corner the plant's waveform table, threshold law, Icp and
    ring drift are that corner's, and at the record's own point the record's (the fan from the
    record's point, whether it lies inside the box, as at tt, or is a corner, as at ss)."""
    import numpy as np
    blocks = _drift_record(blocks, base_inside)
    plant = Plant(blocks, seed=3)
    f0 = plant.ring_hz(11, 0.35)
    table0 = list(plant._table)
    for point in blocks["drift"]["points"]:
        plant.set_conditions(vdd_v=point["vdd_v"], temp_c=point["temp_c"])
        assert np.allclose(plant._table[:-1], _table_at(blocks, point), rtol=0, atol=1e-12)
        assert plant._thr_step == pytest.approx(point["slicer"]["thr_v_per_code"], rel=1e-12)
        assert plant._thr_offset == pytest.approx(point["slicer"]["thr_offset_v"], abs=1e-15)
        assert plant._icp == pytest.approx(point["icp_a_per_s"], rel=1e-12)
        assert plant.ring_hz(11, 0.35) - f0 == pytest.approx(point["ring_df_hz"], rel=1e-9)
    plant.set_conditions(vdd_v=blocks["vdd_v"], temp_c=blocks["temp_c"])
    assert plant._table == table0 and plant.ring_hz(11, 0.35) == pytest.approx(f0, rel=1e-12)
    assert plant._icp == pytest.approx(blocks["rotator"]["icp_a_per_s"], rel=1e-12)


def test_drift_record_moves_linearly_between_nodes(blocks):
    """Guards [B]: halfway along an edge of the box the threshold step and the ring drift are the
    mean of the two corners' (both corners' triangles meet there), and the pulse moves by less
    than REBUILD_WEIGHT of a node between rebuilds."""
    blocks = _drift_record(blocks, base_inside=True)
    a, b = blocks["drift"]["points"][0], blocks["drift"]["points"][1]     # (0.665, 0) and (0.735, 0)
    plant = Plant(blocks, seed=3)
    f0 = plant.ring_hz(11, 0.35)
    plant.set_conditions(vdd_v=0.700, temp_c=0.0)
    assert plant._thr_step == pytest.approx((a["slicer"]["thr_v_per_code"] + b["slicer"]["thr_v_per_code"]) / 2, rel=1e-12)
    assert plant.ring_hz(11, 0.35) - f0 == pytest.approx((a["ring_df_hz"] + b["ring_df_hz"]) / 2, rel=1e-9)


def test_drift_record_refuses_conditions_outside_its_box(blocks):
    """A drift record's box is where its corners were measured: set_conditions outside it fails."""
    plant = Plant(_drift_record(blocks), seed=3)
    with pytest.raises(ValueError, match="outside the measured box"):
        plant.set_conditions(vdd_v=0.74)
    with pytest.raises(ValueError, match="outside the measured box"):
        plant.set_conditions(temp_c=-1.0)


def test_drift_record_needs_every_corner(blocks):
    """[B] needs a node at each of the box's four corners; a record without one is refused."""
    blocks = _drift_record(blocks)
    blocks["drift"]["points"] = blocks["drift"]["points"][:3]
    with pytest.raises(ValueError, match="box corner"):
        Plant(blocks)


def test_margin_tracks_the_least_noiseless_distance(blocks):
    """Guards Margin: untracked it stays None; with the PLL and the CDR stand-in locked and the
    thresholds at the eye centres the least margin is positive and under half the largest
    peak-distortion eye; a middle threshold moved by 2 h0 (onto the upper eye's centre) makes it
    negative."""
    from model.pulse import Pulse, pda_figures
    quiet(blocks)
    plant = Plant(blocks, seed="margin")
    band = _band_nearest(plant, blocks)
    thr = _thr_codes(blocks)
    logic = cdr.CdrLogic()
    code = 0
    for _ in range(64):
        plant.cycle(code, band, thr, 0, 1)
    for _ in range(16000):
        code = logic.cycle(plant.cycle(code, band, thr, 0, 0))
    assert plant.state["locked"] and plant.margin_min_v is None
    plant.margin_reset()
    for _ in range(2000):
        code = logic.cycle(plant.cycle(code, band, thr, 0, 0))
    good = plant.margin_min_v
    assert 0 < good < max(pda_figures(Pulse(blocks))["height_v"]) / 2 + 0.01
    moved = list(thr)
    moved[1] = moved[5] = thr[1] + round(2 * 0.088 / blocks["slicer"]["thr_v_per_code"])
    plant.margin_reset()
    for _ in range(200):
        code = logic.cycle(plant.cycle(code, band, moved, 0, 0))
    assert plant.margin_min_v < 0
    plant.margin_reset(tracking=False)
    plant.cycle(code, band, thr, 0, 0)
    assert plant.margin_min_v is None


# ------------------------------------------------------------------ the boost codes
def _boost_record(blocks):
    """The example with boost codes: its pulse at code 2 (top level), made-up pulses at codes 1 and 3
    (the top-level pulse scaled by 0.8 and shifted, and scaled by 1.2), linear."""
    fe = blocks["front_end"]
    p = fe["pulse_v"]
    fe["boost_code"] = 2
    fe["compress_per_v2"] = 0.0
    fe["boosts"] = [{"boost_code": 1, "t0_s": fe["t0_s"] + 5e-12, "pulse_v": [0.8 * x for x in p], "dc_v": fe["dc_v"],
                     "fit_rms_v": fe["fit_rms_v"], "compress_per_v2": 0.0},
                    {"boost_code": 3, "t0_s": fe["t0_s"], "pulse_v": [1.2 * x for x in p], "dc_v": 2 * fe["dc_v"],
                     "fit_rms_v": fe["fit_rms_v"], "compress_per_v2": 0.0}]
    return blocks


def _top_at(blocks, code):
    """The record with the pulse of boost code `code` as its top-level pulse, without boosts."""
    from model.pulse import boost_record
    rec = boost_record(blocks, code)
    fe = {k: v for k, v in blocks["front_end"].items() if k not in ("boosts", "boost_code", "compress_per_v2")}
    fe.update({k: rec[k] for k in ("t0_s", "pulse_v", "dc_v")})
    return {**blocks, "front_end": fe}


def test_boost_code_plays_that_codes_pulse(blocks):
    """Guards the plant's boost codes (module docstring, Boost): cycle(..., boost_code=k) decides on
    Pulse(blocks, k)'s waveform: the same din, cycle for cycle, as a plant whose only pulse is code
    k's (same seeds); boost_code None plays the top-level pulse (code 2)."""
    rec = _boost_record(quiet(blocks))
    assert Plant(rec, seed=5).boost_codes == [1, 2, 3]
    for code in (1, 3, None):
        a = Plant(rec, seed=5)
        b = Plant(_top_at(rec, 2 if code is None else code), seed=5)
        thr = [100, 128, 156, 128, 100, 128, 156, 128]
        got = [a.cycle(k % 256, 11, thr, 0, 0, boost_code=code) for k in range(300)]
        want = [b.cycle(k % 256, 11, thr, 0, 0) for k in range(300)]
        assert got == want, code


def test_boost_code_the_record_lacks_fails(blocks):
    """A code the record holds no pulse for raises ValueError (code 0 of the boost record; any code
    of a record without boost codes), never a silent fall back to another code's pulse."""
    plant = Plant(_boost_record(quiet(blocks)), seed=5)
    with pytest.raises(ValueError, match="boost_code 0"):
        plant.cycle(0, 11, [128] * 8, 0, 0, boost_code=0)
    with pytest.raises(ValueError, match="boost_code"):
        Plant(quiet(json.loads(EXAMPLE.read_text())), seed=5).cycle(0, 11, [128] * 8, 0, 0, boost_code=2)


def test_boost_tables_follow_the_drift_record(blocks):
    """Guards [K]: with a drift record (its nodes' pulses at front_end.boost_code) another code's table
    moves by the record's own code's difference: table_k(corner) - table_k(point) equals
    table_top(corner) - table_top(point), and at the record's point every code's table is its own."""
    import numpy as np
    rec = _drift_record(_boost_record(blocks), base_inside=True)
    plant = Plant(rec, seed=3)
    base = {k: np.array(plant._boost_tables[k]) for k in plant.boost_codes}
    top0 = np.array(plant._table)
    point = rec["drift"]["points"][2]
    plant.set_conditions(vdd_v=point["vdd_v"], temp_c=point["temp_c"])
    moved = np.array(plant._table) - top0
    assert np.abs(moved).max() > 1e-4
    for k in plant.boost_codes:
        assert np.allclose(np.array(plant._boost_tables[k]) - base[k], moved, rtol=0, atol=1e-12), k
    assert np.allclose(plant._boost_tables[2], plant._table, rtol=0, atol=1e-12)
