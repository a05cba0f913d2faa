"""Bench `flow` (a command bench with no corners): rx_logic through the kit's stock OpenROAD flow.

Runs `make -C flow` (flow/Makefile: the stock ORFS flow on asap7 from a clean work folder, then
flow/corner_report.tcl once a library corner), then reads the flow's own reports and prints, one a
line, in "name = number" form:

  clk_2g_period_ns, word_clk_period_ns   the periods the constraints give the two clocks (the
                                         larger of the two corners' readings)
  setup_slack_ns, hold_slack_ns          the worst of the slow and the fast corner, each timed in a
                                         session of its own (corner_<c>.rpt)
  derate_pct                             the least timing derate held at either corner, early or
                                         late, on cell and net delays of clock and data paths
  drc_violations                         the detailed router's count after its last iteration
                                         (the larger of its metric and its report's entries)
and beside them (reported, not rows): each corner's slacks and violating endpoints, the
multi-corner figures of the flow's own finish report, untimed items of check_setup, cell count,
area, power at each corner, and, when the bench ran the flow itself, its cost:
  flow_cpu_min                           user + sys CPU of every process of the flow (make, Yosys,
                                         OpenROAD, the corner reports): the bench's children's
                                         rusage, taken before and after `make -C flow`
  steps_cpu_min, route_cpu_min           the same as the flow's own step logs give it (the sum of
                                         their 'CPU time: user U sys S' lines; detailed routing's)
The flow holds FLOW_CORES cores of the project's budget (benches/cores.py, cores.held) for the whole
`make -C flow` and passes NUM_CORES=FLOW_CORES, so that OpenROAD's threads never exceed what it
holds and its figures do not depend on the machine.
The word clock's period is the larger of the internal clock word_clk and, where the constraints
have it, its copy at the port (word_clk_port).

A report that is missing, a section that is missing or a line that cannot be read fails the bench
(exit 1, with the reason): it never prints a figure it did not read.

Usage: .venv/bin/python benches/flow_bench.py [--work DIR] [--reports-only]
  --work DIR      the flow's work folder (default: $SIGNOFF_DIR/flow under signoff, else build/flow)
  --reports-only  read the reports already in DIR (no flow run, so no flow_cpu_min)
"""

import argparse
import json
import os
import pathlib
import re
import subprocess
import sys

from benches import cores
from benches.flow_reports import (CLOCKS, CORNERS, PORT_CLOCK, PS_PER_NS, S_PER_MIN, STDERR_FD, FlowReportError,  # noqa: F401
                          children_cpu_s, need, parse_check_setup, parse_clocks, parse_derates, parse_power,
                          parse_value, sections)

ROOT = pathlib.Path(__file__).resolve().parents[1]
LOGS = pathlib.Path("logs/asap7/rx_logic/base")
# The cores the flow holds and its thread count (NUM_CORES), fixed so that its figures do not
# depend on the machine. One: most of the flow's steps run one thread (synthesis, floorplan,
# resizing, the tree, the reports), so a second core held for the whole make would idle most of
# the time, and on 8 threads global placement and routing spent their extra threads waiting
# (flow/config.mk, Threads, gives the runs that measured it).
FLOW_CORES = 1


def read_corner(reports, corner):
    path = reports / f"corner_{corner}.rpt"
    if not path.is_file():
        raise FlowReportError(f"no corner report {path} (flow/corner_report.tcl did not run)")
    secs = sections(path.read_text(), path)
    num = r"(-?\d+(?:\.\d+)?(?:e[-+]?\d+)?)"
    out = {
        "clocks_ps": parse_clocks(need(secs, "report_clock_properties", path), path),
        "setup_ps": parse_value(need(secs, "report_worst_slack -max", path), r"worst slack max " + num, path,
                                "report_worst_slack -max"),
        "hold_ps": parse_value(need(secs, "report_worst_slack -min", path), r"worst slack min " + num, path,
                               "report_worst_slack -min"),
        "setup_tns_ps": parse_value(need(secs, "report_tns -max", path), r"tns max " + num, path, "report_tns -max"),
        "hold_tns_ps": parse_value(need(secs, "report_tns -min", path), r"tns min " + num, path, "report_tns -min"),
        "derate_pct": parse_derates(need(secs, "set_timing_derate (write_sdc)", path), path),
        "power": parse_power(need(secs, "report_power", path), path),
    }
    if "check_setup" not in secs:
        raise FlowReportError(f"{path}: no section 'check_setup'")
    out["check_setup_items"] = parse_check_setup(secs["check_setup"])
    return out


def read_drc(work):
    """The detailed router's violations: its metric in the route log's JSON and its report's entries."""
    log = work / "logs/asap7/rx_logic/base/5_2_route.json"
    rpt = work / "reports/asap7/rx_logic/base/5_route_drc.rpt"
    if not log.is_file():
        raise FlowReportError(f"no detailed-route metrics {log}")
    metrics = json.loads(log.read_text())
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowReportError(f"{log}: no '{key}'")
    count = int(metrics[key])
    entries = 0
    if rpt.is_file():
        entries = sum(1 for ln in rpt.read_text().splitlines() if ln.startswith("violation type"))
    elif count != 0:
        raise FlowReportError(f"{log} counts {count} violations but {rpt} is missing")
    return max(count, entries), count, entries


