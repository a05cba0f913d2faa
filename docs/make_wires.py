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

import pathlib
import sys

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
    "lane": ("Not attributed to nets: a lane run costs about half an hour of CPU a corner, and no run "
             "doubled one cell's wires alone. The eye at the slow corner moves with the CTLE's output "
             "nets (eight slicer inputs and their wires on each side) and with the clock nets that set "
             "the sampling instant; the rows it feeds are the slow corner's eyes (40 mV, 0.3 UI)."),
    "rotator": ("Design runs at ss (every 4th code, vctl held at 0.363 V, benches/rotator_bench.py --dev "
                "--double-wires, folders build/dev/h2/attrib; INL of the least-squares line, the reading "
                "of those runs): 2.89 LSB with nothing doubled; 3.07 with div2's wires doubled alone (the "
                "quadrant offsets grow: quadrant 0 +1.01 to +1.22 LSB, quadrant 2 -0.87 to -1.04, the "
                "pattern of a duty-cycle error of the 1 GHz I/Ib and Q/Qb pairs); 3.19 with quad_mux, "
                "cp_dac and xor_cp's doubled (the sawtooth inside each quadrant grows: slower XOR edges "
                "and slower nodes between cp_dac and xor_cp, worst near the quadrant boundaries where one "
                "detector carries nearly all the DAC current; the lock offset moves 3.3 ps); 2.88 with "
                "clk_buf's doubled (nothing); 3.49 with all of them, about the sum."),
    "ring": ("Design runs at ss and tt (benches/ring_bench.py --dev --double-wires, folders "
             "build/dev/h1/wires): doubling ring_osc's own wires slows the ring 1.9-5.4 % at both ends "
             "of the control range, each ring node's wire against about 3.5 fF of node capacitance at "
             "code 0 (-4 %) and each switched-in band plate net's wire added to its band capacitor (-2 % "
             "at code 16, one plate; -4.5 to -5.4 % at codes 7 and 15, three and four plates); doubling "
             "clk_buf's slows it 0.2-2.0 %, only through the buffer's input node, which the tap sees in "
             "series with the 10 fF coupling capacitor (0.37 to 0.51 fF on four of the eight ring "
             "nodes); the two add. Slower bands trade spare codes above 4 GHz for spare codes below: at "
             "ss spare_low rises by one code only with both doubled (band 9's high end 3.999 GHz). Band "
             "16 runs faster than band 15 at the low end of vctl at tt and ff with the wires doubled: "
             "code 15 switches four plate nets in, each with its wire, code 16 one."),
}

# What a layout must hold: the wire-load budget of the nets that moved most.
LAYOUT_BUDGET = (
    "- The ring's nodes and band plate nets (ring_osc): at most 0.3 fF of wire each keeps 4 GHz covered "
    "with at least 10 % of the band codes spare at each end at every corner (this run's doubled rows); "
    "the plate nets of band bits 0-3 must hold at most the specification's 0.15 fF each, or carry the "
    "same wire as the band-4 plate in proportion to their capacitors, for the band code to stay "
    "monotonic at tt and ff (the logic's band search assumes it; at 0.3 fF band 16 overtakes band 15, with "
    "ring_osc's wires doubled alone already at tt: build/dev/h1/wires).\n"
    "- The clock buffers' input nodes (clk_buf x, behind the 10 fF coupling capacitor): at most 0.3 fF; "
    "each loads its ring tap through the coupling capacitor (0.37 to 0.51 fF on the tap when it doubles).\n"
    "- The 1 GHz divider outputs (div2 #2: I, Ib, Q, Qb) and the nets between quad_mux, cp_dac and "
    "xor_cp: at most 0.3 fF each, and matched between the four quadrant paths: what moves the "
    "rotator's INL is their asymmetry (duty cycle and edge rate), and with every wire doubled the INL "
    "at ss stays within the specification's 8 LSB (this run).\n"
    "- Everything else: the specification's 0.15 fF is the least wire load of a net, never left out."
)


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


def render(table_rows, stamp):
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
    lines += ["## What a layout must hold", "", LAYOUT_BUDGET, ""]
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
    OUT.write_text(render(rows(), stamp))
    print(f"make_wires: wrote {OUT.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
