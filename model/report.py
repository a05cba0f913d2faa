"""The model's figures for the benches and the datasheet: figures(blocks) -> dict.

Keys (units in the names): jtran_bandwidth_mhz, jtran_peaking_db (the jitter transfer at
0.1 UIpp, model/cdr.py, the worst over -100, 0 and +100 ppm; the peaking golden-section
searched to its maximum, jtran_peak_mhz where it lies), ber1e12_voltage_margin_mv,
ber1e12_timing_margin_ui (estimates, model/budget.py, each term with its source),
jtol_500khz_uipp (model/cdr.py jitter_tolerance at the budget's 1e-12: criterion "window", no
sampling instant outside the budget's timing window, the budget's random jitter and noise drawn;
the least over five seeds of each seed's least over the offsets) with jtol_500khz_median_uipp,
jtol_500khz_errorfree_uipp and jtol_500khz_errorfree_median_uipp (the check beside it: criterion
"errors", no wrong decision in 64,000 symbols a run, about a 1e-5 view, the same seeds),
timing_window_low_ps and timing_window_high_ps (both 0 when the eye leaves no window), the
budget's terms (budget_<term> figures, BUDGET_FIGURES), and for the datasheet: pda_inner_height_mv,
pda_inner_width_ui, pll_bandwidth_mhz, pll_peaking_db, the PLL step cross-check (the model's
overshoot and settling beside the transistor record's, pll_step_rms_difference_ps the rms of their
phase errors' difference, pll_step_settle_error_pct; bench model prints these), the CDR gains
used, budget_rows (part, parameter, value, unit, kind, source) and jtran_points (f_hz, gain_db).
BENCH_FIGURES: the names bench model prints of these.

Run: .venv/bin/python -m model.report BLOCKS.json   prints 'name = value' a line (the benches'
form) and the budget table; exit code 1 with a message when the record is bad.
"""

import argparse
import dataclasses
import math
import sys

from model import budget as budget_mod
from model import cdr
from model.blocks import load, validate
from model.pulse import Pulse, inner_eye_height_v, pda_figures, samples_at, sampling_margin_v

JTRAN_AMPLITUDE_UIPP = 0.1          # specification: jitter transfer at 0.1 UIpp
JTOL_F_HZ = 500e3                   # specification: jitter tolerance at 500 kHz
PPMS = (-100.0, 0.0, 100.0)         # reference offsets run (specification: within +-100 ppm)


# the budget's terms as figures: name -> (term of model/budget.py, scale to the unit in the name)
BUDGET_FIGURES = {
    "budget_ctle_nonlinearity_mv": ("CTLE nonlinearity (the fit's largest residual)", 1e3),
    "budget_front_end_noise_mvrms": ("front-end noise", 1e3),
    "budget_slicer_noise_mvrms": ("slicer noise", 1e3),
    "budget_voltage_noise_mvrms": ("voltage noise (front end and slicer in quadrature)", 1e3),
    "budget_trim_residual_mv": ("trim residual (the majority's noise at Q)", 1e3),
    "budget_ring_jitter_psrms": ("ring random jitter", 1e12),
    "budget_supply_jitter_psrms": ("supply noise into phase", 1e12),
    "budget_vctl_ripple_ps": ("vctl ripple into phase", 1e12),
    "budget_supply_ripple_ps": ("supply ripple into phase", 1e12),
    "budget_rotator_inl_ps": ("rotator INL", 1e12),
    "budget_rotator_dnl_ps": ("rotator DNL", 1e12),
    "budget_cdr_dither_ps": ("CDR dither (proportional step, at least a code, over the latency)", 1e12),
}
# the figures bench model prints (benches/lane.py), in this order
BENCH_FIGURES = ("jtran_bandwidth_mhz", "jtran_peaking_db", "jtran_peak_mhz", "ber1e12_voltage_margin_mv",
                 "ber1e12_timing_margin_ui", "jtol_500khz_uipp", "jtol_500khz_median_uipp",
                 "jtol_500khz_errorfree_uipp", "jtol_500khz_errorfree_median_uipp", "timing_window_low_ps",
                 "timing_window_high_ps", "budget_available_v_mv", "budget_available_t_ui",
                 "budget_required_opening_mv", "pll_step_overshoot_model_ps", "pll_step_overshoot_measured_ps",
                 "pll_step_settle_model_ns", "pll_step_settle_measured_ns", "pll_step_rms_difference_ps",
                 "pll_step_settle_error_pct") + tuple(BUDGET_FIGURES)


