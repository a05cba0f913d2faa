"""The lane bench's own arithmetic and its refusals (benches/lane.py)."""

import os
import re
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "parts"))

import lane  # noqa: E402
import wave  # noqa: E402


def _bare_environment():
    return {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}


@pytest.mark.parametrize("bench", ["model", "lane"])
def test_lane_refuses_to_run_without_signoff(bench):
    """Guards against a figure printed from a run that signoff did not set up."""
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "lane.py"), bench], capture_output=True, text=True,
                          env=_bare_environment(), cwd=ROOT)
    assert done.returncode != 0
    assert f"signoff sim signoff/shortreach_pam4_rx.toml {bench}" in done.stderr
    assert "=" not in done.stdout


def test_lane_refuses_an_unknown_bench():
    """A bench name that is neither model nor lane is refused before anything runs."""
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
    text = lane.lane_instance(band=1, phase=0x80, thr_codes=[128] * 8)
    pins = text.replace("\n+", " ").split()
    assert pins[0] == "Xlane" and pins[-1] == "rx_lane"
    assert pins[1:3] == ["vdd", "0"]                                # supplies first (see circuits/rx_lane.sp)
    assert pins[7:12] == ["vdd", "0", "0", "0", "0"]                # b0 .. b4 of band 1
    assert pins[12:20] == ["0"] * 7 + ["vdd"]                       # p0 .. p7 of code 0x80
    assert pins[20:28] == ["0"] * 7 + ["vdd"]                       # t0_0 .. t0_7 of code 128
    assert len(pins) == 1 + 104 + 1                                 # rx_lane's 104 ports (circuits/rx_lane.sp)
    assert pins[84:86] == ["0", "0"]                                # cal, hold
    # bst0 bst1: the CTLE's boost code at the benches' one default (common.BOOST_DEFAULT_CODE = 2), LSB first
    assert pins[86:88] == ["0", "vdd"]
    assert pins[88] == "din0" and pins[104] == "clk_2g"


def test_boost_default_is_one_constant_every_deck_reads():
    """The boost code reaches every deck that places the CTLE from benches/blocks/common.py alone: the
    lane's instance and common.boost_ties agree with BOOST_DEFAULT_CODE (LSB first)."""
    import common
    bits = common.bits_of(common.BOOST_DEFAULT_CODE, common.BOOST_BITS)
    assert common.boost_ties() == "\n".join(f"Vtie_bst{k} bst{k} 0 {{vdd*{b}}}" for k, b in enumerate(bits))
    pins = lane.lane_instance(band=0, phase=0, thr_codes=[0] * 8).replace("\n+", " ").split()
    assert pins[86:88] == [lane.rail(b) for b in bits]


@pytest.mark.parametrize("ppm", [+100.0, -100.0, 0.0])
def test_transmitter_continues_from_the_training(ppm):
    """The data run's first launch puts a launch mid-edge tx_after_ref after the reference's
    rising mid-edge nearest the window (modulo a UI), as the training's end left it."""
    import refclk
    import tx_pam4
    t_ref = refclk.period_s(ppm)
    for after in (0.0, 17e-12, 124e-12):
        for window in (3e-9, 11.7e-9):
            first = lane.t_first_for(after, window, ppm)
            assert lane.T_FIRST_MIN_S <= first < lane.T_FIRST_MIN_S + lane.UI_S
            edge = round(window / t_ref) * t_ref + refclk.EDGE_S / 2
            got = (first + tx_pam4.EDGE_S / 2 - edge) % lane.UI_S
            assert min(abs(got - after), lane.UI_S - abs(got - after)) < 1e-15


@pytest.mark.parametrize("start", [0.0, 0.3141e-9, 0.9e-9])
def test_transmitter_follows_a_reference_that_starts_late(start):
    """Issue 14, part 2: the bench starts its reference at its lock point against I (up to a
    period late), so the reference's edges lie at start + k T_ref; the first launch must put the
    transmitter against those edges as the training left it (a first version placed it against
    k T_ref and sampled 52 ps off the eyes' centres: design run build/dev/l1_tt of 2026-12-20)."""
    import refclk
    import tx_pam4
    t_ref = refclk.period_s(100.0)
    for after in (0.0, 17e-12, 124e-12):
        first = lane.t_first_for(after, 20e-9, 100.0, start)
        edge = start + round((20e-9 - start) / t_ref) * t_ref + refclk.EDGE_S / 2
        got = (first + tx_pam4.EDGE_S / 2 - edge) % lane.UI_S
        assert min(abs(got - after), lane.UI_S - abs(got - after)) < 1e-15


