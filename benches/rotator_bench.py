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
   Chunk k is one deck (rotator.zero_phases): its own probe of I's phase, its own lead-in of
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
   (rotator.unwrap_lead). Figures (rotator_figures):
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
them in the comment at SETTLE and in the failure note "rotator: 910-954 CPU s a corner against
issue 22's 600".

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
import re
import resource
import sys

import numpy as np

BENCHES = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(BENCHES / "blocks"))
import spice_run as sr  # noqa: E402
import ring_osc  # noqa: E402
import rotator  # noqa: E402

BENCH = "rotator"
CELLS = ["ring_osc", "clk_buf", "div2", "quad_mux", "cp_dac", "xor_cp", "bias"]
CODES = 256
CHUNKS = 1
JOBS_SIGNOFF = 1          # ngspice processes at once under signoff (one a chunk)
JOBS_DEV = 2              # and while designing beside other helpers
MIN_CODES = 16            # the fewest codes a figure rests on (every 16th code)
# Lead-in, slope and settling. From the operating point the current into vctl settles within
# 1 % in about 10 periods at ss (build/dev/h2/diag/ss_c255: code 255 held at one delay, 40
# periods; the change falls about 3 times a period after the fourth), so the 4 periods of
# lead-in that measure_rotator had left the first code's two points unsettled at ss: one chunk's
# slope came out at 0.36 of the others' and its first 16 codes up to 28 ps late, seams of 1.1 LSB
# (build/dev/h2/signoff_runs/ss). Hence LEAD_PERIODS 12 and the first code's later point held for
# SLOPE_HOLD segments (its charge read in the last), now measure_rotator's too. Settling periods a code, studied on codes 44..75 (two chunks; a segment
# boundary of cp_dac at 48 and the quadrant boundary 63 -> 64) against 3 periods:
#   tt (vctl 0.3737 V; one held segment, lead 4): 2 periods within 0.045 ps (0.01 LSB), steps
#     within 0.06 ps; 1 period within 0.26 ps (0.07 LSB), steps 0.36 ps (build/dev/h2/study/
#     tt_s3h, tt_s2h, tt_s1h);
#   ss (vctl 0.363 V; lead 12, held 3): 2 periods within 0.12 ps (0.03 LSB), steps 0.12 ps;
#     1 period within 0.47 ps (0.12 LSB), steps 0.46 ps, at 74 % of the CPU of 2 (ss_s3, ss_s2,
#     ss_s1). Step: 4 ps against 3 ps at tt shifted every zero by 1.0 ps and spread them by 0.55 ps
#     (0.14 LSB), steps 0.68 ps (tt_s2t4 against tt_s2). measure_rotator keeps 2 periods and 3 ps.
# This bench: 1 period and 4 ps, for half the CPU (CI had outgrown its 120 minutes: the failure
# note signoff-ci-time). Against the release attempt's runs at 2 periods and 3 ps
# (2026-12-19 21:18Z, the same netlists), whole-code runs of 2026-12-20 (build/dev/rotstudy):
# at 1 period the first one-point code of a chunk (codes 0, 64, 128, 192) came out up to 1.6 ps
# early at ss (its step from the later slope point is a code and a half), so RESETTLE holds that
# code one segment more before its own (ss_r1, ss_cwire_r1); then every zero lies within 0.6 ps
# (0.15 LSB) of the 2-period, 3-ps zero after their common shift of 0.3-0.4 ps, INL within 0.18
# LSB (4.04 against 4.02 at ss, 4.90 against 4.88 at ss with the wire loads doubled), 1465 CPU
# seconds of chunks against 2958 at ss. Without RESETTLE (tt, ff): INL 2.70 / 2.80 against
# 2.73 / 2.75, zeros within 0.9 / 1.4 ps.
# Issue 22 (at most 600 CPU s a corner): half a period of settling, one chunk, each quadrant's
# first code held one segment more (the failure note "rotator: 910-954 CPU s a corner against
# issue 22's 600", attempts 1-3). On codes 40..80 at ss against 2 periods (build/dev/study/
# ss_set2, ss_set1, ss_set0.5, ss_set0.25 of 2026-12-21): 1 period within 0.38 ps, 0.5 within
# 0.92 ps, 0.25 within 1.24 ps, the largest after the steps of cp_dac's segments and of the
# quadrant. In one chunk at 0.5 code 128 (both quadrant bits and every DAC bit switch) read 2.8-
# 3.5 ps early (build/dev/rc2_ss); held one segment more (REHOLD), every zero lies within 0.93 ps
# of the CI run of f51576d (4 chunks, 1 period) and DNL within 0.07 LSB (build/dev/rc3_ss).
# The slope from the one chunk's code 255 serves every code: the four chunk slopes of that CI
# run differed by up to 3.4 % (code 63's the largest), which moves a one-point zero by 3.4 % of
# its distance from the law (8-26 ps here), up to about 0.6 ps (codes 64..127 against the CI run).
SETTLE = 0.5              # settling periods a code (measure_rotator: 2)
T_STEP_S = 4e-12          # largest step (measure_rotator: rotator.ROT_T_STEP_S, 3 ps)
SLOPE_HOLD = 4            # segments the first code's later point is held (6 periods; measure_rotator: 3 of 3)
LEAD_PERIODS = rotator.ROT_LEAD_PERIODS    # lead-in periods before the first code (12)
RESETTLE = 1              # segments a chunk's second code is held before its own (its step is larger)
REHOLD = tuple(range(0, CODES, 64))   # codes held RESETTLE segments more too: each quadrant's first
T_REF_S = 1 / rotator.F_REF_HZ


