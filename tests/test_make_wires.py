"""docs/make_wires.py: the doubled-wire report from a run's command logs (a made-up run in tmp)."""

import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
from docs import make_wires


def fake_run(tmp_path, drop=None, bad_line=False, doubled=None):
    """Command logs of every run that the report reads, with made-up figures: 10 at the
    specification's wire load, 9 with every wire doubled, or doubled[(bench, figure, corner)]."""
    doubled = doubled or {}
    for bench, figure, _, _, corners in make_wires.QUANTITIES:
        for corner in corners:
            for run, value in ((corner, 10.0), (corner + make_wires.DOUBLED, doubled.get((bench, figure, corner), 9.0))):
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
    text = make_wires.render(table, {"date": "2026-12-19T00:00Z", "commit": "abc1234"}, make_wires.doubled_limits())
    assert "| ring | spare_low_pct | ss | 10 | 9 | -1 (-10.0 %) | % |" in text
    assert "2026-12-19T00:00Z" in text and "abc1234" in text


def budget(tmp_path, monkeypatch, doubled):
    fake_run(tmp_path, doubled=doubled)
    monkeypatch.setattr(make_wires, "RUN", tmp_path)
    return make_wires.layout_budget(make_wires.rows(), make_wires.doubled_limits())


def test_ring_budget_follows_the_run(tmp_path, monkeypatch):
    """The report of b8e8322's run told a layout that 0.3 fF a net kept 10 % of the band codes
    spare at each end at every corner, a sentence fixed in the generator; the ring that ships
    gave 9.375 % above 4 GHz at ss with every wire doubled. The sentence now follows the run's
    doubled figures and the rows' own limits."""
    met = {("ring", figure, corner): 12.5 for figure in ("spare_low_pct", "spare_high_pct")
           for corner in make_wires.CORNERS}
    met.update({("ring", figure, corner): 1.0 for figure in ("covers_4ghz", "monotonic_code")
                for corner in make_wires.CORNERS})
    text = budget(tmp_path, monkeypatch, met)
    assert "So at most 0.3 fF of wire each keeps 4 GHz covered" in text
    assert "not the ring's wire budget" not in text
    assert "clk_buf x, behind the 10 fF coupling capacitor): at most 0.3 fF" in text
    assert "stays monotonic" in text

    missed = dict(met)
    missed[("ring", "spare_high_pct", "ss")] = 9.375
    text = budget(tmp_path / "missed", monkeypatch, missed)
    assert "So 0.3 fF is not the ring's wire budget: the band codes spare above 4 GHz at ss are 9.375 %" in text
    assert "row ring_spare_high_wires_doubled's at least 10 % (10 % at the specification's 0.15 fF)" in text
    assert "So at most 0.3 fF" not in text
    assert "clk_buf x, behind the 10 fF coupling capacitor): less than 0.3 fF" in text


def test_band_order_and_rotator_follow_the_run(tmp_path, monkeypatch):
    """A corner where the band code is not monotonic with doubled wires is named, and the rotator's
    budget follows its doubled INL against row rotator_inl_wires_doubled."""
    run = {("ring", "monotonic_code", corner): 1.0 for corner in make_wires.CORNERS}
    run[("ring", "monotonic_code", "ff")] = 0.0
    run[("ring", "covers_4ghz", "ss")] = 1.0
    run[("rotator", "inl_max_lsb", "ss")] = 8.5
    text = budget(tmp_path, monkeypatch, run)
    assert "the band code is not monotonic with every wire doubled at ff" in text
    assert "less than 0.3 fF each" in text and "8.5 LSB at ss, outside row rotator_inl_wires_doubled's at most 8 LSB" in text
    run[("rotator", "inl_max_lsb", "ss")] = 4.5
    text = budget(tmp_path / "held", monkeypatch, run)
    assert "4.5 LSB at ss, within row rotator_inl_wires_doubled's at most 8 LSB" in text


def test_limits_without_a_doubled_row_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    text = (ROOT / "signoff" / "shortreach_pam4_rx.limits.toml").read_text()
    limits.write_text(text.replace('name = "ring_spare_high_wires_doubled"', 'name = "ring_spare_high_other"'))
    with pytest.raises(SystemExit, match="has no row ring_spare_high_wires_doubled"):
        make_wires.doubled_limits(limits)
    with pytest.raises(SystemExit, match="the specification's limits file"):
        make_wires.doubled_limits(tmp_path / "none.toml")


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
