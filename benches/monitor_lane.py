"""The eye monitor on the transistor lane (bench lane, benches/lane_deck.py): its code for a lane
run, and its decisions against those that the lane's own sampled levels give.

The monitor (circuits/rx_lane.sp: Xmdac, Xmsl, Xmdmx) is a ninth slicer on phase A's data clock c0
at the lane's slicer inputs sp/sn, with its own thr_dac on tm_0 .. tm_7 and its own demux12 (dm0
dm1, read like phase A's din). The logic counts its disagreements with the data slicer of the eye
that its threshold stands in; on the lane the monitor's code is tied for the whole run, so one run
visits one code, and each lane (corner, channel, noise, die) visits the code that its training
gives.

The code (monitor_code_for), from the training's registers alone (its THR codes, before the run;
no sent symbol and no result of the run): phase A's middle and high thresholds m and h stand at
the middle of their eyes, so h - m is the level spacing D in codes and the +1/3 level's nominal
code is m + D/2. The monitor stands D/16 above it, inside the spread of the +1/3 level's sampled
values: most +1/3 symbols lie below the monitor's threshold and above A-middle's (they disagree
with A-middle), the rest above both (they agree), so the count is neither 0 nor every +1/3
symbol. The compared data slicer is A-middle (slicer 1), the eye the monitor stands in.

The prediction (monitor_figures), symbol for symbol over the lane's compared phase-A symbols: x_n,
the CTLE's output v(sp) - v(sn) at the symbol's own sampling instant (its c0 edge plus the
slicer's aperture, as bench lane forms the eyes), against the monitor's threshold
    th_m = thr_offset_v + (code_m - 128) thr_v_per_code - offset_m
and the data slicer's (the same law with its own code and offset, as bench lane forms it):
    predicted disagreement_n = (x_n > th_m) xor (x_n > th_d).
offset_m is 0 on the nominal lane (no mismatch). On a mismatched die the monitor's slicer and DAC
carry their own draws, which no trim measures, so a die's prediction takes 0 for it and its
mismatches measure that untrimmed offset, not the lane.

A level within the threshold's own uncertainty of th_m or th_d is not predictable: the guard
band of symbol n is
    g_n = dv_thr + r_fit + |dx/dt|_n dt_ap
where dv_thr is the slicer record's threshold resolution (benches/blocks/slicer.py: 2 THR_SPAN_V /
2^THR_STEPS), r_fit the largest residual of its threshold line (blocks_detail.json), and dt_ap the
aperture's bisection step (2 APERTURE_SPAN_S / 2^APERTURE_STEPS) times the slope of x at the
instant. The code is chosen before the run, so it cannot keep every level out of the guard bands:
the symbols whose level lies inside one are counted apart (monitor_guard_symbols; their
disagreements, measured and predicted by the sign of x_n - th, stay in the two counts, and those
where the two differ are monitor_guard_mismatches), and monitor_symbol_mismatches counts the
symbols outside every guard band where the monitor's decision differs from the prediction, with a
symbol whose monitor or data decision was not caught among them (0 wanted). The least distance of
any level from th_m (monitor_level_distance_min_mv) stands beside them.
"""

import json
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE / "blocks"))

import spice_run  # noqa: E402
import wave  # noqa: E402
import slicer as slicer_block  # noqa: E402   (the slicer record's measurement steps)

MONITOR_SLICER = 1            # the data slicer compared with (thr_code order: A-middle)
MONITOR_DEMUX = ("A", "dm0", "dm1")   # the monitor's phase and demux12 outputs (circuits/rx_lane.sp)
SLOPE_STEP_S = 0.5e-12        # half the span of the difference that gives dx/dt at an instant


