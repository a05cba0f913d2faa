"""The CTLE's saturation margins in bench lane's transient: the lane deck's names of
the CTLE's nets, the nodes the run saves, the margins read with the block check's own reader
(benches/blocks/ctle.py tran_sat_results), and the comment lines that name the device."""

import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

from benches.blocks import ctle  # noqa: E402
from benches import ctle_sat  # noqa: E402   (the CTLE's saturation readers)
from benches import lane_deck  # noqa: E402
from benches import mismatch  # noqa: E402
from benches.spice_run import BenchError  # noqa: E402

CTLE_SP = ROOT / "circuits" / "ctle.sp"
LANE_SP = ROOT / "circuits" / "rx_lane.sp"


def _nets(tmp_path, lane_sp=LANE_SP):
    metered = tmp_path / "rx_lane_metered.sp"
    lane_deck.metered_lane(lane_sp, metered)
    return lane_deck.ctle_deck_nets(metered.read_text(), lane_deck.lane_instance(8, 100, [128] * 8, metered=True))


def test_the_ctle_nets_in_the_lane_deck(tmp_path):
    """Xctle's nets under the names the lane's deck gives them: the pads at the top, the outputs
    inside Xlane, its supply on the front end's metered group, ground, cal and the boost bits on
    the rails that lane_instance ties them to."""
    cell, nets = _nets(tmp_path)
    assert cell == "ctle"
    assert nets == ["padp", "padn", "xlane.sp", "xlane.sn", "0", "0", "vdd", "xlane.nbias", "vdd_front_end", "0"]


def test_a_die_lane_places_its_own_ctle_copy(tmp_path):
    """A mismatched die's lane file (benches/mismatch.py die_files) places ctle_<tag>: the
    margins then read that copy's devices, the same names as the nominal cell's."""
    die = tmp_path / "rx_lane_mm07.sp"
    die.write_text(LANE_SP.read_text().replace(" nbias vdd vss ctle\n", " nbias vdd vss ctle_mm07\n"))
    cell, nets = _nets(tmp_path, die)
    assert cell == "ctle_mm07"
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((ROOT / "circuits" / f"{name}.sp").read_text() for name in ("ctle", "slicer", "thr_dac")))
    text, _ = mismatch.mismatch_cells("mm07", 7, netlist)
    ports, devices = ctle_sat.ctle_devices(text, cell)
    assert ports == ctle.CTLE_PORTS
    assert [dev[0] for dev in devices if not ctle_sat.is_switch(dev)] == ["n1", "n2"]
    with pytest.raises(ValueError):
        ctle_sat.ctle_devices(text)          # the copy holds no .subckt ctle


def test_the_lane_saves_the_pairs_drains_and_sources(tmp_path):
    """Four saved nodes: the pair's drains (the lane's sp, sn, saved already) and its sources inside
    the CTLE; the block check's own deck saves the same nodes under its names, with its eye nodes."""
    _, nets = _nets(tmp_path)
    ports, devices = ctle_sat.ctle_devices(CTLE_SP.read_text())
    assert ctle_sat.sat_probes(ports, devices, nets, lane_deck.CTLE_PREFIX) == [
        "v(xlane.sn)", "v(xlane.sp)", "v(xlane.xctle.sn)", "v(xlane.xctle.sp)"]
    assert ctle.front_end_probes(ports, devices) == ["v(padn)", "v(padp)", "v(sn)", "v(sp)", "v(xctle.sn)", "v(xctle.sp)"]


def _run(t, outp, outn, src_p, src_n):
    return {"time": t, "v(xlane.sp)": outp, "v(xlane.sn)": outn, "v(xlane.xctle.sp)": src_p, "v(xlane.xctle.sn)": src_n}


def test_margins_are_the_least_vds_after_the_start_less_the_dc_vdssat(tmp_path):
    """N1 drains into outn (xlane.sn) from its source sp, N2 into outp from sn: its margin is the
    least drain-source voltage after t_from_s less the vdssat of the DC sweep. A dip before
    t_from_s is not read."""
    _, nets = _nets(tmp_path)
    ports, devices = ctle_sat.ctle_devices(CTLE_SP.read_text())
    t = np.linspace(0.0, 10e-9, 1001)
    outp = 0.52 + 0.05 * np.sin(2 * np.pi * 1e9 * t)       # N2's drain: least 0.47 V
    outn = np.full_like(t, 0.52)
    outn[t < 1e-9] = 0.30                                   # before the start: not read
    src = np.full_like(t, 0.17)
    data = _run(t, outp, outn, src, src)
    got, worst = ctle_sat.tran_sat_results(data, ports, devices, {"n1": 0.10, "n2": 0.12}, 0.7, nets, lane_deck.CTLE_PREFIX, 1e-9)
    assert got["tran_sat_margin_n1_mv"] == pytest.approx((0.52 - 0.17 - 0.10) * 1e3)
    assert got["tran_sat_margin_n2_mv"] == pytest.approx((0.47 - 0.17 - 0.12) * 1e3, abs=0.05)
    assert worst == "n2" and got["tran_sat_margin_min_mv"] == got["tran_sat_margin_n2_mv"]


