"""benches/flow_bench.py: the figures of bench flow read from the flow's reports, and every way a
report can be missing or unreadable failing rather than passing (tests/cases/flow_work: copies
of the reports of a design run of the flow)."""

import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
from benches import flow_bench  # noqa: E402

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


def test_port_clock_longer_than_the_word_clock_is_the_period_read(work):
    """The word clock's period is read from the port's copy too (word_clk_port): a
    port clock given a longer period than the internal one would otherwise pass flow_word_clock."""
    for corner in ("slow", "fast"):
        edit(work / REPORTS / f"corner_{corner}.rpt", "word_clk               2000.00        0.00   1000.00 (generated)",
             "word_clk               2000.00        0.00   1000.00 (generated)\n"
             "word_clk_port          2500.00        0.00   1250.00 (generated)")
    assert flow_bench.figures(work)["word_clk_period_ns"] == pytest.approx(2.5)


def write_logs(work, lines_by_step):
    logs = work / LOGS
    for step, lines in lines_by_step.items():
        (logs / f"{step}.log").write_text("some output\n" + "\n".join(lines) + "\n")


TIME_LINE = "Elapsed time: 1:02.50[h:]min:sec. CPU time: user {u} sys {s} (350%). Peak memory: 671508KB."


def test_step_cpu_sums_user_and_sys_of_each_log(work):
    """flow cost = sum over the flow's step logs of user + sys (the time lines ORFS writes), the
    figure behind the flow's aim of 45 CPU minutes."""
    write_logs(work, {"5_2_route": [TIME_LINE.format(u=600.0, s=30.0)],
                      "1_2_yosys": [TIME_LINE.format(u=50.5, s=1.5), TIME_LINE.format(u=8.0, s=0.0)]})
    steps = flow_bench.step_cpu_s(work / LOGS)
    assert steps == {"5_2_route": pytest.approx(630.0), "1_2_yosys": pytest.approx(60.0)}
    cost = flow_bench.cost_figures(work, 900.0)
    assert cost["flow_cpu_min"] == pytest.approx(15.0)
    assert cost["steps_cpu_min"] == pytest.approx(11.5)
    assert cost["route_cpu_min"] == pytest.approx(10.5)


def test_unread_time_line_fails(work):
    """A step log's time line that the bench cannot read fails rather than counting as no CPU."""
    write_logs(work, {"5_2_route": ["Elapsed time: 1:02.50[h:]min:sec. CPU time: user lots"]})
    with pytest.raises(flow_bench.FlowReportError):
        flow_bench.step_cpu_s(work / LOGS)


def test_cost_without_the_routing_log_fails(work):
    """Detailed routing's CPU was most of the flow's (67 of 90 minutes): its
    missing log is a failure, not a smaller cost."""
    write_logs(work, {"1_2_yosys": [TIME_LINE.format(u=50.0, s=1.0)]})
    with pytest.raises(flow_bench.FlowReportError):
        flow_bench.cost_figures(work, 100.0)
    with pytest.raises(flow_bench.FlowReportError):
        flow_bench.step_cpu_s(work / "nowhere")


def test_main_prints_the_cpu_of_the_processes_it_ran(work, capsys, monkeypatch):
    """flow_cpu_min is the children's rusage over the flow's run: a child that burns CPU shows in it
    (bench flow prints its own CPU minutes)."""
    write_logs(work, {"5_2_route": [TIME_LINE.format(u=1.0, s=0.0)]})
    real_run = flow_bench.subprocess.run

    def busy_flow(cmd, check=False, env=None, stdout=None):
        assert cmd[:2] == ["make", "-C"]
        assert f"NUM_CORES={flow_bench.FLOW_CORES}" in cmd
        assert env[flow_bench.cores.HELD_ENV] == "1"
        return real_run([sys.executable, "-c", "sum(i * i for i in range(3_000_000))"], check=check, stdout=stdout)

    monkeypatch.setattr(flow_bench.subprocess, "run", busy_flow)
    assert flow_bench.main(["--work", str(work)]) == 0
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines())
    assert float(out["flow_cpu_min"]) > 0
    assert float(out["route_cpu_min"]) == pytest.approx(1.0 / 60, rel=1e-3)
