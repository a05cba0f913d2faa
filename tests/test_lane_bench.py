"""The lane bench's own arithmetic and its refusals (benches/lane.py)."""

import os
import re
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

from benches import host_channels  # noqa: E402
from benches import lane_deck  # noqa: E402
from benches import lane_training  # noqa: E402
from benches import wave  # noqa: E402


def _bare_environment():
    return {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}


@pytest.mark.parametrize("bench", ["model", "lane", "train", "lane_dies"])
def test_lane_refuses_to_run_without_signoff(bench):
    """Guards against a figure printed from a run that signoff did not set up."""
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "lane.py"), bench], capture_output=True, text=True,
                          env=_bare_environment(), cwd=ROOT)
    assert done.returncode != 0
    assert f"signoff sim signoff/shortreach_pam4_rx.toml {bench}" in done.stderr
    assert "=" not in done.stdout


def test_lane_refuses_an_unknown_bench():
    """A bench name that is none of model, lane, lane_dies and train is refused before anything runs."""
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "lane.py"), "nokit"], capture_output=True, text=True,
                          env=_bare_environment(), cwd=ROOT)
    assert done.returncode != 0 and "invalid choice" in done.stderr


def test_lane_refuses_an_unknown_corner(tmp_path):
    """Guards against a run at a corner the specification does not have (the made-up 'nokit')."""
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    env = _bare_environment() | {"SIGNOFF_CORNER": "nokit", "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                                 "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path),
                                 "SIGNOFF_VDD": "0.7", "SIGNOFF_TEMP": "25"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "lane.py"), "lane"], capture_output=True, text=True,
                          env=env, cwd=ROOT)
    assert done.returncode != 0
    assert "unknown corner 'nokit'" in done.stderr


def test_lane_instance_ties_codes_lsb_first():
    """The band, rotator and threshold codes reach the lane's pins LSB first, as the blocks page orders buses."""
    text = lane_deck.lane_instance(band=1, phase=0x80, thr_codes=[128] * 8)
    pins = text.replace("\n+", " ").split()
    assert pins[0] == "Xlane" and pins[-1] == "rx_lane"
    assert pins[1:3] == ["vdd", "0"]                                # supplies first (see circuits/rx_lane.sp)
    assert pins[7:12] == ["vdd", "0", "0", "0", "0"]                # b0 .. b4 of band 1
    assert pins[12:20] == ["0"] * 7 + ["vdd"]                       # p0 .. p7 of code 0x80
    assert pins[20:28] == ["0"] * 7 + ["vdd"]                       # t0_0 .. t0_7 of code 128
    assert len(pins) == 1 + 114 + 1                                 # rx_lane's 114 ports (circuits/rx_lane.sp)
    assert pins[84:86] == ["0", "0"]                                # cal, hold
    # bst0 bst1: the CTLE's boost code at the benches' one default (common.BOOST_DEFAULT_CODE = 2), LSB first
    assert pins[86:88] == ["0", "vdd"]
    # tm_0 .. tm_7: the eye monitor's code, at the logic's reset value 128 unless given
    assert pins[88:96] == ["0"] * 7 + ["vdd"]
    assert pins[96] == "din0" and pins[111] == "din15" and pins[112:114] == ["dm0", "dm1"] and pins[114] == "clk_2g"
    code = lane_deck.lane_instance(band=1, phase=0x80, thr_codes=[128] * 8, monitor_code=0x03).replace("\n+", " ").split()
    assert code[88:96] == ["vdd", "vdd"] + ["0"] * 6


def test_lane_instance_matches_the_lane_ports():
    """The instance's nets stand on rx_lane's ports in circuits/rx_lane.sp's order: the supplies first,
    the eye monitor's code tm_0..tm_7 right after bst1, its outputs dm0 dm1 right after din15."""
    ports = [line for line in lane_deck._joined_lines((ROOT / "circuits" / "rx_lane.sp").read_text())
             if line.split()[:2] == [".subckt", "rx_lane"]][0].split()[2:]
    pins = lane_deck.lane_instance(band=5, phase=9, thr_codes=list(range(8)), monitor_code=200).replace("\n+", " ").split()[1:-1]
    assert len(ports) == len(pins) == 114
    net_of = dict(zip(ports, pins))
    assert ports[:2] == ["vdd", "vss"]
    assert ports[ports.index("bst1") + 1:ports.index("bst1") + 9] == [f"tm_{i}" for i in range(8)]
    assert ports[ports.index("din15") + 1:ports.index("din15") + 3] == ["dm0", "dm1"]
    assert ports[-1] == "clk_2g"
    assert sum(lane_deck.RAIL_BITS[net_of[f"tm_{i}"]] << i for i in range(8)) == 200
    assert all(net_of[f"din{k}"] == f"din{k}" for k in range(16)) and net_of["dm0"] == "dm0" and net_of["dm1"] == "dm1"


