"""Peak-distortion analysis and the eye on given symbols, from the front end's pulse response.

Input: blocks["front_end"] (docs/model-interface.md): pulse_v[i] is the differential response at
the slicer inputs, at t0_s + i * dt_s after the launch of one symbol of unit level (levels are
-3 -1 +1 +3 units). Time t = 0 is the launch of symbols[0], its transmitter mid-edge; symbol n is
launched at n * ui_s (stimulus/tx_pam4.py: launch_time_s(n) + EDGE_S / 2 is that mid-edge).

Equations
- Superposition (linear time-invariant front end): x(t) = sum_n a_n p(t - n UI), and the CTLE's
  compression of a large signal as a memoryless odd cubic behind it (a Wiener model, fitted by
  benches/blocks/front_end.py; c = front_end.compress_per_v2, 0 for a linear record):
      v(t) = dc_v + g(x(t)),   g(x) = x + c x^3                                            [S]
  For c < 0, g turns at x_turn = 1 / sqrt(-3 c) and is held at g(+-x_turn) beyond it, so that g
  stays monotonic (a larger input never gives a smaller output).
- Peak-distortion analysis (Casper et al., "An accurate and efficient analysis method for
  multi-Gb/s chip-to-chip signaling schemes", 2002, worst-case ISI): at sampling time t the main
  cursor is h0 = p(t) and the interferers h_k = p(t + k UI), k != 0. A PAM4 interferer a in
  {-3, -1, 1, 3} adds a h_k, so the worst interference is +-3 sum|h_k|. The eye between levels L
  and L + 2 is bounded below by the highest L level, L h0 + 3 S, and above by the lowest L + 2
  level, (L + 2) h0 - 3 S, with S = sum_{k != 0} |h_k|:
      height(t) = 2 h0 - 6 S,   centre(t) = dc_v + (L + 1) h0                                [PDA]
  (in the linear model the three eyes have one height; they differ only in their centres). With
  the compression g of [S] (monotonic) the bounds go through g: height_L = g((L + 2) h0 - 3 S) -
  g(L h0 + 3 S), so the outer eyes are lower than the middle one.
- CDR lock point: the bang-bang loop puts the edge sample where a symmetric transition a -> -a
  crosses the middle threshold, p(tau) = p(tau - UI) with the two cursors alone (the mean of the
  other symbols is zero); the data sample sits half a UI earlier, t_lock = tau - UI / 2.    [L]
"""

import numpy as np

from model.blocks import validate

LEVELS = (-3, -1, 1, 3)            # PAM4 levels in units; eye k lies between LEVELS[k] and LEVELS[k+1]
EYE_NAMES = ("lower", "middle", "upper")
MAX_INTERFERER = 3                 # largest |level| of an interfering symbol


def boost_record(blocks, boost_code=None):
    """The front end's pulse record at a boost code: the top level for None or for its own code
    (front_end.boost_code), else the entry of front_end.boosts with that code (ValueError when the
    record holds none)."""
    fe = blocks["front_end"]
    if boost_code is None or boost_code == fe.get("boost_code"):
        return fe
    for record in fe.get("boosts", []):
        if record["boost_code"] == boost_code:
            return record
    raise ValueError(f"blocks key front_end holds no pulse at boost code {boost_code!r} "
                     f"(codes: {boost_codes(blocks)})")


def boost_codes(blocks):
    """The boost codes the record holds a pulse for (the top level's alone when it has no boosts)."""
    fe = blocks["front_end"]
    codes = {record["boost_code"] for record in fe.get("boosts", [])}
    if "boost_code" in fe:
        codes.add(fe["boost_code"])
    return sorted(codes)


def at_boost(blocks, boost_code):
    """A copy of the blocks record whose top-level front end is its pulse at boost_code
    (boost_record; front_end.boost_code set to it, the boosts kept), so that every reader of the
    top-level pulse (the lane bench's delay and model comparison, report) sees the trained code."""
    record = boost_record(blocks, boost_code)
    front = dict(blocks["front_end"])
    for key in ("t0_s", "pulse_v", "dc_v", "fit_rms_v", "compress_per_v2", "tail_v", "fit_peak_v"):
        if key in record:
            front[key] = record[key]
    front["boost_code"] = int(boost_code)
    return dict(blocks, front_end=front)


