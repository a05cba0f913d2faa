"""Bench model's family trainings (benches/lane.py channel_job, benches/host_channels.py): the link
watch read at the end of each hold, family_link_alarms, and the figures of a failed training or
tour, which fail plainly (no stand-in figure) while lock_word_clocks keeps its censored count.

The regression tests name the form before them: at ad6d50f channel_job wrote a
failed family training's sampling_margin_mv as -1000.0 (with lock_word_clocks 100001 and every bit
of the hold an error), family_figures then printed family_sampling_margin_min_mv = -1000 (a row
failed by a literal, not by a measurement), and train_all's drift tour printed drift_errors as
every bit of a tour that never ran and both drift margins as -1000 mV."""

import json
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

from benches import host_channels  # noqa: E402
from benches import lane  # noqa: E402
from benches import lane_training  # noqa: E402
from benches import spice_run  # noqa: E402
from tb import train  # noqa: E402
from tb import watch_faults  # noqa: E402

CH10DB = ROOT / "tests" / "cases" / "blocks_tt_boosts_ch10db.json"
QUIET = {"alarm": 0, "thrw": 0, "integ_peak": 896, "slip_peak": 0, "state": "done", "done": 1, "lol": 0,
         "quiet_words": 2000, "quiet_broken": False, "window_words": 256, "windows": 7}


def _failed_record(out_dir):
    return {"lock_word_clocks": None, "state": "failed", "fail": 32, "fail_bits": 32, "errors_after_lock": None,
            "run_dir": str(out_dir), "boost_code": 2, "plant_state": {}}


def _locked_record(out_dir, link_watch=QUIET, margin_v=0.0479):
    return {"lock_word_clocks": 40038, "state": "done", "fail": 0, "fail_bits": 0, "errors_after_lock": 0,
            "bits_checked_after_lock": 64000, "margin_min_v": margin_v, "boost_code": 2, "vote_bias": -4,
            "boost_scores": [20, 24, 25, 22], "plant_state": {"sampling_phase_s": 0.0}, "run_dir": str(out_dir),
            "link_watch": dict(link_watch)}


def _channel_job(tmp_path, monkeypatch, record, blocks=CH10DB):
    """channel_job of kind model on the bench channel (its blocks record as it is: no front end is
    measured) with tb/train.py's train_on_model giving `record`; the job's out file."""
    folder = tmp_path / "channel_bench"
    folder.mkdir()
    (folder / "blocks.json").write_text(blocks.read_text())
    out = folder / "channel.json"
    run = {"corner": "tt", "folder": str(folder), "header": str(folder / "header.spice"),
           "netlist": str(folder / "cells.spice"), "vdd": 0.7, "temp": 25.0, "params": {}}
    job = folder / "job.json"
    job.write_text(json.dumps({"channel": "bench", "kind": "model", "run": run, "out": str(out)}))
    seen = {}

    def fake_train(blocks_path, ppm, out_dir, drift=None, max_word_clocks=100000, **kwargs):
        seen.update(drift=drift, max_word_clocks=max_word_clocks)
        return record(out_dir)

    monkeypatch.setattr(train, "train_on_model", fake_train)
    lane.channel_job(job)
    assert seen["drift"] == {"words": host_channels.FAMILY_HOLD_WORDS}
    return json.loads(out.read_text()), folder


def _family(figures_of):
    """The bench's <channel>_ figures with figures_of(channel) for each channel of the family."""
    found = {}
    for channel in host_channels.FAMILY_CHANNELS:
        found.update({f"{channel}_{name}": value for name, value in figures_of(channel).items()})
    return found


def _quiet_channel(margin_mv=50.0):
    return {"training_failed": 0, "sampling_margin_mv": margin_mv, "link_alarm": 0, "link_thrw": 0, "slip_peak": 0,
            "integ_peak": 896, "link_windows": 7, "link_done": 1, "link_lol": 0}