def test_monitor_blocks_have_their_own_supply_group():
    """The eye monitor's instances are metered in the group "monitor", none of the data path's globs."""
    for name in ("Xmdac", "Xmsl", "Xmdmx"):
        assert lane_deck.meter_group(name) == "monitor"
    text = (ROOT / "circuits" / "rx_lane.sp").read_text()
    for name in ("Xmdac", "Xmsl", "Xmdmx"):
        assert sum(1 for line in text.split("\n") if line.split()[:1] == [name]) == 1


def test_boost_default_is_one_constant_every_deck_reads():
    """The boost code reaches every deck that places the CTLE from benches/blocks/common.py alone: the
    lane's instance and common.boost_ties agree with BOOST_DEFAULT_CODE (LSB first)."""
    from benches.blocks import common
    bits = common.bits_of(common.BOOST_DEFAULT_CODE, common.BOOST_BITS)
    assert common.boost_ties() == "\n".join(f"Vtie_bst{k} bst{k} 0 {{vdd*{b}}}" for k, b in enumerate(bits))
    pins = lane_deck.lane_instance(band=0, phase=0, thr_codes=[0] * 8).replace("\n+", " ").split()
    assert pins[86:88] == [lane_deck.rail(b) for b in bits]


@pytest.mark.parametrize("ppm", [+100.0, -100.0, 0.0])
def test_transmitter_continues_from_the_training(ppm):
    """The data run's first launch puts a launch mid-edge tx_after_ref after the reference's
    rising mid-edge nearest the window (modulo a UI), as the training's end left it."""
    from benches.parts import refclk
    from stimulus import tx_pam4
    t_ref = refclk.period_s(ppm)
    for after in (0.0, 17e-12, 124e-12):
        for window in (3e-9, 11.7e-9):
            first = lane_deck.t_first_for(after, window, ppm)
            assert lane_deck.T_FIRST_MIN_S <= first < lane_deck.T_FIRST_MIN_S + lane_deck.UI_S
            edge = round(window / t_ref) * t_ref + refclk.EDGE_S / 2
            got = (first + tx_pam4.EDGE_S / 2 - edge) % lane_deck.UI_S
            assert min(abs(got - after), lane_deck.UI_S - abs(got - after)) < 1e-15


@pytest.mark.parametrize("start", [0.0, 0.3141e-9, 0.9e-9])
def test_transmitter_follows_a_reference_that_starts_late(start):
    """The bench starts its reference at its lock point against I (up to a
    period late), so the reference's edges lie at start + k T_ref; the first launch must put the
    transmitter against those edges as the training left it (a first version placed it against
    k T_ref and sampled 52 ps off the eyes' centres: design run build/dev/l1_tt of 2026-12-20)."""
    from benches.parts import refclk
    from stimulus import tx_pam4
    t_ref = refclk.period_s(100.0)
    for after in (0.0, 17e-12, 124e-12):
        first = lane_deck.t_first_for(after, 20e-9, 100.0, start)
        edge = start + round((20e-9 - start) / t_ref) * t_ref + refclk.EDGE_S / 2
        got = (first + tx_pam4.EDGE_S / 2 - edge) % lane_deck.UI_S
        assert min(abs(got - after), lane_deck.UI_S - abs(got - after)) < 1e-15


def _clean_pam4(step_v=0.05):
    from stimulus import tx_pam4
    ui = lane_deck.UI_S
    levels = np.asarray(tx_pam4.symbols("lane_default", 160))
    t = np.arange(0, levels.size * ui, 1e-12)
    index = np.minimum((t / ui).astype(int), levels.size - 1)
    return t, step_v * levels[index].astype(float), levels