def figures(blocks, gains=cdr.CdrGains(), assumptions=budget_mod.Assumptions(), jtran_count=16, seed=1,
            ppms=PPMS, jtol_seeds=cdr.JTOL_SEEDS, require_measured=True, table_path=None):
    """All the model's figures for one blocks record (about half a CPU minute on a measured
    record: the time-domain runs go in batches, model/cdr.py simulate_runs).

    The jitter transfer and tolerance are run at each reference offset of `ppms` (the
    specification's +-100 ppm and none: the offset changes the bang-bang loop, whose code then
    slews at unequal rates up and down); the figures are the worst: the largest bandwidth (the
    nearer the 10 MHz limit; the least is jtran_bandwidth_min_mhz), the largest peaking, the
    least tolerance. The per-offset values are in jtran_by_ppm and jtol_by_ppm (the least over
    the seeds at each offset). require_measured: the budget's measured terms must be in the record
    (bench model's; model/budget.py). table_path: where the budget's table with each term's source
    is written (Markdown, budget.format_table), when given."""
    validate(blocks)
    ppms = tuple(float(p) for p in ppms)
    by_ppm = cdr.jitter_transfer_by_ppm(blocks, gains, amplitude_uipp=JTRAN_AMPLITUDE_UIPP,
                                        f_hz=cdr.jitter_frequencies_hz(jtran_count), ppms=ppms, seed=seed)
    ass = dataclasses.replace(assumptions, gains=gains)
    b = budget_mod.budget(blocks, ass, require_measured)
    jtol = cdr.jitter_tolerance(blocks, f_hz=JTOL_F_HZ, gains=gains, ppms=ppms, seeds=jtol_seeds,
                                assumptions=ass, require_measured=require_measured)
    jtol_window = cdr.jitter_tolerance(blocks, f_hz=JTOL_F_HZ, gains=gains, ppms=ppms, seeds=jtol_seeds,
                                       criterion="window", assumptions=ass, require_measured=require_measured)
    widest = max(by_ppm, key=lambda p: by_ppm[p]["bandwidth_hz"])
    f, g, bw = by_ppm[widest]["f_hz"], by_ppm[widest]["gain_db"], by_ppm[widest]["bandwidth_hz"]
    peakiest = max(by_ppm, key=lambda p: by_ppm[p]["peaking_db"])
    pk = by_ppm[peakiest]["peaking_db"]
    window = jtol_window["window_s"]
    if table_path is not None:
        with open(table_path, "w") as out:
            out.write(f"# The budget (model/budget.py) at {blocks.get('corner', '?')}, boost code "
                      f"{blocks['front_end'].get('boost_code', '?')}, vote bias {gains.vote_bias}\n\n")
            out.write(budget_mod.format_table(b))
            out.write("\n" + "\n".join(budget_mod.format_estimates(b)) + "\n")
    pda = pda_figures(Pulse(blocks))
    pll_bw, pll_pk = cdr.pll_bandwidth(blocks)
    step = cdr.pll_step_check(blocks)
    if not step["settle_measured_s"] > 0:
        raise ValueError(f"the PLL step record settles at {step['settle_measured_s']} s: no settling error can be formed")
    rows = [("voltage",) + r for r in b["voltage_rows"]] + [("timing",) + r for r in b["timing_rows"]]
    return {
        "jtran_bandwidth_mhz": bw / 1e6,
        "jtran_bandwidth_min_mhz": min(v["bandwidth_hz"] for v in by_ppm.values()) / 1e6,
        "jtran_peaking_db": pk,
        "jtran_peak_mhz": by_ppm[peakiest]["peak_hz"] / 1e6,
        "ber1e12_voltage_margin_mv": b["ber1e12_voltage_margin_mv"],
        "ber1e12_timing_margin_ui": float(b["ber1e12_timing_margin_ui"]),
        "jtol_500khz_uipp": jtol_window["least"],
        "jtol_500khz_median_uipp": jtol_window["median"],
        "jtol_500khz_errorfree_uipp": jtol["least"],
        "jtol_500khz_errorfree_median_uipp": jtol["median"],
        "budget_available_v_mv": b["voltage_rows"][0][1],
        "budget_available_t_ui": b["timing_rows"][0][1],
        "budget_required_opening_mv": b["required_opening_v"] * 1e3,
        **{name: b["terms"][term][0] * scale if term in b["terms"] else math.nan
           for name, (term, scale) in BUDGET_FIGURES.items()},
        "jtol_rj_rms_ps": jtol["rj_rms_s"] * 1e12,
        "jtol_noise_mvrms": jtol["noise_vrms"] * 1e3,
        "jtol_symbols_a_run": float(jtol["symbols"]),
        "timing_window_low_ps": float(window[0]) * 1e12 if window is not None else 0.0,
        "timing_window_high_ps": float(window[1]) * 1e12 if window is not None else 0.0,
        "log10_ber_voltage_estimate": b["log10_ber_voltage_estimate"],
        "log10_ber_timing_estimate": b["log10_ber_timing_estimate"],
        "pda_inner_height_mv": pda["inner_height_v"] * 1e3,
        "pda_inner_width_ui": float(pda["inner_width_ui"]),
        "pll_bandwidth_mhz": pll_bw / 1e6,
        "pll_peaking_db": pll_pk,
        "pll_step_overshoot_model_ps": step["overshoot_model_s"] * 1e12,
        "pll_step_overshoot_measured_ps": step["overshoot_measured_s"] * 1e12,
        "pll_step_settle_model_ns": step["settle_model_s"] * 1e9,
        "pll_step_settle_measured_ns": step["settle_measured_s"] * 1e9,
        # the step's agreement: the rms of model less transistors over the record's times, and the
        # settling time's error in percent of the transistors' (model/loop.py pll_step_check)
        "pll_step_rms_difference_ps": step["rms_difference_s"] * 1e12,
        "pll_step_settle_error_pct": 100 * (step["settle_model_s"] - step["settle_measured_s"]) / step["settle_measured_s"],
        "kvco_ghz_per_v": b["kvco_hz_per_v"] / 1e9,
        "cdr_gains": dataclasses.asdict(gains),
        "assumptions": {k: v for k, v in dataclasses.asdict(b["assumptions"]).items() if k != "gains"},
        "estimates": budget_mod.format_estimates(b),
        "budget_rows": rows,
        "jtran_points": list(zip([float(x) for x in f], [float(x) for x in g])),
        "jtran_points_ppm": widest,
        "jtran_by_ppm": {p: {"bandwidth_mhz": v["bandwidth_hz"] / 1e6, "peaking_db": v["peaking_db"],
                             "peak_mhz": v["peak_hz"] / 1e6} for p, v in by_ppm.items()},
        "jtol_by_ppm": {p: float(jtol_window["uipp"][:, k].min()) for k, p in enumerate(ppms)},
        "jtol_by_seed": {s_: float(v) for s_, v in zip(jtol_seeds, jtol_window["per_seed"])},
        "jtol_errorfree_by_ppm": {p: float(jtol["uipp"][:, k].min()) for k, p in enumerate(ppms)},
        "jtol_errorfree_by_seed": {s_: float(v) for s_, v in zip(jtol_seeds, jtol["per_seed"])},
    }


