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
values: some +1/3 symbols lie below the monitor's threshold and above A-middle's (they disagree
with A-middle), the rest above both (they agree), so the count is neither 0 nor every +1/3
symbol (6, 12 and 12 disagreements in the 65 compared phase-A symbols at tt, ss and ff: design
runs build/dev/m_lane_tt, build/dev/m_lane_ss, build/dev/mon_short_ff of 2026-12-23). The
compared data slicer is A-middle (slicer 1), the eye the monitor stands in.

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
    g_n = dv_thr + r_fit + |th_alone - th_m| + |th_shared - th_alone| + |dx/dt|_n dt_ap
where dv_thr is the slicer record's threshold resolution (benches/blocks/slicer.py: 2 THR_SPAN_V /
2^THR_STEPS), r_fit the largest residual of its threshold line (blocks_detail.json), dt_ap the
aperture's bisection step (2 APERTURE_SPAN_S / 2^APERTURE_STEPS) times the slope of x at the
instant, and th_alone, th_shared the monitor's threshold at its own code measured before the lane
run (kick_thresholds_v), alone as the slicer record measures a threshold and on one input shared
with phase A's three data slicers at their trained codes: the neighbours' kick on the shared input
moves a slicer's threshold near their own decisions. The shared deck takes the slicer record's
500 ohm a side for the CTLE's output, a stand-in with no capacitance on the input nodes to absorb
the kick, so the shift it gives is a bound, not a prediction: on the tt lane of the CI run's state
the monitor at code 166 decided as a threshold at or below 79.6 mV where the law gives 81.6 mV,
alone 81.8 and shared 89.2 mV on that deck (design runs build/dev/mon_short_tt, build/dev/kick/tt
of 2026-12-23). The code is chosen before the run, so it cannot keep every level out of the guard bands:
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


KICK_SPAN_V = 0.040            # the shared deck's bisection: this either side of th_alone
KICK_STEPS = 11                # 2 x 40 mV / 2^11 = 0.04 mV


def kick_thresholds_v(run, cm_v, thr_codes, code):
    """(th_alone, th_shared) in V: the monitor's threshold at its code, alone (the slicer record's
    bisection, decks mon_alone_NN) and with phase A's three data slicers at thr_codes[0..2] on the
    same input pair (one 500 ohm a side from the DC sources, each slicer with its DAC and a
    demux12-like 1 fF + cwire load, all on one clk_buf: decks mon_shared_NN), input common mode
    cm_v. BenchError when the shared threshold lies outside th_alone +- KICK_SPAN_V."""
    import common as blocks_common  # noqa: PLC0415
    alone = slicer_block.slicer_thresholds(run, cm_v, codes=(int(code),), name="mon_alone")[int(code)]
    codes = [int(c) for c in thr_codes[:3]] + [int(code)]

    def units(vin_v):
        lines = [f"Vip sp 0 {cm_v + vin_v / 2:.7f}", f"Vin sn 0 {cm_v - vin_v / 2:.7f}",
                 f"Rip sp inp {slicer_block.SOURCE_OHM:g}", f"Rin sn inn {slicer_block.SOURCE_OHM:g}"]
        for k, c in enumerate(codes):
            bits = " ".join("vdd" if b else "vss" for b in blocks_common.bits_of(c, 8))
            lines += [f"Xdac{k} {bits} thp{k} thn{k} nbias vdd vss thr_dac",
                      f"Xsl{k} inp inn thp{k} thn{k} clk q{k} qb{k} vdd vss slicer",
                      f"Cq{k} q{k} 0 {{1f+cwire}}", f"Cqb{k} qb{k} 0 {{1f+cwire}}"]
        return "\n".join(lines)

    low, high = alone - KICK_SPAN_V, alone + KICK_SPAN_V
    t_stop = 60e-12 + slicer_block.THR_READ_AFTER_S + 10e-12
    for step in range(KICK_STEPS):
        vin = (low + high) / 2
        data = slicer_block._run(run, f"mon_shared_{step:02d}", [units(vin)], t_stop, len(codes))
        edge = slicer_block._clock_edges(run, data, 1)[0]
        if slicer_block._decision(run, data, len(codes) - 1, edge + slicer_block.THR_READ_AFTER_S):
            high = vin
        else:
            low = vin
    resolution = 2 * KICK_SPAN_V / 2 ** KICK_STEPS
    if high >= alone + KICK_SPAN_V - resolution or low <= alone - KICK_SPAN_V + resolution:
        raise spice_run.BenchError(f"the monitor's shared threshold lies outside {alone * 1e3:.2f} +- "
                                   f"{KICK_SPAN_V * 1e3:.0f} mV; see {run.folder}")
    return float(alone), float((low + high) / 2)


def threshold_v(slicer, code, offset_v=0.0):
    """A slicer's threshold at the lane's slicer input (the bench's law, Lane.data_figures)."""
    return slicer["thr_offset_v"] + (int(code) - 128) * slicer["thr_v_per_code"] - offset_v


def monitor_figures(t, v_diff, compared, instants, phases, data_bits, monitor_bits, slicer, code, data_code,
                    data_offset_v, guard_v, aperture_step_s, monitor_offset_v=0.0, kick_v=None):
    """The monitor's figures over the compared symbols of its phase.
    compared: symbol numbers; instants: their sampling instants (s, NaN where the data decision
    was not caught); phases: their phase; data_bits {n: the data slicer's bit}, monitor_bits {n:
    the monitor's bit}; slicer: the blocks record's slicer; code, data_code: the monitor's and the
    data slicer's codes; data_offset_v: the data slicer's offset (the lane's offsets_v);
    guard_v, aperture_step_s: guard_terms_v; kick_v: (th_alone, th_shared) of kick_thresholds_v,
    whose two differences join the guard band (None: left out)."""
    phase = MONITOR_DEMUX[0]
    th_m = threshold_v(slicer, code, monitor_offset_v)
    kick_terms = {}
    if kick_v is not None:
        alone, shared = kick_v
        guard_v = guard_v + abs(alone - th_m) + abs(shared - alone)
        kick_terms = {"monitor_alone_mv": alone * 1e3, "monitor_shared_mv": shared * 1e3}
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
    if not np.isfinite(distance_min_v):
        raise spice_run.BenchError(f"none of the {checked} compared phase-{phase} symbols has both the monitor's and the "
                                   f"data slicer's decision caught: no monitor figures")
    return {"monitor_code": int(code), "monitor_slicer": MONITOR_SLICER, "monitor_threshold_mv": th_m * 1e3,
            "monitor_symbols": checked, "monitor_disagreements": measured,
            "monitor_predicted_disagreements": predicted, "monitor_symbol_mismatches": mismatches,
            "monitor_missing": missing, "monitor_guard_symbols": guarded, "monitor_guard_mismatches": guard_mismatches,
            "monitor_guard_base_mv": guard_v * 1e3, **kick_terms,
            "monitor_level_distance_min_mv": float(distance_min_v) * 1e3}
