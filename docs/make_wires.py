"""Write docs/wires-doubled.md: how eye height, rotator INL and DNL, and band coverage move when
every wire load doubles (cwire 0.15 fF -> 0.3 fF), from the last whole signoff run.

Reads the benches' own figures in build/signoff/shortreach_pam4_rx/spec/BENCH/RUN/command.log
("name = number" lines) for the runs at the specification's wire load (RUN = tt, ss, ff) and the
runs of the doubled-wire rows (RUN = CORNER_cwire_3e-16), and build/signoff-stamp.txt (the run's
date and commit). The lane and the rotator run with doubled wires at ss only (their rows are at
the slow corner), the ring at every corner. The attribution to nets (which cell's wires move a
figure) is not in the signoff run: it comes from design runs named in ATTRIBUTION below, each
with its folder, and is printed as such. Fails with a clear message when a run, a figure or a
log line is missing or does not parse.

Run:  .venv/bin/python docs/make_wires.py   (make wires; after make signoff)
"""

import math
import pathlib
import sys
import tomllib

from docs.make_results import command_log_figures  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "signoff" / "shortreach_pam4_rx"
STAMP = ROOT / "build" / "signoff-stamp.txt"
OUT = ROOT / "docs" / "wires-doubled.md"
CORNERS = ("tt", "ss", "ff")
DOUBLED = "_cwire_3e-16"
CWIRE_FF = (0.15, 0.3)

# (bench, figure, unit, what it is, corners where the bench runs with doubled wires)
QUANTITIES = [
    ("lane", "eye_height_min_mv", "mV", "least of the three eye heights at the lane's own sampling instants", ("ss",)),
    ("lane", "eye_width_min_ui", "UI", "least eye width at the programmed thresholds", ("ss",)),
    ("lane", "sampling_margin_mv", "mV", "least one-sided sampling margin", ("ss",)),
    ("rotator", "inl_max_lsb", "LSB", "rotator INL over the 256 codes (endpoint line, the row's)", ("ss",)),
    ("rotator", "inl_fit_max_lsb", "LSB", "rotator INL against the least-squares line (detail)", ("ss",)),
    ("rotator", "dnl_max_lsb", "LSB", "rotator DNL over the 256 codes", ("ss",)),
    ("rotator", "lsb_ps", "ps", "rotator step", ("ss",)),
    ("ring", "spare_low_pct", "%", "band codes whose whole range lies below 4.0 GHz", CORNERS),
    ("ring", "spare_high_pct", "%", "band codes whose whole range lies above 4.0 GHz", CORNERS),
    ("ring", "covers_4ghz", "", "some band code reaches 4.0 GHz", CORNERS),
    ("ring", "monotonic_code", "", "1 where the frequency falls with the band code at both ends", CORNERS),
    ("ring", "f_min_ghz", "GHz", "slowest frequency (band 31, low end of the control range)", CORNERS),
    ("ring", "f_max_ghz", "GHz", "fastest frequency (band 0, high end of the control range)", CORNERS),
]

