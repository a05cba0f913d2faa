"""Plot the logic's training trace and the model's jitter transfer: docs/plots/training_tt.png,
docs/plots/training_ch2db_tt.png (the training on the shortest host channel of the host channel family:
the boost search and the bias search) and docs/plots/jtran_tt.png.

Reads the tt run of bench model of the last whole signoff run (its blocks.json, and the
training at +100 ppm from band 0 that bench lane hands to the transistors:
train_slow_p100ppm/train_job/train.json), or a run folder given with --run. The training trace
(band, offset-trimmed threshold codes and phase code against word clocks) is the logic's own,
from tb/train.py's record; the jitter transfer is model/cdr.py's at 0.1 UIpp on that run's
blocks at -100, 0 and +100 ppm (the model's figures recomputed from the same blocks, about a
CPU minute). It simulates no circuit; the title names the run.

Run:  .venv/bin/python docs/plot_model.py [--run DIR] [--title TEXT]
"""

import argparse
import json
import pathlib

HERE = pathlib.Path(__file__).resolve().parent
from benches.spice_run import ROOT, BenchError, main_guard  # noqa: E402

PLOTS = ROOT / "docs" / "plots"


def default_run():
    path = ROOT / "build" / "signoff" / "shortreach_pam4_rx" / "spec" / "model" / "tt"
    if not (path / "blocks.json").is_file():
        raise BenchError(f"no {path.relative_to(ROOT)}/blocks.json: run the whole signoff run first (`make signoff`), "
                         "or name a run folder of bench model with --run")
    stamp = ROOT / "build" / "signoff-stamp.txt"
    facts = dict(line.split("=", 1) for line in stamp.read_text().split("\n") if "=" in line) if stamp.is_file() else {}
    return path, (f"bench model at tt, signoff run of {facts.get('date', '(date not recorded)')} at commit "
                  f"{facts.get('commit', '(not recorded)')}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--run", default=None, help="a run folder of bench model or lane")
    parser.add_argument("--title", default=None)
    args = parser.parse_args()
    if args.run:
        run, title = pathlib.Path(args.run), args.title or f"run {args.run}"
    else:
        run, title = default_run()
        title = args.title or title
    record_path = run / "train_slow_p100ppm" / "train_job" / "train.json"
    for path in (run / "blocks.json", record_path):
        if not path.is_file():
            raise BenchError(f"no {path}")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from tb import train
    from model import cdr
    from model.blocks import load

    record = json.loads(record_path.read_text())
    record["run_dir"] = title
    PLOTS.mkdir(parents=True, exist_ok=True)
    train.plot_trace(record, PLOTS / "training_tt.png")
    # the training on the shortest host channel of the family (its boost search, the bias
    # search after it), bench model's channel job on ch2db (benches/lane.py channel_job)
    short_path = run / "channel_ch2db" / "train_hold" / "train_job" / "train.json"
    if not short_path.is_file():
        raise BenchError(f"no {short_path}: bench model's run holds no training on the host channel ch2db")
    short = json.loads(short_path.read_text())
    short["run_dir"] = f"host channel ch2db, {title}"
    train.plot_trace(short, PLOTS / "training_ch2db_tt.png")

    blocks = load(run / "blocks.json")
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    for k, ppm in enumerate((-100.0, 0.0, 100.0)):
        f, g, bw, pk = cdr.jitter_transfer(blocks, amplitude_uipp=0.1, f_hz=cdr.jitter_frequencies_hz(16), ppm=ppm,
                                           seed=1 + 100 * k)
        ax.semilogx(f, g, "o-", ms=3, label=f"{ppm:+g} ppm: {bw / 1e6:.2f} MHz, peaking {pk:.2f} dB")
    ax.axhline(0, color="0.6", lw=0.6)
    ax.axhline(-3, color="0.6", lw=0.6, ls="--")
    ax.set_xlabel("sinusoidal jitter frequency (Hz), 0.1 UIpp")
    ax.set_ylabel("jitter transfer (dB)")
    ax.legend(fontsize=7)
    ax.set_title(f"model CDR (the RTL's gains), {title}", fontsize=7)
    fig.tight_layout()
    fig.savefig(PLOTS / "jtran_tt.png", dpi=110)
    plt.close(fig)
    print(f"wrote {PLOTS / 'training_tt.png'}, {PLOTS / 'training_ch2db_tt.png'} and {PLOTS / 'jtran_tt.png'}")


if __name__ == "__main__":
    main_guard(main, "plot_model")
