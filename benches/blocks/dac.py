"""Design check of the two DACs: thr_dac (circuits/thr_dac.sp) and cp_dac (circuits/cp_dac.sp).

Both transfers are DC problems: each DAC is one `.dc` sweep of a code source (split over two decks
that run at once when --jobs 2). The bit inputs d0 ... dk are B sources that walk the codes in
Gray order (one bit changes from one code to the next) and ramp that bit in SUBSTEPS points, so
that Newton never has to flip a rail-to-rail input in one point (with the OSDI devices a full
flip fails and falls back to gmin stepping, some 340 iterations). The integer points give the
transfer at every code. Each deck holds the nominal instance and/or one instance a seed.

Cost (measured on this machine): about 30 Newton iterations a ramp point and 19 us a device and
iteration, so one thr_dac instance (32 devices, 256 codes) costs about 30 s, and the 30 seeds 7
(ff, light load) to 20 minutes (tt, 10 other ngspice runs on the 8 cores) with --jobs 1; the
cp_dac part (41 devices, 64 codes, 30 seeds) 1-2 minutes. --seeds 0 gives the nominal transfer
alone, --part one DAC.

Mismatch: SEEDS fixed, named seeds (numpy Generator `default_rng(seed)`, seed = 1 ... SEEDS,
named mm01 ...); each seed draws `delvtrand` from N(0, SIGMA_V) for every transistor line of
the DAC's subcircuit, in file order (all of them, logic included: the conservative reading of
"each matched device"), and writes the value on the device line of a renamed copy of the
subcircuit (`thr_dac_mm01` ...).

thr_dac (nbias from 5 uA into an nmos_lvt nfin=1 diode, the bias block's density):
  thr_step_mv               mean step (v(255) - v(0)) / 255 of thp - thn, mV (the DAC's output)
  thr_offset128_mv          thp - thn at code 128 (zero by design)
  thr_range_lo_mv / _hi_mv  thp - thn at codes 0 and 255
  thr_cm_mv_min / _max      (thp + thn) / 2 over all codes
  thr_inl_lsb / thr_dnl_lsb largest |INL| (against the least-squares line) and |DNL|, LSB = fitted slope
  thr_nonmonotonic_steps    steps <= 0
  thr_supply_ua_min / _max  vdd current of one DAC over all codes
  thr_devices               transistor lines in the subcircuit
  thr_at_slicer_step_mv     (only with --slicer-gain G) thr_step_mv * G: the step at the slicer input
  mm_thr_nonmonotonic_steps steps <= 0 summed over the seeds (must be 0)
  mm_thr_min_step_lsb       smallest step over all seeds and codes, in nominal LSB
  mm_thr_step127_min_lsb / _max_lsb   smallest / largest 127 -> 128 step over the seeds
  mm_thr_dnl_lsb / mm_thr_inl_lsb     worst |DNL| / |INL| over the seeds (each seed's own fit)
  mm_thr_offset128_max_mv   worst |thp - thn| at code 128 over the seeds
cp_dac (nbias from 20 uA into an nmos_lvt nfin=4 diode, as benches/blocks/rotator.py; ia and ib
held by ideal sources at V_OUT, and a nominal instance at each of V_OUT_ALT):
  cp_lsb_ua                 (ib(63) - ib(0)) / 63
  cp_sum_ua_min / _max      ia + ib over all codes at V_OUT
  cp_sum_ua_at_XXX          mean ia + ib with ia, ib at 0.XXX V (V_OUT_ALT)
  cp_inl_lsb / cp_dnl_lsb   of the weight a = ib / (ia + ib) in LSB of 1/64 (least-squares line)
  cp_inl_lsb_at_XXX, cp_nonmonotonic_steps_at_XXX   the same at 0.XXX V
  cp_nonmonotonic_steps     steps where a or ib does not rise, or ia does not fall (summed)
  cp_supply_ua              mean vdd current of the DAC (its logic; the unit currents come from ia/ib)
  cp_devices                transistor lines in the subcircuit (calls of helper cells not counted)
  mm_cp_nonmonotonic_steps, mm_cp_min_step_lsb, mm_cp_dnl_lsb, mm_cp_inl_lsb   as for thr_dac

Usage: dac.py --corner tt|ss|ff [--out DIR] [--part thr|cp|both] [--seeds N] [--jobs 1|2]
              [--thr-view FILE] [--cp-view FILE] [--slicer-gain G]
"""