# Why each figure moves, and which nets move it most: from design runs that double the wire load
# of one cell at a time (not part of the signoff run; their folders are named in each text).
ATTRIBUTION = {
    "lane": ("Not attributed to nets: a lane run costs some 19-22 CPU minutes a corner (lane_cpu_s in "
             "the clean-clone CI run of d50fc4a), and no run doubled one cell's wires alone. The eye at "
             "the slow corner moves with the CTLE's output nets (eight slicer inputs and their wires on "
             "each side) and with the clock nets that set the sampling instant; the rows it feeds are the "
             "slow corner's eyes (40 mV, 0.3 UI)."),
    "rotator": ("Design runs of 2026-12-19 at ss (every 4th code, vctl held at 0.363 V, "
                "benches/rotator_bench.py --dev --double-wires, folders build/dev/h2/attrib; INL of the "
                "least-squares line, the reading of those runs; div2, quad_mux, cp_dac, xor_cp and clk_buf "
                "have changed only in their comments since, the ring that clocks them has changed): 2.89 "
                "LSB with nothing doubled; 3.07 with div2's wires doubled alone (the quadrant offsets grow: "
                "quadrant 0 +1.01 to +1.22 LSB, quadrant 2 -0.87 to -1.04, the pattern of a duty-cycle "
                "error of the 1 GHz I/Ib and Q/Qb pairs); 3.19 with quad_mux, cp_dac and xor_cp's doubled "
                "(the sawtooth inside each quadrant grows: slower XOR edges and slower nodes between cp_dac "
                "and xor_cp, worst near the quadrant boundaries where one detector carries nearly all the DAC "
                "current; the lock offset moves 3.3 ps); 2.88 with clk_buf's doubled (nothing); 3.49 with "
                "all of them, about the sum."),
    "ring": ("Design runs of 2026-12-19 at ss and tt (benches/ring_bench.py --dev --double-wires, folders "
             "build/dev/h1/wires), on the ring as it stood then: before its band capacitors took the on "
             "switch's own 0.18 fF off each bit and it took its Nctl and Nfl sizes (2026-12-21), and its 7/7 "
             "cross-coupled inverters, rvt Npdc and 6-fin floor of 2026-12-24; they were not repeated on "
             "the ring that ships, so their percentages name the nets that move the ring, not by how much "
             "it moves now. On that ring, doubling ring_osc's own wires slowed it 1.9-5.4 % at both ends of "
             "the control range, each ring node's wire against about 3.5 fF of node capacitance at code 0 "
             "(-4 %) and each switched-in band plate net's wire added to its band capacitor (-2 % at code "
             "16, one plate; -4.5 to -5.4 % at codes 7 and 15, three and four plates); doubling clk_buf's "
             "slowed it 0.2-2.0 %, only through the buffer's input node, which the tap sees in series with "
             "the 10 fF coupling capacitor (0.37 to 0.51 fF on four of the eight ring nodes); the two "
             "added. Slower bands trade spare codes above 4 GHz for spare codes below, as this run's rows "
             "show."),
}

# The doubled-wire rows of the specification (the locked limits file): the layout budget below
# judges the run's doubled figures against their own limits, never against a number of its own.
LIMITS = ROOT / "signoff" / "shortreach_pam4_rx.limits.toml"
# (The lane's row, eye_height_wires_doubled, judges no wire budget here: its eye is not attributed.)
DOUBLED_ROWS = {("rotator", "inl_max_lsb"): "rotator_inl_wires_doubled",
                ("ring", "spare_low_pct"): "ring_spare_low_wires_doubled",
                ("ring", "spare_high_pct"): "ring_spare_high_wires_doubled"}


def doubled_limits(path=LIMITS):
    """{(bench, figure): (row, 'min' or 'max', bound)} of the doubled-wire rows; SystemExit when the
    limits file lacks one, or a row is not at cwire 0.3 fF or has no bound or two."""
    if not path.is_file():
        raise SystemExit(f"make_wires: no {shown(path)}: the specification's limits file")
    with open(path, "rb") as handle:
        specs = {entry.get("name"): entry for entry in tomllib.load(handle).get("spec", [])}
    out = {}
    for (bench, figure), name in DOUBLED_ROWS.items():
        entry = specs.get(name)
        if entry is None:
            raise SystemExit(f"make_wires: {shown(path)} has no row {name}")
        cwire = entry.get("at", {}).get("cwire")
        if entry.get("figure") != f"{bench}.{figure}" or cwire is None or not math.isclose(cwire, CWIRE_FF[1] * 1e-15):
            raise SystemExit(f"make_wires: row {name} is not {bench}.{figure} at cwire {CWIRE_FF[1]} fF")
        bounds = [(kind, entry[kind]) for kind in ("min", "max") if kind in entry]
        if len(bounds) != 1:
            raise SystemExit(f"make_wires: row {name} has {len(bounds)} bounds; the report reads one")
        out[(bench, figure)] = (name, *bounds[0])
    return out


def meets(kind, bound, value):
    return value >= bound if kind == "min" else value <= bound


def bound_text(kind, bound, unit):
    return f"{'at least' if kind == 'min' else 'at most'} {bound:g} {unit}"


def listed(values, unit):
    """'a / b / c UNIT at tt / ss / ff' from [(corner, value)]."""
    return (" / ".join(f"{value:.4g}" for _, value in values) + f" {unit} at "
            + " / ".join(corner for corner, _ in values))


def ring_gaps(by_key, limits):
    """Where this run's ring misses with every wire doubled: 4 GHz not covered at a corner, or a
    spare row missed there (with the same corner's figure at the specification's wire load)."""
    gaps = [f"4 GHz is not covered at {corner}" for corner in CORNERS
            if by_key[("ring", "covers_4ghz", corner)][1] < 1]
    for figure, side in (("spare_low_pct", "below"), ("spare_high_pct", "above")):
        name, kind, bound = limits[("ring", figure)]
        gaps += [f"the band codes spare {side} 4 GHz at {corner} are {doubled:.4g} %, against row {name}'s "
                 f"{bound_text(kind, bound, '%')} ({nominal:.4g} % at the specification's {CWIRE_FF[0]} fF)"
                 for corner in CORNERS
                 for nominal, doubled in [by_key[("ring", figure, corner)]]
                 if not meets(kind, bound, doubled)]
    return gaps


