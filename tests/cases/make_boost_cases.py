"""Writes the logic bench's boost-search records tests/cases/blocks_tt_boosts_<channel>.json.

Input: tests/cases/blocks_tt_measured.json (the blocks measured at tt) and
tests/cases/fe_tt_i15_pulses.json, the entries for ch2db, bench and ch10db (the three channels this
script writes; ch4db and ch6db were left out to keep the file under 1 MiB) of pulses.json of the design
run /work/main/build/dev/i15/fe_tt of 2026-12-22 (the front end's pulse on the transistors at tt, on
those host channels at boost codes 0..3, keys "<channel>_b<code>",
each {dt_s, t0_s, pulse_v, dc_v, fit_rms_v}; linear pulses: no compression was fitted).
What it does, for each channel named on the command line (default: ch2db bench ch10db): copies
blocks_tt_measured.json and replaces its front end's pulse (t0_s, pulse_v, dc_v, fit_rms_v) by the
channel's pulse at code 2 (front_end.boost_code = 2, the code every block was measured at), and adds
front_end.boosts with the pulses at codes 0, 1 and 3; compress_per_v2 = 0 at every code (the input
holds linear pulses). dt_s, cm_v and noise_vrms stay the measured record's (measured at code 2 on the
bench channel). Every other block is the measured record's. Each record is checked by the model's
loader (model/blocks.py) before it is written.

Usage: .venv/bin/python tests/cases/make_boost_cases.py [channel ...]
"""

import json
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
from model import blocks as model_blocks  # noqa: E402

SOURCE_BLOCKS = HERE / "blocks_tt_measured.json"
SOURCE_PULSES = HERE / "fe_tt_i15_pulses.json"
SOURCE_RUN = "/work/main/build/dev/i15/fe_tt of 2026-12-22"
TOP_CODE = 2
CODES = (0, 1, 2, 3)
PULSE_KEYS = ("t0_s", "pulse_v", "dc_v", "fit_rms_v")


def record_for(blocks, pulses, channel):
    """The measured record with the front end's pulses of `channel` at the four boost codes."""
    fe = dict(blocks["front_end"])
    for code in CODES:
        key = f"{channel}_b{code}"
        if key not in pulses:
            raise ValueError(f"{SOURCE_PULSES.name} holds no pulse {key}")
        if pulses[key]["dt_s"] != fe["dt_s"]:
            raise ValueError(f"{key}: dt_s {pulses[key]['dt_s']} differs from the record's {fe['dt_s']}")
    top = pulses[f"{channel}_b{TOP_CODE}"]
    fe.update({k: top[k] for k in PULSE_KEYS})
    fe["boost_code"] = TOP_CODE
    fe["compress_per_v2"] = 0.0
    fe["boosts"] = [{"boost_code": code, **{k: pulses[f"{channel}_b{code}"][k] for k in PULSE_KEYS},
                     "compress_per_v2": 0.0} for code in CODES if code != TOP_CODE]
    out = {**blocks, "front_end": fe}
    out["generated_by"] = (f"tests/cases/make_boost_cases.py {channel}: {SOURCE_BLOCKS.name} with the front end's "
                           f"pulses on host channel {channel} at boost codes 0..3 from {SOURCE_PULSES.name} (pulses.json "
                           f"of the design run {SOURCE_RUN}, linear: compress_per_v2 0); the measured record: "
                           + blocks["generated_by"])
    model_blocks.validate(out)
    return out


def main(argv):
    channels = argv or ["ch2db", "bench", "ch10db"]
    blocks = json.loads(SOURCE_BLOCKS.read_text())
    pulses = json.loads(SOURCE_PULSES.read_text())
    for channel in channels:
        path = HERE / f"blocks_tt_boosts_{channel}.json"
        path.write_text(json.dumps(record_for(blocks, pulses, channel), indent=1) + "\n")
        print(f"wrote {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
