"""benches/flow_bench.py: the figures of bench flow read from the flow's reports, and every way a
report can be missing or unreadable failing rather than passing (tests/cases/flow_work: copies
of the reports of a design run of the flow)."""

import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import flow_bench  # noqa: E402

CASE = ROOT / "tests" / "cases" / "flow_work"
REPORTS = pathlib.Path("reports/asap7/rx_logic/base")
LOGS = pathlib.Path("logs/asap7/rx_logic/base")


@pytest.fixture
def work(tmp_path):
    dst = tmp_path / "flow"
    shutil.copytree(CASE, dst)
    return dst


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_figures_of_the_case(work):
    fig = flow_bench.figures(work)
    assert fig["clk_2g_period_ns"] == pytest.approx(0.5)
    assert fig["word_clk_period_ns"] == pytest.approx(2.0)
    assert fig["setup_slack_ns"] == pytest.approx(0.055605)
    assert fig["hold_slack_ns"] == pytest.approx(min(fig["slow_hold_slack_ns"], fig["fast_hold_slack_ns"]))
    assert fig["derate_pct"] >= 5
    assert fig["drc_violations"] == 0
    assert fig["cells"] == 11435


def test_main_prints_every_row_figure(work, capsys):
    assert flow_bench.main(["--work", str(work), "--reports-only"]) == 0
    out = capsys.readouterr().out
    for name in ("clk_2g_period_ns", "word_clk_period_ns", "setup_slack_ns", "hold_slack_ns", "derate_pct",
                 "drc_violations"):
        assert f"\n{name} = " in "\n" + out


def test_early_derate_written_as_late_reads_below_five(work):
    for corner in ("slow", "fast"):
        edit(work / REPORTS / f"corner_{corner}.rpt", "set_timing_derate -early 0.9500", "set_timing_derate -early 1.0500")
    assert flow_bench.figures(work)["derate_pct"] < 5


def test_derate_missing_at_one_corner_reads_zero(work):
    edit(work / REPORTS / "corner_fast.rpt", "set_timing_derate -late 1.0500\n", "")
    fig = flow_bench.figures(work)
    assert fig["fast_derate_pct"] == 0 and fig["derate_pct"] == 0


def test_derate_on_named_cells_only_is_not_counted(work):
    edit(work / REPORTS / "corner_slow.rpt", "set_timing_derate -late 1.0500",
         "set_timing_derate -late 1.0500 [get_cells {u_cdr}]")
    assert flow_bench.figures(work)["slow_derate_pct"] == 0


@pytest.mark.parametrize("name", ["corner_slow.rpt", "corner_fast.rpt"])
def test_missing_corner_report_fails(work, name):
    (work / REPORTS / name).unlink()
    with pytest.raises(flow_bench.FlowReportError):
        flow_bench.figures(work)


@pytest.mark.parametrize("section", ["== report_worst_slack -min", "== report_clock_properties", "== check_setup",
                                     "== end", "== report_power"])
def test_missing_section_fails(work, section):
    edit(work / REPORTS / "corner_slow.rpt", section + "\n", "== something else\n")
    with pytest.raises(flow_bench.FlowReportError):
        flow_bench.figures(work)


def test_unparsed_slack_line_fails(work):
    edit(work / REPORTS / "corner_fast.rpt", "worst slack max ", "worst slack max about ")
    with pytest.raises(flow_bench.FlowReportError):
        flow_bench.figures(work)


def test_unparsed_clock_line_fails(work):
    edit(work / REPORTS / "corner_slow.rpt", "clk_2g                  500.00", "clk_2g                  five")
    with pytest.raises(flow_bench.FlowReportError):
        flow_bench.figures(work)


def test_missing_clock_fails(work):
    path = work / REPORTS / "corner_slow.rpt"
    path.write_text("\n".join(ln for ln in path.read_text().split("\n") if not ln.startswith("word_clk ")))
    with pytest.raises(flow_bench.FlowReportError):
        flow_bench.figures(work)


def test_router_metric_missing_fails(work):
    (work / LOGS / "5_2_route.json").write_text("{}")
    with pytest.raises(flow_bench.FlowReportError):
        flow_bench.figures(work)


def test_router_violations_without_their_report_fail(work):
    (work / LOGS / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 3}')
    (work / REPORTS / "5_route_drc.rpt").unlink()
    with pytest.raises(flow_bench.FlowReportError):
        flow_bench.figures(work)


def test_router_report_entries_count(work):
    (work / REPORTS / "5_route_drc.rpt").write_text("violation type: Short\n  srcs: a b\nviolation type: Metal Spacing\n")
    assert flow_bench.figures(work)["drc_violations"] == 2


def test_main_fails_on_a_missing_report(work, capsys):
    (work / LOGS / "6_report.json").unlink()
    assert flow_bench.main(["--work", str(work), "--reports-only"]) == 1
    assert "no finish metrics" in capsys.readouterr().err
