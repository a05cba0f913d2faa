"""What the plant says the logic must find: the expected values of the bench's checks.

Each function reads the plant (model/plant.py, or the stand-in tb/plant_stub.py for the RTL's own
tests) and its blocks record, never the logic. Units in names; codes are threshold-DAC codes
(threshold = (code - 128) * thr_v_per_code + thr_offset_v, docs/model-interface.md) or rotator codes
(256 a reference period, 32 a UI).
"""

import copy
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[1]
CODES_PER_UI = 32.0
# band_search's count at the rate: CountRefCycles / 2 word clocks, an event every 4 (rtl/band_search.sv)
COUNT_TARGET_EVENTS = 128
CHECK_TARGET_EVENTS = 1024          # the frequency check's window (CheckRefCycles = 8192)


def blocks_for(kind, path, thr_offset_v=None):
    """The blocks record of a case (deep copy), with the case's modification applied."""
    if kind == "stub":
        from tb.plant_stub import stub_blocks  # noqa: PLC0415
        blocks = stub_blocks()
    elif kind == "model":
        if not path:
            raise ValueError("LOGIC_BLOCKS names no blocks.json for the model's plant")
        from model import blocks as model_blocks  # noqa: PLC0415
        blocks = copy.deepcopy(model_blocks.load(path))
    else:
        raise ValueError(f"plant kind {kind!r} is neither 'model' nor 'stub'")
    if thr_offset_v is not None:
        blocks["slicer"]["thr_offset_v"] = thr_offset_v
    return blocks


def slow_ring_scale(blocks, fraction=0.8):
    """Ring scale that puts the fastest band, at the top of the control range, at `fraction` of
    4 GHz: an oscillator that cannot reach the rate at any band or control voltage."""
    f_max = max(max(row) for row in blocks["ring"]["f_hz"])
    return fraction * 4e9 / f_max


def preset_v(blocks):
    return blocks["loop_filter"]["preset_v"]


def bands(blocks):
    return int(blocks["ring"]["bands"])


def band_expect(plant, blocks, ppm):
    """Nearest band to 4 x ref at the preset (lf_hold), and the bands the count cannot tell from it.

    The count resolves one event in COUNT_TARGET_EVENTS (a count's uncertainty is below one event):
    a neighbouring band whose error is within 2 / 128 of the target of the nearest band's error is
    accepted too.
    """
    f_ref_hz = 1e9 * (1.0 + ppm * 1e-6)
    target = 4.0 * f_ref_hz
    errs = [abs(plant.ring_hz(b, preset_v(blocks)) - target) for b in range(bands(blocks))]
    best = min(range(len(errs)), key=lambda b: errs[b])
    tol = 2.0 / COUNT_TARGET_EVENTS * target
    ok = [b for b in range(len(errs)) if errs[b] - errs[best] <= tol and abs(b - best) <= 1]
    return {"nearest_band": best, "acceptable_bands": ok, "ring_err_hz": errs[best]}


def band_spread(plant, blocks, band):
    """The ring's spread at a band: the larger frequency step to either neighbour at the preset vctl,
    f(band - 1) / f(band) - 1 or f(band) / f(band + 1) - 1 (a band's faster neighbour has the lower
    code). The search counts the slow end first and stops at the first band at or above the rate, so
    its fastest window lies within one such step of the rate."""
    v = preset_v(blocks)
    n = bands(blocks)
    steps = []
    if band > 0:
        steps.append(plant.ring_hz(band - 1, v) / plant.ring_hz(band, v) - 1.0)
    if band < n - 1:
        steps.append(plant.ring_hz(band, v) / plant.ring_hz(band + 1, v) - 1.0)
    return max(steps)


def clk_2g_search_bound_hz(plant, blocks, band):
    """The fastest clk_2g of the band search's windows (lf_hold high, vctl at the preset): 2 x ref
    plus one band step at the band found (band_spread); 2 x ref alone when it found none (None)."""
    f_rate_hz = 2.0 * plant.f_ref_hz
    return f_rate_hz if band is None else f_rate_hz * (1.0 + band_spread(plant, blocks, band))


def clk_2g_bound_hz(plant, blocks, band):
    """The fastest clk_2g the logic may see from reset to the training's end: the search's bound
    (clk_2g_search_bound_hz), or above it the ring's spread at the band found, its tuning range over
    the loop filter's control range: once lf_hold is released the PLL may drive vctl anywhere in it,
    so clk_2g reaches at most half the ring's rate at the top of that range."""
    if band is None:
        return clk_2g_search_bound_hz(plant, blocks, band)
    v_lo, v_hi = blocks["ring"]["vctl_range_v"]
    f_top_hz = max(plant.ring_hz(band, v_lo), plant.ring_hz(band, v_hi)) / 2.0
    return max(clk_2g_search_bound_hz(plant, blocks, band), f_top_hz)