import argparse
import concurrent.futures
import pathlib
import re
import sys

import numpy as np

from benches import spice_run as sr  # noqa: E402

SEEDS = 30                       # fixed seeds 1 ... SEEDS (count)
SIGMA_V = 0.010                  # delvtrand sigma, V (specification: 10 mV a matched device)
THR_BITS, CP_BITS = 8, 6
V_OUT = 0.30                     # ia, ib held here (vctl 0.35 V minus the xor_cp switch drop)
V_OUT_ALT = (0.20, 0.45)
DEVICE_LINE = re.compile(r"^(N\w+\s.*?)\s*$", re.M)


def seed_names(count):
    """The fixed, named seeds: integers 1 ... count, named mm01 ... ."""
    if count < 1:
        raise ValueError(f"seed count must be at least 1, got {count}")
    return [(f"mm{s:02d}", s) for s in range(1, count + 1)]


def subckt_text(path, name):
    """The `.subckt name` ... `.ends name` block of a circuit file (helper cells outside it excluded)."""
    text = pathlib.Path(path).read_text()
    start = text.find(f".subckt {name} ")
    end = text.find(f".ends {name}", start)
    if start < 0 or end < 0:
        raise sr.BenchError(f"{path}: no .subckt {name} ... .ends {name}")
    return text[start:end + len(f".ends {name}")]


def device_lines(body):
    """Transistor lines (instance name starting with N) of a subcircuit body."""
    return [line for line in body.split("\n") if re.match(r"^N\w*\s", line)]


def mismatch_copy(body, name, tag, rng, sigma_v):
    """A renamed copy of subcircuit `name` with delvtrand drawn for every transistor line."""
    count = [0]

    def add(match):
        count[0] += 1
        line = match.group(1)
        if "delvtrand" in line:
            raise sr.BenchError(f"{name}: a device line already sets delvtrand: {line}")
        return f"{line} delvtrand={rng.normal(0.0, sigma_v):.6e}"
    lines = []
    for line in body.split("\n"):
        lines.append(DEVICE_LINE.sub(add, line) if re.match(r"^N\w*\s", line) else line)
    new = "\n".join(lines)
    if count[0] == 0:
        raise sr.BenchError(f"{name}: no transistor line found for the mismatch copy")
    new = new.replace(f".subckt {name} ", f".subckt {name}_{tag} ", 1).replace(f".ends {name}", f".ends {name}_{tag}")
    return new


SUBSTEPS = 7                     # ramp points a code step in the nominal sweep (0.1 V a point)


def gray(i):
    """The i-th code of the reflected binary (Gray) sequence: successive codes differ in one bit."""
    if i < 0:
        raise ValueError(f"negative index {i}")
    return i ^ (i >> 1)


def bit_sources(bits, prefix):
    """B sources for d0 ... d(bits-1) that walk the codes in Gray order as v(ncode) goes 0 ... 2^bits - 1.

    At an integer v(ncode) = i the bits are those of gray(i) (rail levels); between i and i + 1 the one
    bit that differs ramps linearly, so the sweep never asks Newton to flip a rail-to-rail input in one
    point (a full flip at one point fails Newton with the OSDI devices and falls back to gmin stepping,
    some 340 iterations a point; 0.1 V points need about 17).
    """
    def bit(expr, k):
        return f"(floor(({expr})/{2 ** k}+1e-6)-2*floor(({expr})/{2 ** (k + 1)}+1e-6))"

    def gbit(expr, k):
        a, b = bit(expr, k), bit(expr, k + 1)
        return f"({a}+{b}-2*{a}*{b})"
    i = "floor(v(ncode)+1e-6)"
    f = f"min(max(v(ncode)-{i},0),1)"
    lines = []
    for k in range(bits):
        g0, g1 = gbit(i, k), gbit(i + "+1", k)
        lines.append(f"B{prefix}{k} {prefix}{k} 0 V={{vdd}}*({g0}+({g1}-{g0})*{f})")
    return "\n".join(lines)