def test_eye_at_instants_of_a_clean_waveform():
    """Ideal levels 0.1 V apart sampled mid-symbol: heights 0.1 V; thresholds midway leave
    0.05 V either side; the width at those thresholds is the whole UI."""
    t, v, levels = _clean_pam4()
    n = np.arange(2, levels.size - 2)
    instants = (n + 0.5) * lane_deck.UI_S
    thresholds = np.tile([-0.1, 0.0, 0.1], (n.size, 1))
    seen = lane_deck.eye_at_instants(t, v, instants, levels[n], thresholds)
    for name in wave.EYE_NAMES:
        assert seen[name]["height_v"] == pytest.approx(0.1, abs=1e-9)
        assert seen[name]["below_v"] == pytest.approx(0.05, abs=1e-9)
        assert seen[name]["above_v"] == pytest.approx(0.05, abs=1e-9)
        assert 0.95 < seen[name]["width_ui"] <= 1.01
    assert seen["sampling_margin_v"] == pytest.approx(0.05, abs=1e-9)


def test_eye_at_instants_sees_an_off_centre_threshold_in_both_orders():
    """A threshold 20 mV high on the upper eye gives 30 mV above and 70 mV below it, and the
    least margin is that 30 mV; 20 mV low swaps the sides (the worst is picked either way)."""
    t, v, levels = _clean_pam4()
    n = np.arange(2, levels.size - 2)
    instants = (n + 0.5) * lane_deck.UI_S
    for shift, below, above in ((+0.02, 0.07, 0.03), (-0.02, 0.03, 0.07)):
        thresholds = np.tile([-0.1, 0.0, 0.1 + shift], (n.size, 1))
        seen = lane_deck.eye_at_instants(t, v, instants, levels[n], thresholds)
        assert seen["upper"]["below_v"] == pytest.approx(below, abs=1e-9)
        assert seen["upper"]["above_v"] == pytest.approx(above, abs=1e-9)
        assert seen["sampling_margin_v"] == pytest.approx(0.03, abs=1e-9)


def test_eye_at_instants_shut_eye_has_no_width():
    """A threshold outside the eye leaves a negative margin and no width."""
    t, v, levels = _clean_pam4()
    n = np.arange(2, levels.size - 2)
    thresholds = np.tile([-0.1, 0.0, 0.2], (n.size, 1))
    seen = lane_deck.eye_at_instants(t, v, (n + 0.5) * lane_deck.UI_S, levels[n], thresholds)
    assert seen["upper"]["above_v"] < 0 and seen["upper"]["width_ui"] == 0.0


def test_metered_lane_puts_every_block_on_its_group(tmp_path):
    """The data run's metered copy of the lane: each block's vdd pin on its supply group's net, the
    groups' nets as extra ports, no other change."""
    src = ROOT / "circuits" / "rx_lane.sp"
    dst = tmp_path / "rx_lane_metered.sp"
    lane_deck.metered_lane(src, dst)
    plain = [ln for ln in src.read_text().split("\n")]
    metered = dst.read_text().split("\n")
    groups = [g for g, _ in lane_deck.METER_GROUPS]
    assert f"+ {' '.join('vdd_' + g for g in groups)}" in metered
    blocks = [ln.split() for ln in metered if ln[:1] in "Xx"]
    assert blocks and all("vdd" not in words for words in blocks)
    assert sum(1 for words in blocks if "vdd_clocking" in words) == 11
    assert sum(1 for words in blocks if "vdd_slicers" in words) == 8
    # apart from the supply pins, the header and the added port line, the lines are the same
    restored = []
    for ln in metered:
        for g in groups:
            ln = ln.replace("vdd_" + g, "vdd")
        restored.append(ln.replace("rx_lane_metered", "rx_lane"))
    restored.remove("+ " + " ".join("vdd" for _ in groups))
    assert [ln.split() for ln in restored] == [ln.split() for ln in plain]
    assert ".ends rx_lane_metered" in metered


def test_metered_lane_refuses_a_block_without_a_group(tmp_path):
    src = tmp_path / "lane.sp"
    src.write_text(".subckt rx_lane vdd vss a\nXnew a vdd vss newcell\n.ends rx_lane\n")
    with pytest.raises(ValueError, match="no supply group"):
        lane_deck.metered_lane(src, tmp_path / "out.sp")


def test_metered_instance_line_carries_the_group_nets():
    line = lane_deck.lane_instance(3, 10, [128] * 8, metered=True)
    assert line.endswith(" rx_lane_metered")
    assert all(f"vdd_{g}" in line for g, _ in lane_deck.METER_GROUPS)