SDC_PATH = ROOT / "flow" / "constraint.sdc"
SDC_CLK_2G_RE = re.compile(r"set\s+clk_2g_period\s+(\S+)")


def timed_clk_2g_hz(sdc_path=SDC_PATH):
    """The clk_2g frequency the flow times the logic at: 1 / clk_2g_period of the flow's constraints
    (the one line 'set clk_2g_period P', P in ps, the asap7 platform's unit). A missing file, no such
    line, two of them or a period that is not a positive number raises ValueError."""
    path = pathlib.Path(sdc_path)
    if not path.is_file():
        raise ValueError(f"no constraints file {path}")
    found = [m.group(1) for m in (SDC_CLK_2G_RE.match(ln.strip()) for ln in path.read_text().splitlines()) if m]
    if len(found) != 1:
        raise ValueError(f"{path}: expected one line 'set clk_2g_period P', found {len(found)}")
    try:
        period_ps = float(found[0])
    except ValueError as exc:
        raise ValueError(f"{path}: clk_2g_period {found[0]!r} is not a number") from exc
    if not period_ps > 0.0:
        raise ValueError(f"{path}: clk_2g_period {period_ps} ps is not positive")
    return 1e12 / period_ps


def post_cursor_blocks(blocks, ratio):
    """The blocks record with a post-cursor added to the front end's pulse: p'(t) = p(t) + ratio
    p(t - UI) (a channel reflection one UI late), the record kept at its length."""
    if not 0.0 < ratio < 1.0:
        raise ValueError(f"post-cursor ratio {ratio} must lie in (0, 1)")
    fe = blocks["front_end"]
    shift = int(round(blocks["ui_s"] / fe["dt_s"]))
    p = list(fe["pulse_v"])
    fe["pulse_v"] = [v + (ratio * p[i - shift] if i >= shift else 0.0) for i, v in enumerate(p)]
    return blocks


def eye_height_at_lock_v(blocks):
    """The least worst-case eye height at the CDR's lock point (model/pulse.py [PDA], [L])."""
    from model.pulse import Pulse, lock_time_s, pda_eyes  # noqa: PLC0415
    pulse = Pulse(blocks)
    height, _ = pda_eyes(pulse, [lock_time_s(pulse)])
    return float(height.min())


def slicer_offsets_v(plant):
    """The plant's own per-slicer offsets (k = 4*phase + s), volts."""
    for name in ("offsets_v", "slicer_offsets_v", "offset_v"):
        if hasattr(plant, name):
            v = list(getattr(plant, name))
            if len(v) != 8:
                raise ValueError(f"plant.{name} has {len(v)} values, not 8")
            return [float(x) for x in v]
    raise ValueError("the plant exposes no per-slicer offsets (offsets_v)")


def zero_codes(plant, blocks):
    """Toggle point of each slicer with zero input: threshold(code) = offset (fractional code)."""
    step = blocks["slicer"]["thr_v_per_code"]
    off = blocks["slicer"]["thr_offset_v"]
    return [128.0 + (o - off) / step for o in slicer_offsets_v(plant)]


OFFSET_SIGMA_V = 0.010       # specification: 10 mV sigma threshold offset per matched device
OFFSET_SEED = 4              # fixed seed of the slicer offsets the model cases give the plant


def seeded_offsets_v(sigma_v=OFFSET_SIGMA_V, seed=OFFSET_SEED):
    """8 slicer offsets (V) from a fixed seed, for the plant of the model cases."""
    import numpy as np  # noqa: PLC0415
    return [float(x) for x in np.random.default_rng(seed).normal(0.0, sigma_v, 8)]


def plant_kwargs(kind, blocks, offsets_v=None, ring_scale=None):
    """Constructor arguments of the plant for a case (model: slicer_offsets_v, ring_scale)."""
    kw = {}
    if kind == "model":
        kw["slicer_offsets_v"] = seeded_offsets_v() if offsets_v is None else list(offsets_v)
        if ring_scale is not None:
            kw["ring_scale"] = ring_scale
    else:
        if offsets_v is not None:
            kw["offsets_v"] = list(offsets_v)
        if ring_scale is not None:
            blocks["ring"]["f_hz"] = [[f * ring_scale for f in row] for row in blocks["ring"]["f_hz"]]
    return kw