def sweep_rows(x, bits):
    """Row index of each code (by code) in a Gray-ramp sweep whose scale column is x."""
    n = 2 ** bits
    steps = np.rint(np.asarray(x) * SUBSTEPS).astype(int)
    if len(steps) != (n - 1) * SUBSTEPS + 1 or np.any(np.abs(np.asarray(x) * SUBSTEPS - steps) > 1e-3):
        raise sr.BenchError(f"sweep scale has {len(steps)} points, not the {(n - 1) * SUBSTEPS + 1} expected")
    rows = np.empty(n, int)
    for row, s in enumerate(steps):
        if s % SUBSTEPS == 0:
            rows[gray(s // SUBSTEPS)] = row
    return rows


def linearity(y):
    """INL and DNL (arrays, LSB) of a transfer y[code] against its least-squares line; the LSB."""
    y = np.asarray(y, float)
    if y.ndim != 1 or len(y) < 3:
        raise ValueError(f"a transfer needs at least 3 codes, got shape {y.shape}")
    codes = np.arange(len(y))
    slope, icpt = np.polyfit(codes, y, 1)   # least-squares line (the usual best-fit INL)
    if slope == 0:
        raise ValueError("flat transfer: zero LSB")
    inl = (y - (slope * codes + icpt)) / slope
    dnl = np.diff(y) / slope - 1.0          # DNL_k = step_k / LSB - 1
    return inl, dnl, slope


def nonmonotonic(y, rising=True):
    """Number of steps of y that do not move in the stated direction (<= 0 for a rising transfer)."""
    steps = np.diff(np.asarray(y, float))
    return int(np.sum(steps <= 0)) if rising else int(np.sum(steps >= 0))


def read_table(path, columns, rows=None):
    """Columns of a wrdata file (scale first), with a check of its shape."""
    if not path.is_file():
        raise sr.BenchError(f"ngspice wrote no {path}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != columns + 1 or (rows is not None and data.shape[0] != rows):
        raise sr.BenchError(f"{path} has shape {data.shape}, expected ({rows}, {columns + 1})")
    return data


def sweep(run, name, bits, lines, vectors):
    """Gray-ramp .dc sweep of the deck `lines` (instances and fixtures); {vector: array by code}."""
    deck = bit_sources(bits, "d") + "\nVcode ncode 0 0\n" + lines
    deck += f".dc Vcode 0 {2 ** bits - 1} {1 / SUBSTEPS:.12f}\n"
    text = deck + ".control\nset wr_singlescale\nset wr_vecnames\nrun\n"
    text += f"wrdata {name}.txt " + " ".join(vectors) + "\n.endc\n"
    sr.simulate(run, name, text)
    data = read_table(run.folder / f"{name}.txt", len(vectors), (2 ** bits - 1) * SUBSTEPS + 1)
    rows = sweep_rows(data[:, 0], bits)
    return {vec: data[rows, k + 1] for k, vec in enumerate(vectors)}


JOBS = 2                         # ngspice runs at once (project rule: at most two)


def sweeps(run, name, bits, common, groups):
    """Run one sweep a group [(lines, vectors)] of instances, JOBS ngspice at once; merged results."""
    out = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        jobs = [pool.submit(sweep, run, f"{name}_{k}", bits, common + "".join(l for l, _ in g),
                            [v for _, vs in g for v in vs]) for k, g in enumerate(groups)]
        for job in jobs:
            out.update(job.result())
    return out


THR_PORTS = [f"d{k}" for k in range(8)] + ["thp", "thn", "nbias", "vdd", "vss"]
CP_PORTS = [f"d{k}" for k in range(6)] + ["ia", "ib", "nbias", "vdd", "vss"]


def split(items, parts):
    """items in `parts` nearly equal consecutive groups (for the two parallel sweeps)."""
    size = -(-len(items) // parts)
    return [items[i:i + size] for i in range(0, len(items), size)]


def thr_part(run, path, seeds, sigma_v):
    body = subckt_text(path, "thr_dac")
    n_dev = len(device_lines(body))
    copies = "".join(mismatch_copy(body, "thr_dac", tag, np.random.default_rng(seed), sigma_v) + "\n"
                     for tag, seed in seeds)
    common = copies + "Vdd vdd 0 {vdd}\nIb vdd nbias 5u\nNbd nbias nbias 0 0 nmos_lvt nfin=1\n"
    bits = " ".join(f"d{k}" for k in range(THR_BITS))
    inst = [("nom", "thr_dac")] + [(tag, f"thr_dac_{tag}") for tag, _ in seeds]
    items = [(f"Vs_{tag} vdd vd_{tag} 0\nX{tag} {bits} thp_{tag} thn_{tag} nbias vd_{tag} 0 {cell}\n",
              [f"v(thp_{tag})", f"v(thn_{tag})", f"i(Vs_{tag})"]) for tag, cell in inst]
    got = sweeps(run, "thr_dc", THR_BITS, common, split(items, 2))
    diff = {tag: (got[f"v(thp_{tag})"] - got[f"v(thn_{tag})"]) * 1e3 for tag, _ in inst}
    nom = diff["nom"]
    inl, dnl, lsb = linearity(nom)
    cm = (got["v(thp_nom)"] + got["v(thn_nom)"]) / 2 * 1e3
    supply = np.abs(got["i(Vs_nom)"]) * 1e6
    fig = {"thr_devices": n_dev}
    fig.update(thr_step_mv=(nom[-1] - nom[0]) / (len(nom) - 1), thr_offset128_mv=nom[128],
               thr_range_lo_mv=nom[0], thr_range_hi_mv=nom[-1], thr_cm_mv_min=cm.min(), thr_cm_mv_max=cm.max(),
               thr_inl_lsb=np.max(np.abs(inl)), thr_dnl_lsb=np.max(np.abs(dnl)),
               thr_nonmonotonic_steps=nonmonotonic(nom), thr_supply_ua_min=supply.min(), thr_supply_ua_max=supply.max())
    table = run.folder / "thr_transfer.txt"
    table.write_text("code diff_mv cm_mv supply_ua inl_lsb\n" + "".join(
        f"{c} {nom[c]:.5f} {cm[c]:.3f} {supply[c]:.4f} {inl[c]:.4f}\n" for c in range(len(nom))))
    if not seeds:
        return fig
    nmono, min_step, s127, dnl_w, inl_w, off = 0, np.inf, [], 0.0, 0.0, 0.0
    for tag, _ in seeds:
        y = diff[tag]
        if np.allclose(y, nom, atol=1e-6, rtol=0):
            raise sr.BenchError(f"seed {tag}: the mismatch copy gives the nominal transfer (delvtrand ignored?)")
        nmono += nonmonotonic(y)
        steps = np.diff(y) / lsb
        min_step = min(min_step, steps.min())
        s127.append(steps[127])
        i_s, d_s, _ = linearity(y)
        dnl_w, inl_w = max(dnl_w, np.max(np.abs(d_s))), max(inl_w, np.max(np.abs(i_s)))
        off = max(off, abs(y[128]))
    fig.update(mm_thr_nonmonotonic_steps=nmono, mm_thr_min_step_lsb=min_step, mm_thr_step127_min_lsb=min(s127),
               mm_thr_step127_max_lsb=max(s127), mm_thr_dnl_lsb=dnl_w, mm_thr_inl_lsb=inl_w,
               mm_thr_offset128_max_mv=off, mm_seeds=len(seeds))
    return fig


def cp_part(run, path, seeds, sigma_v):
    body = subckt_text(path, "cp_dac")
    n_dev = len(device_lines(body))
    copies = "".join(mismatch_copy(body, "cp_dac", tag, np.random.default_rng(seed), sigma_v) + "\n"
                     for tag, seed in seeds)
    common = copies + "Vdd vdd 0 {vdd}\nIb vdd nbias 20u\nNbd nbias nbias 0 0 nmos_lvt nfin=4\n"
    bits = " ".join(f"d{k}" for k in range(CP_BITS))
    alt = [(f"alt{int(round(v * 1000)):03d}", "cp_dac", v) for v in V_OUT_ALT]
    inst = [("nom", "cp_dac", V_OUT)] + alt + [(tag, f"cp_dac_{tag}", V_OUT) for tag, _ in seeds]
    items = [(f"Vs_{tag} vdd vd_{tag} 0\nVa_{tag} a_{tag} 0 {v}\nVb_{tag} b_{tag} 0 {v}\n"
              f"X{tag} {bits} a_{tag} b_{tag} nbias vd_{tag} 0 {cell}\n",
              [f"i(Va_{tag})", f"i(Vb_{tag})", f"i(Vs_{tag})"]) for tag, cell, v in inst]
    got = sweeps(run, "cp_dc", CP_BITS, common, split(items, 2))
    # ia, ib are sinks: the holding source delivers the current out of its + node, so i(V) < 0
    cur = {tag: (-got[f"i(Va_{tag})"] * 1e6, -got[f"i(Vb_{tag})"] * 1e6) for tag, _, _ in inst}
    ia, ib = cur["nom"]
    if np.any(ia < -1e-3) or np.any(ib < -1e-3):
        raise sr.BenchError("cp_dac: ia or ib flows the wrong way (not a sink)")
    total = ia + ib
    weight = ib / total * 64                      # a = ib / (ia + ib) in LSB of 1/64
    inl, dnl, _ = linearity(weight)
    fig = {"cp_devices": n_dev, "cp_lsb_ua": (ib[-1] - ib[0]) / 63, "cp_sum_ua_min": total.min(),
           "cp_sum_ua_max": total.max(), "cp_inl_lsb": np.max(np.abs(inl)), "cp_dnl_lsb": np.max(np.abs(dnl)),
           "cp_nonmonotonic_steps": nonmonotonic(weight) + nonmonotonic(ib) + nonmonotonic(ia, rising=False),
           "cp_supply_ua": float(np.mean(np.abs(got["i(Vs_nom)"])) * 1e6)}
    for tag, _, _ in alt:
        a_t, b_t = cur[tag]
        fig[f"cp_sum_ua_at_{tag[3:]}"] = float(np.mean(a_t + b_t))
        i_a, _, _ = linearity(b_t / (a_t + b_t) * 64)
        fig[f"cp_inl_lsb_at_{tag[3:]}"] = np.max(np.abs(i_a))
        fig[f"cp_nonmonotonic_steps_at_{tag[3:]}"] = nonmonotonic(b_t / (a_t + b_t))
    table = run.folder / "cp_transfer.txt"
    table.write_text("code ia_ua ib_ua weight_lsb inl_lsb\n" + "".join(
        f"{c} {ia[c]:.5f} {ib[c]:.5f} {weight[c]:.5f} {inl[c]:.4f}\n" for c in range(len(ia))))
    if not seeds:
        return fig
    nmono, min_step, dnl_w, inl_w = 0, np.inf, 0.0, 0.0
    for tag, _ in seeds:
        a_s, b_s = cur[tag]
        w = b_s / (a_s + b_s) * 64
        if np.allclose(w, weight, atol=1e-6, rtol=0):
            raise sr.BenchError(f"seed {tag}: the mismatch copy gives the nominal transfer (delvtrand ignored?)")
        nmono += nonmonotonic(w) + nonmonotonic(b_s) + nonmonotonic(a_s, rising=False)
        min_step = min(min_step, np.diff(w).min())
        i_s, d_s, _ = linearity(w)
        dnl_w, inl_w = max(dnl_w, np.max(np.abs(d_s))), max(inl_w, np.max(np.abs(i_s)))
    fig.update(mm_cp_nonmonotonic_steps=nmono, mm_cp_min_step_lsb=min_step, mm_cp_dnl_lsb=dnl_w,
               mm_cp_inl_lsb=inl_w, mm_seeds=len(seeds))
    return fig


def main():
    global JOBS
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", default=None)
    parser.add_argument("--part", default="both", choices=("thr", "cp", "both"))
    parser.add_argument("--seeds", type=int, default=SEEDS, help="mismatch seeds (count; 0 = none)")
    parser.add_argument("--thr-view", default=None, help="thr_dac file to check instead of circuits/thr_dac.sp")
    parser.add_argument("--cp-view", default=None, help="cp_dac file to check instead of circuits/cp_dac.sp")
    parser.add_argument("--slicer-gain", type=float, default=None,
                        help="slicer threshold gain (V/V, from benches/blocks/slicer.py) to refer the step to the slicer input")
    parser.add_argument("--jobs", type=int, default=JOBS, choices=(1, 2), help="ngspice runs at once")
    args = parser.parse_args()
    JOBS = args.jobs
    sr.corner(args.corner)   # BenchError on an unknown corner
    if args.seeds < 0:
        raise ValueError(f"--seeds must be >= 0, got {args.seeds}")
    if args.slicer_gain is not None and not 0.1 < args.slicer_gain < 10:
        raise ValueError(f"--slicer-gain {args.slicer_gain} is not a plausible gain")
    seeds = seed_names(args.seeds) if args.seeds else []
    out = pathlib.Path(args.out or sr.ROOT / "build" / "dev" / "dac" / args.corner).resolve()
    views = {}
    if args.thr_view:
        views["thr_dac"] = pathlib.Path(args.thr_view).resolve()
    if args.cp_view:
        views["cp_dac"] = pathlib.Path(args.cp_view).resolve()
    paths = {cell: views.get(cell, sr.ROOT / "circuits" / f"{cell}.sp") for cell in ("thr_dac", "cp_dac")}
    jobs = []
    if args.part in ("thr", "both"):
        jobs.append((thr_part, sr.dev_run(args.corner, out / "thr", ["thr_dac"], views=views), paths["thr_dac"]))
    if args.part in ("cp", "both"):
        jobs.append((cp_part, sr.dev_run(args.corner, out / "cp", ["cp_dac"], views=views), paths["cp_dac"]))
    fig = {}
    for part, run, path in jobs:          # one part after the other: each runs two ngspice at once
        fig.update(part(run, path, seeds, SIGMA_V))
    if "thr_step_mv" in fig and args.slicer_gain is not None:
        fig["thr_at_slicer_step_mv"] = fig["thr_step_mv"] * args.slicer_gain
    bad = [name for name, value in fig.items() if not np.isfinite(value)]
    if bad:
        raise sr.BenchError(f"figure(s) not measured: {', '.join(bad)}")
    for name, value in fig.items():
        print(f"{name} = {value:.6g}")
    failed = [name for name in ("thr_nonmonotonic_steps", "mm_thr_nonmonotonic_steps", "cp_nonmonotonic_steps",
                                "mm_cp_nonmonotonic_steps") if fig.get(name, 0) != 0]
    if failed:
        print(f"note: non-monotonic steps in {', '.join(failed)}", file=sys.stderr)


if __name__ == "__main__":
    sr.main_guard(main, "dac")