class Pulse:
    """The front end's pulse response with the ui of the record, read from a checked blocks record,
    at one boost code (boost_record: the top level by default) with its compression [S]."""

    def __init__(self, blocks, boost_code=None):
        validate(blocks)
        fe = blocks["front_end"]
        record = boost_record(blocks, boost_code)
        self.boost_code = record.get("boost_code", fe.get("boost_code"))
        self.ui_s = float(blocks["ui_s"])
        self.dt_s = float(fe["dt_s"])
        self.t0_s = float(record["t0_s"])
        self.pulse_v = np.asarray(record["pulse_v"], float)
        self.dc_v = float(record["dc_v"])
        self.compress_per_v2 = float(record.get("compress_per_v2", 0.0))
        self.t_end_s = self.t0_s + (self.pulse_v.size - 1) * self.dt_s
        self.t_pulse_s = self.t0_s + np.arange(self.pulse_v.size) * self.dt_s
        self.t_peak_s = self.t0_s + int(np.argmax(self.pulse_v)) * self.dt_s

    def g(self, x_v):
        """The compression [S] of a linear sum x (V, about dc_v): x + c x^3, held beyond x_turn."""
        x = np.asarray(x_v, float)
        c = self.compress_per_v2
        if c == 0.0:
            return x
        if c < 0.0:
            x_turn = 1.0 / np.sqrt(-3.0 * c)
            x = np.clip(x, -x_turn, x_turn)
        return x + c * x ** 3

    def p(self, t_after_launch_s):
        """p(t): the pulse at times after the launch, linear between samples, 0 outside the record."""
        return np.interp(t_after_launch_s, self.t_pulse_s, self.pulse_v, left=0.0, right=0.0)

    def tap_range(self, t_sample_s):
        """Integers k with t + k UI inside the record, for every t in t_sample_s (a wide enough set)."""
        t = np.atleast_1d(np.asarray(t_sample_s, float))
        k_lo = int(np.floor((self.t0_s - t.max()) / self.ui_s)) - 1
        k_hi = int(np.ceil((self.t_end_s - t.min()) / self.ui_s)) + 1
        return np.arange(k_lo, k_hi + 1)

    def cursors(self, t_sample_s):
        """(h0, h) at the sampling times: main cursor p(t) and the interferers p(t + k UI), k != 0."""
        t = np.atleast_1d(np.asarray(t_sample_s, float))
        k = self.tap_range(t)
        h = self.p(t[:, None] + k[None, :] * self.ui_s)
        main = k == 0
        return h[:, main][:, 0], h[:, ~main]


def pda_eyes(pulse, t_sample_s):
    """Worst-case (peak-distortion) eyes at the sampling times t_sample_s [PDA].

    Returns (height_v, centre_v), each of shape (3, len(t)): height of eye k (negative: shut) and
    its centre, for eyes lower, middle, upper."""
    h0, h = pulse.cursors(t_sample_s)
    s = np.abs(h).sum(axis=1)                                     # S = sum_{k != 0} |h_k|
    height = np.empty((3, h0.size))
    centre = np.empty((3, h0.size))
    for k in range(3):
        top_of_lower = pulse.g(LEVELS[k] * h0 + MAX_INTERFERER * s)        # PDA: highest level-L sample
        bottom_of_upper = pulse.g(LEVELS[k + 1] * h0 - MAX_INTERFERER * s)  # PDA: lowest level-(L+2) sample
        height[k] = bottom_of_upper - top_of_lower
        centre[k] = pulse.dc_v + (bottom_of_upper + top_of_lower) / 2
    return height, centre


def pda_scan(pulse, span_ui=1.0, step_s=None, t_centre_s=None):
    """The worst-case heights against the sampling time, span_ui either side of t_centre_s (the
    pulse's peak by default), on a grid of step_s (the pulse's dt by default).
    Returns (t_s, height_v) with height_v of shape (3, len(t_s))."""
    if span_ui <= 0:
        raise ValueError(f"span_ui must be positive, not {span_ui}")
    step = pulse.dt_s if step_s is None else float(step_s)
    if step <= 0:
        raise ValueError(f"step_s must be positive, not {step_s}")
    centre = pulse.t_peak_s if t_centre_s is None else float(t_centre_s)
    n = int(round(span_ui * pulse.ui_s / step))
    t = centre + np.arange(-n, n + 1) * step
    height, _ = pda_eyes(pulse, t)
    return t, height