def monitor_code_for(thr_codes):
    """The monitor's code for a lane run: m + D/2 + D/16 (rounded) with m, h phase A's middle and
    high codes of the training's registers and D = h - m (see the module's docstring)."""
    middle, high = int(thr_codes[MONITOR_SLICER]), int(thr_codes[MONITOR_SLICER + 1])
    spacing = high - middle
    if spacing <= 0:
        raise spice_run.BenchError(f"the training's A-high code {high} is not above A-middle's {middle}")
    return min(255, middle + (9 * spacing + 8) // 16)


def guard_terms_v(blocks_detail_path):
    """(dv_thr + r_fit in V, dt_ap in s): the guard band's terms from the slicer record's
    measurement (see the module's docstring); BenchError when the record lacks the residual."""
    try:
        residual = float(json.loads(pathlib.Path(blocks_detail_path).read_text())["slicer"]["fit_residual_max_v"])
    except (OSError, ValueError, KeyError) as error:
        raise spice_run.BenchError(f"{blocks_detail_path}: no slicer fit_residual_max_v ({error!r})") from None
    resolution_v = 2 * slicer_block.THR_SPAN_V / 2 ** slicer_block.THR_STEPS
    aperture_step_s = 2 * slicer_block.APERTURE_SPAN_S / 2 ** slicer_block.APERTURE_STEPS
    return resolution_v + residual, aperture_step_s


def threshold_v(slicer, code, offset_v=0.0):
    """A slicer's threshold at the lane's slicer input (the bench's law, Lane.data_figures)."""
    return slicer["thr_offset_v"] + (int(code) - 128) * slicer["thr_v_per_code"] - offset_v


def monitor_figures(t, v_diff, compared, instants, phases, data_bits, monitor_bits, slicer, code, data_code,
                    data_offset_v, guard_v, aperture_step_s, monitor_offset_v=0.0):
    """The monitor's figures over the compared symbols of its phase.
    compared: symbol numbers; instants: their sampling instants (s, NaN where the data decision
    was not caught); phases: their phase; data_bits {n: the data slicer's bit}, monitor_bits {n:
    the monitor's bit}; slicer: the blocks record's slicer; code, data_code: the monitor's and the
    data slicer's codes; data_offset_v: the data slicer's offset (the lane's offsets_v);
    guard_v, aperture_step_s: guard_terms_v."""
    phase = MONITOR_DEMUX[0]
    th_m = threshold_v(slicer, code, monitor_offset_v)
    th_d = threshold_v(slicer, data_code, data_offset_v)
    measured = predicted = mismatches = missing = guarded = guard_mismatches = checked = 0
    distance_min_v = np.inf
    for n, instant, owner in zip(compared, instants, phases):
        if owner != phase:
            continue
        checked += 1
        got_m, got_d = monitor_bits.get(n), data_bits.get(n)
        if not np.isfinite(instant) or got_m is None or got_d is None:
            missing += 1
            mismatches += 1
            continue
        x = float(wave.sample(t, v_diff, instant))
        slope = abs(float(wave.sample(t, v_diff, instant + SLOPE_STEP_S) - wave.sample(t, v_diff, instant - SLOPE_STEP_S))
                    / (2 * SLOPE_STEP_S))
        guard = guard_v + slope * aperture_step_s
        distance_min_v = min(distance_min_v, abs(x - th_m))
        inside = abs(x - th_m) < guard or abs(x - th_d) < guard
        want = int(x > th_m) != int(x > th_d)
        got = got_m != got_d
        measured += got
        predicted += want
        guarded += inside
        guard_mismatches += inside and got != want
        mismatches += not inside and got != want
    if checked == 0:
        raise spice_run.BenchError(f"the compared symbols hold no phase-{phase} symbol: no monitor figures")
    return {"monitor_code": int(code), "monitor_slicer": MONITOR_SLICER, "monitor_threshold_mv": th_m * 1e3,
            "monitor_symbols": checked, "monitor_disagreements": measured,
            "monitor_predicted_disagreements": predicted, "monitor_symbol_mismatches": mismatches,
            "monitor_missing": missing, "monitor_guard_symbols": guarded, "monitor_guard_mismatches": guard_mismatches,
            "monitor_guard_base_mv": guard_v * 1e3,
            "monitor_level_distance_min_mv": float(distance_min_v) * 1e3 if np.isfinite(distance_min_v) else -1000.0}