def test_a_node_the_run_did_not_save_fails(tmp_path):
    """A margin is never read from a node that is not in the run: BenchError, not a default."""
    _, nets = _nets(tmp_path)
    ports, devices = ctle_sat.ctle_devices(CTLE_SP.read_text())
    t = np.linspace(0.0, 1e-9, 11)
    data = _run(t, *(np.full_like(t, 0.5),) * 4)
    del data["v(xlane.xctle.sn)"]
    with pytest.raises(BenchError, match="saved no"):
        ctle_sat.tran_sat_results(data, ports, devices, {"n1": 0.1, "n2": 0.1}, 0.7, nets, lane_deck.CTLE_PREFIX, 0.0)
    with pytest.raises(BenchError, match="no point after"):
        ctle_sat.tran_sat_results(_run(t, *(np.full_like(t, 0.5),) * 4), ports, devices, {"n1": 0.1, "n2": 0.1}, 0.7,
                              nets, lane_deck.CTLE_PREFIX, 2e-9)


def test_lane_ctle_sat_takes_the_vdssat_of_the_dies_own_sweep(tmp_path, monkeypatch):
    """lane_ctle_sat runs the block check's DC sweep on the lane's own cell (a die's copy) and
    prints the transient margins under ctle_sat_* with the sweep's least margin beside them."""
    _, nets = _nets(tmp_path)
    ports, devices = ctle_sat.ctle_devices(CTLE_SP.read_text())
    seen = {}

    def fake_sweep(run, ports_, devices_, cell, name):
        seen.update(cell=cell, name=name)
        return {"sat_margin_min_mv": 30.0}, "n1", {"n1": 0.10, "n2": 0.10}
    monkeypatch.setattr(ctle, "dc_saturation", fake_sweep)

    class Run:
        vdd = 0.735
    t = np.linspace(0.0, 1e-9, 11)
    flat = np.full_like(t, 0.5)
    data = _run(t, flat, flat - 0.01, flat - 0.3, flat - 0.3)
    figures, worst, vdssat = lane_deck.lane_ctle_sat(Run, ("ctle_mm07", ports, devices, nets), data, 0.0)
    assert seen == {"cell": "ctle_mm07", "name": "ctle_sat"}
    assert figures["ctle_sat_margin_n2_mv"] == pytest.approx(200.0)      # outp 0.50 - sn 0.20 - 0.10
    assert figures["ctle_sat_margin_n1_mv"] == pytest.approx(190.0)      # outn 0.49 - sp 0.20 - 0.10
    assert figures["ctle_sat_margin_min_mv"] == pytest.approx(190.0) and worst == "n1" and vdssat == 0.10
    assert figures["ctle_dc_sat_margin_min_mv"] == 30.0


def test_the_notes_name_the_device_of_each_lane_and_a_missing_lane_fails():
    figures = {"ctle_sat_margin_n1_mv": 12.0, "ctle_sat_margin_n2_mv": 9.5, "ctle_sat_margin_min_mv": 9.5,
               "ctle_dc_sat_margin_min_mv": 20.0,
               "mm07_ctle_sat_margin_n1_mv": 7.0, "mm07_ctle_sat_margin_n2_mv": 8.0, "mm07_ctle_sat_margin_min_mv": 7.0}
    notes = lane_deck.ctle_sat_notes(figures, ["", "mm07_"])
    assert notes[0].startswith("# nominal lane:") and "9.50 mV, is device n2" in notes[0]
    assert notes[1].startswith("# mm07 lane:") and "7.00 mV, is device n1" in notes[1]
    with pytest.raises(BenchError, match="mm01"):
        lane_deck.ctle_sat_notes(figures, ["", "mm01_"])
    with pytest.raises(BenchError, match="no device"):
        lane_deck.ctle_sat_notes(dict(figures, ctle_sat_margin_min_mv=1.0), [""])
