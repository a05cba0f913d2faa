"""benches/flow_sta_bench.py: the figures of bench flow_sta read from its two OpenSTA reports, the
flow's planted fault (the early derate written with the late factor) read below the row's 5 %, and
every way a report can be missing or unreadable failing rather than passing (tests/cases/flow_sta_work:
copies of the reports of a design run of the bench)."""

import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
from benches import flow_sta_bench  # noqa: E402

CASE = ROOT / "tests" / "cases" / "flow_sta_work"
REPORTS = pathlib.Path("reports/asap7/rx_logic/base")


@pytest.fixture
def work(tmp_path):
    dst = tmp_path / "flow_sta"
    shutil.copytree(CASE, dst)
    return dst


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_figures_of_the_case(work):
    fig = flow_sta_bench.figures(work)
    assert fig["derate_pct"] == pytest.approx(5.0)
    assert fig["slow_derate_pct"] == pytest.approx(5.0) and fig["fast_derate_pct"] == pytest.approx(5.0)
    assert fig["clk_2g_period_ns"] == pytest.approx(0.44)
    assert fig["word_clk_period_ns"] == pytest.approx(1.76)


def test_main_prints_the_row_figure(work, capsys):
    assert flow_sta_bench.main(["--work", str(work), "--reports-only"]) == 0
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines())
    assert float(out["derate_pct"]) == pytest.approx(5.0)
    assert "sta_cpu_min" not in out


def test_early_derate_written_as_late_reads_below_five(work):
    """The flow's planted fault (the SDC's early derate 1.05 for 0.95): OpenSTA reads it back as an
    early derate of -5 %, below the row flow_sta_derate's 5 %."""
    for corner in ("slow", "fast"):
        edit(work / REPORTS / f"sta_{corner}.rpt", "set_timing_derate -early 0.9500", "set_timing_derate -early 1.0500")
    assert flow_sta_bench.figures(work)["derate_pct"] == pytest.approx(-5.0)


def test_early_derate_wrong_at_one_corner_reads_below_five(work):
    edit(work / REPORTS / "sta_fast.rpt", "set_timing_derate -early 0.9500", "set_timing_derate -early 1.0500")
    fig = flow_sta_bench.figures(work)
    assert fig["slow_derate_pct"] == pytest.approx(5.0) and fig["derate_pct"] < 5


def test_derate_missing_reads_zero(work):
    edit(work / REPORTS / "sta_slow.rpt", "set_timing_derate -late 1.0500\n", "")
    assert flow_sta_bench.figures(work)["derate_pct"] == 0


@pytest.mark.parametrize("name", ["sta_slow.rpt", "sta_fast.rpt"])
def test_missing_report_fails(work, name):
    (work / REPORTS / name).unlink()
    with pytest.raises(flow_sta_bench.FlowReportError):
        flow_sta_bench.figures(work)


@pytest.mark.parametrize("section", ["== report_worst_slack -max", "== report_clock_properties", "== check_setup",
                                     "== set_timing_derate (write_sdc)", "== end"])
def test_missing_section_fails(work, section):
    edit(work / REPORTS / "sta_fast.rpt", section + "\n", "== something else\n")
    with pytest.raises(flow_sta_bench.FlowReportError):
        flow_sta_bench.figures(work)


def test_unread_derate_line_fails(work):
    edit(work / REPORTS / "sta_slow.rpt", "set_timing_derate -late 1.0500", "set_timing_derate -late lots")
    with pytest.raises(flow_sta_bench.FlowReportError):
        flow_sta_bench.figures(work)


def test_main_fails_on_a_missing_report(work, capsys):
    (work / REPORTS / "sta_slow.rpt").unlink()
    assert flow_sta_bench.main(["--work", str(work), "--reports-only"]) == 1
    assert "no timing report" in capsys.readouterr().err


def test_main_holds_a_core_and_passes_one_thread(work, capsys, monkeypatch):
    """The bench's make runs inside one core of the budget (cores.held) with NUM_CORES=1, and its
    CPU is the children's rusage over the run."""
    real_run = flow_sta_bench.subprocess.run

    def busy_make(cmd, check=False, env=None, stdout=None):
        assert cmd[:4] == ["make", "-C", str(ROOT / "flow"), "sta"] and "NUM_CORES=1" in cmd
        assert env[flow_sta_bench.cores.HELD_ENV] == "1"
        return real_run([sys.executable, "-c", "sum(i * i for i in range(3_000_000))"], check=check, stdout=stdout)

    monkeypatch.setattr(flow_sta_bench.subprocess, "run", busy_make)
    assert flow_sta_bench.main(["--work", str(work)]) == 0
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines())
    assert float(out["sta_cpu_min"]) > 0


def test_main_fails_when_the_make_fails(work, capsys, monkeypatch):
    monkeypatch.setattr(flow_sta_bench.subprocess, "run",
                        lambda cmd, check=False, env=None, stdout=None: flow_sta_bench.subprocess.CompletedProcess(cmd, 2))
    assert flow_sta_bench.main(["--work", str(work)]) == 1
    assert "make -C flow sta failed" in capsys.readouterr().err