def _clean_pam4(step_v=0.05):
    import tx_pam4
    ui = lane.UI_S
    levels = np.asarray(tx_pam4.symbols("lane_default", 160))
    t = np.arange(0, levels.size * ui, 1e-12)
    index = np.minimum((t / ui).astype(int), levels.size - 1)
    return t, step_v * levels[index].astype(float), levels


def test_eye_at_instants_of_a_clean_waveform():
    """Ideal levels 0.1 V apart sampled mid-symbol: heights 0.1 V; thresholds midway leave
    0.05 V either side; the width at those thresholds is the whole UI."""
    t, v, levels = _clean_pam4()
    n = np.arange(2, levels.size - 2)
    instants = (n + 0.5) * lane.UI_S
    thresholds = np.tile([-0.1, 0.0, 0.1], (n.size, 1))
    seen = lane.eye_at_instants(t, v, instants, levels[n], thresholds)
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
    instants = (n + 0.5) * lane.UI_S
    for shift, below, above in ((+0.02, 0.07, 0.03), (-0.02, 0.03, 0.07)):
        thresholds = np.tile([-0.1, 0.0, 0.1 + shift], (n.size, 1))
        seen = lane.eye_at_instants(t, v, instants, levels[n], thresholds)
        assert seen["upper"]["below_v"] == pytest.approx(below, abs=1e-9)
        assert seen["upper"]["above_v"] == pytest.approx(above, abs=1e-9)
        assert seen["sampling_margin_v"] == pytest.approx(0.03, abs=1e-9)


def test_eye_at_instants_shut_eye_has_no_width():
    """A threshold outside the eye leaves a negative margin and no width."""
    t, v, levels = _clean_pam4()
    n = np.arange(2, levels.size - 2)
    thresholds = np.tile([-0.1, 0.0, 0.2], (n.size, 1))
    seen = lane.eye_at_instants(t, v, (n + 0.5) * lane.UI_S, levels[n], thresholds)
    assert seen["upper"]["above_v"] < 0 and seen["upper"]["width_ui"] == 0.0


def test_metered_lane_puts_every_block_on_its_group(tmp_path):
    """The data run's metered copy of the lane: each block's vdd pin on its supply group's net, the
    groups' nets as extra ports, no other change."""
    src = ROOT / "circuits" / "rx_lane.sp"
    dst = tmp_path / "rx_lane_metered.sp"
    lane.metered_lane(src, dst)
    plain = [ln for ln in src.read_text().split("\n")]
    metered = dst.read_text().split("\n")
    groups = [g for g, _ in lane.METER_GROUPS]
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
        lane.metered_lane(src, tmp_path / "out.sp")


def test_metered_instance_line_carries_the_group_nets():
    line = lane.lane_instance(3, 10, [128] * 8, metered=True)
    assert line.endswith(" rx_lane_metered")
    assert all(f"vdd_{g}" in line for g, _ in lane.METER_GROUPS)