def test_handover_training_gives_the_plant_the_nominal_lanes_own_offsets(tmp_path, monkeypatch):
    """Formerly the handover training passed no offsets, so the model's plant drew its own
    10 mV sigma set and the trim folded it into the codes of a lane that has no mismatch. The
    training must get eight zero offsets."""
    from tb import train
    seen = {}

    def fake_train(blocks_path, ppm, out_dir, max_word_clocks, offsets_v=None, **kwargs):
        seen["offsets_v"] = offsets_v
        return {"lock_word_clocks": 1000, "band_code": 13, "phase_code": 7, "thr_code": [128] * 8, "vctl_v": 0.35,
                "boost_code": 2}

    monkeypatch.setattr(train, "train_on_model", fake_train)

    class Run:
        folder = str(tmp_path)

    with open(tmp_path / "log", "w") as log:
        lane_training.train_handover(Run(), tmp_path / "blocks.json", log)
    assert seen["offsets_v"] == [0.0] * 8


def _lane_nets():
    """{instance name: (subckt, its own nets)} of circuits/rx_lane.sp, and the lane's own nets."""
    def subckt_nets(path, name):
        nets, inside = set(), False
        for line in path.read_text().replace("\n+", " ").split("\n"):
            words = line.split()
            if words[:2] == [".subckt", name]:
                inside, nets = True, set(words[2:])
            elif inside and words[:1] == [".ends"]:
                return nets
            elif inside and words and words[0][0] not in "*.":
                nets.update(w for w in words[1:] if "=" not in w)
        raise ValueError(f"{path}: no subckt {name}")
    lane_sp = ROOT / "circuits" / "rx_lane.sp"
    instances = {}
    for line in lane_sp.read_text().split("\n"):
        words = line.split()
        if words and words[0].startswith("X"):
            instances[words[0].lower()] = subckt_nets(ROOT / "circuits" / f"{words[-1]}.sp", words[-1])
    return instances, subckt_nets(lane_sp, "rx_lane")


def test_the_lanes_start_names_only_nodes_of_the_lane(monkeypatch, tmp_path):
    """The one transient starts from .ic lines alone (no source holds a node of
    the IP): the held clock run's node voltages under their names in the lane, C1 and the pads.
    ngspice ignores an .ic on a node that does not exist, so every node of the start must be a
    net of the lane or of the block instance it names, and C1 and the pads must be there."""
    run = type("Run", (), {"vdd": 0.7, "folder": tmp_path})()
    bench = lane_deck.Lane(run, None, None)
    bench._rx_cm = 0.45
    held = {"r0": 0.7, "c0": 0.7, "i1": 0.0, "vctl": 0.37, "nbias": 0.34, "ibias": 0.33, "clk_2g": 0.7,
            "xcb0.x": 0.35, "xxorcp.g": 0.4, "xxorcp.nd": 0.37, "xring.n1": 0.2}
    clock_state = lane_deck.Lane.in_lane(held)
    assert clock_state["ibias"] == 0.33 and clock_state["xlane.xxorcp.g"] == 0.4 and clock_state["clk_2g"] == 0.7
    text = bench.start_lines(0.37, {node: v for node, v in clock_state.items() if node != "xlane.xring.n1"})
    nodes = re.findall(r"v\(([^)]+)\)=", text)
    instances, lane_nets = _lane_nets()
    for node in nodes:
        parts = node.split(".")
        if parts[0] != "xlane":
            assert len(parts) == 1 and node in {"padp", "padn", "ibias", "clk_2g"}, node
        elif len(parts) == 2:
            assert parts[1] in lane_nets, node
        else:
            assert len(parts) == 3 and parts[2] in instances[parts[1]], node
    for needed in ["xlane.r0", "xlane.xcb0.x", "xlane.vctl", "xlane.xlf.vc1", "xlane.xxorcp.g", "padp",
                   "xlane.xterm.cm"]:
        assert needed in nodes, needed


