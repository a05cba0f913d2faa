"""docs/make_wires.py: the doubled-wire report from a run's command logs (a made-up run in tmp)."""

import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
from docs import make_wires


def fake_run(tmp_path, drop=None, bad_line=False):
    """Command logs of every run that the report reads, with made-up figures."""
    for bench, figure, _, _, corners in make_wires.QUANTITIES:
        for corner in corners:
            for run, value in ((corner, 10.0), (corner + make_wires.DOUBLED, 9.0)):
                folder = tmp_path / "spec" / bench / run
                folder.mkdir(parents=True, exist_ok=True)
                log = folder / "command.log"
                text = log.read_text() if log.is_file() else ""
                if (bench, figure) != drop:
                    text += f"{figure} = {value}\n"
                log.write_text(text)
    if bad_line:
        log = tmp_path / "spec" / "ring" / "tt" / "command.log"
        log.write_text(log.read_text() + "spare_low_pct = nan-ish\n")


def test_rows_and_render(tmp_path, monkeypatch):
    fake_run(tmp_path)
    monkeypatch.setattr(make_wires, "RUN", tmp_path)
    table = make_wires.rows()
    assert len(table) == sum(len(q[4]) for q in make_wires.QUANTITIES)
    text = make_wires.render(table, {"date": "2026-12-19T00:00Z", "commit": "abc1234"})
    assert "| ring | spare_low_pct | ss | 10 | 9 | -1 (-10.0 %) | % |" in text
    assert "2026-12-19T00:00Z" in text and "abc1234" in text


def test_missing_figure_fails(tmp_path, monkeypatch):
    fake_run(tmp_path, drop=("rotator", "inl_max_lsb"))
    monkeypatch.setattr(make_wires, "RUN", tmp_path)
    with pytest.raises(SystemExit, match="no inl_max_lsb"):
        make_wires.rows()


def test_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(make_wires, "RUN", tmp_path)
    with pytest.raises(SystemExit, match="run the whole signoff run first"):
        make_wires.rows()


def test_unparsed_line_fails(tmp_path, monkeypatch):
    fake_run(tmp_path, bad_line=True)
    monkeypatch.setattr(make_wires, "RUN", tmp_path)
    with pytest.raises(SystemExit, match="unparsed line"):
        make_wires.rows()


def test_tool_log_lines_are_not_figures(tmp_path):
    """Bench flow's command.log holds OpenROAD's own log; its line '\\tOdb location = 1224\\tCore
    center = 9560' stopped make_results on the release run of 2026-12-20T10:23Z. A figure line is a
    name at the line's start; a figure-shaped line with no number still fails."""
    from docs import make_results  # noqa: PLC0415
    log = tmp_path / "command.log"
    log.write_text("[INFO GPL-0051] Source of initial instance position counters:\n"
                   "\tOdb location = 1224\tCore center = 9560\tRegion center = 0\n"
                   "setup_slack_ns = 0.0897\n")
    assert make_results.command_log_figures(log, "test") == {"setup_slack_ns": 0.0897}
    log.write_text("setup_slack_ns = n/a\n")
    with pytest.raises(SystemExit, match="unparsed line"):
        make_results.command_log_figures(log, "test")
