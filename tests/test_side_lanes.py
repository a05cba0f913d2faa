"""Bench model's and bench lane's side runs (benches/host_channels.py): the best-phase offsets of a
host channel's training at its trained boost code, and the side lanes' aggregate figures."""

import json
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

from benches import host_channels  # noqa: E402
from benches import spice_run as sr  # noqa: E402


def _record(channel):
    return json.loads((ROOT / "tests" / "cases" / f"blocks_tt_boosts_{channel}.json").read_text())


@pytest.mark.parametrize("channel, code", [("ch2db", 0), ("bench", 1), ("ch10db", 1), ("ch10db", 3), ("bench", 2)])
def test_best_phase_offsets_take_the_plants_own_lock_point(channel, code):
    """The plant measures its sampling_phase_s from its own lock point, the top-level pulse's
    (model/plant.py Plant.t_lock_s, whatever code it plays), so the model's instant at boost code
    b is Plant.t_lock_s + sampling_phase_s, and its offsets are taken against code b's own eye.
    The first form added the phase to code b's own lock point, lock_time_s(Pulse(blocks, b)): on
    these tt records +4.72 ps at code 0 on ch2db, +3.52 / +4.14 ps at code 1 on the bench channel
    and ch10db, -3.60 ps at code 3 on ch10db off (this test failed on it at codes 0, 1 and 3)."""
    from model.plant import Plant
    from model.pulse import Pulse, lock_time_s, open_span, pda_eyes, pda_scan
    blocks = _record(channel)
    t_lock_plant_s = Plant(blocks).t_lock_s
    pulse = Pulse(blocks, boost_code=code)
    t_s, height_v = pda_scan(pulse, span_ui=0.5)
    inner_v = height_v.min(axis=0)
    t_tallest_s = t_s[int(np.argmax(inner_v))]
    first, last = open_span(t_s, inner_v, t_tallest_s)
    for phase_s in (-7e-12, 0.0, 5e-12):
        centre_ps, tallest_ps, at_mv, top_mv = host_channels.best_phase_offsets_ps(blocks, code, phase_s)
        t_sample_s = t_lock_plant_s + phase_s
        assert centre_ps == pytest.approx((t_sample_s - (first + last) / 2) * 1e12, abs=1e-9)
        assert tallest_ps == pytest.approx((t_sample_s - t_tallest_s) * 1e12, abs=1e-9)
        assert at_mv == pytest.approx(float(pda_eyes(pulse, [t_sample_s])[0].min()) * 1e3, abs=1e-9)
        assert top_mv == pytest.approx(float(inner_v.max()) * 1e3)
    # the first form's bias, code b's lock point less the plant's: none at the record's own code
    bias_ps = (lock_time_s(pulse) - t_lock_plant_s) * 1e12
    assert (abs(bias_ps) > 1.5) == (code != 2)


def _lane_figures(tag, errors, margin_mv, checked=130):
    return {f"{tag}_symbol_errors": errors, f"{tag}_sampling_margin_mv": margin_mv, f"{tag}_symbols_checked": checked,
            f"{tag}_eye_height_min_mv": 90.0}


def test_side_lane_aggregates_are_each_groups_worst():
    """The rows on the side lanes hold one figure a group: the most symbol errors, the least sampling
    margin and the fewest symbols checked over the group's lanes, and how many lanes it ran; each with
    the lane that sets it. The dies' and the channel lanes' figures never mix."""
    figures = {"symbol_errors": 0, "sampling_margin_mv": 50.1}
    for tag, errors, margin, checked in (("mm07", 0, 48.58, 130), ("mm01", 2, 45.85, 129), ("mm10", 0, 44.96, 130)):
        figures.update(_lane_figures(tag, errors, margin, checked))
    figures.update(_lane_figures("ch2db", 0, 54.86))
    dies, setters = host_channels.side_lane_figures(figures, "dies", ["mm07", "mm01", "mm10"])
    assert dies == {"dies_lanes": 3, "dies_symbol_errors_max": 2, "dies_sampling_margin_min_mv": 44.96,
                    "dies_symbols_checked_min": 129}
    assert setters == {"dies_symbol_errors_max": "mm01", "dies_sampling_margin_min_mv": "mm10",
                       "dies_symbols_checked_min": "mm01"}
    lanes, setters = host_channels.side_lane_figures(figures, "channel_lanes", ("ch2db",))
    assert lanes == {"channel_lanes_lanes": 1, "channel_lanes_symbol_errors_max": 0,
                     "channel_lanes_sampling_margin_min_mv": 54.86, "channel_lanes_symbols_checked_min": 130}
    assert set(setters.values()) == {"ch2db"}
    # a corner where the group runs no lane prints none (its rows name the corners where it runs)
    assert host_channels.side_lane_figures(figures, "dies", []) == ({}, {})


@pytest.mark.parametrize("bad", [None, float("nan"), float("-inf"), True, "0"])
def test_a_side_lane_without_its_figure_fails_the_aggregate(bad):
    """An aggregate is never formed from fewer lanes than ran, nor from a figure that is not a finite
    number: the bench fails (BenchError) rather than print a worst that leaves a lane out."""
    figures = {**_lane_figures("mm07", 0, 48.6), **_lane_figures("mm01", 0, 45.8)}
    if bad is None:
        del figures["mm01_sampling_margin_mv"]
    else:
        figures["mm01_sampling_margin_mv"] = bad
    with pytest.raises(sr.BenchError, match="mm01_sampling_margin_mv"):
        host_channels.side_lane_figures(figures, "dies", ["mm07", "mm01"])
    with pytest.raises(ValueError):
        host_channels.side_lane_figures(figures, "noisy", ["mm07"])
    with pytest.raises(ValueError):
        host_channels.side_lane_figures(figures, "dies", ["mm07", "mm07"])