def test_lock_point_follows_the_rotator_law_between_measured_codes(tmp_path):
    """The reference's start against I (Lane.lock_point_after_i_s): at a measured code the rotator
    bench's own ref_after_i_s; between two, that of the code below moved along the rotator's law
    (model/cdr.py rotator_lead_s), modulo a reference period."""
    import json as json_
    from model import cdr
    blocks = json_.loads((ROOT / "tests" / "cases" / "blocks_tt_measured.json").read_text())
    after_i = [0.1e-9 + 0.03e-9 * k for k in range(8)]
    (tmp_path / "blocks_detail.json").write_text(json_.dumps({"rotator": {"ref_after_i_s": after_i}}))
    run = type("Run", (), {"vdd": 0.7, "folder": tmp_path})()
    bench = lane_deck.Lane(run, None, blocks)
    codes = blocks["rotator"]["codes"]
    assert bench.lock_point_after_i_s(codes[3]) == pytest.approx(after_i[3])
    lead = cdr.rotator_lead_s(blocks)
    t_ref = 1 / lane_deck.F_REF_HZ
    assert bench.lock_point_after_i_s(255) == pytest.approx((after_i[7] + lead[255] - lead[codes[7]]) % t_ref)
    assert bench.lock_point_after_i_s(40) == pytest.approx((after_i[1] + lead[40] - lead[codes[1]]) % t_ref)


def test_the_lanes_reference_continues_the_held_runs():
    """The lane's run starts from the held clock run's state after its whole
    periods, so its reference must stand where the held run's would: edges at start + k T, and
    the one before t = 0 under way (negative delay). A reference that instead stood low until
    `start` left the phase detector unbalanced for 0.7 ns and kicked vctl (design run
    build/dev/l4_tt of 2026-12-20, docs/failures/lane-acquisition-start.md)."""
    from benches.parts import refclk
    t_ref = refclk.period_s(100.0)
    line = lane_deck.ref_source(0.714e-9, continued=True).split("\n")[0]
    delay_ps = float(re.search(r"PULSE\(0 \{vdd\} (\S+)p ", line)[1])
    assert delay_ps * 1e-12 == pytest.approx(0.714e-9 - t_ref, abs=1e-18)
    assert "PULSE(0 {vdd} 714.000000p" in lane_deck.ref_source(0.714e-9)
    for bad in (-1e-12, t_ref):
        with pytest.raises(ValueError, match="within one period"):
            refclk.continued_source_line(bad)


def test_acquisition_stops_only_on_a_settled_drift():
    """Guards the acquisition's stop rule (lane_deck.acquired, docs/failures/lane-acquisition-start.md,
    5 and 7): the drifts of signoff sim run build/dev/m_ff (ff, 8 ... 16 periods) passed two checks
    in a row within 1.48 ps as the ringing crossed zero and the compared window read +3.11 ps; the rule
    does not stop there. The tt run build/dev/m_tt stopped at its 28th period (its last two checks
    0.33 ps apart), and so does the rule; the ringing of build/dev/s2_tt (-6.54, +0.28) does not stop it."""
    ff = [-14.28, -9.06, -4.65, -1.35, +1.03]   # 8, 10 ... 16 periods
    assert not any(lane_deck.acquired(ff[:k + 1]) for k in range(len(ff)))
    tt = [-6.54, +0.28, +2.80, +3.76, +4.04, +3.96, +3.52, +2.79, +1.97, +1.46, +1.13]   # 8, 10 ... 28 periods
    assert [k for k in range(len(tt)) if lane_deck.acquired(tt[:k + 1])] == [len(tt) - 1]
    assert not lane_deck.acquired([-6.54, +0.28])
    assert not lane_deck.acquired([+0.5])


@pytest.mark.parametrize("point", [(0.70, 25.0), (0.665, 105.0), (0.735, 0.0)])
def test_drift_tour_goes_round_the_box_one_quantity_a_leg(point):
    """The drift tour starts at the record's point, reaches every corner of the box,
    moves one quantity a leg on the box's edges (supply and temperature never together, so they
    never cancel in the ring), and ends at the corner it first reached; a whole edge takes
    DRIFT_EDGE_WORDS. The case before it ramped both together along the diagonal."""
    tour = lane_training.drift_tour(*point)
    legs = tour["legs"]
    assert (legs[0]["vdd_v"][0], legs[0]["temp_c"][0]) == point
    ends = [(leg["vdd_v"][1], leg["temp_c"][1]) for leg in legs]
    assert set(ends) == set(lane_training.BOX_CORNERS)
    edges = legs[1:] if point not in lane_training.BOX_CORNERS else legs
    assert len(edges) == 4 and ends[-1] == (edges[0]["vdd_v"][0], edges[0]["temp_c"][0])
    for leg in edges:
        moved = [leg["vdd_v"][0] != leg["vdd_v"][1], leg["temp_c"][0] != leg["temp_c"][1]]
        assert sum(moved) == 1 and leg["words"] == lane_training.DRIFT_EDGE_WORDS
    for a, b in zip(legs, legs[1:]):
        assert (a["vdd_v"][1], a["temp_c"][1]) == (b["vdd_v"][0], b["temp_c"][0])
    assert tour["hold_words"] == lane_training.DRIFT_HOLD_WORDS
    with pytest.raises(ValueError, match="outside the box"):
        lane_training.drift_tour(0.74, 25.0)


