"""Plot the bench channel's |S21| to 16 GHz (docs/plots/channel_loss.png) and the losses of the
five host channels, the bench channel and its family (docs/plots/channel_family_loss.png).

Runs the same .ac deck as benches/channel.py (benches/parts/channel.sp between 50 ohm ports,
0-100 GHz in 10 MHz steps) in a dev run folder at tt (default build/dev/channel/plot), and plots
|S21| in dB from 0 to 16 GHz with the fit's target a*sqrt(f) + b*f and the 4 GHz point marked.
The second plot runs the same .ac deck on each member of benches/parts/channel_family.sp (bench
channel's channel_figures decks <name>_ac) and plots every channel's loss -|S21| from 0 to 16 GHz
with its 4 GHz point. The channel is a board model outside the die's corners, so tt stands for
every corner.

Run:  .venv/bin/python docs/plot_channel.py [--out DIR] [--png docs/plots/channel_loss.png]
                                             [--family-png docs/plots/channel_family_loss.png]
"""

import argparse
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
from benches import channel_decks as bench  # noqa: E402   (bench channel's decks)
from benches.parts import channel_fit  # noqa: E402
from benches.spice_run import ROOT, dev_run, main_guard  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default=str(ROOT / "build" / "dev" / "channel" / "plot"), help="run folder")
    parser.add_argument("--png", default=str(ROOT / "docs" / "plots" / "channel_loss.png"), help="image to write")
    parser.add_argument("--family-png", default=str(ROOT / "docs" / "plots" / "channel_family_loss.png"),
                        help="image of the five host channels' losses")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run = dev_run("tt", args.out, [])
    f, s21, _ = bench.run_ac(run)
    keep = f <= 16e9
    f_ghz = f[keep] / 1e9
    s21_db = 20 * np.log10(np.abs(s21[keep]))
    k4 = int(round(4e9 / bench.F_STEP_HZ))
    loss4 = -20 * np.log10(np.abs(s21[k4]))

    fig, ax = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    ax.plot(f_ghz, s21_db, lw=1.4, label="ngspice .ac of channel.sp")
    ax.plot(f_ghz[1:], -channel_fit.target_loss_db(f[keep][1:]), "--", lw=1.0,
            label=f"target -({channel_fit.A_SKIN_DB:g}·√f + {channel_fit.B_DIEL_DB:g}·f) dB, f in GHz")
    ax.plot([4.0], [-loss4], "o", color="C3")
    ax.annotate(f"4 GHz: -{loss4:.2f} dB (limits 7.9-8.3 dB)", (4.0, -loss4), xytext=(5.0, -5.0),
                arrowprops={"arrowstyle": "->", "lw": 0.8}, fontsize=8)
    ax.set_xlim(0, 16)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("|S21| (dB), 50 ohm ports")
    folder = pathlib.Path(args.out).resolve()
    where = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    ax.set_title("bench channel (benches/parts/channel.sp), one side, pads excluded\n"
                 f"run: docs/plot_channel.py, ngspice .ac at tt in {where}", fontsize=8)
    ax.grid(True, lw=0.4)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    png = pathlib.Path(args.png)
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png)
    print(f"loss_4ghz_db = {loss4:.4f}")
    print(f"wrote {png} ({png.stat().st_size} bytes)", file=sys.stderr)
    plot_family(plt, run, where, f, s21, pathlib.Path(args.family_png))


def plot_family(plt, run, where, f_bench, s21_bench, png):
    """The loss of each of the five host channels against frequency, 0-16 GHz, one PNG."""
    curves = []
    for member in bench.FAMILY:
        f, s21, _ = bench.run_ac(run, member)
        curves.append((member, f, s21))
    curves.insert(3, ("bench (8 dB)", f_bench, s21_bench))       # between ch6db and ch10db
    k4 = int(round(4e9 / bench.F_STEP_HZ))
    fig, ax = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    for name, f, s21 in curves:
        keep = f <= 16e9
        loss_db = -20 * np.log10(np.abs(s21[keep]))
        loss4 = -20 * np.log10(np.abs(s21[k4]))
        line, = ax.plot(f[keep] / 1e9, loss_db, lw=1.8 if name.startswith("bench") else 1.2,
                        label=f"{name}: {loss4:.2f} dB at 4 GHz")
        ax.plot([4.0], [loss4], "o", ms=3, color=line.get_color())
        print(f"{name.split()[0]}_loss_4ghz_db = {loss4:.4f}")
    ax.axvline(4.0, lw=0.6, color="0.5")
    ax.set_xlim(0, 16)
    ax.set_ylim(bottom=0)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("insertion loss -|S21| (dB), 50 ohm ports")
    ax.set_title("host channels: the bench channel and its family (benches/parts/channel_family.sp), one side\n"
                 f"run: docs/plot_channel.py, ngspice .ac at tt in {where}", fontsize=8)
    ax.grid(True, lw=0.4)
    ax.legend(fontsize=7, loc="upper left")
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png)
    print(f"wrote {png} ({png.stat().st_size} bytes)", file=sys.stderr)


if __name__ == "__main__":
    main_guard(main, "plot_channel")