def compare_with_lane(blocks, symbols_sent, compared, t_sample_s, thresholds_v,
                      lane_eye_height_v=None, lane_margin_v=None):
    """The model on the lane's own symbols and sampling instants (specification: model and
    transistors agree within 20 % on inner eye height and sampling margin).

    symbols_sent: every level the lane's transmitter sent, from its first (t = 0 at its
    mid-edge); compared: the indices of the compared symbols; t_sample_s: their sampling
    instants (s after the launch of symbols_sent[0]); thresholds_v: (3,) or (len(compared), 3),
    the programmed thresholds referred to the slicer input. Returns the model's inner eye height
    and sampling margin (model/pulse.py definitions) and, when the lane's figures are given, the
    errors in percent of the lane's figure."""
    pulse = Pulse(blocks)
    levels = [symbols_sent[n] for n in compared]
    v = samples_at(pulse, symbols_sent, t_sample_s)
    height, eyes = inner_eye_height_v(levels, v)
    margin, worst = sampling_margin_v(levels, v, thresholds_v)
    out = {"eye_height_model_v": height, "eyes_model_v": eyes, "sampling_margin_model_v": margin,
           "worst_symbol": int(compared[worst])}
    if lane_eye_height_v is not None:
        if lane_eye_height_v == 0:
            raise ValueError("the lane's eye height is zero: no percentage can be formed")
        out["eye_height_model_error_pct"] = 100 * abs(height - lane_eye_height_v) / abs(lane_eye_height_v)
    if lane_margin_v is not None:
        if lane_margin_v == 0:
            raise ValueError("the lane's sampling margin is zero: no percentage can be formed")
        out["sampling_margin_model_error_pct"] = 100 * abs(margin - lane_margin_v) / abs(lane_margin_v)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("blocks")
    parser.add_argument("--allow-assumed", action="store_true",
                        help="a record without the budget's measured terms: their assumptions, printed as assumed")
    args = parser.parse_args(argv)
    try:
        figs = figures(load(args.blocks), require_measured=not args.allow_assumed)
    except ValueError as error:
        print(f"model.report: {error}", file=sys.stderr)
        return 1
    for key, value in figs.items():
        if isinstance(value, float):
            print(f"{key} = {value:.6g}")
    for line in figs["estimates"]:
        print("# " + line)
    print("# gains: " + ", ".join(f"{k} {v}" for k, v in figs["cdr_gains"].items()))
    for ppm, v in figs["jtran_by_ppm"].items():
        print(f"# ppm {ppm:+g}: jitter-transfer bandwidth {v['bandwidth_mhz']:.3f} MHz, peaking "
              f"{v['peaking_db']:.2f} dB at {v['peak_mhz']:.2f} MHz, jitter tolerance at 500 kHz "
              f"{figs['jtol_by_ppm'][ppm]:.3f} UIpp at 1e-12 (the timing window, least over the seeds), "
              f"{figs['jtol_errorfree_by_ppm'][ppm]:.3f} UIpp error-free")
    print("# jitter tolerance at 500 kHz at 1e-12 by seed (least over the offsets): "
          + ", ".join(f"seed {k} {v:.3f} UIpp" for k, v in figs["jtol_by_seed"].items()))
    print("# budget: part | parameter | value | unit | kind | note")
    for row in figs["budget_rows"]:
        print("# " + " | ".join(f"{x:.4g}" if isinstance(x, float) else str(x) for x in row))
    return 0


if __name__ == "__main__":
    sys.exit(main())