def code_s(plant):
    """One rotator code: a 256th of the reference period."""
    return 1.0 / (256.0 * plant.f_ref_hz)


def phase_error_codes(plant, blocks):
    """Sampling phase of the data slicers from the model's eye centre (its bang-bang lock point,
    model/pulse.py lock_time_s [L]), in rotator codes; None if the plant does not say."""
    st = plant.state
    if "sampling_phase_s" in st:
        return float(st["sampling_phase_s"]) / code_s(plant)
    if "sampling_phase_ui" in st:
        return float(st["sampling_phase_ui"]) * CODES_PER_UI
    return None


def _model_samples(plant, blocks, shift_s=0.0, boost_code=None):
    """(levels, samples_v) of one PRBS7 period of the plant's own pattern, sampled at the plant's
    present sampling phase plus shift_s (noise-free superposition, model/pulse.py [S]); boost_code:
    the pulse at that CTLE boost code (model/pulse.py Pulse), the record's top-level one by default
    (the plant's sampling phase is against the top-level pulse's lock point at every code)."""
    import numpy as np  # noqa: PLC0415
    from model.pulse import Pulse, lock_time_s  # noqa: PLC0415
    from model.cdr import tx_pam4  # noqa: PLC0415
    t_s = lock_time_s(Pulse(blocks)) + float(plant.state["sampling_phase_s"]) + shift_s
    pulse = Pulse(blocks, boost_code=boost_code)
    levels = np.asarray(tx_pam4.symbols(getattr(plant, "prbs_seed", "lane_default"), 127), float)
    h0, h = pulse.cursors([t_s])
    k = pulse.tap_range([t_s])
    taps = pulse.p(t_s + k * pulse.ui_s)              # p(t_s + j UI) for j in k
    m = np.arange(127)
    v = np.full(127, pulse.dc_v)
    x = np.zeros(127)
    for j, pj in zip(k, taps):
        x += levels[(m - j) % 127] * pj               # symbol m - j launched j UI earlier [S]
    return levels, v + pulse.g(x)                     # the CTLE's compression [S] (0 for a linear record)


def _stub_samples(plant, shift_s=0.0):
    import numpy as np  # noqa: PLC0415
    f = (float(plant.state["sampling_phase_ui"]) * plant.ui_s + shift_s) / plant.ui_s
    lv = np.asarray(plant.levels, float)
    nxt = np.roll(lv, -1) if f >= 0 else np.roll(lv, 1)
    return lv, plant.unit_v * (lv * (1 - abs(f)) + nxt * abs(f)) + plant.dc_v


def eye_samples(plant, blocks, shift_s=0.0, boost_code=None):
    """(levels, samples_v) at the present sampling phase (+ shift_s: later) on the plant's pattern
    (boost_code: the pulse at that code, model plant only)."""
    if "sampling_phase_s" in plant.state:
        return _model_samples(plant, blocks, shift_s, boost_code)
    return _stub_samples(plant, shift_s)


def thresholds_expect(plant, blocks, shift_s=0.0):
    """Per slicer, the code of the mean of the two level medians around each data threshold (the
    blind estimate's target), at the present sampling phase + shift_s; the edge slicers None."""
    import numpy as np  # noqa: PLC0415
    levels, v = eye_samples(plant, blocks, shift_s)
    med = {L: float(np.median(v[levels == L])) for L in (-3, -1, 1, 3)}
    mids = [(med[-3] + med[-1]) / 2, (med[-1] + med[1]) / 2, (med[1] + med[3]) / 2]
    step = blocks["slicer"]["thr_v_per_code"]
    off = blocks["slicer"]["thr_offset_v"]
    offs = slicer_offsets_v(plant)
    out = []
    for k in range(8):
        s = k % 4
        out.append(None if s == 3 else 128.0 + (mids[s] + offs[k] - off) / step)
    return out


def _errors_at(plant, blocks, thr, shift_s=0.0, dthr=None, boost_code=None):
    """True when any sample of the pattern is on the wrong side of a data threshold of either phase."""
    import numpy as np  # noqa: PLC0415
    levels, v = eye_samples(plant, blocks, shift_s, boost_code)
    step = blocks["slicer"]["thr_v_per_code"]
    off = blocks["slicer"]["thr_offset_v"]
    offs = slicer_offsets_v(plant)
    for ph in (0, 1):
        for s in range(3):
            k = 4 * ph + s
            code = thr[k] + (dthr.get(k, 0) if dthr else 0)
            t_sig = (code - 128) * step + off - offs[k]
            above = levels >= (2 * s - 1)
            if np.any(above & (v <= t_sig)) or np.any(~above & (v > t_sig)):
                return True
    return False


