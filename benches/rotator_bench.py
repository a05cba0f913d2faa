"""Command bench rotator: the rotator's zero-current phase at every one of its 256 codes.

What it measures (specification: "Rotator: 64 codes per 4 GHz clock period, monotonic, INL within
8 LSB at the slow corner, read as the zero-current phase of the phase-detector and charge-pump
bench"): at each code, the reference phase at which the net charge-pump current into the loop
filter is zero, with vctl held by the bench at the ring's lock vctl, and the clock path, quad_mux,
cp_dac and xor_cp in transistors (benches/blocks/rotator.py, the comment above measure_rotator:
two clk_buf fed by 4 GHz sines behind 50 ohm standing for the ring taps, div2 #1 and #2,
quad_mux, cp_dac, xor_cp, the bias block from the bench's 20 uA, the lane's clock loads, the
reference a PWL with 25 ps edges behind 50 ohm, the code on p0..p7, vctl on Vctl_held).

How:
1. The lock vctl (lock_vctl): the steps of benches/blocks/ring_osc.py measure_ring that fix its
   lock band and lock vctl, run on this run's netlist with measure_ring's own functions: the ring
   with its four clk_buf at vctl 0.35 V over all 32 bands, the band the logic's search picks
   (nearest_band), that band against vctl (0.15-0.55 V), the vctl of 4 x the reference there,
   refined by one secant step on a run at that vctl. Not the whole measure_ring: its other runs
   are the ring's record, and it refuses a ring property that leaves the lock point defined
   (band 16 faster than band 15 at tt with the wire loads doubled). Printed: lock_band,
   lock_vctl_v.
2. The codes 0..255 in order, in CHUNKS contiguous chunks (one: a single deck of every code, so
   one lead-in, one probe and one slope; JOBS ngspice processes at once when there are more).
   Chunk k is one deck (rotator.measure_chunk, rotator.zero_phases): its own probe of I's phase, its own lead-in of
   LEAD_PERIODS periods, then its first code (the previous chunk's last one; chunk 0 starts at
   code 255) at two reference delays 6 ps either side of the design's law (its zero and the
   charge-against-delay slope by linear interpolation; the later point held for SLOPE_HOLD
   segments, its charge read in the last), then every code of the chunk at one delay, the law's
   (consecutive codes: the reference moves by one 3.9 ps LSB and the code by one), each for
   SETTLE + ROT_MEASURE reference periods, the charge into vctl integrated over the last
   ROT_MEASURE period; zero = delay - charge / slope. The chunk's second code and each quadrant's
   first code (REHOLD: 0, 64, 128, 192) are held RESETTLE segments more before their own (their
   steps settle slower). The first code of a chunk is thus measured twice (one point in the chunk
   before, or at the end of the one chunk; two points in its own): the seam figure is their
   largest difference.
3. Each zero as the reference's mid-edge lag after c0's rising mid-edge (c0 is periodic at a
   quarter reference period), unwrapped by quarter periods into a lead that rises with the code
   (rotator.unwrap_lead). Figures (rotator.rotator_figures; the functions of the chunks, the zeros
   and the figures live in benches/blocks/rotator.py, where bench model's rotator.law record
   takes them with the same settings: rotator.measure_rotator_law):
     LSB = slope of the endpoint line, through the zeros of codes 0 and 255: (lead(255) -
       lead(0)) / 255, lsb_ps;
     codes_per_period = round(quarter reference period / LSB) (a 4 GHz period is a quarter of
       the 1 GHz reference period), codes_per_period_raw the same unrounded;
     INL of a code = (lead - endpoint line) / LSB, inl_max_lsb the largest magnitude;
     beside them (details, not rows) the least-squares line's reading: codes_per_period_fit and
       inl_fit_max_lsb, and wrap_step_lsb (the step 255 -> 0, one reference period later).
     Why the endpoint line: the rotator's phase lives on a circle, its 256 codes one reference
       period; the endpoint LSB reads how many codes the measured phases take for the period
       (a rotator that spans more or less than its period shows a wrong count and a large wrap
       step), while the least-squares slope over codes 0..255 is tilted by the INL's shape: at
       ss the quadrant of codes 192..255 spans about 10 ps more than one 4 GHz period, which
       tilts the fit by 0.8 % and reads 64.52 codes (65 rounded) though the endpoint line and
       the wrap read 64.12 (docs/failures/rotator-codes-per-period.md);
     DNL of code c = (lead[c] - lead[c-1]) / (gap x LSB) - 1, code 0's step from code 255 one
       reference period earlier (the wrap), dnl_max_lsb the largest magnitude;
     nonmonotonic_steps = count of steps <= 0, the wrap 255 -> 0 included;
     lock_offset_ps = mean of the zero against the design's law (ref lags I's rising mid-edge
       by (1/4 + code/256) periods, circuits/xor_cp.sp);
     seam_max_lsb (above), codes_measured (= 256 under signoff).
   rotator_codes.json in the run folder: per code the lead (zero phase, s), INL and DNL (LSB),
   with the corner and cwire (the datasheet's INL plot); rotator_cost.json: CPU seconds of the
   ring part and of the chunks, and each chunk's ngspice time points and iterations.

Counts: 256 codes, CHUNKS (1) chunk, a lead-in of LEAD_PERIODS (12) periods, the first code's
later point held SLOPE_HOLD (4) segments, the second code and each quadrant's first code held
RESETTLE (1) segment before their own, SETTLE + ROT_MEASURE (0.5 + 1) reference periods a code,
largest step T_STEP_S (4 ps): 411 simulated ns with the probe, about 109,000 time points; the studies behind
them in the comment above LAW_CODES in benches/blocks/rotator.py and in the failure note "rotator: 910-954 CPU s a corner against
the aim of 600".

Prints ('name = number', stdout): codes_per_period, codes_per_period_raw, nonmonotonic_steps,
inl_max_lsb, dnl_max_lsb, codes_measured, lsb_ps, wrap_step_lsb, codes_per_period_fit,
inl_fit_max_lsb, lock_offset_ps, seam_max_lsb, lock_band, lock_vctl_v, rotator_cpu_s (the CPU
seconds of every ngspice run of the bench, its children's rusage) and rotator_time_points
(ngspice's transient time points over the code decks and probes: the cost without the load).
Progress and cost on stderr. Any failed run, missing figure or non-finite zero: a message and
exit 1.

Where the CPU goes: a code deck is 220 BSIM-CMG devices (two clk_buf, two div2, quad_mux, cp_dac,
xor_cp, the bias block), every time point at the 4 ps step but at the PWL breakpoints (3.78 ps on
average), none rejected, 3.6-3.8 Newton iterations a point, 92 % of ngspice's time in loading the
matrix; 4.4-5.7 ms a time point depending on the machine's load, about 1.35 CPU s a simulated ns
at a load of 4-6. The clocks are bench sources already (4 GHz sines behind 50 ohm into the two
clk_buf; the ring runs only in step 1, 35-47 CPU s). So the cost is the simulated time: 600 ns a
corner at 4 chunks of 1 + 1 periods a code (606 ns with the probes, 158,742 time points,
910-954 CPU s in the clean-clone CI run of f51576d of 2026-12-21, load about 40), 411 ns now.

Figures against that CI run (signoff sim runs build/dev/rc3_ss and build/dev/rc3_ttff of
2026-12-21, load average 3.5-6; ss and its doubled-wire row, tt and ff, each pair at once):
  run            codes (raw)     INL    DNL    wrap   seam   lock offset  CPU s      CI: INL  DNL   wrap   CPU s
  ss             64 (64.143)     3.98   1.03   1.57   0.11   8.10 ps      518.9          4.04  0.96  1.70   939
  ss, cwire x2   64 (64.133)     4.83   0.88   1.53   0.12   10.39 ps     522.4          4.90  0.83  1.68   910
  tt             64 (64.144)     2.68   0.96   1.57   0.14   7.55 ps      566.0          2.76  0.89  1.49   948
  ff             64 (64.063)     2.81   0.94   1.25   0.02   16.21 ps     554.1          2.71  0.81  1.36   954
(INL, DNL, wrap step and seam in LSB; no non-monotonic step in any run; lsb_ps within 0.003 ps of
the CI run's. Every zero within 0.74 / 0.93 / 0.69 ps of the CI run's after their common shift
at ss / ss with doubled wires / tt. At ff the CI run's chunk of codes 64..127 had a slope 17 %
above the other three (-8.30e-5 against -7.09e-5 to -7.64e-5 C/s; its seam at code 63 was 1.37
ps, seam_max_lsb 0.35): its zeros lie 2.4 ps (mean) from the one chunk's, those of codes
128..191 (slope -7.64e-5) 1.1 ps, the others 0.4-0.5 ps, which makes lock_offset_ps 16.21
against 15.16; the one chunk reads its seam 0.06 ps; INL at ff 2.81 against 2.71, at code 7 in
both. DNL reads 0.05-0.14 LSB more at every corner, at the same code as before,
240 (the step 239 -> 240, a cp_dac segment change, settles slower than half a period).)

Usage: under signoff (signoff sim signoff/shortreach_pam4_rx.toml rotator --corner tt) with no
arguments; while designing: rotator_bench.py --dev --corner tt|ss|ff --out DIR [--cwire F]
[--jobs 1|2] and the dev-only studies [--vctl V] (skip lock_vctl) [--codes A:B[:S]]
[--settle N] [--t-step S] [--chunks N] [--lead N] [--slope-hold N] [--double-wires CELL,CELL]
(a copy of those cells with {cwire} written {2*cwire}).
"""

