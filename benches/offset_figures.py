"""Bench slicer_offset's figures from the seeds' thresholds, zero codes and the model's outer
distances (the names and their meaning: benches/slicer_offset.py's docstring, "Prints")."""

import numpy as np

from benches.mismatch import SLICERS
from benches.offset_decks import CODE_BITS, ZERO_CODE


LSB_FIT_CODES = 16              # zero codes this far from 128 give the DAC step (trim_disagreement)

OUTER_SLICERS = {0: "low", 2: "high", 4: "low", 6: "high"}   # k = 4 ph + s: s = 0 the low, 2 the high data slicer
SPARE_AIM_CODES = 8             # the outer thresholds' reach: the aim for outer_codes_spare_min (a printed figure, no locked row)
DAC_TOP_CODE = 2 ** CODE_BITS - 1


def resolution_mv(tables, names):
    """The coarsest resolution, mV, of the passes `names` (and of their wide searches) over the
    seeds' {pass: resolution V} tables."""
    used = [value for table in tables for key, value in table.items()
            if key.removesuffix("wide").removesuffix("_full") in names]
    if not used:
        raise ValueError(f"no pass {names} was run")
    return 1e3 * max(used)


def offset_figures(b0_mv, b1_mv, a0_mv, a1_mv, ctle_mv, cal_minus_data_mv, fails, tags):
    """The printed figures from per-seed tables (mV): b0, b1, a0, a1 {tag: 8 offsets after a
    previous 0 / 1, before / after trim}, ctle {tag: data-mode CTLE offset}, cal_minus_data
    {tag: value}, fails {tag: 8 bits}. worst_seed_index: the index in tags of after_trim_max_mv."""
    if not tags:
        raise ValueError("no seed measured")
    tables = {"b0": b0_mv, "b1": b1_mv, "a0": a0_mv, "a1": a1_mv, "fails": fails}
    for name, table in tables.items():
        for tag in tags:
            if tag not in table or len(table[tag]) != SLICERS:
                raise ValueError(f"{name}: seed {tag} lacks its {SLICERS} values")
    for name, table in (("ctle", ctle_mv), ("cal_minus_data", cal_minus_data_mv)):
        missing = [tag for tag in tags if tag not in table]
        if missing:
            raise ValueError(f"{name}: seeds {missing} missing")
    b0, b1, a0, a1 = (np.array([table[tag] for tag in tags], float) for table in (b0_mv, b1_mv, a0_mv, a1_mv))
    if not all(np.all(np.isfinite(x)) for x in (b0, b1, a0, a1)):
        raise ValueError("an offset is not a finite number")
    before_worst = np.maximum(np.abs(b0), np.abs(b1))
    after_worst = np.maximum(np.abs(a0), np.abs(a1))
    before_mid, after_mid = (b0 + b1) / 2, (a0 + a1) / 2
    hysteresis = np.concatenate([(b1 - b0).ravel(), (a1 - a0).ravel()])

    def sigma(x):
        return float(np.std(x, ddof=1)) if x.size > 1 else 0.0
    return {
        "before_trim_max_mv": float(before_worst.max()),
        "after_trim_max_mv": float(after_worst.max()),
        "samples": len(tags),
        "before_trim_sigma_mv": sigma(before_mid),
        "after_trim_sigma_mv": sigma(after_mid),
        "before_trim_mid_max_mv": float(np.abs(before_mid).max()),
        "after_trim_mid_max_mv": float(np.abs(after_mid).max()),
        "hysteresis_max_mv": float(hysteresis.max()),
        "hysteresis_min_mv": float(hysteresis.min()),
        "ctle_offset_max_mv": float(max(abs(ctle_mv[tag]) for tag in tags)),
        "ctle_cal_data_diff_max_mv": float(max(abs(cal_minus_data_mv[tag]) for tag in tags)),
        "trim_fail_bits": int(sum(int(bit) for tag in tags for bit in fails[tag])),
        "worst_seed_index": int(np.argmax(after_worst.max(axis=1))),
    }


def trim_disagreement(b0_mv, a0_mv, zero, cal_minus_data_mv, fails, tags):
    """(lsb_mv, disagreement_mv): the DAC's step at the slicer input, the median over slicers of
    (b0 - a0) / (128 - zero) (offsets after a 0 before and after trim; slicers at least
    LSB_FIT_CODES codes from 128), and how far an after-trim offset a0 lies, at most, outside the
    interval that the trim decks' decisions put it in: the RTL keeps the largest code that decides
    1 after a 0, so a0 lies in [cal - data - lsb, cal - data) (slicers with a fail bit left out)."""
    steps = [(b0_mv[tag][k] - a0_mv[tag][k]) / (ZERO_CODE - zero[tag][k]) for tag in tags for k in range(SLICERS)
             if abs(ZERO_CODE - zero[tag][k]) >= LSB_FIT_CODES and not fails[tag][k]]
    if not steps:
        raise ValueError(f"no slicer's zero code lies {LSB_FIT_CODES} codes or more from {ZERO_CODE}: no DAC step")
    lsb = float(np.median(steps))
    worst = 0.0
    for tag in tags:
        d = cal_minus_data_mv[tag]
        for k in range(SLICERS):
            if not fails[tag][k]:
                worst = max(worst, a0_mv[tag][k] - d, d - lsb - a0_mv[tag][k])
    return lsb, worst