def open_span(t_s, opening_v, t_at_s, v_required_v=0.0):
    """(first, last) sampling time of the contiguous run around t_at_s where opening_v exceeds
    v_required_v, or None when the eye is not open there. The run is cut where the opening falls
    to v_required_v, found by linear interpolation between grid points."""
    t = np.asarray(t_s, float)
    v = np.asarray(opening_v, float) - v_required_v
    if t.size != v.size or t.size < 2:
        raise ValueError(f"open_span needs two equal arrays of at least 2 points, not {t.size} and {v.size}")
    j = int(np.argmin(np.abs(t - t_at_s)))
    if v[j] <= 0:
        return None
    left = j
    while left > 0 and v[left - 1] > 0:
        left -= 1
    right = j
    while right < v.size - 1 and v[right + 1] > 0:
        right += 1
    first = t[left] if left == 0 else t[left - 1] + (t[left] - t[left - 1]) * (-v[left - 1]) / (v[left] - v[left - 1])
    last = t[right] if right == v.size - 1 else t[right] + (t[right + 1] - t[right]) * v[right] / (v[right] - v[right + 1])
    return first, last


def lock_time_s(pulse):
    """The data sampling time (after launch) where the bang-bang CDR settles [L]: half a UI before
    the crossing of a symmetric transition, p(tau) = p(tau - UI), searched after the peak."""
    step = pulse.dt_s / 4
    tau = pulse.t_peak_s + np.arange(0, int(round(pulse.ui_s / step)) + 1) * step
    g = pulse.p(tau) - pulse.p(tau - pulse.ui_s)
    below = np.nonzero(g <= 0)[0]
    if g[0] <= 0 or below.size == 0:
        raise ValueError("the pulse has no symmetric-transition crossing within a UI after its peak")
    j = below[0]
    tau_cross = tau[j - 1] + step * g[j - 1] / (g[j - 1] - g[j])
    return tau_cross - pulse.ui_s / 2


def pda_figures(pulse, t_sample_s=None, v_required_v=0.0, span_ui=1.0):
    """Peak-distortion figures of the three eyes: at t_sample_s (the CDR lock point [L] by
    default) the worst-case height of each eye, and over phases each eye's width: the open span
    (height above v_required_v) around t_sample_s, in UI, with its two ends (s after launch).
    Returns a dict: t_sample_s, height_v[3], width_ui[3], span_s[3], inner_height_v (least of
    the three), inner_width_ui (least of the three)."""
    t_at = lock_time_s(pulse) if t_sample_s is None else float(t_sample_s)
    t, height = pda_scan(pulse, span_ui=span_ui, t_centre_s=t_at)
    at, _ = pda_eyes(pulse, [t_at])
    widths, spans = [], []
    for k in range(3):
        span = open_span(t, height[k], t_at, v_required_v)
        spans.append(span)
        widths.append(0.0 if span is None else (span[1] - span[0]) / pulse.ui_s)
    return {
        "t_sample_s": t_at,
        "height_v": [float(x) for x in at[:, 0]],
        "width_ui": widths,
        "span_s": spans,
        "inner_height_v": float(at[:, 0].min()),
        "inner_width_ui": float(min(widths)),
    }


def _levels(symbols):
    a = np.asarray(symbols)
    if a.ndim != 1 or a.size == 0:
        raise ValueError(f"symbols must be a non-empty 1-D sequence, not shape {a.shape}")
    if not np.isin(a, LEVELS).all():
        raise ValueError(f"symbols must be PAM4 levels {LEVELS}; found {sorted(set(a.tolist()) - set(LEVELS))}")
    return a.astype(float)


def waveform(pulse, symbols, t_s):
    """v(t) at the slicer inputs for the symbols launched at n UI from t = 0 [S]; nothing sent
    before symbols[0] (the idle level), so the first symbols see no earlier interference."""
    a = _levels(symbols)
    t = np.asarray(t_s, float)
    x = np.zeros(t.shape)
    for n, level in enumerate(a):
        x += level * pulse.p(t - n * pulse.ui_s)                 # S: one shifted pulse per symbol
    return pulse.dc_v + pulse.g(x)


def samples_at(pulse, symbols, t_sample_s):
    """The slicer-input values at the sampling instants t_sample_s (s after the launch of
    symbols[0]) for the symbols sent [S]; the same sum as waveform() at those instants."""
    return waveform(pulse, symbols, np.asarray(t_sample_s, float))