def test_a_failed_family_training_prints_no_margin_or_stand_in(tmp_path, monkeypatch):
    """A family training that failed prints no sampling margin, lock time, error count, code or
    instant: only training_failed and its fail bits (the logic's FAIL registers), and the job's
    failure text names the channel, the state, the fail bits and the run folder. Seen failing on
    the form before (ad6d50f, this test on a copy of that commit): the job wrote sampling_margin_mv = -1000.0, lock_word_clocks =
    100001 and errors_after_lock = 64000 (every bit of a hold that never ran)."""
    written, folder = _channel_job(tmp_path, monkeypatch, _failed_record)
    figures = written["figures"]
    for name in ("sampling_margin_mv", "lock_word_clocks", "errors_after_lock", "boost_code", "link_alarm",
                 "link_windows"):
        assert name not in figures, (name, figures)
    assert figures["training_failed"] == 1 and figures["fail_bits"] == 32
    text = written["failure"]
    assert "bench" in text and "state failed" in text and "fail bits 32 (bit 5)" in text and "train_hold" in text
    assert "FAILED" in (folder / "model.log").read_text()


def test_a_failed_family_training_fails_the_family_figures(tmp_path, monkeypatch):
    """With one channel's training failed (its job's figures as channel_job writes them), the bench
    prints no family_sampling_margin_min_mv (signoff fails model_family_margin for the missing
    figure) and family_link_alarms counts that channel; the note names it, its state, fail bits and
    run folder. Seen failing on the form before (ad6d50f, this test on a copy of that commit):
    family_figures gave family_sampling_margin_min_mv = -1000.0 from the job's stand-in, and no
    family_link_alarms."""
    written, folder = _channel_job(tmp_path, monkeypatch, _failed_record)
    found = _family(lambda channel: written["figures"] if channel == "ch10db" else _quiet_channel())
    family, notes = host_channels.family_figures(found)
    assert "family_sampling_margin_min_mv" not in family
    assert family["family_link_alarms"] == 1
    assert any("ch10db" in note and "training failed" in note for note in notes)
    (tmp_path / "channel_ch10db").mkdir()
    (tmp_path / "channel_ch10db" / "channel.json").write_text(json.dumps(written))
    said = lane.failed_family_notes(family, found, folder=tmp_path)
    assert len(said) == 1 and "state failed" in said[0] and "fail bits 32" in said[0] and "train_hold" in said[0]
    assert "no family_sampling_margin_min_mv" in said[0]


def test_a_locked_family_training_prints_the_link_watch(tmp_path, monkeypatch):
    """A locked family training prints the link watch as the harness read it through the register
    port at the end of its hold (tb/test_logic.py link_watch_reading): link_alarm, link_thrw,
    slip_peak, integ_peak, link_windows, link_done, link_lol; a record of a locked training without
    a reading is a BenchError (never a figure). The figures are ch10db's at tt on its record
    tests/cases/blocks_tt_boosts_ch10db.json (dev call build/dev/fw_quick of 2026-12-23: ALARM 0,
    THRW 0, SLIPPK 0, INTEGPK 896, 2000 quiet word clocks, 7 windows)."""
    written, _ = _channel_job(tmp_path, monkeypatch, _locked_record)
    figures = written["figures"]
    assert {name: figures[name] for name in host_channels.LINK_FIGURES} == {
        "link_alarm": 0, "link_thrw": 0, "slip_peak": 0, "integ_peak": 896, "link_windows": 7, "link_done": 1,
        "link_lol": 0}
    assert figures["sampling_margin_mv"] == pytest.approx(47.9) and figures["training_failed"] == 0
    with pytest.raises(spice_run.BenchError, match="no link watch reading"):
        host_channels.link_figures({"run_dir": "x"})
    with pytest.raises(spice_run.BenchError, match="windows"):
        host_channels.link_figures({"link_watch": dict(QUIET, windows=None)})