def lock_vctl(run):
    """(lock band, vctl) at which the ring with its four clk_buf, at the band the logic's search
    picks, runs at 4 x the reference: ring_osc.lock_point (the steps of ring_osc.measure_ring
    that fix its lock_band and lock_vctl_v, with its functions and counts, as bench ring reads its
    lock point), and a BenchError when that band does not reach 4 x the reference inside the
    control range. measure_ring's other runs (bands 0 and 31 against vctl, supply, temperature)
    and its refusals of a ring property (a band whose period does not rise with the code) are the
    ring's rows, not the rotator's: at tt with the wire loads doubled measure_ring refused for
    band 16 running faster than band 15 (308.7 against 309.0 ps at 0.35 V, build/dev/h2/ring_tt_w2_now)
    before issue 21's band capacitors, which left the lock point as well defined as ever."""
    band, vctl_v, found = ring_osc.lock_point(run)
    if not found:
        raise sr.BenchError(f"the ring's lock band {band} does not reach 4 x the reference inside the control range: "
                            f"the rotator has no lock vctl; see {run.folder}")
    return band, vctl_v


def chunks_of(codes, count):
    """codes (evenly spaced, in order) in `count` contiguous chunks, each led by the code before
    it: chunk 0 by the code one step below the first on the circle (for all 256 codes, code 255),
    the others by the previous chunk's last code: [[c_-1, c_0, ..., c_a], [c_a, ...], ...]."""
    codes = list(codes)
    if count < 1 or len(codes) < 2 * count:
        raise ValueError(f"{len(codes)} codes do not make {count} chunks of two or more")
    step = codes[1] - codes[0]
    bounds = [round(k * len(codes) / count) for k in range(count + 1)]
    leaders = [(codes[0] - step) % CODES] + [codes[b - 1] for b in bounds[1:-1]]
    return [[leaders[k]] + codes[bounds[k]:bounds[k + 1]] for k in range(count)]


def one_point_zeros(results):
    """({code: lag after c0}, {code: lag after I}, seams) from the chunks' results (measure_chunk):
    every code from the chunk that measures it at one point (each chunk's codes after its first);
    each chunk's leading code (two points) against the same code's one-point zero is a seam (with
    one chunk of all 256 codes: code 255, led by two points and measured again at the end)."""
    after_c0, after_i, seams = {}, {}, []
    for result in results:
        for c, a0, ai in list(zip(result["codes"], result["after_c0_s"], result["after_i_s"]))[1:]:
            after_c0[c], after_i[c] = a0, ai
    for result in results:
        seam_code, seam_after = result["codes"][0], result["after_c0_s"][0]
        if seam_code in after_c0:
            seams.append({"code": seam_code, "two_point_minus_one_point_s": float(wrap(seam_after - after_c0[seam_code], T_REF_S / 4))})
    return after_c0, after_i, seams


def wrap(x_s, period_s):
    """x modulo period_s, in [-period/2, period/2)."""
    return (x_s + period_s / 2) % period_s - period_s / 2