def read_finish(work):
    """The flow's own finish metrics (both corners in one session): slacks, area, cells."""
    path = work / "logs/asap7/rx_logic/base/6_report.json"
    if not path.is_file():
        raise FlowReportError(f"no finish metrics {path}")
    m = json.loads(path.read_text())
    keys = {"setup_ps": "finish__timing__setup__ws", "hold_ps": "finish__timing__hold__ws",
            "area_um2": "finish__design__instance__area", "cells": "finish__design__instance__count__stdcell"}
    out = {}
    for name, key in keys.items():
        if key not in m:
            raise FlowReportError(f"{path}: no '{key}'")
        out[name] = float(m[key])
    return out


CPU_RE = re.compile(r"Elapsed time: .*CPU time: user (\d+(?:\.\d+)?) sys (\d+(?:\.\d+)?) .*")


def step_cpu_s(logs):
    """{step: user + sys CPU seconds} from the flow's step logs (each step's 'Elapsed time: ...
    CPU time: user U sys S ...' lines, summed where a log has several)."""
    steps = {}
    for log in sorted(pathlib.Path(logs).glob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            if "Elapsed time:" not in line:
                continue
            m = CPU_RE.fullmatch(line.strip())
            if not m:
                raise FlowReportError(f"{log}: time line not read: {line!r}")
            steps[log.stem] = steps.get(log.stem, 0.0) + float(m.group(1)) + float(m.group(2))
    if not steps:
        raise FlowReportError(f"no step log with a CPU time in {logs}")
    return steps


def cost_figures(work, flow_cpu_s):
    """The flow's cost: flow_cpu_min from the children's rusage (flow_cpu_s), steps_cpu_min and
    route_cpu_min from its step logs."""
    if flow_cpu_s < 0:
        raise ValueError(f"flow CPU seconds {flow_cpu_s} must not be negative")
    steps = step_cpu_s(work / LOGS)
    if "5_2_route" not in steps:
        raise FlowReportError(f"{work / LOGS}: no CPU time of detailed routing (5_2_route.log)")
    return {"flow_cpu_min": flow_cpu_s / S_PER_MIN, "steps_cpu_min": sum(steps.values()) / S_PER_MIN,
            "route_cpu_min": steps["5_2_route"] / S_PER_MIN}


def figures(work):
    reports = work / "reports/asap7/rx_logic/base"
    corners = {c: read_corner(reports, c) for c in CORNERS}
    drc, drc_metric, drc_entries = read_drc(work)
    finish = read_finish(work)
    fig = {}
    for clk in CLOCKS:
        names = (clk, PORT_CLOCK) if clk == "word_clk" else (clk,)
        fig[f"{clk}_period_ns"] = max(corners[c]["clocks_ps"][n] for c in CORNERS for n in names
                                      if n in corners[c]["clocks_ps"]) / PS_PER_NS
    fig["setup_slack_ns"] = min(corners[c]["setup_ps"] for c in CORNERS) / PS_PER_NS
    fig["hold_slack_ns"] = min(corners[c]["hold_ps"] for c in CORNERS) / PS_PER_NS
    fig["derate_pct"] = min(min(corners[c]["derate_pct"].values()) for c in CORNERS)
    fig["drc_violations"] = drc
    for c in CORNERS:
        k = corners[c]
        fig[f"{c}_setup_slack_ns"] = k["setup_ps"] / PS_PER_NS
        fig[f"{c}_hold_slack_ns"] = k["hold_ps"] / PS_PER_NS
        fig[f"{c}_setup_tns_ns"] = k["setup_tns_ps"] / PS_PER_NS
        fig[f"{c}_hold_tns_ns"] = k["hold_tns_ps"] / PS_PER_NS
        fig[f"{c}_derate_pct"] = min(k["derate_pct"].values())
        fig[f"{c}_check_setup_items"] = k["check_setup_items"]
        fig[f"{c}_power_mw"] = k["power"]["total_w"] * 1e3
        fig[f"{c}_leakage_uw"] = k["power"]["leakage_w"] * 1e6
    fig["drc_metric"] = drc_metric
    fig["drc_report_entries"] = drc_entries
    fig["flow_two_corner_setup_slack_ns"] = finish["setup_ps"] / PS_PER_NS
    fig["flow_two_corner_hold_slack_ns"] = finish["hold_ps"] / PS_PER_NS
    fig["cells"] = finish["cells"]
    fig["area_um2"] = finish["area_um2"]
    return fig


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--work", type=pathlib.Path)
    ap.add_argument("--reports-only", action="store_true")
    args = ap.parse_args(argv)
    work = args.work
    if work is None:
        sd = os.environ.get("SIGNOFF_DIR")
        work = pathlib.Path(sd) / "flow" if sd else ROOT / "build" / "flow"
    work = work.resolve()
    flow_cpu_s = None
    if not args.reports_only:
        cpu_before_s = children_cpu_s()
        with cores.held(FLOW_CORES, long=True) as held:      # a long hold (benches/cores.py)
            run = subprocess.run(["make", "-C", str(ROOT / "flow"), f"WORK={work}", f"NUM_CORES={FLOW_CORES}"],
                                 check=False, env=cores.child_env(held), stdout=STDERR_FD)
        flow_cpu_s = children_cpu_s() - cpu_before_s
        if run.returncode != 0:
            print(f"flow_bench: the flow failed (make -C flow exit {run.returncode}); see {work}/logs",
                  file=sys.stderr)
            return 1
    try:
        fig = figures(work)
        if flow_cpu_s is not None:
            fig.update(cost_figures(work, flow_cpu_s))
    except (FlowReportError, OSError, ValueError, KeyError) as exc:
        print(f"flow_bench: {exc}", file=sys.stderr)
        return 1
    for name, value in fig.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
