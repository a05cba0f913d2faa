"""Compare two runs of the logic bench (tb/run_logic.py --out A, --out B): every printed figure and
every case's record, so that a change of how the cases run (the simulator of each: run_logic.py
ICARUS_CASES) is shown to change no result.

Compared, and each difference printed:
  figures.txt   line by line, but the cpu_s_<case> lines (each case's CPU seconds: the cost, which
                is what the change moves); the same lines in the same order, each value equal
  <case>/result.json for each case of B's summary.json (the same cases as A's): its "figures" and
                its "checks" (every check's name, verdict and details), equal as JSON values (a
                float to its last digit), and its "passed"
Nothing else of the records (the simulator that ran the case, its folder) is compared.
Prints one line a difference, then "compared: N figure lines, M cases, D differences".
Exit code: 0 when nothing differs; 1 when something does; 2 when a run folder lacks figures.txt,
summary.json or a case's result.json (a comparison that cannot be made is never a pass).

Usage: .venv/bin/python tb/compare_logic.py RUN_A RUN_B
"""

import json
import pathlib
import sys


def figure_lines(run):
    """figures.txt of a run but its cpu_s_ lines (FileNotFoundError when it has none)."""
    lines = (pathlib.Path(run) / "figures.txt").read_text().splitlines()
    return [line for line in lines if not line.startswith("cpu_s_")]


def cases_of(run):
    return [c["case"] for c in json.loads((pathlib.Path(run) / "summary.json").read_text())["cases"]]


def _walk(path, a, b, out):
    """The differences between JSON values a and b, each as 'path: a != b'."""
    if isinstance(a, dict) and isinstance(b, dict):
        for key in sorted(set(a) | set(b), key=str):
            if key not in a or key not in b:
                out.append(f"{path}.{key}: {'missing' if key not in a else a[key]!r} != "
                           f"{'missing' if key not in b else b[key]!r}")
            else:
                _walk(f"{path}.{key}", a[key], b[key], out)
    elif isinstance(a, list) and isinstance(b, list):
        if len(a) != len(b):
            out.append(f"{path}: {len(a)} items != {len(b)} items")
        for k, (x, y) in enumerate(zip(a, b)):
            _walk(f"{path}[{k}]", x, y, out)
    elif type(a) is not type(b) or a != b:
        out.append(f"{path}: {a!r} != {b!r}")
    return out


def compare(run_a, run_b):
    """(differences, figure lines compared, cases compared) of two run folders."""
    diffs = []
    fa, fb = figure_lines(run_a), figure_lines(run_b)
    if len(fa) != len(fb):
        diffs.append(f"figures.txt: {len(fa)} lines != {len(fb)} lines (cpu_s_ lines left out)")
    for k, (x, y) in enumerate(zip(fa, fb)):
        if x != y:
            diffs.append(f"figures.txt line {k + 1}: {x!r} != {y!r}")
    ca, cb = cases_of(run_a), cases_of(run_b)
    if ca != cb:
        diffs.append(f"summary.json: cases {ca} != {cb}")
    for case in cb:
        if case not in ca:
            continue
        ra = json.loads((pathlib.Path(run_a) / case / "result.json").read_text())
        rb = json.loads((pathlib.Path(run_b) / case / "result.json").read_text())
        for key in ("figures", "checks", "passed"):
            _walk(f"{case}.{key}", ra.get(key), rb.get(key), diffs)
    return diffs, len(fa), len(cb)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        diffs, lines, cases = compare(*argv)
    except (OSError, ValueError, KeyError) as e:
        print(f"compare_logic: {e!r}", file=sys.stderr)
        return 2
    for d in diffs:
        print(d)
    print(f"compared: {lines} figure lines, {cases} cases, {len(diffs)} differences")
    return 1 if diffs else 0


if __name__ == "__main__":
    sys.exit(main())