def slicer_dac_figures(t0_v, t1_v, tags):
    """The slicers' and DACs' own offsets before trim, without the CTLE's: the units' thresholds
    at code 128 themselves (after a previous 0 / 1, V, {tag: 8}), since the bench's before-trim
    offset is threshold - CTLE data-mode output offset. Returns slicer_dac_offset_max_mv (largest
    |T| of both states) and slicer_dac_offset_sigma_mv (standard deviation of (T0 + T1) / 2)."""
    if not tags:
        raise ValueError("no seed measured")
    for name, table in (("t0", t0_v), ("t1", t1_v)):
        for tag in tags:
            if tag not in table or len(table[tag]) != SLICERS:
                raise ValueError(f"{name}: seed {tag} lacks its {SLICERS} thresholds")
    t0, t1 = (1e3 * np.array([table[tag] for tag in tags], float) for table in (t0_v, t1_v))
    if not (np.all(np.isfinite(t0)) and np.all(np.isfinite(t1))):
        raise ValueError("a threshold is not a finite number")
    mid = (t0 + t1) / 2
    return {"slicer_dac_offset_max_mv": float(np.maximum(np.abs(t0), np.abs(t1)).max()),
            "slicer_dac_offset_sigma_mv": float(np.std(mid, ddof=1)) if mid.size > 1 else 0.0}


# ----------------------------------------------------------------------------- the outer thresholds' reach
def outer_distances(thr_code, zero_codes):
    """{k: d_k} for the outer slicers (OUTER_SLICERS): d_k = thr_code_k - zero_code_k, in codes, of
    one training of the logic on the model (its centred thresholds and its own trim's zero codes).
    A low slicer's d must be negative, a high one's positive (else the training put it on the wrong
    side of zero: a ValueError)."""
    for name, codes in (("thr_code", thr_code), ("zero_codes", zero_codes)):
        if len(codes) != SLICERS or not all(isinstance(c, (int, np.integer)) and not isinstance(c, bool)
                                            and 0 <= c <= DAC_TOP_CODE for c in codes):
            raise ValueError(f"{name} must be {SLICERS} codes 0 ... {DAC_TOP_CODE}, not {codes!r}")
    distance = {}
    for k, side in OUTER_SLICERS.items():
        d = int(thr_code[k]) - int(zero_codes[k])
        if (side == "low" and d >= 0) or (side == "high" and d <= 0):
            raise ValueError(f"the {side} slicer {k}'s threshold {thr_code[k]} lies on the wrong side of its zero "
                             f"code {zero_codes[k]}")
        distance[k] = d
    return distance


def outer_spare(zero, distance, tags):
    """The codes left beyond each seed's outer thresholds. For seed s and outer slicer k the
    threshold code is c = zero_k(s) + d_k (zero_k(s): the transistor trim's zero code, d_k: the
    model's distance, outer_distances); the spare of a low threshold (below zero) is the codes
    under it, c - 0, of a high one c' = 255 - c; negative: the threshold needs a code beyond the
    DAC. Returns the figures (least spare overall, of the low and of the high thresholds, the
    count of seed-slicer pairs under SPARE_AIM_CODES, the least and largest |d_k|, the seed index
    in tags of the least spare) and {tag: {k: spare}}."""
    if not tags:
        raise ValueError("no seed measured")
    if set(distance) != set(OUTER_SLICERS):
        raise ValueError(f"distance needs the outer slicers {sorted(OUTER_SLICERS)}, not {sorted(distance)}")
    spare = {}
    for tag in tags:
        codes = zero.get(tag)
        if codes is None or len(codes) != SLICERS:
            raise ValueError(f"seed {tag} lacks its {SLICERS} zero codes")
        spare[tag] = {}
        for k, side in OUTER_SLICERS.items():
            code = int(codes[k]) + int(distance[k])
            spare[tag][k] = code if side == "low" else DAC_TOP_CODE - code
    by_side = {side: [spare[tag][k] for tag in tags for k, s in OUTER_SLICERS.items() if s == side] for side in ("low", "high")}
    least = [min(spare[tag].values()) for tag in tags]
    figures = {"outer_codes_spare_min": min(least),
               "outer_codes_spare_low_min": min(by_side["low"]),
               "outer_codes_spare_high_min": min(by_side["high"]),
               "outer_spare_below_8": sum(value < SPARE_AIM_CODES for tag in tags for value in spare[tag].values()),
               "outer_distance_codes_min": min(abs(d) for d in distance.values()),
               "outer_distance_codes_max": max(abs(d) for d in distance.values()),
               "outer_spare_worst_index": int(np.argmin(least))}
    return figures, spare
