"""The CTLE's block check (benches/blocks/ctle.py): the ports it accepts, the devices its saturation
check covers, the boost ties and the Monte-Carlo's draw."""

import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

from benches.blocks import common  # noqa: E402
from benches.blocks import ctle  # noqa: E402
from benches import mismatch  # noqa: E402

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
    """The Monte-Carlo reuses mismatch.mismatch_cells: the ctle copy of a seed is its first
    draws (one delvtrand on every transistor line), so the block check's offsets are the CTLE
    copies that bench slicer_offset places."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((ROOT / "circuits" / f"{name}.sp").read_text() for name in ("ctle", "slicer", "thr_dac")))
    text, _ = mismatch.mismatch_cells("mm01", 1, netlist)
    start, end = text.index(".subckt ctle_mm01 "), text.index(".ends ctle_mm01")
    body = text[start:end].split("\n")
    devices = [line for line in body if line[:1] == "N"]
    assert devices and all("delvtrand=" in line for line in devices)
    _, nominal = ctle.ctle_devices(CTLE_SP.read_text())
    assert len(devices) == len(nominal)


def test_boost_pins_reach_the_varactors_only_through_their_filters():
    """Formerly the bst pins hung about 335 fF a side on the source nodes, so whatever drove them
    coupled in as common mode. Every varactor now sits on a filter node fed from its bst pin
    through a resistor; no transistor terminal is on a bst pin."""
    text = CTLE_SP.read_text()
    _, devices = ctle.ctle_devices(text)
    assert not [dev for dev in devices if {"bst0", "bst1"} & set(dev[1:5])]
    fed = {}
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].startswith("R") and {"bst0", "bst1"} & set(words[1:3]):
            pin, node = (words[1], words[2]) if words[1].startswith("bst") else (words[2], words[1])
            fed[node] = pin
    assert sorted(fed.values()) == ["bst0", "bst0", "bst1", "bst1"]
    varactor_channels = {dev[1] for dev in devices if dev[1] == dev[3]}
    assert set(fed) <= varactor_channels


def test_degeneration_varactors_float_for_the_common_mode():
    """Formerly the degeneration varactors' bodies were at vdd, so their depleted capacitance
    (about 23 aF a fin) reached an AC ground and carried the common mode (cm_gain_4ghz_db +4.8 at
    tt). Each one's channel and body are one node, shared by the two sides: a virtual ground for
    the differential mode, floating (through its filter resistor) for the common mode."""
    _, devices = ctle.ctle_devices(CTLE_SP.read_text())
    degeneration = [dev for dev in devices if dev[1] == dev[3] and dev[2] in ("sp", "sn")]
    assert len(degeneration) == 4
    for dev in degeneration:
        assert dev[4] == dev[1], dev
    by_node = {}
    for dev in degeneration:
        by_node.setdefault(dev[1], set()).add(dev[2])
    assert all(gates == {"sp", "sn"} for gates in by_node.values())


def test_spot_db_reads_dc_spots_and_the_largest_up_to_8_ghz():
    """The common-mode and supply figures: 1 MHz, the spot frequencies, and the largest over
    1 MHz ... 8 GHz only (a peak beyond 8 GHz is not that figure)."""
    import numpy as np
    freq = np.logspace(6, np.log10(16e9), 500)
    gain = np.where(freq > 9e9, 10.0, 1.0)
    got = ctle.spot_db(freq, gain, "x")
    assert got["x_dc_db"] == pytest.approx(0.0)
    assert got["x_4ghz_db"] == pytest.approx(0.0)
    assert got["x_max_db"] == pytest.approx(0.0)
    assert set(got) == {"x_dc_db", "x_1ghz_db", "x_2ghz_db", "x_4ghz_db", "x_8ghz_db", "x_max_db"}


def test_box_run_replaces_the_corners_supply_and_temperature(tmp_path):
    """The box's saturation check uses the corner's transistor model with the box's vdd and
    temperature: only the .temp line and the vdd parameter change."""
    from benches.spice_run import dev_run
    run = dev_run("ff", tmp_path, ["ctle"])
    sub = ctle.box_run(run, 0.735, 105.0)
    text = pathlib.Path(sub.header).read_text()
    assert ".temp 105" in text and ".param vdd=0.735" in text
    assert "7nm_FF.pm" in text and "rscale=0.85" in text
    assert (sub.vdd, sub.temp, sub.netlist) == (0.735, 105.0, run.netlist)


def test_mismatch_copy_offsets_the_pair_device_at_outn_only():
    """The mismatched copy of the mode decks (cm_to_dm_mm, psr_dm_mm) moves the input device that
    drains into outn, not a varactor there."""
    text = ctle.mismatch_copy_text(CTLE_SP.read_text())
    marked = [line.split()[0] for line in text.split("\n") if "delvtrand" in line]
    assert marked == ["N1"]
    assert text.startswith(".subckt ctle_mm") and text.rstrip().endswith(".ends ctle_mm")


def test_white_rms_ratio_of_a_flat_and_a_halved_response():
    """The noise readings (tx_cm_white_to_out_cm ...): a flat gain g gives g; a gain that is 1 over
    half the band and 0 over the other half gives sqrt(1/2)."""
    import numpy as np
    freq = np.linspace(1e6, 16e9, 20001)
    assert ctle.white_rms_ratio(freq, np.full_like(freq, 0.3)) == pytest.approx(0.3)
    mid = sum(ctle.WHITE_BAND_HZ) / 2
    assert ctle.white_rms_ratio(freq, (freq < mid).astype(float)) == pytest.approx(np.sqrt(0.5), rel=2e-3)
