"""docs/plots/flow_layout.png: the routed rx_logic from the stock OpenROAD flow.

Reads the flow's own picture of the routed design (reports/asap7/rx_logic/base/final_all.webp.png,
which the flow's final report saves with OpenROAD's GUI in batch mode) and writes it as a small
PNG (at most 560 px a side, 64 colours). Fails when the picture is missing.

Usage: .venv/bin/python docs/plot_flow.py [--work DIR] [--out PNG]
  --work DIR  the flow's work folder (default: the last signoff run's bench flow, else build/flow)
"""

import argparse
import pathlib
import sys

from PIL import Image

ROOT = pathlib.Path(__file__).resolve().parents[1]
SIGNOFF_WORK = ROOT / "build" / "signoff" / "shortreach_pam4_rx" / "spec" / "flow" / "tt" / "flow"
DEV_WORK = ROOT / "build" / "flow"
OUT = ROOT / "docs" / "plots" / "flow_layout.png"
PICTURE = pathlib.Path("reports/asap7/rx_logic/base/final_all.webp.png")
SIDE_PX = 560
COLOURS = 64                   # a palette image: the plot stays small


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--work", type=pathlib.Path)
    ap.add_argument("--out", type=pathlib.Path, default=OUT)
    args = ap.parse_args(argv)
    work = args.work or (SIGNOFF_WORK if (SIGNOFF_WORK / PICTURE).is_file() else DEV_WORK)
    src = work / PICTURE
    if not src.is_file():
        print(f"plot_flow: no picture of the routed design {src}", file=sys.stderr)
        return 1
    img = Image.open(src).convert("RGB")
    img.thumbnail((SIDE_PX, SIDE_PX))
    img = img.quantize(colors=COLOURS)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    img.save(args.out, optimize=True)
    print(f"plot_flow: {args.out.relative_to(ROOT) if args.out.is_relative_to(ROOT) else args.out} from {src}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
