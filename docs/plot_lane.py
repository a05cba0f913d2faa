"""Plot the lane's eye at the slicer inputs: docs/plots/eye_tt.png.

Reads eye.npz, which benches/lane.py writes in its run folder after the data run (the
differential CTLE output sp - sn over the compared symbols, the symbol centres it found and the
sent levels), and draws two panels: the eye (every compared symbol's trace from -1 UI to +1 UI
around its centre, coloured by the level sent) and the three eyes' vertical openings against
the sampling offset. It runs nothing; the figures are those of the lane run that wrote the file,
named in the title.

Run:  .venv/bin/python docs/plot_lane.py [--npz FILE] [--png docs/plots/eye_tt.png]
The default FILE is the tt lane run of the last whole signoff run
(build/signoff/shortreach_pam4_rx/spec/lane/tt/eye.npz), named in the title by
build/signoff-stamp.txt (written by `make signoff` and .ci/run before the run).
"""

import argparse
import pathlib

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
from benches import wave  # noqa: E402
from benches.spice_run import ROOT, BenchError, main_guard  # noqa: E402

UI_S = 125e-12


def default_npz():
    """The tt lane run of the last whole signoff run, and a title naming that run."""
    path = ROOT / "build" / "signoff" / "shortreach_pam4_rx" / "spec" / "lane" / "tt" / "eye.npz"
    if not path.is_file():
        raise BenchError(f"no {path.relative_to(ROOT)}: run the whole signoff run first (`make signoff`), "
                         "or name a lane run's eye.npz with --npz")
    stamp = ROOT / "build" / "signoff-stamp.txt"
    facts = dict(line.split("=", 1) for line in stamp.read_text().split("\n") if "=" in line) if stamp.is_file() else {}
    title = (f"lane at tt, signoff run of {facts.get('date', '(date not recorded)')} at commit "
             f"{facts.get('commit', '(not recorded)')}")
    return path, title


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--npz", default=None, help="eye.npz of a lane run")
    parser.add_argument("--png", default=str(ROOT / "docs" / "plots" / "eye_tt.png"), help="image to write")
    parser.add_argument("--title", default=None, help="the run named in the title")
    args = parser.parse_args()
    if args.npz:
        npz, title = pathlib.Path(args.npz), args.title or f"lane, {args.npz}"
        if not npz.is_file():
            raise BenchError(f"no file {npz}")
    else:
        npz, title = default_npz()
        title = args.title or title

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = np.load(npz)
    t, v_diff, centres, levels = data["t_s"], data["v_diff"], data["centres_s"], data["levels"]
    tau, openings = data["tau_s"], data["openings_v"]
    eyes = wave.eye_figures(tau, openings, UI_S)

    fig, (ax_eye, ax_open) = plt.subplots(1, 2, figsize=(9.0, 3.6), dpi=90)
    offsets_s = np.linspace(-UI_S, UI_S, 161)
    colours = dict(zip(wave.LEVELS, ("tab:blue", "tab:green", "tab:orange", "tab:red")))
    for centre, level in zip(centres, levels):
        trace = wave.sample(t, v_diff, centre + offsets_s)
        ax_eye.plot(offsets_s / UI_S, trace * 1e3, color=colours[level], lw=0.5, alpha=0.5)
    ax_eye.set_xlabel("time from the symbol centre (UI)")
    ax_eye.set_ylabel("sp - sn (mV)")
    ax_eye.set_title(f"eye at the slicer inputs, {len(centres)} symbols", fontsize=9)
    ax_eye.grid(alpha=0.3)
    for k, name in enumerate(wave.EYE_NAMES):
        height_mv, width_ui = eyes[name][0] * 1e3, eyes[name][1]
        ax_open.plot(tau / UI_S, openings[k] * 1e3, label=f"{name}: {height_mv:.0f} mV, {width_ui:.2f} UI")
    ax_open.axhline(0, color="k", lw=0.6)
    ax_open.set_xlabel("sampling offset (UI)")
    ax_open.set_ylabel("vertical opening (mV)")
    ax_open.set_title("openings of the three eyes", fontsize=9)
    ax_open.legend(fontsize=7)
    ax_open.grid(alpha=0.3)
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    png = pathlib.Path(args.png)
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png)
    print(f"wrote {png}")


if __name__ == "__main__":
    main_guard(main, "plot_lane")