def test_handover_training_gives_the_plant_the_nominal_lanes_own_offsets(tmp_path, monkeypatch):
    """Issue 13, Why 2: the handover training passed no offsets, so the model's plant drew its own
    10 mV sigma set and the trim folded it into the codes of a lane that has no mismatch. The
    training must get eight zero offsets."""
    sys.path.insert(0, str(ROOT / "tb"))
    import train
    seen = {}

    def fake_train(blocks_path, ppm, out_dir, max_word_clocks, offsets_v=None, **kwargs):
        seen["offsets_v"] = offsets_v
        return {"lock_word_clocks": 1000, "band_code": 13, "phase_code": 7, "thr_code": [128] * 8, "vctl_v": 0.35}

    monkeypatch.setattr(train, "train_on_model", fake_train)

    class Run:
        folder = str(tmp_path)

    with open(tmp_path / "log", "w") as log:
        lane.train_handover(Run(), tmp_path / "blocks.json", log)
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
    """Issue 14, part 2: the one transient starts from .ic lines alone (no source holds a node of
    the IP): the held clock run's node voltages under their names in the lane, C1 and the pads.
    ngspice ignores an .ic on a node that does not exist, so every node of the start must be a
    net of the lane or of the block instance it names, and C1 and the pads must be there."""
    run = type("Run", (), {"vdd": 0.7, "folder": tmp_path})()
    bench = lane.Lane(run, None, None)
    bench._rx_cm = 0.45
    held = {"r0": 0.7, "c0": 0.7, "i1": 0.0, "vctl": 0.37, "nbias": 0.34, "ibias": 0.33, "clk_2g": 0.7,
            "xcb0.x": 0.35, "xxorcp.g": 0.4, "xxorcp.nd": 0.37, "xring.n1": 0.2}
    clock_state = lane.Lane.in_lane(held)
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
    bench = lane.Lane(run, None, blocks)
    codes = blocks["rotator"]["codes"]
    assert bench.lock_point_after_i_s(codes[3]) == pytest.approx(after_i[3])
    lead = cdr.rotator_lead_s(blocks)
    t_ref = 1 / lane.F_REF_HZ
    assert bench.lock_point_after_i_s(255) == pytest.approx((after_i[7] + lead[255] - lead[codes[7]]) % t_ref)
    assert bench.lock_point_after_i_s(40) == pytest.approx((after_i[1] + lead[40] - lead[codes[1]]) % t_ref)


def test_the_lanes_reference_continues_the_held_runs():
    """Issue 14, part 2: the lane's run starts from the held clock run's state after its whole
    periods, so its reference must stand where the held run's would: edges at start + k T, and
    the one before t = 0 under way (negative delay). A reference that instead stood low until
    `start` left the phase detector unbalanced for 0.7 ns and kicked vctl (design run
    build/dev/l4_tt of 2026-12-20, docs/failures/lane-acquisition-start.md)."""
    import refclk
    t_ref = refclk.period_s(100.0)
    line = lane.ref_source(0.714e-9, continued=True).split("\n")[0]
    delay_ps = float(re.search(r"PULSE\(0 \{vdd\} (\S+)p ", line)[1])
    assert delay_ps * 1e-12 == pytest.approx(0.714e-9 - t_ref, abs=1e-18)
    assert "PULSE(0 {vdd} 714.000000p" in lane.ref_source(0.714e-9)
    for bad in (-1e-12, t_ref):
        with pytest.raises(ValueError, match="within one period"):
            refclk.continued_source_line(bad)


def test_acquisition_stops_only_on_a_settled_drift():
    """Guards the acquisition's stop rule (lane.acquired, docs/failures/lane-acquisition-start.md,
    5 and 7): the drifts of signoff sim run build/dev/m_ff (ff, 8 ... 16 periods) passed two checks
    in a row within 1.48 ps as the ringing crossed zero and the compared window read +3.11 ps; the rule
    does not stop there. The tt run build/dev/m_tt stopped at its 28th period (its last two checks
    0.33 ps apart), and so does the rule; the ringing of build/dev/s2_tt (-6.54, +0.28) does not stop it."""
    ff = [-14.28, -9.06, -4.65, -1.35, +1.03]   # 8, 10 ... 16 periods
    assert not any(lane.acquired(ff[:k + 1]) for k in range(len(ff)))
    tt = [-6.54, +0.28, +2.80, +3.76, +4.04, +3.96, +3.52, +2.79, +1.97, +1.46, +1.13]   # 8, 10 ... 28 periods
    assert [k for k in range(len(tt)) if lane.acquired(tt[:k + 1])] == [len(tt) - 1]
    assert not lane.acquired([-6.54, +0.28])
    assert not lane.acquired([+0.5])