def test_training_refuses_a_malformed_tour_before_it_runs(tmp_path):
    """tb/train.py: a tour is {"legs": [...], "hold_words": M}, a leg {"words", "vdd_v", "temp_c"};
    a bad one fails with ValueError before Icarus starts (the bench's tour passes)."""
    from tb import train
    tour = lane_training.drift_tour(0.70, 25.0)
    assert train.legs_of(tour) == tour["legs"]
    assert train.legs_of(tour["legs"][0]) == [tour["legs"][0]]
    path = tmp_path / "blocks.json"
    path.write_text("{}")
    for bad in ({"legs": []}, {"legs": tour["legs"], "hold_words": -1}, {"legs": tour["legs"], "extra": 1},
                {"legs": [{"words": 0, "vdd_v": [0.7, 0.7]}]}, {"legs": [{"words": 10, "vdd_v": [0.7]}]},
                {"legs": [{"words": 10, "supply": [0.7, 0.7]}]}):
        with pytest.raises(ValueError):
            train.train_on_model(path, ppm=100.0, out_dir=tmp_path / "out", drift=bad)
    assert not (tmp_path / "out").exists()


def _lane_deck(tmp_path, band, phase, thr, instance_line=None, boost=2):
    """A deck as Lane.lane_run writes it: the metered lane included, its instance from lane_instance."""
    metered = tmp_path / "rx_lane_metered.sp"
    lane_deck.metered_lane(ROOT / "circuits" / "rx_lane.sp", metered)
    deck = tmp_path / "lane_run.sp"
    line = instance_line if instance_line is not None else lane_deck.lane_instance(band, phase, thr, metered=True, boost=boost)
    deck.write_text(f'* lane_run at tt\n.include "{tmp_path / "header.spice"}"\n.include "{metered}"\n'
                    f'Vdd vdd 0 {{vdd}}\n{line}\n.ic v(xlane.c0)=0.7 v(xlane.vctl)=0.361500000\n'
                    f'.ic v(xlane.xlf.vc1)=0.361500\n.end\n')
    return deck


def test_start_codes_are_read_back_from_the_lanes_deck(tmp_path):
    """Formerly start_codes_from_logic was the literal 1, so the locked row
    lane_starts_from_logic could not fail. The codes are now read from the deck that ngspice loads
    (the lane instance's nets on rx_lane's code ports) against the logic's registers."""
    thr = [3, 128, 250, 127, 64, 129, 191, 200]
    deck = _lane_deck(tmp_path, 20, 0x9C, thr, boost=1)
    driven = lane_deck.codes_on_deck(deck)
    assert driven == {"band_code": 20, "phase_code": 0x9C, "thr_code": thr, "boost_code": 1, "monitor_code": 128,
                      "vctl_v": [0.3615, 0.3615]}
    registers = {"band_code": 20, "phase_code": 0x9C, "thr_code": thr, "boost_code": 1}
    assert lane_deck.starts_from_logic(driven, registers, 0.3615) == 1
    # the boost code is the training's too; registers without it cannot be read back
    assert lane_deck.starts_from_logic(driven, dict(registers, boost_code=2), 0.3615) == 0
    assert lane_deck.starts_from_logic(driven, {k: v for k, v in registers.items() if k != "boost_code"}, 0.3615) == 0
    assert lane_deck.starts_from_logic(driven, dict(registers, phase_code=0x9D), 0.3615) == 0
    assert lane_deck.starts_from_logic(driven, dict(registers, thr_code=thr[:7] + [201]), 0.3615) == 0
    assert lane_deck.starts_from_logic(driven, None, 0.3615) == 0
    # the loop filter started elsewhere than the training's vctl
    assert lane_deck.starts_from_logic(driven, registers, 0.3625) == 0
    assert lane_deck.starts_from_logic(dict(driven, vctl_v=[0.3615, None]), registers, 0.3615) == 0