def inner_eye_height_v(levels, samples_v):
    """Inner eye height on given symbols: for each eye k, the least sample of the symbols of level
    LEVELS[k+1] minus the greatest sample of those of level LEVELS[k]; returns (least of the three,
    [lower, middle, upper]). levels[n] is the level sent in the symbol that samples_v[n] samples."""
    a = _levels(levels)
    v = np.asarray(samples_v, float)
    if v.shape != a.shape:
        raise ValueError(f"samples_v has shape {v.shape} for {a.shape} levels")
    eyes = []
    for k in range(3):
        lower, upper = v[a == LEVELS[k]], v[a == LEVELS[k + 1]]
        if lower.size == 0 or upper.size == 0:
            raise ValueError(f"the compared symbols hold no level {LEVELS[k]} or {LEVELS[k + 1]}")
        eyes.append(float(upper.min() - lower.max()))
    return min(eyes), eyes


def sampling_margin_v(levels, samples_v, thresholds_v):
    """Sampling margin on given symbols (the datasheet's definition).

    For each compared symbol n, sampled at v_n, and each of the three data thresholds thr_k of
    the slicers that sampled it (k = 0 low, 1 middle, 2 high; thresholds_v of shape (3,), or
    (N, 3) with the thresholds of each symbol's phase), the one-sided distance is
        v_n - thr_k   when the symbol's level lies above threshold k (level >= LEVELS[k+1]),
        thr_k - v_n   when it lies below (level <= LEVELS[k]).
    The sampling margin is the least of these over k and over the compared symbols: the smallest
    voltage by which any sample stays on the right side of any threshold. It is negative when a
    decision is wrong. Returns (margin_v, index of the symbol that sets it)."""
    a = _levels(levels)
    v = np.asarray(samples_v, float)
    if v.shape != a.shape:
        raise ValueError(f"samples_v has shape {v.shape} for {a.shape} levels")
    thr = np.asarray(thresholds_v, float)
    if thr.shape == (3,):
        thr = np.broadcast_to(thr, (a.size, 3))
    if thr.shape != (a.size, 3):
        raise ValueError(f"thresholds_v must have shape (3,) or ({a.size}, 3), not {thr.shape}")
    above = a[:, None] >= np.asarray(LEVELS[1:])[None, :]        # level above threshold k
    distance = np.where(above, v[:, None] - thr, thr - v[:, None])
    per_symbol = distance.min(axis=1)
    worst = int(np.argmin(per_symbol))
    return float(per_symbol[worst]), worst


def periodic_waveform(pulse, levels_period, points_per_ui):
    """The steady-state slicer input for a stream repeating levels_period forever [S]:
    v[i] at t = i UI / points_per_ui for i in 0 .. P points_per_ui - 1 (P = len(levels_period)),
    with symbol m launched at m UI carrying levels_period[m mod P]. Used by the plant and the
    CDR simulation so that a sample costs one table look-up."""
    a = _levels(levels_period)
    if isinstance(points_per_ui, bool) or not isinstance(points_per_ui, int) or points_per_ui < 8:
        raise ValueError(f"points_per_ui must be an integer of at least 8, not {points_per_ui!r}")
    period = a.size
    i = np.arange(period * points_per_ui)
    n = i // points_per_ui
    frac_s = (i % points_per_ui) * (pulse.ui_s / points_per_ui)
    x = np.zeros(i.size)
    j_lo = int(np.floor(pulse.t0_s / pulse.ui_s)) - 1
    j_hi = int(np.ceil(pulse.t_end_s / pulse.ui_s)) + 1
    for j in range(j_lo, j_hi + 1):           # S: the symbol launched j UI before slot n
        x += a[(n - j) % period] * pulse.p(frac_s + j * pulse.ui_s)
    return pulse.dc_v + pulse.g(x)


def _bind_methods():
    """Pulse.waveform(symbols, t_s) and Pulse.samples_at(symbols, t_sample_s): the interface the
    benches call (docs/model-interface.md), the module functions above bound to the pulse."""
    Pulse.waveform = lambda self, symbols, t_s: waveform(self, symbols, t_s)
    Pulse.samples_at = lambda self, symbols, t_sample_s: samples_at(self, symbols, t_sample_s)


_bind_methods()
