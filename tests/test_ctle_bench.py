"""The CTLE's block check (benches/blocks/ctle.py): the ports it accepts, the devices its saturation
check covers, the boost ties and the Monte-Carlo's draw (issue 13)."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

import common  # noqa: E402
import ctle  # noqa: E402
import slicer_offset  # noqa: E402

CTLE_SP = ROOT / "circuits" / "ctle.sp"


def test_ctle_ports_are_the_blocks_page_with_the_boost_bits():
    """circuits/ctle.sp has the blocks page's ports with bst0 bst1 (LSB first) after cal, as the
    bench requires, and rx_lane places it on those pins."""
    ports, _ = ctle.ctle_devices(CTLE_SP.read_text())
    assert ports == ctle.CTLE_PORTS == ["inp", "inn", "outp", "outn", "cal", "bst0", "bst1", "nbias", "vdd", "vss"]
    assert common.lane_lines(["Xctle"]).split() == ["Xctle", "padp", "padn", "sp", "sn", "cal", "bst0", "bst1",
                                                    "nbias", "vdd", "vss", "ctle"]


def test_saturation_check_covers_the_pair_and_leaves_out_switches_and_varactors():
    """The past failure: the first cut's header said it stayed saturated while the pair left
    saturation at ss. Every transistor that carries DC current in the signal path is checked; a
    device gated by cal/calb (switch, inverter) or with its drain on its source (a MOS capacitor,
    the boost varactors) is not."""
    _, devices = ctle.ctle_devices(CTLE_SP.read_text())
    checked = [dev[0] for dev in devices if not ctle.is_switch(dev)]
    assert checked == ["n1", "n2"]
    capacitors = [dev for dev in devices if dev[1] == dev[3]]
    assert len(capacitors) >= 8 and all(ctle.is_switch(dev) for dev in capacitors)


def test_boost_sources_follow_the_code_lsb_first():
    """Code N sets bst0 = bit 0, bst1 = bit 1 from the rails (0 = least boost)."""

    class Run:
        vdd = 0.7
    assert ctle.boost_sources(Run, 2) == "Vbst0 bst0 0 dc 0\nVbst1 bst1 0 dc 0.7"
    assert ctle.boost_alter(Run, 1) == "alter Vbst0 dc = 0.7\nalter Vbst1 dc = 0"
    with pytest.raises(ValueError):
        ctle.boost_sources(Run, 4)


def test_monte_carlo_draws_the_ctle_as_bench_slicer_offset(tmp_path):
    """The Monte-Carlo reuses slicer_offset.mismatch_cells: the ctle copy of a seed is its first
    draws (one delvtrand on every transistor line), so the block check's offsets are the CTLE
    copies that bench slicer_offset places."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((ROOT / "circuits" / f"{name}.sp").read_text() for name in ("ctle", "slicer", "thr_dac")))
    text, _ = slicer_offset.mismatch_cells("mm01", 1, netlist)
    start, end = text.index(".subckt ctle_mm01 "), text.index(".ends ctle_mm01")
    body = text[start:end].split("\n")
    devices = [line for line in body if line[:1] == "N"]
    assert devices and all("delvtrand=" in line for line in devices)
    _, nominal = ctle.ctle_devices(CTLE_SP.read_text())
    assert len(devices) == len(nominal)