def test_start_codes_see_a_deck_that_drives_other_codes(tmp_path):
    """A deck whose instance line swaps two code pins (the phase's MSB and LSB), or leaves a code pin
    on a net that is neither rail, reads back as another code: start_codes_from_logic 0."""
    thr = [60, 128, 196, 128, 60, 128, 196, 128]
    line = lane_deck.lane_instance(13, 0x01, thr, metered=True)
    words = line.replace("\n+", " ").split()
    p0, p7 = 1 + 6 + 5, 1 + 6 + 5 + 7          # Xlane, vdd 0 padp padn ref ibias, b0..b4, then p0 .. p7
    words[p0], words[p7] = words[p7], words[p0]
    driven = lane_deck.codes_on_deck(_lane_deck(tmp_path, 0, 0, thr, " ".join(words)))
    assert driven["phase_code"] == 0x80
    assert lane_deck.starts_from_logic(driven, {"band_code": 13, "phase_code": 0x01, "thr_code": thr, "boost_code": 2}, 0.3615) == 0
    words = line.replace("\n+", " ").split()
    words[1 + 6] = "floating_b0"
    driven = lane_deck.codes_on_deck(_lane_deck(tmp_path, 0, 0, thr, " ".join(words)))
    assert driven["band_code"] is None
    assert lane_deck.starts_from_logic(driven, {"band_code": 13, "phase_code": 0x01, "thr_code": thr, "boost_code": 2}, 0.3615) == 0


def test_handover_takes_the_logic_registers(tmp_path, monkeypatch):
    """The lane starts from the codes of the logic's registers at the lock (read through its
    register port), which its deck is read back against."""
    from tb import train
    regs = {"band_code": 12, "phase_code": 8, "thr_code": [60, 127, 194, 128, 61, 128, 195, 129], "boost_code": 1}

    def fake_train(blocks_path, ppm, out_dir, max_word_clocks, offsets_v=None, **kwargs):
        return {"lock_word_clocks": 1000, "band_code": 12, "phase_code": 9, "thr_code": [128] * 8, "vctl_v": 0.35,
                "boost_code": 1, "registers": regs}

    monkeypatch.setattr(train, "train_on_model", fake_train)

    class Run:
        folder = str(tmp_path)

    with open(tmp_path / "log", "w") as log:
        codes = lane_training.train_handover(Run(), tmp_path / "blocks.json", log)
    assert (codes["band_code"], codes["phase_code"], codes["thr_code"], codes["boost_code"]) == (12, 8, regs["thr_code"], 1)
    assert "moved from its registers" in (tmp_path / "log").read_text()


def test_failed_handover_names_the_records_fail_bits(tmp_path, monkeypatch):
    """A training that failed on a bit of FAIL2 (bit 9: fail_bits 512) holds 0 in its FAIL register
    (the record's fail): bench lane's message printed that 0 as the fail register. It must print
    the record's fail bits."""
    from tb import train

    def fake_train(blocks_path, ppm, out_dir, max_word_clocks, offsets_v=None, **kwargs):
        return {"lock_word_clocks": None, "state": "failed", "fail": 0, "fail_bits": 512, "run_dir": str(out_dir)}

    monkeypatch.setattr(train, "train_on_model", fake_train)

    class Run:
        folder = str(tmp_path)

    with open(tmp_path / "log", "w") as log, pytest.raises(lane_deck.spice_run.BenchError, match=r"fail bits 512 \(bit 9\)"):
        lane_training.train_handover(Run(), tmp_path / "blocks.json", log)
    assert lane_training.fail_bits_text({"fail_bits": 0b100001}) == "fail bits 33 (bits 0, 5)"
    assert lane_training.fail_bits_text({"fail_bits": 0}) == "fail bits 0 (none set)"
    assert "holds no fail bits" in lane_training.fail_bits_text({"fail": 3})


