"""Tests of the eye monitor's bench side: the plant's monitor slicer (model/plant.py, Monitor [M]),
the expected openings the logic bench checks the monitor against (tb/truth.py [W]), and the
constants the bench shares with rtl/eye_monitor.sv and rtl/rx_regs.sv.
"""

import ast
import pathlib
import re

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

from model import blocks as model_blocks  # noqa: E402
from model.plant import Plant  # noqa: E402

EXAMPLE = ROOT / "tests" / "cases" / "blocks_example.json"
OFFSETS_V = [0.004, -0.006, 0.002, 0.0, -0.003, 0.005, -0.001, 0.0]


def _plant(**kw):
    return Plant(model_blocks.load(EXAMPLE), ppm=100.0, seed="eye_test", slicer_offsets_v=OFFSETS_V, **kw)


def _run(plant, cycles, mon_code=None):
    """din of each cycle (and mon_din when mon_code is given), the plant held at lf_hold's preset."""
    out = []
    for _ in range(cycles):
        plant.monitor_code = mon_code
        din = plant.cycle(0, 16, [60, 128, 196, 128, 60, 128, 196, 128], 0, 1)
        out.append((din, plant.mon_din if mon_code is not None else None))
    return out


def test_monitor_leaves_the_data_decisions_as_they_were():
    """Guards 'the data undisturbed' in the model: a plant whose monitor decides beside phase A
    draws no noise of its own ([M] takes the data slicers' draw), so its data decisions, its clock
    and its noise sequence are those of the same plant without the monitor, cycle for cycle."""
    a, b = _plant(), _plant(monitor_offset_v=0.007)
    ra = _run(a, 3000)
    rb = _run(b, 3000, mon_code=140)
    assert [d for d, _ in ra] == [d for d, _ in rb]
    assert a.time_s == b.time_s and a.vctl_v == b.vctl_v
    assert a._rng.bit_generator.state == b._rng.bit_generator.state


def test_monitor_at_a_data_slicers_threshold_and_offset_decides_as_it():
    """[M] against [D]: with the monitor's offset and code those of slicer k of phase A, its two
    decisions a cycle are slicer k's at u = 1 (din[4 + k]) and u = 3 (din[12 + k]), for each k."""
    for k, code in enumerate((60, 128, 196)):
        p = _plant(monitor_offset_v=OFFSETS_V[k])
        for din, mon in _run(p, 2000, mon_code=code):
            assert mon & 1 == (din >> (4 + k)) & 1
            assert (mon >> 1) & 1 == (din >> (12 + k)) & 1


def test_monitor_off_and_bad_inputs():
    """No monitor_code: mon_din stays 0; a code outside 0..255, a bad offset or a bad noise are refused."""
    p = _plant()
    _run(p, 10)
    assert p.mon_din == 0
    p.monitor_code = 256
    with pytest.raises(ValueError, match="monitor_code"):
        p.cycle(0, 16, [128] * 8, 0, 1)
    with pytest.raises(ValueError, match="monitor_offset_v"):
        _plant(monitor_offset_v=float("nan"))
    with pytest.raises(ValueError, match="noise_vrms"):
        p.set_noise_vrms(-1e-3)


def test_noise_rise_takes_the_new_sigma_at_the_next_cycle():
    """set_noise_vrms: the draws of the next cycle on have the new sigma (the noise-rise case)."""
    p = _plant()
    assert p.noise_vrms == pytest.approx(1e-3)
    p.set_noise_vrms(0.030)
    draws = np.array([p._noise_cycle() for _ in range(4000)]).ravel()
    assert np.std(draws) == pytest.approx(0.030, rel=0.03)


class _Fixed:
    """A stand-in plant for truth's eye functions: the sampling phase 0, the seeded offsets."""

    def __init__(self, noise_vrms, monitor_offset_v=0.0):
        self.noise_vrms = noise_vrms
        self.monitor_offset_v = monitor_offset_v
        self.offsets_v = OFFSETS_V
        self.prbs_seed = "lane_default"
        self.state = {"sampling_phase_s": 0.0}


def _trained_thresholds(blocks, plant):
    from tb import truth  # noqa: PLC0415
    return [int(round(t)) if t is not None else 128 for t in truth.thresholds_expect(plant, blocks)]


def test_expected_counts_grow_with_the_distance():
    """[W]: the band between the two thresholds only grows with the distance, so the expected count
    is nondecreasing each way from the data threshold, and it is the pattern's own count at zero
    noise (8 W over the period's symbols in the band)."""
    from tb import truth  # noqa: PLC0415
    blocks = model_blocks.load(EXAMPLE)
    plant = _Fixed(1e-3, monitor_offset_v=OFFSETS_V[1])
    thr = _trained_thresholds(blocks, plant)
    for k in range(3):
        for sign in (1, -1):
            codes = np.clip(thr[k] + sign * np.arange(64), 0, 255)
            e = truth.monitor_counts_expect(plant, blocks, thr, k, codes, 32)
            assert np.all(np.diff(e) >= -1e-9)
    quiet = _Fixed(0.0, monitor_offset_v=OFFSETS_V[1])
    levels, v = truth.eye_samples(quiet, blocks)
    step, off = blocks["slicer"]["thr_v_per_code"], blocks["slicer"]["thr_offset_v"]
    t_d = (thr[1] - 128) * step + off - OFFSETS_V[1]
    t_m = (thr[1] + 40 - 128) * step + off - OFFSETS_V[1]
    n_in = int(np.sum((v > t_d) & (v <= t_m)))
    e = truth.monitor_counts_expect(quiet, blocks, thr, 1, [thr[1] + 40], 32)
    assert e[0] == pytest.approx(8 * 32 * n_in / 127)