def test_a_failed_side_training_fails_the_bench_not_a_number(tmp_path):
    """A side lane whose training fails writes an error, not figures (benches/lane_training.py
    train_handover raises BenchError, the job's out file holds it: benches/jobs.py write_error), and
    collecting the side jobs then fails the bench once every job has ended (jobs.finish raises
    BenchError naming the job), so no aggregate and no other figure is printed: never a -1000 mV that
    a row might read. Two jobs here: one writes figures, one fails as a failed training does."""
    from benches import jobs
    script = tmp_path / "side.py"
    script.write_text(
        "import json, pathlib, sys\n"
        "job = json.loads(pathlib.Path(sys.argv[2]).read_text())\n"
        "if job['fail']:\n"
        "    pathlib.Path(job['out']).write_text(json.dumps({'error': 'BenchError: the logic\\'s training failed'}))\n"
        "    sys.exit(1)\n"
        "pathlib.Path(job['out']).write_text(json.dumps({'figures': {'symbol_errors': 0, 'sampling_margin_mv': 40.0}}))\n")
    run = sr.Run("tt", tmp_path / "run", "h", "n", 0.7, 25.0, {})
    started = []
    for name, fail in (("channel_ch10db", True), ("channel_ch2db", False)):
        process, out = jobs.start(run, name, script, "--job", {"fail": fail}, "channel.json")
        started.append((name, process, out))
    with pytest.raises(sr.BenchError, match="channel_ch10db: BenchError: the logic's training failed"):
        jobs.finish(started, "host channel jobs")


def test_the_dies_rows_read_bench_lane_dies_at_the_dies_corner():
    """Guards the split of the mismatched dies into bench lane_dies: every lane_dies_* row reads that
    bench's aggregate at the corner where seed_lanes.MISMATCH_LANES runs its dies, and the bench's
    command runs benches/lane.py lane_dies with bench lane's cells."""
    import tomllib  # noqa: PLC0415
    from benches import seed_lanes  # noqa: PLC0415
    config = tomllib.loads((ROOT / "signoff" / "shortreach_pam4_rx.toml").read_text())
    benches = {b["name"]: b for b in config["bench"]}
    assert benches["lane_dies"]["command"].split()[-2:] == ["benches/lane.py", "lane_dies"]
    assert benches["lane_dies"]["cell"] == benches["lane"]["cell"]
    rows = [r for r in config["spec"] if r["name"].startswith("lane_dies_")]
    assert {r["name"] for r in rows} == {"lane_dies_symbol_errors", "lane_dies_sampling_margin", "lane_dies_symbols_checked",
                                         "lane_dies_run"}
    corners = sorted({corner for _, _, corner in seed_lanes.MISMATCH_LANES})
    for row in rows:
        assert row["figure"].startswith("lane_dies.dies_"), row
        assert row["corners"] == corners, row


def test_bench_lane_dies_refuses_a_run_without_its_dies(tmp_path, monkeypatch):
    """A lane_dies run at a corner (or wire load) where no die of MISMATCH_LANES runs is an error,
    not a bench with no figure: it starts nothing."""
    from benches import lane  # noqa: PLC0415
    from benches import seed_lanes  # noqa: PLC0415
    run = sr.Run("tt", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 0.7, 25.0, {"cwire": 1.5e-16})
    monkeypatch.setattr(seed_lanes, "start", lambda run: pytest.fail("a die was started"))
    with pytest.raises(sr.BenchError, match="no mismatched die runs at corner tt"):
        lane.dies_steps(run, 0.0)


def test_bench_lane_dies_prints_each_die_and_the_dies_aggregates(tmp_path, monkeypatch, capsys):
    """dies_steps returns every die's figures under its tag with the dies' aggregates, and prints a
    comment line naming the die that sets each aggregate and one a die for its CTLE's least margin."""
    from benches import lane  # noqa: PLC0415
    from benches import seed_lanes  # noqa: PLC0415
    dies = {"mm07": (0, 43.8, 130, 7.0), "mm01": (0, 46.0, 130, 6.5), "mm10": (1, 43.6, 129, 8.0)}
    seeds = {tag: {"symbol_errors": e, "sampling_margin_mv": m, "symbols_checked": n, "ctle_sat_margin_min_mv": c,
                   "ctle_sat_margin_n1_mv": c, "ctle_sat_margin_n2_mv": c + 1.0} for tag, (e, m, n, c) in dies.items()}
    monkeypatch.setattr(seed_lanes, "seeds_at", lambda run: [(tag, 0) for tag in dies])
    monkeypatch.setattr(seed_lanes, "start", lambda run: [(tag, None, None) for tag in dies])
    monkeypatch.setattr(seed_lanes, "finish", lambda started: {f"{tag}_{k}": v for tag, _, _ in started
                                                                for k, v in seeds[tag].items()})
    monkeypatch.setattr(seed_lanes, "stop", lambda started: None)
    run = sr.Run("ff", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 0.77, 0.0, {"cwire": 1.5e-16})
    figures = lane.dies_steps(run, 0.0)
    assert figures["dies_lanes"] == 3 and figures["dies_symbol_errors_max"] == 1
    assert figures["dies_sampling_margin_min_mv"] == 43.6 and figures["dies_symbols_checked_min"] == 129
    assert figures["mm01_sampling_margin_mv"] == 46.0 and figures["lane_dies_cpu_s"] >= 0
    printed = capsys.readouterr().out
    assert "# dies_sampling_margin_min_mv: 43.6, lane mm10" in printed
    assert "# mm01 lane: the CTLE's least saturation margin" in printed and printed.count("CTLE's least saturation") == 3