import argparse
import concurrent.futures
import json
import math
import pathlib
import resource
import sys

import numpy as np

BENCHES = pathlib.Path(__file__).resolve().parent
from benches import spice_run as sr  # noqa: E402
from benches.blocks import ring_osc  # noqa: E402
from benches.blocks import rotator  # noqa: E402

BENCH = "rotator"
CELLS = ["ring_osc", "clk_buf", "div2", "quad_mux", "cp_dac", "xor_cp", "bias"]
CODES = rotator.LAW_CODES
CHUNKS = 1
JOBS_SIGNOFF = 1          # ngspice processes at once under signoff (one a chunk)
JOBS_DEV = 2              # and while designing beside other runs
MIN_CODES = rotator.LAW_MIN_CODES      # the fewest codes a figure rests on (every 16th code)
# The deck's settings are the 256-code law's (benches/blocks/rotator.py, the studies behind them in
# the comment above LAW_CODES there), which bench model's rotator_law part runs as well
# (rotator.measure_rotator_law: the same functions, settings and figures, one chunk).
SETTLE = rotator.LAW_SETTLE               # settling periods a code (0.5; measure_rotator: 2)
T_STEP_S = rotator.LAW_T_STEP_S           # largest step (4 ps; measure_rotator: 3 ps)
SLOPE_HOLD = rotator.LAW_SLOPE_HOLD       # segments the first code's later point is held (4)
LEAD_PERIODS = rotator.LAW_LEAD_PERIODS   # lead-in periods before the first code (12)
RESETTLE = rotator.LAW_RESETTLE           # segments a chunk's second code is held before its own (1)
REHOLD = rotator.LAW_REHOLD               # codes held RESETTLE segments more too: each quadrant's first
T_REF_S = rotator.T_REF_S
# the figure functions, shared with bench model's law (benches/blocks/rotator.py)
chunks_of, one_point_zeros, wrap = rotator.chunks_of, rotator.one_point_zeros, rotator.wrap
rotator_figures = rotator.rotator_figures


