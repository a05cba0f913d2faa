"""What benches flow and flow_sta share: the reading of OpenSTA's reports in the sections that
flow/corner_report.tcl and flow/synth_report.tcl write ('== name' headers, each section an OpenSTA
report as the tool prints it), and the CPU of a bench's children.

A report that is missing, a section that is missing or a line that cannot be read raises
FlowReportError: a bench never prints a figure it did not read.
"""

import re
import resource

CORNERS = ("slow", "fast")
CLOCKS = ("clk_2g", "word_clk")
PORT_CLOCK = "word_clk_port"     # word_clk at its port, where the constraints define it
PS_PER_NS = 1000.0
S_PER_MIN = 60.0
# The make's own lines go to the bench's stderr (file descriptor 2), so that its stdout holds the
# figures alone (signoff reads every "NAME=VALUE" line there, a make's command lines too).
STDERR_FD = 2


class FlowReportError(Exception):
    """A report the bench needs is missing or cannot be read: never a pass."""


def sections(text, path):
    """A corner report's sections: {name: [lines]} from its '== name' headers."""
    out, name = {}, None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            if name in out:
                raise FlowReportError(f"{path}: section '{name}' appears twice")
            out[name] = []
        elif name is not None:
            out[name].append(line)
    if "end" not in out:
        raise FlowReportError(f"{path}: the report ends before its 'end' section (the session stopped)")
    return out


def need(secs, name, path):
    if name not in secs:
        raise FlowReportError(f"{path}: no section '{name}'")
    return [ln for ln in secs[name] if ln.strip()]


def parse_clocks(lines, path):
    """report_clock_properties: 'NAME PERIOD RISE FALL' rows after the header; {name: period_ps}."""
    clocks = {}
    for ln in lines:
        f = ln.split()
        if f[0] in ("Clock", "Name") or set(ln.strip()) <= {"-"}:
            continue
        if len(f) >= 4 and all(re.fullmatch(r"-?\d+(\.\d+)?", x) for x in f[1:4]):
            clocks[f[0]] = float(f[1])
            continue
        raise FlowReportError(f"{path}: report_clock_properties line not read: {ln!r}")
    for c in CLOCKS:
        if c not in clocks:
            raise FlowReportError(f"{path}: clock {c} is not in report_clock_properties")
    return clocks


def parse_value(lines, pattern, path, what):
    """The one line of a section that matches pattern (a regex with one number group)."""
    vals = [float(m.group(1)) for m in (re.fullmatch(pattern, ln.strip()) for ln in lines) if m]
    other = [ln for ln in lines if not re.fullmatch(pattern, ln.strip())]
    if len(vals) != 1 or other:
        raise FlowReportError(f"{path}: {what}: expected one line '{pattern}', read {lines!r}")
    return vals[0]


DERATE_RE = re.compile(r"set_timing_derate((?:\s+-\w+)+)\s+(\d+(?:\.\d+)?)\s*(\S.*)?")


def parse_derates(lines, path):
    """The derate held on each of (early|late, cell_delay|net_delay, clock|data), from the session's
    write_sdc lines; a line that names objects (cells, nets) covers only them and is not counted."""
    held = {}
    for ln in lines:
        m = DERATE_RE.fullmatch(ln.strip())
        if not m:
            raise FlowReportError(f"{path}: set_timing_derate line not read: {ln!r}")
        flags = set(m.group(1).split())
        factor = float(m.group(2))
        if m.group(3):
            continue
        sides = [s for s in ("early", "late") if f"-{s}" in flags]
        kinds = [k for k in ("cell_delay", "net_delay") if f"-{k}" in flags] or ["cell_delay", "net_delay"]
        paths = [p for p in ("clock", "data") if f"-{p}" in flags] or ["clock", "data"]
        edges = [e for e in ("rise", "fall") if f"-{e}" in flags] or ["rise", "fall"]
        if len(sides) != 1:
            raise FlowReportError(f"{path}: derate line without one of -early/-late: {ln!r}")
        for k in kinds:
            for p in paths:
                for e in edges:
                    held[(sides[0], k, p, e)] = factor
    pct = {}
    for side in ("early", "late"):
        for k in ("cell_delay", "net_delay"):
            for p in ("clock", "data"):
                for e in ("rise", "fall"):
                    f = held.get((side, k, p, e), 1.0)
                    pct[(side, k, p, e)] = 100.0 * ((1.0 - f) if side == "early" else (f - 1.0))
    return pct


def parse_power(lines, path):
    """report_power's 'Total' row: internal, switching, leakage, total (W)."""
    rows = [ln.split() for ln in lines if ln.split() and ln.split()[0] == "Total"]
    if len(rows) != 1 or len(rows[0]) < 5:
        raise FlowReportError(f"{path}: report_power has no single 'Total' row")
    try:
        return {k: float(v) for k, v in zip(("internal_w", "switching_w", "leakage_w", "total_w"), rows[0][1:5])}
    except ValueError as exc:
        raise FlowReportError(f"{path}: report_power 'Total' row not read: {rows[0]}") from exc


def parse_check_setup(lines):
    """check_setup -verbose: the number of items it lists (0 when it prints nothing)."""
    return sum(1 for ln in lines if ln.startswith(" ") or ln.startswith("\t"))


def children_cpu_s():
    """User + sys CPU seconds of this process's waited-for children and their descendants."""
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return ru.ru_utime + ru.ru_stime