def ring_budget(by_key, limits, gaps):
    """The ring's wire budget from this run's doubled rows: 0.3 fF a net is the budget only where
    every corner keeps 4 GHz covered and meets both spare rows (gaps: ring_gaps, none)."""
    figures = "; ".join(
        f"band codes spare {side} 4 GHz {listed([(c, by_key[('ring', figure, c)][1]) for c in CORNERS], '%')} "
        f"(row {limits[('ring', figure)][0]}, {bound_text(*limits[('ring', figure)][1:], '%')})"
        for figure, side in (("spare_low_pct", "below"), ("spare_high_pct", "above")))
    text = (f"- The ring's nodes and band plate nets (ring_osc): with {CWIRE_FF[1]} fF of wire on every net "
            f"this run gives {figures}")
    if not gaps:
        return text + (f". So at most {CWIRE_FF[1]} fF of wire each keeps 4 GHz covered with the rows' spare "
                       "codes at each end at every corner.")
    return text + (f". So {CWIRE_FF[1]} fF is not the ring's wire budget: " + "; ".join(gaps)
                   + f". A layout must keep these nets' wires below {CWIRE_FF[1]} fF each; this run measures "
                   f"only {CWIRE_FF[0]} and {CWIRE_FF[1]} fF, not where between the two the row is lost.")


def band_order(by_key):
    """Whether the band code stays monotonic with every wire doubled, at each corner of this run."""
    broken = [corner for corner in CORNERS if by_key[("ring", "monotonic_code", corner)][1] < 1]
    why = ("each band capacitor is 2^i x 0.7 fF less the 0.18 fF that an on switch adds besides it (its "
           "plate net's wire at the specification's load and its junction), so that the switched "
           "capacitance is binary at 0.15 fF; doubled wires add 0.15 fF an on switch, and the worst step, "
           "code 15 to 16 (four on switches against one), still adds 0.25 fF (ring_osc's header comment). "
           "The plate nets of band bits 0-3 must carry no more wire than the band-4 plate's, or that step "
           "narrows; the logic's band search assumes the order.")
    if not broken:
        return ("- The band plate nets: in this run the band code stays monotonic at both ends of the control "
                f"range at every corner with every wire doubled: {why}")
    return (f"- The band plate nets: in this run the band code is not monotonic with every wire doubled at "
            f"{', '.join(broken)}, where the logic's band search assumes the order: {why}")


def rotator_budget(by_key, limits):
    """The rotator's nets: 0.3 fF each is their budget where this run's doubled INL meets its row."""
    name, kind, bound = limits[("rotator", "inl_max_lsb")]
    values = [(corner, by_key[("rotator", "inl_max_lsb", corner)][1]) for corner in CORNERS
              if ("rotator", "inl_max_lsb", corner) in by_key]
    held = all(meets(kind, bound, value) for _, value in values)
    budget = f"at most {CWIRE_FF[1]} fF each" if held else f"less than {CWIRE_FF[1]} fF each"
    return ("- The 1 GHz divider outputs (div2 #2: I, Ib, Q, Qb) and the nets between quad_mux, cp_dac and "
            f"xor_cp: {budget}, and matched between the four quadrant paths: what moved the rotator's INL in "
            "the design runs was their asymmetry (duty cycle and edge rate). With every wire doubled this "
            f"run's INL is {listed(values, 'LSB')}, {'within' if held else 'outside'} row {name}'s "
            f"{bound_text(kind, bound, 'LSB')}.")


def layout_budget(table_rows, limits):
    """What a layout must hold: the wire-load budget of the nets that moved most, judged from this
    run's doubled figures against the doubled-wire rows' own limits."""
    by_key = {(bench, figure, corner): (nominal, doubled)
              for bench, figure, _, _, corner, nominal, doubled in table_rows}
    gaps = ring_gaps(by_key, limits)
    return "\n".join([
        ring_budget(by_key, limits, gaps),
        band_order(by_key),
        "- The clock buffers' input nodes (clk_buf x, behind the 10 fF coupling capacitor): "
        + (f"at most {CWIRE_FF[1]} fF" if not gaps else f"less than {CWIRE_FF[1]} fF, as the ring's nodes")
        + "; each loads its ring tap through the coupling capacitor, so its wire counts with the ring's.",
        rotator_budget(by_key, limits),
        f"- Everything else: the specification's {CWIRE_FF[0]} fF is the least wire load of a net, never "
        "left out."])