def sampling_phase_s(plant):
    """The plant's sampling phase against its eye centre, seconds (model: state sampling_phase_s;
    stub: sampling_phase_ui)."""
    st = plant.state
    if "sampling_phase_s" in st:
        return float(st["sampling_phase_s"])
    return float(st["sampling_phase_ui"]) * plant.ui_s


def mean_phase_shift_s(plant, phases_s):
    """Shift from the plant's present sampling phase to the mean of phases_s (seconds)."""
    if not phases_s:
        return 0.0
    return sum(phases_s) / len(phases_s) - sampling_phase_s(plant)


def margins_expect(plant, blocks, thr, max_steps=64, shift_s=0.0, boost_code=None, phase_only=False):
    """(up, down) steps without an error for the 6 data thresholds (k = 0, 1, 2, 4, 5, 6) and the
    phase, noise-free on the plant's pattern at the present sampling phase. A phase step of +1 code
    samples a code earlier (the rotator's lead grows with the code). boost_code: the pulse at that
    code (model plant); phase_only: the phase's pair alone (a list of one)."""
    out = []
    for k in (() if phase_only else (0, 1, 2, 4, 5, 6)):
        pair = []
        for sign in (1, -1):
            m = 0
            while m < max_steps and 0 <= thr[k] + sign * (m + 1) <= 255 and \
                    not _errors_at(plant, blocks, thr, shift_s=shift_s, dthr={k: sign * (m + 1)}, boost_code=boost_code):
                m += 1
            pair.append(m)
        out.append(tuple(pair))
    pair = []
    for sign in (1, -1):
        m = 0
        while m < max_steps and not _errors_at(plant, blocks, thr, shift_s=shift_s - sign * (m + 1) * code_s(plant),
                                               boost_code=boost_code):
            m += 1
        pair.append(m)
    out.append(tuple(pair))
    return out


def prbs7_word_ok(word):
    """32 stream bits of a decoded-format word obey b[n] = b[n-7] xor b[n-6] (from bit 7 on)."""
    bits = []
    for t in range(32):
        n = t // 2
        bits.append((word >> (2 * n + 1)) & 1 if t % 2 == 0 else (word >> (2 * n)) & 1)
    return all(bits[t] == bits[t - 7] ^ bits[t - 6] for t in range(7, 32))


def expected_rotation_codes_per_word(ppm):
    """The rotation that tracks the offset: a word of data is 2 ns; the ring runs at 4 GHz (1 + ppm),
    so each word the sampling moves 2 ns * ppm 1e-6 earlier against the data; a code is
    1 ns / (1 + ppm) / 256 (the rotator's 256 codes a reference period). A larger code samples
    earlier (the rotator's lead grows with the code, model/cdr.py rotator_lead_s), so +ppm needs
    falling codes."""
    t_word_s = 16 * 125e-12
    drift_s = t_word_s * (1.0 - 1.0 / (1.0 + ppm * 1e-6))
    code_s_ = 1e-9 / (1.0 + ppm * 1e-6) / 256.0
    return -drift_s / code_s_


TRAIN_SEQ_PATH = ROOT / "rtl" / "train_seq.sv"


def boost_win_steps(path=TRAIN_SEQ_PATH):
    """train_seq's BoostWinSteps (the boost search's tie margin), read from its parameter line; a
    file without exactly one such line is refused (ValueError)."""
    found = re.findall(r"^\s*parameter\s+int\s+BoostWinSteps\s*=\s*(\d+)\s*,", pathlib.Path(path).read_text(), flags=re.M)
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} BoostWinSteps parameter lines, not one")
    return int(found[0])


def boost_default_code(path=TRAIN_SEQ_PATH):
    """train_seq's BoostCodeDefault, read from its parameter line (exactly one, else ValueError)."""
    found = re.findall(r"^\s*parameter\s+int\s+BoostCodeDefault\s*=\s*(\d+)\s*,", pathlib.Path(path).read_text(), flags=re.M)
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} BoostCodeDefault parameter lines, not one")
    return int(found[0])


def boost_choice(scores, win_steps, default_code):
    """The code the boost search keeps for the scores of codes 0..3 (train_seq.sv, its tie rule): the
    default code unless another scores more than win_steps above the code kept so far, the others
    taken from code 0 up."""
    keep = default_code
    for k in range(len(scores)):
        if k != default_code and scores[k] > scores[keep] + win_steps:
            keep = k
    return keep