def test_a_locked_training_without_a_margin_prints_no_margin(tmp_path, monkeypatch):
    """A locked training whose plant formed no margin over the hold prints no sampling margin (the
    form before counted it a failed training with a -1000 mV margin) and keeps its real figures."""
    written, _ = _channel_job(tmp_path, monkeypatch, lambda out_dir: _locked_record(out_dir, margin_v=None))
    figures = written["figures"]
    assert "sampling_margin_mv" not in figures
    assert figures["training_failed"] == 0 and figures["lock_word_clocks"] == 40038 and figures["link_alarm"] == 0


@pytest.mark.parametrize("change, reason", [
    ({}, None),
    ({"link_alarm": 4, "link_thrw": 0}, "ALARM 0x04"),
    ({"link_alarm": 8, "link_thrw": 0x2}, "THRW 0x0002"),
    ({"link_done": 0}, "no longer DONE"),
    ({"link_lol": 1}, "lol high"),
    ({"link_windows": 1}, "1 windows judged"),
    ({"training_failed": 1}, "training failed"),
])
def test_family_link_alarms_counts_each_cause(change, reason):
    """A channel counts as alarmed when ALARM is non-zero, when it is no longer DONE, when lol is
    high, when its training failed, or when fewer than two windows were judged; two quiet windows
    on every channel give 0."""
    found = _family(lambda channel: dict(_quiet_channel(), **(change if channel == "ch6db" else {})))
    family, notes = host_channels.family_figures(found)
    assert family["family_link_alarms"] == (0 if reason is None else 1)
    if reason is not None:
        assert any("ch6db" in note and reason in note for note in notes), notes
    found = _family(_quiet_channel)
    del found["bench_link_windows"]
    assert host_channels.family_figures(found)[0]["family_link_alarms"] == 1


def test_family_margin_is_the_least_over_every_channel():
    found = _family(lambda channel: _quiet_channel(40.0 if channel == "ch4db" else 50.0))
    family, notes = host_channels.family_figures(found)
    assert family == {"family_sampling_margin_min_mv": 40.0, "family_link_alarms": 0}
    assert "ch4db" in notes[0]
    found["ch6db_sampling_margin_mv"] = float("nan")
    assert "family_sampling_margin_min_mv" not in host_channels.family_figures(found)[0]


class _Run:
    def __init__(self, folder):
        self.folder = str(folder)


def _train_all(tmp_path, monkeypatch, tour_record, runs_record=None):
    def fake_train(blocks_path, ppm, out_dir, drift=None, max_word_clocks=100000, **kwargs):
        if drift is not None:
            return tour_record(out_dir)
        return (runs_record or (lambda o: dict(_locked_record(o), band_code=11, phase_code=3, thr_code=[128] * 8,
                                               vctl_v=0.36)))(out_dir)

    monkeypatch.setattr(train, "train_on_model", fake_train)
    blocks = {"vdd_v": 0.7, "temp_c": 25.0}
    with open(tmp_path / "model.log", "w") as log:
        return lane_training.train_all(_Run(tmp_path), tmp_path / "blocks.json", log, blocks)


def test_a_drift_tour_that_did_not_lock_prints_no_drift_figure(tmp_path, monkeypatch):
    """A drift tour whose training failed counted no error and formed no margin: drift_errors is
    None and the margins {} (bench model prints none, and hold_through_drift fails for the missing
    figure). Seen failing on the form before (ad6d50f, this test on a copy of that commit):
    drift_errors 3,632,000, every bit of the 113,500 word clocks of a tour from (0.7 V, 25 C) that
    never ran, and both drift margins -1000 mV."""
    runs, worst, errors, margins = _train_all(tmp_path, monkeypatch, _failed_record)
    assert worst == 40038
    assert errors is None and margins == {}
    log = (tmp_path / "model.log").read_text()
    assert "FAILED" in log and "fail bits 32 (bit 5)" in log and "train_drift_tour" in log
    assert "-1000" not in log


