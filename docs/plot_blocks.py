"""Plot the block benches of the last whole signoff run: docs/plots/ring_bands.png (the ring's
band codes against 4.0 GHz) and docs/plots/rotator_inl_ss.png (the rotator's INL at ss).

Reads the run folders of benches ring and rotator under build/signoff/shortreach_pam4_rx/spec/:
ring/CORNER/ring_bands.json (each band code's frequency at both ends of the loop filter's control
range, written by benches/ring_bench.py) at tt, ss and ff, and those of the doubled wire load
(CORNER_cwire_3e-16) where they exist; rotator/ss/rotator_codes.json (every code's INL, written
by benches/rotator_bench.py) and rotator/ss_cwire_3e-16/ where it exists. It simulates no
circuit; the titles name the run (build/signoff-stamp.txt). A missing file fails with a clear
message.

Run:  .venv/bin/python docs/plot_blocks.py   (make plots)
"""

import json
import pathlib

HERE = pathlib.Path(__file__).resolve().parent
from benches.spice_run import ROOT, BenchError, main_guard  # noqa: E402

RUN = ROOT / "build" / "signoff" / "shortreach_pam4_rx" / "spec"
PLOTS = ROOT / "docs" / "plots"
DOUBLED = "_cwire_3e-16"
COLOURS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}


def run_name():
    stamp = ROOT / "build" / "signoff-stamp.txt"
    facts = dict(line.split("=", 1) for line in stamp.read_text().split("\n") if "=" in line) if stamp.is_file() else {}
    return f"signoff run of {facts.get('date', '(date not recorded)')} at commit {facts.get('commit', '(not recorded)')}"


def load(path):
    if not path.is_file():
        raise BenchError(f"no {path.relative_to(ROOT)}: run the whole signoff run first (`make signoff`)")
    return json.loads(path.read_text())


def plot_bands(plt):
    fig, ax = plt.subplots(figsize=(7.0, 4.2), dpi=100)
    for corner in ("tt", "ss", "ff"):
        record = load(RUN / "ring" / corner / "ring_bands.json")
        bands = [b["band"] for b in record["bands"]]
        low = [b["f_low_end_hz"] / 1e9 for b in record["bands"]]
        high = [b["f_high_end_hz"] / 1e9 for b in record["bands"]]
        ax.fill_between(bands, low, high, color=COLOURS[corner], alpha=0.25, step=None,
                        label=f"{corner}: vctl {record['vctl_ends_v'][0]}-{record['vctl_ends_v'][1]} V")
        ax.plot(bands, low, color=COLOURS[corner], lw=0.8)
        ax.plot(bands, high, color=COLOURS[corner], lw=0.8)
        doubled = RUN / "ring" / (corner + DOUBLED) / "ring_bands.json"
        if doubled.is_file():
            other = load(doubled)
            ax.plot([b["band"] for b in other["bands"]], [b["f_low_end_hz"] / 1e9 for b in other["bands"]],
                    color=COLOURS[corner], lw=0.8, ls="--")
            ax.plot([b["band"] for b in other["bands"]], [b["f_high_end_hz"] / 1e9 for b in other["bands"]],
                    color=COLOURS[corner], lw=0.8, ls="--")
    ax.axhline(4.0, color="black", lw=1.0)
    ax.set_yscale("log")
    ax.set_xlabel("band code")
    ax.set_ylabel("ring frequency (GHz)")
    ax.set_title(f"ring bands at both ends of vctl; dashed: every wire load doubled\nbench ring, {run_name()}", fontsize=8)
    ax.legend(fontsize=7)
    ax.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    path = PLOTS / "ring_bands.png"
    fig.savefig(path)
    print(f"wrote {path.relative_to(ROOT)}")


def plot_inl(plt):
    fig, ax = plt.subplots(figsize=(7.0, 3.6), dpi=100)
    for name, style in (("ss", "-"), ("ss" + DOUBLED, "--")):
        path = RUN / "rotator" / name / "rotator_codes.json"
        if name != "ss" and not path.is_file():
            continue
        record = load(path)
        codes = [row["code"] for row in record["codes"]]
        inl = [row["inl_lsb"] for row in record["codes"]]
        label = "cwire 0.15 fF" if name == "ss" else "cwire 0.3 fF"
        ax.plot(codes, inl, style, lw=0.9, label=f"{label}: INL max {max(abs(v) for v in inl):.2f} LSB")
    ax.axhline(8, color="grey", lw=0.6)
    ax.axhline(-8, color="grey", lw=0.6)
    ax.set_xlabel("rotator code")
    ax.set_ylabel("INL (LSB, endpoint line)")
    ax.set_xlim(0, 255)
    ax.set_title(f"rotator INL at ss, zero-current phase of every code\nbench rotator, {run_name()}", fontsize=8)
    ax.legend(fontsize=7)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    path = PLOTS / "rotator_inl_ss.png"
    fig.savefig(path)
    print(f"wrote {path.relative_to(ROOT)}")


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    PLOTS.mkdir(parents=True, exist_ok=True)
    plot_bands(plt)
    plot_inl(plt)


if __name__ == "__main__":
    main_guard(main, "plot_blocks")