# ----------------------------------------------------------------------------- the eye monitor
MONITOR_OFFSET_SEED = 5      # fixed seed of the eye monitor slicer's offset in the model cases


def seeded_monitor_offset_v(sigma_v=OFFSET_SIGMA_V, seed=MONITOR_OFFSET_SEED):
    """The eye monitor slicer's offset (V) from a fixed seed, 10 mV sigma as the data slicers'."""
    import numpy as np  # noqa: PLC0415
    return float(np.random.default_rng(seed).normal(0.0, sigma_v))


def monitor_counts_expect(plant, blocks, thr, eye, codes, window_words, shift_s=0.0, boost_code=None,
                          noise_vrms=None):
    """The expected disagreements in one window of the eye monitor (rtl/eye_monitor.sv) at each
    monitor code of `codes` against data slicer `eye` (0 A-low, 1 A-middle, 2 A-high) at its code
    thr[eye], on the plant's pattern at its present sampling phase + shift_s. The two decisions
    differ when the sample plus the instant's noise draw (common to both, model/plant.py [M]) lies
    between the two thresholds [D, M]; a window holds 8 window_words phase-A symbols, and phase A
    sees every symbol of the PRBS7 period in turn (127 is odd), so
        E[count] = 8 W mean_n |Phi((t_m - v_n) / sigma) - Phi((t_d - v_n) / sigma)|        [W]
    with t_d = (thr - 128) step + thr_offset - offset_eye and t_m the same for the monitor's code
    and offset, sigma the plant's noise (noise_vrms to override)."""
    import numpy as np  # noqa: PLC0415
    from scipy.special import ndtr  # noqa: PLC0415
    _, v = eye_samples(plant, blocks, shift_s, boost_code)
    step = blocks["slicer"]["thr_v_per_code"]
    off = blocks["slicer"]["thr_offset_v"]
    sigma = plant.noise_vrms if noise_vrms is None else noise_vrms
    t_d = (thr[eye] - 128) * step + off - slicer_offsets_v(plant)[eye]
    t_m = (np.asarray(codes, float) - 128) * step + off - plant.monitor_offset_v
    if sigma > 0:
        p = np.abs(ndtr((t_m[:, None] - v[None, :]) / sigma) - ndtr((t_d - v[None, :]) / sigma))
    else:
        p = ((np.minimum(t_m[:, None], t_d) < v[None, :]) & (v[None, :] <= np.maximum(t_m[:, None], t_d))).astype(float)
    return 8 * window_words * p.mean(axis=1)


def eye_openings_expect(plant, blocks, thr, count, window_words, max_dist=63, shift_s=0.0, boost_code=None,
                        noise_vrms=None):
    """Per inner eye of phase A (eye k against data slicer k), the plant's own opening at the monitor's
    criterion: the distances up and down from the data threshold's code (real, in codes) where the
    expected count of a window [W] reaches `count` (linear between whole codes; max_dist where it
    never does within max_dist), and the opening up + down in codes. The monitor's reading,
    up + down + 1 over whole codes (eye_monitor.sv [E]), has this mean when the crossings fall
    anywhere between codes. Returns a list of three dicts (up, down, opening_codes)."""
    import numpy as np  # noqa: PLC0415
    out = []
    d = np.arange(0, max_dist + 1)
    for k in range(3):
        res = {}
        for name, sign in (("up", 1), ("down", -1)):
            codes = np.clip(thr[k] + sign * d, 0, 255)
            e = monitor_counts_expect(plant, blocks, thr, k, codes, window_words, shift_s, boost_code, noise_vrms)
            hit = np.nonzero(e >= count)[0]
            if len(hit) == 0:
                x = float(max_dist)
            elif hit[0] == 0:
                x = 0.0
            else:
                j = int(hit[0])
                x = float(j - 1 + (count - e[j - 1]) / (e[j] - e[j - 1]))
            res[name] = x
        res["opening_codes"] = res["up"] + res["down"]
        out.append(res)
    return out


def rtl_param(module, name):
    """rtl/<module>.sv's parameter int `name`, read from its one parameter line (ValueError when the
    file holds not exactly one such line)."""
    path = ROOT / "rtl" / f"{module}.sv"
    found = re.findall(rf"^\s*parameter\s+int\s+{re.escape(name)}\s*=\s*(\d+)\s*[,)]?", path.read_text(), flags=re.M)
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} {name} parameter lines, not one")
    return int(found[0])