def test_a_drift_tour_with_an_unformed_margin_leaves_that_margin_out(tmp_path, monkeypatch):
    """A tour that locked counts its errors through the logic's PRBS register: drift_errors is real;
    a margin that the plant did not form is left out alone (the form before printed -1000 mV for
    both margins and every bit as an error)."""
    def tour(out_dir):
        return dict(_locked_record(out_dir), vctl_v=0.36, vctl_v_end=0.37, margin_trained_v=0.049, margin_min_v=None,
                    margin_legs_v=[0.04, None], errors_after_lock=0, bits_checked_after_lock=32 * 113500)
    runs, worst, errors, margins = _train_all(tmp_path, monkeypatch, tour)
    assert errors == 0 and margins == {"drift_margin_trained_mv": pytest.approx(49.0)}


def test_a_failed_training_still_counts_lock_time_beyond_its_limit(tmp_path, monkeypatch):
    """lock_word_clocks keeps its censored count: a training that did not lock within
    MAX_WORD_CLOCKS counts MAX_WORD_CLOCKS + 1, over lock_time's limit, so that the row fails by its
    value (signoff's fault thr_dac_attenuator_dropped_digit is caught so: a bench that exits non-zero
    is a crash, and a crash is no catch)."""
    runs, worst, errors, margins = _train_all(tmp_path, monkeypatch, _failed_record, runs_record=_failed_record)
    assert worst == lane_training.MAX_WORD_CLOCKS + 1
    assert errors is None and margins == {}
    assert "not locked within 100000 word clocks" in (tmp_path / "model.log").read_text()


def test_the_watch_window_is_the_rtls():
    """tb/watch_faults.py's WINDOW_WORDS (link_windows = quiet word clocks // WINDOW_WORDS) is
    link_watch's WindowWords, and rx_logic instantiates link_watch at its defaults."""
    text = (ROOT / "rtl" / "link_watch.sv").read_text()
    assert int(re.findall(r"parameter int WindowWords\s*=\s*(\d+)", text)[0]) == watch_faults.WINDOW_WORDS
    assert re.search(r"^\s*link_watch\s+u_link\s*\(", (ROOT / "rtl" / "rx_logic.sv").read_text(), re.M)
    assert 2000 // watch_faults.WINDOW_WORDS == 7 >= host_channels.MIN_LINK_WINDOWS