def rotator_figures(codes, lead_s, t_ref_s=T_REF_S):
    """The figures of a lead table (codes evenly spaced over the whole circle, 0 first, leads in s
    rising with the code). Returns (figures, inl_lsb, dnl_lsb); ValueError on too few codes, codes
    that do not cover the circle evenly, or a non-finite lead."""
    codes = np.asarray(codes)
    lead = np.asarray(lead_s, float)
    if codes.size != lead.size:
        raise ValueError(f"{codes.size} codes but {lead.size} leads")
    if codes.size < MIN_CODES:
        raise ValueError(f"{codes.size} codes measured, at least {MIN_CODES} wanted")
    if not np.all(np.isfinite(lead)):
        raise ValueError(f"code(s) {codes[~np.isfinite(lead)].tolist()} have no finite zero-current phase")
    step = CODES // codes.size
    if CODES % codes.size or not np.array_equal(codes, np.arange(0, CODES, step)):
        raise ValueError(f"the codes are not every {step}th code from 0 to {CODES - 1}")
    # the endpoint line: through the zeros of the first and the last code
    slope = (lead[-1] - lead[0]) / (codes[-1] - codes[0])
    if not slope > 0:
        raise ValueError(f"the lead does not rise with the code (endpoint slope {slope:.4g} s a code)")
    inl = (lead - (lead[0] + slope * (codes - codes[0]))) / slope
    # steps into each code, code 0's from the last code one reference period earlier (the wrap)
    steps = lead - np.concatenate([[lead[-1] - t_ref_s], lead[:-1]])
    dnl = steps / (step * slope) - 1
    # the least-squares line beside it (details: its slope is tilted by the INL's shape)
    fit_slope, fit_intercept = np.polyfit(codes, lead, 1)
    figures = {"codes_per_period": int(round(0.25 * t_ref_s / slope)),
               "codes_per_period_raw": float(0.25 * t_ref_s / slope),
               "nonmonotonic_steps": int(np.sum(steps <= 0)),
               "inl_max_lsb": float(np.max(np.abs(inl))),
               "dnl_max_lsb": float(np.max(np.abs(dnl))),
               "codes_measured": int(codes.size),
               "lsb_ps": float(slope * 1e12),
               "wrap_step_lsb": float(steps[0] / slope),
               "codes_per_period_fit": float(0.25 * t_ref_s / fit_slope),
               "inl_fit_max_lsb": float(np.max(np.abs((lead - (fit_intercept + fit_slope * codes)) / fit_slope)))}
    return figures, inl, dnl


def _usage(text):
    """ngspice's own counts from a log's rusage lines (rotator_deck with rusage=True)."""
    keys = {"analysis_s": r"Total analysis time \(seconds\) = ([\d.eE+-]+)", "tran_s": r"Transient analysis time = ([\d.eE+-]+)",
            "points": r"Transient timepoints = (\d+)", "iterations": r"Transient iterations = (\d+)",
            "rejected": r"Rejected timepoints = (\d+)", "load_s": r"Matrix load time = ([\d.eE+-]+)"}
    found = {}
    for key, pattern in keys.items():
        match = re.search(pattern, text)
        if match is None:
            raise sr.BenchError(f"the log lacks ngspice's rusage line for {key}")
        found[key] = float(match[1])
    return found


def _children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _say(text):
    print(text, file=sys.stderr, flush=True)


def measure_chunk(run, vctl_v, codes, index, settle, t_step_s, slope_hold=SLOPE_HOLD, lead_periods=LEAD_PERIODS,
                  resettle=RESETTLE, rehold=REHOLD):
    """One chunk's zeros as the reference's mid-edge lag after c0 (modulo a quarter period) and
    after I (modulo a period), with ngspice's counts of its two decks."""
    tag = f"_k{index}"
    found = rotator.zero_phases(run, vctl_v, codes, tag=tag, settle=settle, t_step_s=t_step_s, rusage=True,
                                slope_hold=slope_hold, lead_periods=lead_periods, resettle=resettle,
                                rehold=rehold)
    mid = np.asarray(found["zero_s"]) + rotator.ROT_EDGE_S / 2
    after_c0 = (mid - found["c0_phase_s"]) % (T_REF_S / 4)
    after_i = (mid - found["i1_phase_s"]) % T_REF_S
    usage = {name: _usage((run.folder / f"{name}.log").read_text(errors="replace"))
             for name in (f"rot_probe{tag}", f"rot_codes{tag}")}
    return {"codes": list(codes), "after_c0_s": after_c0.tolist(), "after_i_s": after_i.tolist(),
            "slope_c_per_s": found["slope_c_per_s"], "usage": usage}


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
    if not args.dev and min(JOBS_SIGNOFF, CHUNKS) > 1:
        sr.yield_to_serial_benches()      # several ngspice at once: behind the one-process benches
    # (with one chunk this bench is a one-process bench itself, and keeps its priority)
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
        futures = [pool.submit(measure_chunk, run, vctl_v, chunk, k, args.settle, args.t_step, args.slope_hold, args.lead,
                               args.resettle) for k, chunk in enumerate(chunks)]
        results = [f.result() for f in futures]
    cpu["chunks_s"] = _children_cpu_s() - before
    cpu["total_s"] = _children_cpu_s() - start
    after_c0, after_i, seams = one_point_zeros(results)
    lead = rotator.unwrap_lead(codes, [after_c0[c] for c in codes], T_REF_S)
    offsets = [wrap(after_i[c] - (0.25 + c / 256) * T_REF_S, T_REF_S) for c in codes]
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
    figures["seam_max_lsb"] = (max(abs(s["two_point_minus_one_point_s"]) for s in seams) / (figures["lsb_ps"] * 1e-12)
                               if seams else float("nan"))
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