def test_bench_model_prints_the_rotators_law(tmp_path):
    """benches/lane.py rotator_law_figures: bench model's figures of rotator.law (the budget's
    rotator INL and DNL) and the part's CPU seconds from blocks_detail.json; a record without the
    law, or a detail file without the part's CPU seconds, is a BenchError (never a figure)."""
    from benches import lane  # noqa: PLC0415
    import json as json_  # noqa: PLC0415
    law = {"codes_measured": 256, "lead_s": [0.0] * 256, "lsb_s": 3.9e-12, "inl_max_lsb": 2.4, "dnl_max_lsb": 1.02,
           "nonmonotonic_steps": 0}
    detail = tmp_path / "blocks_detail.json"
    detail.write_text(json_.dumps({"cpu_s": {"total": 900.0, "rotator": 55.0, "rotator_law": 412.5}}))
    figures = lane.rotator_law_figures({"rotator": {"law": law}}, detail)
    assert figures == {"rotator_law_inl_max_lsb": 2.4, "rotator_law_dnl_max_lsb": 1.02,
                       "rotator_law_nonmonotonic_steps": 0, "rotator_law_cpu_s": 412.5}
    with pytest.raises(lane.spice_run.BenchError, match="no rotator.law"):
        lane.rotator_law_figures({"rotator": {}}, detail)
    detail.write_text(json_.dumps({"cpu_s": {"total": 900.0, "rotator": 55.0}}))
    with pytest.raises(lane.spice_run.BenchError, match="rotator_law"):
        lane.rotator_law_figures({"rotator": {"law": law}}, detail)


class _Stop(Exception):
    pass


def _start_case(tmp_path, monkeypatch):
    """A run, a log, the tt blocks record and the codes of a training, for lane_steps' start."""
    import json as json_
    blocks = json_.loads((ROOT / "tests" / "cases" / "blocks_tt_boosts_bench.json").read_text())
    run = lane_deck.spice_run.Run("tt", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 0.7, 25.0,
                                  {"cwire": 1.5e-16})
    codes = {"band_code": 9, "phase_code": 13, "thr_code": [60, 128, 196, 128, 60, 128, 196, 128], "boost_code": 2,
             "vctl_v": 0.340774, "plant_state": {"tx_after_ref_s": 1e-11}}
    return run, open(tmp_path / "lane.log", "w"), blocks, codes


def test_lane_steps_takes_the_quiet_lanes_start_and_measures_nothing_again(tmp_path, monkeypatch):
    """The noisy lane runs the quiet lane's circuits at its corner from its codes: given the quiet
    lane's start (lane_deck.lane_start), lane_steps runs no in-situ measurement and no held clock
    run of its own, and its transient starts from that record's clock state and reference."""
    run, log, blocks, codes = _start_case(tmp_path, monkeypatch)

    def refuse(*args, **kwargs):
        raise AssertionError("measured again")

    monkeypatch.setattr(lane_deck.monitor_lane, "insitu_thresholds_v", refuse)
    monkeypatch.setattr(lane_deck.Lane, "clock_start", refuse)
    seen = {}

    def lane_run(self, band, phase, thr, vctl, t_ref_start_s, clock_state, t_first_s, delay_s):
        seen.update(t_ref_start_s=t_ref_start_s, clock_state=clock_state, monitor=(self.monitor_code, self.monitor_insitu))
        raise _Stop()

    monkeypatch.setattr(lane_deck.Lane, "lane_run", lane_run)
    start = {"monitor_code": 166, "monitor_insitu": {"edges": 16}, "monitor_measure_cpu_s": 24.6,
             "t_ref_start_s": 8.126e-10, "clock_state": {"xlane.c0": 0.7}, "folder": str(tmp_path),
             "codes": {key: codes[key] for key in lane_deck.START_CODES}}
    with pytest.raises(_Stop):
        lane_deck.lane_steps(run, log, blocks, codes, noise=True, start=start)
    assert seen == {"t_ref_start_s": 8.126e-10, "clock_state": {"xlane.c0": 0.7}, "monitor": (166, {"edges": 16})}


def test_lane_steps_refuses_a_start_of_other_codes(tmp_path, monkeypatch):
    """A start measured for other codes (another lane's training) is refused, never used."""
    run, log, blocks, codes = _start_case(tmp_path, monkeypatch)
    start = {"monitor_code": 166, "monitor_insitu": {}, "monitor_measure_cpu_s": 1.0, "t_ref_start_s": 0.0,
             "clock_state": {}, "folder": "elsewhere",
             "codes": dict({key: codes[key] for key in lane_deck.START_CODES}, phase_code=14)}
    with pytest.raises(lane_deck.spice_run.BenchError, match="rests on the codes"):
        lane_deck.lane_steps(run, log, blocks, codes, noise=True, start=start)