def test_bench_model_with_every_training_failed_goes_on_and_fails_plainly(tmp_path, monkeypatch, capsys):
    """bench_steps of bench model when every training fails (as under signoff's fault
    thr_dac_attenuator_dropped_digit, whose patched DAC leaves every training FAILED with fail bit
    5): it returns without an exception (the bench exits 0: a non-zero exit is a crash to signoff,
    no catch), lock_word_clocks is MAX_WORD_CLOCKS + 1 (lock_time fails by its value, the fault's
    catch), no drift figure and no family_sampling_margin_min_mv is printed (their rows fail for a
    missing figure), family_link_alarms counts every channel, and a comment line names each failed
    channel with its state, fail bits and run folder. The blocks, the model's figures and the
    side processes are stand-ins of this test alone (nothing here is a bench figure). On the form
    before (ad6d50f, this test on a copy of that commit) it raised KeyError
    'bench_sampling_margin_mv' (a bench exiting 1, which signoff takes for a crash); with that
    form's own job figures it printed the stand-ins -1000 mV, 3,632,000 drift errors."""
    from benches.blocks import measure_all  # noqa: PLC0415
    from model import pulse, report  # noqa: PLC0415
    blocks = {"vdd_v": 0.7, "temp_c": 25.0}
    monkeypatch.setattr(measure_all, "measure_blocks", lambda run, **kwargs: blocks)
    monkeypatch.setattr(report, "figures", lambda *args, **kwargs: {name: 0.0 for name in report.BENCH_FIGURES})
    monkeypatch.setattr(pulse, "at_boost", lambda record, code: record)
    monkeypatch.setattr(lane, "rotator_law_figures", lambda *args: {})
    monkeypatch.setattr(train, "train_on_model", lambda blocks_path, ppm, out_dir, **kwargs: _failed_record(out_dir))
    monkeypatch.setattr(lane, "logic_verilator", lambda run: {"simulator": "verilator", "build_dir": str(tmp_path)})

    def start(run, channel, kind, logic=None):
        folder = pathlib.Path(run.folder) / f"channel_{channel}"
        folder.mkdir(parents=True, exist_ok=True)
        failure = f"{channel}: the training FAILED (state failed, fail bits 32 (bit 5); see {folder / 'train_hold'})"
        (folder / "channel.json").write_text(json.dumps({"figures": {"training_failed": 1, "fail_bits": 32},
                                                         "failure": failure}))
        return channel, None, folder / "channel.json"

    def finish(started):
        found = {}
        for channel, _, out in started:
            found.update({f"{channel}_{k}": v for k, v in json.loads(out.read_text())["figures"].items()})
        return found

    monkeypatch.setattr(lane, "start_channel_job", start)
    monkeypatch.setattr(lane, "finish_channel_jobs", finish)
    monkeypatch.setattr(lane, "stop_channel_jobs", lambda started: None)
    figures = lane.bench_steps("model", _Run(tmp_path), 0.0)
    assert figures["lock_word_clocks"] == lane_training.MAX_WORD_CLOCKS + 1
    for name in ("drift_errors", "drift_margin_min_mv", "drift_margin_trained_mv", "family_sampling_margin_min_mv"):
        assert name not in figures, name
    assert figures["family_link_alarms"] == len(host_channels.FAMILY_CHANNELS)
    assert not any(isinstance(v, (int, float)) and v <= -1000 for v in figures.values())
    said = capsys.readouterr().out
    for channel in host_channels.FAMILY_CHANNELS:
        assert re.search(rf"^# {channel}: the training FAILED \(state failed, fail bits 32 \(bit 5\); see \S*channel_{channel}",
                         said, re.M), channel
    assert not re.search(r"^\s*\w+\s*=", said, re.M)   # no comment line reads as a figure to signoff


def test_bench_train_with_its_training_failed_fails_its_row_plainly(tmp_path, monkeypatch, capsys):
    """train_steps of bench train when its one training fails (as under signoff's fault
    thr_dac_attenuator_dropped_digit, aimed at its row train_lock_time): it returns without an
    exception (a non-zero exit is a crash to signoff, no catch), lock_word_clocks is
    MAX_WORD_CLOCKS + 1 (train_lock_time fails by its value), training_failed 1 and the fail bits
    are printed, no band, boost code or vote bias (nothing the training did not find), and a comment
    line names the failure. The blocks and the training's record are stand-ins of this test alone."""
    from benches.blocks import measure_all  # noqa: PLC0415
    monkeypatch.setattr(measure_all, "measure_blocks", lambda run, **kwargs: {"vdd_v": 0.7, "temp_c": 25.0})
    monkeypatch.setattr(train, "train_on_model", lambda blocks_path, ppm, out_dir, **kwargs: _failed_record(out_dir))
    monkeypatch.setattr(lane, "logic_verilator", lambda run: {"simulator": "verilator", "build_dir": str(tmp_path)})
    figures = lane.bench_steps("train", _Run(tmp_path), 0.0)
    assert figures["lock_word_clocks"] == lane_training.MAX_WORD_CLOCKS + 1
    assert figures["training_failed"] == 1 and figures["fail_bits"] == 32
    for name in ("band_code", "boost_code", "vote_bias"):
        assert name not in figures, name
    said = capsys.readouterr().out
    assert re.search(r"^# the training at \+100 ppm FAILED \(failed, fail bits 32 \(bit 5\)", said, re.M)
    assert not re.search(r"^\s*\w+\s*=", said, re.M)
    assert "not locked within 100000 word clocks" in (tmp_path / "train.log").read_text()