def test_openings_shrink_with_the_noise():
    """The plant's opening at the monitor's criterion: positive and near the pattern's inner eyes at
    1 mV (the example's eyes are some 59-64 codes between the levels' inner samples), smaller at
    30 mV, the noise-rise case's two points."""
    from tb import truth  # noqa: PLC0415
    blocks = model_blocks.load(EXAMPLE)
    quiet = _Fixed(1e-3)
    thr = _trained_thresholds(blocks, quiet)
    a = truth.eye_openings_expect(quiet, blocks, thr, 4, 32)
    b = truth.eye_openings_expect(_Fixed(0.030), blocks, thr, 4, 32)
    for x, y in zip(a, b):
        assert 50 < x["opening_codes"] < 75
        assert 0 < y["opening_codes"] < x["opening_codes"] - 10
        assert x["opening_codes"] == pytest.approx(x["up"] + x["down"])


def _sv(path):
    return (ROOT / "rtl" / path).read_text()


def test_bench_constants_follow_the_rtl():
    """The bench's EYECFG reset value, settle and distance bits are rx_regs' and eye_monitor's: a
    changed default in the RTL alone would leave the cases' scan length and checks at the old one."""
    from tb import bench  # noqa: PLC0415
    m = re.search(r"EyeCfgReset\s*=\s*\{8'd(\d+),\s*5'd(\d+),\s*2'd(\d+),\s*1'b(\d)\}", _sv("rx_regs.sv"))
    flag, count, win, en = (int(x) for x in m.groups())
    assert bench.EYECFG_RESET == bench.eyecfg(en, win, count, flag) == bench.eyecfg()
    assert int(re.search(r"parameter int SettleWords\s*=\s*(\d+)", _sv("eye_monitor.sv")).group(1)) == \
        bench.EYE_SETTLE_WORDS
    assert int(re.search(r"parameter int DistBits\s*=\s*(\d+)", _sv("eye_monitor.sv")).group(1)) == bench.EYE_DIST_BITS
    addrs = dict(re.findall(r"localparam logic \[5:0\]\s+(AddrEye\w+|AddrEdge0)\s*=\s*6'h([0-9A-F]+);", _sv("rx_regs.sv")))
    assert {k: int(v, 16) for k, v in addrs.items()} == {
        "AddrEyeCfg": bench.REG_EYECFG, "AddrEyeStat": bench.REG_EYESTAT, "AddrEye0": bench.REG_EYE0,
        "AddrEdge0": bench.REG_EDGE0, "AddrEyeMin": bench.REG_EYEMIN, "AddrEyeLast": bench.REG_EYELAST}
    assert all(0x2C <= int(v, 16) <= 0x35 for v in addrs.values())


def test_eye_cases_run_and_the_noise_case_names_the_old_rtl():
    """The eye monitor's cases are in the bench's list, each corner's measured blocks and a host
    channel's record among them; the noise rise was first run on the RTL of 806bed2 and its docstring
    says what it saw there, with the run folder."""
    from tb import run_logic  # noqa: PLC0415
    names = {n: t for n, t, _ in run_logic.CASES}
    for n in ("eye_monitor_tt", "eye_monitor_ss", "eye_monitor_ff", "eye_monitor_ch10db"):
        assert names[n] == "eye_monitor" and run_logic.CASE_BLOCKS[n].exists(), n
    assert names["eye_noise_rise"] == "eye_noise_rise"
    docs = {f.name: ast.get_docstring(f) or "" for m in run_logic.CASE_MODULES
            for f in ast.parse((ROOT / "tb" / f"{m}.py").read_text()).body if isinstance(f, ast.AsyncFunctionDef)}
    doc = docs["eye_noise_rise"]
    assert "806bed2" in doc and "build/dev/" in doc and "RESULT_OLD" not in doc


def test_eye_figures_only_from_a_finished_scan():
    """tb/run_logic.py eye_figures: a case whose scan did not finish prints no reading (None: the case
    is counted as failed), and a finished one prints each eye's reading and the ratio to the plant's."""
    from tb import run_logic  # noqa: PLC0415
    record = {"checks": [{"check": "a whole scan of the three eyes finished", "ok": True}],
              "figures": {"eye_readings_codes": [40, 50, 45], "prbs_errors_over_scan": 0,
                          "eye_expected": [{"opening_codes": 40.0}, {"opening_codes": 50.0}, {"opening_codes": 50.0}]}}
    figs = dict(run_logic.eye_figures("eye_monitor_x", "eye_monitor", record))
    assert figs["eye_monitor_x_eye1_codes"] == 50 and figs["eye_monitor_x_eye_over_plant_min"] == 0.9
    assert figs["eye_monitor_x_eye_over_plant_max"] == 1.0 and figs["eye_monitor_x_prbs_errors"] == 0
    record["checks"][0]["ok"] = False
    assert run_logic.eye_figures("eye_monitor_x", "eye_monitor", record) is None