def lock_vctl(run):
    """(lock band, vctl) at which the ring with its four clk_buf, at the band the logic's search
    picks, runs at 4 x the reference: ring_osc.lock_point (the steps of ring_osc.measure_ring
    that fix its lock_band and lock_vctl_v, with its functions and counts, as bench ring reads its
    lock point), and a BenchError when that band does not reach 4 x the reference inside the
    control range. measure_ring's other runs (bands 0 and 31 against vctl, supply, temperature)
    and its refusals of a ring property (a band whose period does not rise with the code) are the
    ring's rows, not the rotator's: at tt with the wire loads doubled measure_ring refused for
    band 16 running faster than band 15 (308.7 against 309.0 ps at 0.35 V, build/dev/h2/ring_tt_w2_now)
    before the ring's present band capacitors, which left the lock point as well defined as ever."""
    band, vctl_v, found = ring_osc.lock_point(run)
    if not found:
        raise sr.BenchError(f"the ring's lock band {band} does not reach 4 x the reference inside the control range: "
                            f"the rotator has no lock vctl; see {run.folder}")
    return band, vctl_v


def _children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _say(text):
    print(text, file=sys.stderr, flush=True)


def _codes_arg(text):
    parts = [int(x) for x in text.split(":")]
    if len(parts) not in (2, 3):
        raise argparse.ArgumentTypeError("--codes A:B or A:B:S")
    codes = list(range(*parts))
    if not codes or min(codes) < 0 or max(codes) >= CODES:
        raise argparse.ArgumentTypeError(f"--codes {text} is empty or outside 0..{CODES - 1}")
    return codes


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--dev", action="store_true", help="a designer's run on circuits/ (else: under signoff)")
    parser.add_argument("--corner")
    parser.add_argument("--out")
    parser.add_argument("--cwire", type=float)
    parser.add_argument("--jobs", type=int, choices=(1, 2))
    parser.add_argument("--vctl", type=float, help="dev: hold vctl here instead of measuring the ring")
    parser.add_argument("--codes", type=_codes_arg, help="dev: a subset A:B[:S] of the codes (figures only for every S-th code of all)")
    parser.add_argument("--settle", type=float, default=SETTLE)
    parser.add_argument("--t-step", type=float, default=T_STEP_S)
    parser.add_argument("--chunks", type=int, default=CHUNKS)
    parser.add_argument("--slope-hold", type=int, default=SLOPE_HOLD)
    parser.add_argument("--lead", type=int, default=LEAD_PERIODS)
    parser.add_argument("--resettle", type=int, default=RESETTLE)
    parser.add_argument("--double-wires", default="", help="dev: cells (comma-separated) whose {cwire} loads are doubled")
    args = parser.parse_args()
    studies = [args.vctl is not None, args.codes is not None, args.settle != SETTLE, args.t_step != T_STEP_S,
               args.chunks != CHUNKS, bool(args.double_wires), args.jobs is not None, args.slope_hold != SLOPE_HOLD,
               args.lead != LEAD_PERIODS, args.resettle != RESETTLE]
    run = sr.bench_or_dev_run(BENCH, CELLS, args, studies)
    # the chunks' ngspice runs each hold a core of the project's budget (benches/cores.py), which
    # bounds the simulators at once over every bench: no priority of its own
    jobs = (args.jobs or JOBS_DEV) if args.dev else JOBS_SIGNOFF
    codes = args.codes or list(range(CODES))
    cpu = {}
    start = _children_cpu_s()
    if args.vctl is None:
        _say(f"rotator: the ring's lock band and vctl at {run.corner}")
        lock_band, vctl_v = lock_vctl(run)
        cpu["ring_s"] = _children_cpu_s() - start
        _say(f"rotator: lock band {lock_band}, vctl {vctl_v:.4f} V ({cpu['ring_s']:.0f} CPU s)")
    else:
        lock_band, vctl_v = -1, args.vctl
    chunks = chunks_of(codes, args.chunks)
    _say(f"rotator: {len(codes)} codes in {len(chunks)} chunks, {jobs} at once, settle {args.settle}, step {args.t_step:.1e} s")
    before = _children_cpu_s()
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(rotator.measure_chunk, run, vctl_v, chunk, f"_k{k}", args.settle, args.t_step, args.slope_hold,
                               args.lead, args.resettle, REHOLD) for k, chunk in enumerate(chunks)]
        results = [f.result() for f in futures]
    cpu["chunks_s"] = _children_cpu_s() - before
    cpu["total_s"] = _children_cpu_s() - start
    lead, offsets, seams = rotator.law_zeros(results, codes)
    table = {"corner": run.corner, "cwire_f": float(run.params["cwire"]), "vctl_v": float(vctl_v), "lock_band": lock_band,
             "settle_periods": args.settle, "t_step_s": args.t_step, "slope_hold_segments": args.slope_hold, "lead_periods": args.lead, "resettle_segments": args.resettle, "double_wires": args.double_wires,
             "seams": seams, "codes": [{"code": c, "zero_phase_s": float(x), "offset_from_law_s": float(o)} for c, x, o in zip(codes, lead, offsets)]}
    cost = {"cpu_s": cpu, "chunks": [{"codes": [r["codes"][0], r["codes"][-1]], "usage": r["usage"]} for r in results]}
    (run.folder / "rotator_cost.json").write_text(json.dumps(cost, indent=1) + "\n")
    whole = args.codes is None or (len(codes) >= MIN_CODES and CODES % len(codes) == 0
                                   and codes == list(range(0, CODES, CODES // len(codes))))
    if not whole:
        (run.folder / "rotator_codes.json").write_text(json.dumps(table, indent=1) + "\n")
        _say(f"rotator: a subset of the codes, no figures; zeros in {run.folder / 'rotator_codes.json'}")
        return
    figures, inl, dnl = rotator_figures(codes, lead, T_REF_S)
    for entry, i_lsb, d_lsb in zip(table["codes"], inl, dnl):
        entry["inl_lsb"], entry["dnl_lsb"] = float(i_lsb), float(d_lsb)
    (run.folder / "rotator_codes.json").write_text(json.dumps(table, indent=1) + "\n")
    figures["lock_offset_ps"] = float(np.mean(offsets) * 1e12)
    figures["seam_max_lsb"] = rotator.seam_max_lsb(seams, figures["lsb_ps"])
    if args.vctl is None:
        figures["lock_band"] = int(lock_band)
    figures["lock_vctl_v"] = float(vctl_v)
    figures["rotator_cpu_s"] = float(cpu["total_s"])
    figures["rotator_time_points"] = int(sum(u["points"] for r in results for u in r["usage"].values()))
    bad = [k for k, v in figures.items() if not math.isfinite(v)]
    if bad:
        raise sr.BenchError(f"figure(s) not measured: {', '.join(bad)}")
    _say(f"rotator: CPU {cpu.get('ring_s', 0):.0f} s ring, {cpu['chunks_s']:.0f} s chunks, {cpu['total_s']:.0f} s in all")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    sr.main_guard(main, BENCH)