def test_the_clock_starts_runs_carry_the_lanes_real_clock_loads(tmp_path):
    """Attempt 3 of docs/failures/lane-cost.md: the probe and the held run place every threshold
    DAC, slicer and demux12 of circuits/rx_lane.sp on the lane's own nets (the stand-in capacitors
    of benches/blocks/pll_step.py CLOCK_LOADS moved I by 4.7-10.6 ps against the lane), the
    thresholds at the logic's codes LSB first, the data inputs quiet, vctl held, no loop filter,
    and the pump's slow node nd started at vctl (from 0 V its mean current took 4-5 periods to
    settle, build/dev/l3_check of 2026-12-21)."""
    run = type("Run", (), {"vdd": 0.7, "folder": tmp_path})()
    bench = lane.Lane(run, None, {"front_end": {"cm_v": 0.52}})
    bench._bias = {"ibias_v": 0.33, "nbias_v": 0.34, "pbias_v": 0.45}
    thr = [5, 128, 250, 128, 6, 128, 251, 128]
    deck = bench.start_deck(13, 255, thr, 0.3735, 0.2e-9, 3, "lane_held", ["v(i1)", "ivctl"], state_file=True)
    lane_text = (ROOT / "circuits" / "rx_lane.sp").read_text().split("\n")
    for k in range(8):
        for name in (f"Xdac{k}", f"Xsl{k}", f"Xdm{k}"):
            placed = [line for line in lane_text if line.split()[:1] == [name]]
            assert placed and placed[0] in deck.split("\n"), name
        for j in range(8):
            assert f"Vtie_t{k}_{j} t{k}_{j} 0 {{vdd*{(thr[k] >> j) & 1}}}" in deck
    assert not re.search(r"^Xlf\b", deck, re.M) and "Cl_c0 " not in deck
    assert re.search(r"^Vctl_held vctl 0 0\.373500$", deck, re.M)
    assert re.search(r"^Vsp sp 0 0\.520000$", deck, re.M) and re.search(r"^Vsn sn 0 0\.520000$", deck, re.M)
    assert ".ic v(xxorcp.nd)=0.373500" in deck and " uic\n" in deck and "wrdata lane_held_state.dat all" in deck


def test_the_lane_starts_from_the_held_runs_clocking_and_loads():
    """The lane's .ic takes the held run's clocking and its loads (their nets and the nodes inside
    their instances, the bias block's and the bench's bias source), never the ties, the reference
    or the quiet inputs sp, sn (the lane's CTLE sets those)."""
    nets = lane.start_nets(ROOT / "circuits" / "rx_lane.sp")
    kept = ["c0", "c180", "clk_2g", "i2b", "q2", "q2b", "i1", "q1", "pa", "ia", "vctl", "r0", "nbias", "ibias",
            "th0p", "s0q", "s7qb", "din4", "xring.n1", "xcb0.x", "xdiv1.a", "xxorcp.g", "xxorcp.nd", "xcpdac.t",
            "xbias.a", "xib.n", "xsl0.da", "xdm0.m", "xdac0.lp0"]
    dropped = ["sp", "sn", "t0_0", "t7_7", "b0", "p7", "hold", "ref", "ref_src", "vdd", "vss", "ivctl", "padp",
               "xctle.a", "xterm.cm", "xlf.vc1"]
    assert all(lane.start_state_of(node, nets) for node in kept)
    assert not any(lane.start_state_of(node, nets) for node in dropped)
    assert lane.Lane.in_lane({"din4": 0.7, "s0q": 0.7})["din4"] == 0.7
    assert lane.Lane.in_lane({"s0q": 0.7})["xlane.s0q"] == 0.7


def test_pump_means_a_by_whole_reference_periods():
    t_ref = 1 / lane.F_REF_HZ
    t = np.sort(np.concatenate([np.linspace(0, 3 * t_ref, 1201), np.array([0.3, 1.7, 2.2]) * t_ref]))
    assert lane.pump_means_a(t, np.full(t.size, 1e-6), t_ref) == pytest.approx([1e-6] * 3)
    second = np.where((t > t_ref) & (t < 2 * t_ref), 2e-6, 0.0)
    assert lane.pump_means_a(t, second, t_ref) == pytest.approx([0.0, 2e-6, 0.0], abs=1e-8)   # a step edge: half a grid step


def test_the_lanes_reference_moves_by_the_held_pump_current():
    """A current into vctl is a c0 late, a reference early against its lock: the lock lies
    I / icp later (the rotator bench's sign, benches/blocks/rotator.py measure_rotator)."""
    t_ref = 1 / lane.F_REF_HZ
    start, move = lane.locked_start_s(0.2e-9, 0.7e-6, 70e3)
    assert move == pytest.approx(10e-12) and start == pytest.approx(0.21e-9)
    start, move = lane.locked_start_s(5e-12, -0.7e-6, 70e3)
    assert move == pytest.approx(-10e-12) and start == pytest.approx(t_ref - 5e-12)
    with pytest.raises(lane.spice_run.BenchError, match="not positive"):
        lane.locked_start_s(0.2e-9, 0.7e-6, 0.0)
