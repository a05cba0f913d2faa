"""Bench `flow_sta` (a command bench with no corners): the flow's constraints as OpenSTA reads them on
the flow's own synthesised netlist, without placing or routing it.

Runs `make -C flow sta` (flow/Makefile: the flow's synthesis alone, Yosys as flow/config.mk sets it,
from a clean work folder; then flow/synth_report.tcl, one OpenSTA session a library corner, with
flow/constraint.sdc as written), then reads the two reports (sta_slow.rpt, sta_fast.rpt, in the
sections of the routed flow's corner reports) and prints, one a line, in "name = number" form:

  derate_pct                             the least timing derate held at either corner, early or
                                         late, on cell and net delays of clock and data paths (as
                                         bench flow reads it on the routed design)
  clk_2g_period_ns, word_clk_period_ns   the periods the constraints give the two clocks
and beside them (reported, not rows): each corner's derate (<corner>_derate_pct), its worst setup
and hold slack and their totals on the netlist before placement (<corner>_synth_setup_slack_ns and
the like: ideal clocks, no wires, no repair, so not the routed design's figures, which bench flow
prints), the untimed items of check_setup, and the bench's own cost:
  sta_cpu_min                            user + sys CPU of every process of `make -C flow sta`
                                         (the bench's children's rusage, before and after)

The bench holds one core of the project's budget (benches/cores.py) for the whole make, which runs
one thread (NUM_CORES=1; OpenSTA with -threads 1).

A report that is missing, a section that is missing or a line that cannot be read fails the bench
(exit 1, with the reason), as in bench flow: it never prints a figure it did not read.

Usage: .venv/bin/python benches/flow_sta_bench.py [--work DIR] [--reports-only]
  --work DIR      the work folder (default: $SIGNOFF_DIR/flow_sta under signoff, else build/flow_sta)
  --reports-only  read the reports already in DIR (no run, so no sta_cpu_min)
"""

import argparse
import os
import pathlib
import subprocess
import sys

from benches import cores
from benches import flow_reports
from benches.flow_reports import CLOCKS, CORNERS, PORT_CLOCK, PS_PER_NS, S_PER_MIN, STDERR_FD, FlowReportError

ROOT = pathlib.Path(__file__).resolve().parents[1]
REPORTS = pathlib.Path("reports/asap7/rx_logic/base")
STA_CORES = 1


def read_corner(reports, corner):
    path = reports / f"sta_{corner}.rpt"
    if not path.is_file():
        raise FlowReportError(f"no timing report {path} (flow/synth_report.tcl did not run)")
    secs = flow_reports.sections(path.read_text(), path)
    need = flow_reports.need
    num = r"(-?\d+(?:\.\d+)?(?:e[-+]?\d+)?)"
    out = {
        "clocks_ps": flow_reports.parse_clocks(need(secs, "report_clock_properties", path), path),
        "setup_ps": flow_reports.parse_value(need(secs, "report_worst_slack -max", path), r"worst slack max " + num,
                                           path, "report_worst_slack -max"),
        "hold_ps": flow_reports.parse_value(need(secs, "report_worst_slack -min", path), r"worst slack min " + num,
                                          path, "report_worst_slack -min"),
        "setup_tns_ps": flow_reports.parse_value(need(secs, "report_tns -max", path), r"tns max " + num, path,
                                               "report_tns -max"),
        "hold_tns_ps": flow_reports.parse_value(need(secs, "report_tns -min", path), r"tns min " + num, path,
                                              "report_tns -min"),
        "derate_pct": flow_reports.parse_derates(need(secs, "set_timing_derate (write_sdc)", path), path),
    }
    if "check_setup" not in secs:
        raise FlowReportError(f"{path}: no section 'check_setup'")
    out["check_setup_items"] = flow_reports.parse_check_setup(secs["check_setup"])
    return out


def figures(work):
    reports = work / REPORTS
    corners = {c: read_corner(reports, c) for c in CORNERS}
    fig = {"derate_pct": min(min(corners[c]["derate_pct"].values()) for c in CORNERS)}
    for clk in CLOCKS:
        names = (clk, PORT_CLOCK) if clk == "word_clk" else (clk,)
        fig[f"{clk}_period_ns"] = max(corners[c]["clocks_ps"][n] for c in CORNERS for n in names
                                      if n in corners[c]["clocks_ps"]) / PS_PER_NS
    for c in CORNERS:
        k = corners[c]
        fig[f"{c}_derate_pct"] = min(k["derate_pct"].values())
        fig[f"{c}_synth_setup_slack_ns"] = k["setup_ps"] / PS_PER_NS
        fig[f"{c}_synth_hold_slack_ns"] = k["hold_ps"] / PS_PER_NS
        fig[f"{c}_synth_setup_tns_ns"] = k["setup_tns_ps"] / PS_PER_NS
        fig[f"{c}_synth_hold_tns_ns"] = k["hold_tns_ps"] / PS_PER_NS
        fig[f"{c}_check_setup_items"] = k["check_setup_items"]
    return fig


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--work", type=pathlib.Path)
    ap.add_argument("--reports-only", action="store_true")
    args = ap.parse_args(argv)
    work = args.work
    if work is None:
        sd = os.environ.get("SIGNOFF_DIR")
        work = pathlib.Path(sd) / "flow_sta" if sd else ROOT / "build" / "flow_sta"
    work = work.resolve()
    cpu_s = None
    if not args.reports_only:
        cpu_before_s = flow_reports.children_cpu_s()
        with cores.held(STA_CORES, long=True) as held:      # a long hold (benches/cores.py)
            run = subprocess.run(["make", "-C", str(ROOT / "flow"), "sta", f"WORK={work}", f"NUM_CORES={STA_CORES}"],
                                 check=False, env=cores.child_env(held), stdout=STDERR_FD)
        cpu_s = flow_reports.children_cpu_s() - cpu_before_s
        if run.returncode != 0:
            print(f"flow_sta_bench: make -C flow sta failed (exit {run.returncode}); see {work}", file=sys.stderr)
            return 1
    try:
        fig = figures(work)
    except (FlowReportError, OSError, ValueError, KeyError) as exc:
        print(f"flow_sta_bench: {exc}", file=sys.stderr)
        return 1
    if cpu_s is not None:
        fig["sta_cpu_min"] = cpu_s / S_PER_MIN
    for name, value in fig.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
