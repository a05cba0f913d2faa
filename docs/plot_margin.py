"""Plot the logic's self-test margin scan against the budget: docs/plots/margin_scan.png.

For each corner, the steps the logic's margin_scan reached up (above the axis) and down (below
it) for the six data thresholds (DAC codes) and the phase (rotator codes), from one run of the
logic bench (the cases margin_scan_tt, _ss, _ff), with the model's budget on the same blocks
marked beside them: its margin at BER 1e-12 (dashed; a negative margin drawn at zero in red with
its value written) and its deterministic eye with the random terms removed (dotted), both
converted to steps as docs/make_margin.py does (it reads the run with that module's reader,
which raises on anything missing), and the model's own noise-free eye the case checks against
(black bars). It simulates nothing; the title names the run.

Run:  .venv/bin/python docs/plot_margin.py [RUN_FOLDER] [--out docs/plots/margin_scan.png]
"""

import argparse
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
from docs import make_margin  # noqa: E402

OUT = ROOT / "docs" / "plots" / "margin_scan.png"
SHORT = ("A lo", "A mid", "A hi", "B lo", "B mid", "B hi", "phase")


def plot(source, out=OUT):
    import matplotlib  # noqa: PLC0415
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt  # noqa: PLC0415
    run = make_margin.read_run(source)
    rows, budgets = make_margin.compare(run)
    corners = list(run["corners"])
    fig, axes = plt.subplots(1, len(corners), figsize=(9, 4.6), dpi=100, sharey=True)
    for ax, corner in zip(axes, corners):
        scan = run["corners"][corner]
        x = list(range(len(SHORT)))
        ups = [u for u, _ in scan["up_down"]]
        downs = [-d for _, d in scan["up_down"]]
        colours = ["tab:blue"] * 6 + ["tab:orange"]
        ax.bar(x, ups, color=colours, width=0.7)
        ax.bar(x, downs, color=colours, width=0.7, alpha=0.6)
        exp = scan["expected_up_down"]
        if exp is not None:
            ax.plot(x, [e[0] for e in exp], "k_", markersize=14, mew=2,
                    label="model's noise-free eye" if ax is axes[0] else None)
            ax.plot(x, [-e[1] for e in exp], "k_", markersize=14, mew=2)
        b = budgets[corner]
        for part, span in (("voltage", (-0.4, 5.4)), ("timing", (5.6, 6.4))):
            for kind, style, label in (("at_ber_steps", "--", "budget at 1e-12"),
                                       ("deterministic_eye_steps", ":", "budget, deterministic eye")):
                value = b[part][kind]
                if value < 0:       # no margin left: drawn at zero and written out
                    ax.text(span[0], 1.2, f"{value:+.1f}", fontsize=8, color="firebrick")
                    value = 0.0
                for sign in (1, -1):
                    ax.hlines(sign * value, *span, colors="firebrick" if value == 0 else "k", linestyles=style,
                              linewidth=1.2, label=label if (part == "voltage" and sign == 1 and ax is axes[0]) else None)
        ax.axhline(0, color="k", linewidth=0.6)
        ax.set_xticks(x)
        ax.set_xticklabels(SHORT, rotation=60, fontsize=8)
        status = scan["status"]
        n_failed = len(scan["checks_failed"])
        ax.set_title(f"{corner}: {status}" + (f", {n_failed} check{'s' if n_failed > 1 else ''} failed"
                                              if n_failed else ""), fontsize=9)
        ax.grid(axis="y", alpha=0.3)
    axes[0].set_ylabel("steps reached (up > 0, down < 0)\nthresholds: DAC codes, phase: rotator codes", fontsize=8)
    axes[0].legend(fontsize=7, loc="lower left")
    commit = (run["commit"] or "commit not recorded")[:7]
    fig.suptitle(f"margin_scan on the model at each corner against model/budget.py\nlogic bench run "
                 f"{run['date_utc'] or '(date not recorded)'}, {commit}"
                 + (" + changes" if run["tree_dirty"] else ""), fontsize=9)
    fig.tight_layout()
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    plt.close(fig)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("run", nargs="?", default=str(make_margin.DEFAULT_RUN))
    ap.add_argument("--out", default=str(OUT))
    a = ap.parse_args(argv)
    try:
        path = plot(a.run, a.out)
    except make_margin.MarginError as e:
        print(f"plot_margin: {e}", file=sys.stderr)
        return 1
    print(f"plot_margin: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