def shown(path):
    """The path relative to the project where it lies inside it."""
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def read_figures(bench, run):
    path = RUN / "spec" / bench / run / "command.log"
    if not path.is_file():
        raise SystemExit(f"make_wires: no {shown(path)}: run the whole signoff run first (make signoff)")
    return command_log_figures(path, f"make_wires: {shown(path)}")


def change(nominal, doubled):
    """(absolute change, relative change in % or None when the nominal is zero)."""
    delta = doubled - nominal
    return delta, (100.0 * delta / abs(nominal) if nominal else None)


def rows():
    """[(bench, figure, unit, about, corner, nominal, doubled)] from the run; SystemExit on a gap."""
    out = []
    cache = {}
    for bench, figure, unit, about, corners in QUANTITIES:
        for corner in corners:
            pair = []
            for run in (corner, corner + DOUBLED):
                if (bench, run) not in cache:
                    cache[(bench, run)] = read_figures(bench, run)
                figures = cache[(bench, run)]
                if figure not in figures:
                    raise SystemExit(f"make_wires: spec/{bench}/{run}/command.log has no {figure}")
                pair.append(figures[figure])
            out.append((bench, figure, unit, about, corner, pair[0], pair[1]))
    return out


def render(table_rows, stamp, limits):
    lines = ["# Every wire load doubled", "",
             f"Generated by docs/make_wires.py from the signoff run of {stamp.get('date', '?')} at commit "
             f"{stamp.get('commit', '?')}{' with uncommitted changes' if stamp.get('dirty') == '1' else ''}; "
             "do not edit by hand.", "",
             "On ASAP7 nothing analog is drawn: the specification's wire load of 0.15 fF on every local net "
             "(`cwire`) stands in for layout, and this report doubles it (0.3 fF, the stretch rows "
             "eye_height_wires_doubled, rotator_inl_wires_doubled, ring_spare_low_wires_doubled and "
             "ring_spare_high_wires_doubled, run by the same benches with `at = { cwire = 3e-16 }`). "
             "The lane and the rotator run so at the slow corner (their rows are the slow corner's), "
             "the ring at every corner.", "",
             "| bench | figure | corner | cwire 0.15 fF | cwire 0.3 fF | change | unit | what it is |",
             "|---|---|---|---|---|---|---|---|"]
    for bench, figure, unit, about, corner, nominal, doubled in table_rows:
        delta, pct = change(nominal, doubled)
        moved = f"{delta:+.4g}" + (f" ({pct:+.1f} %)" if pct is not None else "")
        lines.append(f"| {bench} | {figure} | {corner} | {nominal:.4g} | {doubled:.4g} | {moved} | {unit} | {about} |")
    lines += ["", "## What moved, by how much, and why", ""]
    for bench in ("lane", "rotator", "ring"):
        lines += [f"**{bench}.** {summary(bench, table_rows)} {ATTRIBUTION[bench]}", ""]
    lines += ["## What a layout must hold", "", layout_budget(table_rows, limits), ""]
    return "\n".join(lines)


def summary(bench, table_rows):
    """One sentence of the run's own numbers: the measured quantity (a figure with a unit, not a
    0/1 flag) of the bench that moved most, relatively."""
    moved = [(abs(change(n, d)[1] or 0.0), figure, corner, n, d, unit)
             for b, figure, unit, _, corner, n, d in table_rows if b == bench and unit]
    size, figure, corner, nominal, doubled, unit = max(moved)
    return (f"In this run the largest relative move of bench {bench} is {figure} at {corner}: "
            f"{nominal:.4g} to {doubled:.4g} {unit} ({change(nominal, doubled)[1]:+.1f} %)."
            if size else f"In this run no figure of bench {bench} moved.")


def main():
    if not STAMP.is_file():
        raise SystemExit(f"make_wires: no {STAMP.relative_to(ROOT)}: run the whole signoff run first (make signoff)")
    stamp = dict(line.split("=", 1) for line in STAMP.read_text().split("\n") if "=" in line)
    OUT.write_text(render(rows(), stamp, doubled_limits()))
    print(f"make_wires: wrote {OUT.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
