"""Waveform arithmetic of every bench of shortreach_pam4_rx and of the model: one module.

Pure functions on numpy arrays (times in seconds, volts in volts), so that the tests can feed
them made-up waveforms:
  read_wrdata     ngspice wrdata files (with or without wr_vecnames / wr_singlescale) -> {name: array}
  crossings       times at which a waveform crosses a level (rising, falling or both)
  next_after      the first of a sorted set of times after a given time
  sample          a waveform at given times (linear interpolation)
  energy_j        supply energy over a window
  eye_openings, eye_figures, thresholds, level_of, arrival_delay   PAM4 eyes and decisions
  prbs7_bits, pam4_symbols   the one PRBS7 of the project: the transmitter's (stimulus/tx_pam4.py)
  fit_pulse       least-squares pulse response of a linear(ised) path from a known symbol stream
  superpose, fit_wiener_pulse   the linear sum of shifted pulses; the Wiener fit (a linear pulse behind
                  which a memoryless odd cubic compresses the output, model/pulse.py [S])

Bad input raises ValueError saying what was wrong; a bench turns that into its BenchError.
"""

import pathlib

import numpy as np

from stimulus import tx_pam4  # noqa: E402

# PAM4 levels in transmit order -3 -1 +1 +3; eye k lies between LEVELS[k] and LEVELS[k + 1].
LEVELS = (-3, -1, 1, 3)
EYE_NAMES = ("lower", "middle", "upper")


# ----------------------------------------------------------------------------- the one PRBS7
def prbs7_bits(seed_name, count):
    """`count` PRBS7 bits (x^7 + x^6 + 1) from a named seed of the transmitter (tx_pam4.SEEDS)."""
    return tx_pam4.bits(seed_name, count)


def pam4_symbols(seed_name, count):
    """`count` Gray PAM4 levels (-3 -1 +1 +3) from a named seed: the transmitter's own sequence."""
    return tx_pam4.symbols(seed_name, count)


# ----------------------------------------------------------------------------- reading
def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_wrdata(path, names=None):
    """{vector name (lower case): array} of an ngspice wrdata file, its scale (time, or frequency
    for .ac and .noise) under "time" first.

    The file may start with a header line of vector names (wr_vecnames) or not; it may carry
    one scale column (wr_singlescale) or a scale column before every vector (ngspice's default).
    names: the vectors that the wrdata line asked for, in order; required when the file has no
    header, checked against the header when it has one."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"no waveform file {path}")
    with open(path) as handle:
        first = handle.readline()
        words = first.split()
        if not words:
            raise ValueError(f"{path} is empty")
        header = None if all(_is_number(word) for word in words) else [word.lower() for word in words]
        rows = [first] if header is None else []
        rows += handle.readlines()
    try:
        data = np.loadtxt(rows, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: unparsed line ({error})") from None
    if data.shape[0] < 2:
        raise ValueError(f"{path} holds {data.shape[0]} time point(s)")
    if header is not None:
        if data.shape[1] != len(header):
            raise ValueError(f"{path}: {data.shape[1]} columns under {len(header)} names")
        scale = header[0]                     # time, frequency, ...: the first column is the scale
        out = {"time": data[:, 0]}
        for column, name in enumerate(header[1:], start=1):
            if name == scale:
                continue                      # a repeated scale column (no wr_singlescale)
            out[name] = data[:, column]
        if names is not None and [name.lower() for name in names] != [h for h in out if h != "time"][:len(names)]:
            raise ValueError(f"{path}: header {header} does not name {list(names)}")
        return out
    if names is None:
        raise ValueError(f"{path} has no header line: name its vectors")
    names = [name.lower() for name in names]
    if data.shape[1] == len(names) + 1:
        columns = [0] + list(range(1, len(names) + 1))
    elif data.shape[1] == 2 * len(names):
        columns = [0] + list(range(1, 2 * len(names), 2))
    else:
        raise ValueError(f"{path}: {data.shape[1]} columns for the {len(names)} vectors {names}")
    out = {"time": data[:, 0]}
    for name, column in zip(names, columns[1:]):
        out[name] = data[:, column]
    return out


# ----------------------------------------------------------------------------- edges and samples
def crossings(t_s, v, level, rising=True):
    """Times at which v crosses level, by linear interpolation: upward (rising=True), downward
    (rising=False) or both (rising=None, in time order). A crossing is counted where v goes from
    at or below the level to above it (upward), or from above it to at or below (downward)."""
    t_s, v = np.asarray(t_s, float), np.asarray(v, float)
    if t_s.shape != v.shape or t_s.ndim != 1:
        raise ValueError(f"time {t_s.shape} and values {v.shape} must be equal 1-D arrays")
    above = v > level
    up = ~above[:-1] & above[1:]
    down = above[:-1] & ~above[1:]
    chosen = up if rising is True else down if rising is False else (up | down)
    index = np.nonzero(chosen)[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t_s[index] + fraction * (t_s[index + 1] - t_s[index])


def next_after(times_s, t_s):
    """The first of the sorted times after t_s, or nan when there is none."""
    later = np.asarray(times_s)[np.asarray(times_s) > t_s]
    return float(later[0]) if later.size else float("nan")


def sample(t_s, v, at_s):
    """v at the times at_s (linear interpolation)."""
    return np.interp(at_s, t_s, v)


def energy_j(t_s, i_a, vdd_v, window_s):
    """Supply energy over the window: integral of vdd times the current drawn from the supply."""
    t_s, i_a = np.asarray(t_s), np.asarray(i_a)
    inside = (t_s >= window_s[0]) & (t_s <= window_s[1])
    if inside.sum() < 2:
        raise ValueError("the energy window holds fewer than two time points")
    return vdd_v * np.trapezoid(i_a[inside], t_s[inside])


# ----------------------------------------------------------------------------- eyes
def arrival_delay(t_s, v_diff, t_launch_s, levels, search_s, step_s=1e-12):
    """The delay from launch to the receiver at which the received waveform best matches the
    symbols (largest correlation), searched over search_s = (first, last) in steps of step_s."""
    delays = np.arange(search_s[0], search_s[1], step_s)
    levels = np.asarray(levels, float)
    best, best_delay = -2.0, None
    for delay in delays:
        x = sample(t_s, v_diff, t_launch_s + delay)
        if np.std(x) == 0:
            continue
        score = np.corrcoef(x, levels)[0, 1]
        if score > best:
            best, best_delay = score, delay
    if best_delay is None:
        raise ValueError("the received waveform is flat: no arrival delay can be found")
    return best_delay


def eye_openings(t_s, v_diff, t_centre_s, levels, ui_s, step_s=1e-12):
    """Vertical opening of each of the three eyes against the offset tau from the symbol centres.

    Returns (tau_s, openings_v) with openings_v[k, j] = least sample of level LEVELS[k + 1] minus
    greatest sample of level LEVELS[k] at offset tau_s[j]; negative where the eye is shut. tau
    spans one UI either side, so an eye whose open span lies off the centre is not cut at half
    a UI (past its own UI a symbol's samples meet its neighbours' and the eye shuts)."""
    levels = np.asarray(levels)
    tau = np.arange(-ui_s, ui_s + step_s / 2, step_s)
    openings = np.empty((3, tau.size))
    for j, offset in enumerate(tau):
        x = sample(t_s, v_diff, t_centre_s + offset)
        for k in range(3):
            lower, upper = x[levels == LEVELS[k]], x[levels == LEVELS[k + 1]]
            if lower.size == 0 or upper.size == 0:
                raise ValueError(f"the compared symbols hold no level {LEVELS[k]} or {LEVELS[k + 1]}")
            openings[k, j] = upper.min() - lower.max()
    return tau, openings


def eye_figures(tau_s, openings_v, ui_s):
    """Per eye: (height: greatest opening, V; width: the open span around it, UI; its tau, s)."""
    figures = {}
    step = tau_s[1] - tau_s[0]
    for k, name in enumerate(EYE_NAMES):
        row = openings_v[k]
        best = int(np.argmax(row))
        height = row[best]
        if height <= 0:
            width = 0.0
        else:
            left = best
            while left > 0 and row[left - 1] > 0:
                left -= 1
            right = best
            while right < row.size - 1 and row[right + 1] > 0:
                right += 1
            width = (right - left + 1) * step / ui_s
        figures[name] = (height, width, tau_s[best])
    return figures


def thresholds(t_s, v_diff, t_sample_s, levels):
    """The three decision thresholds (V) midway across each eye at the sampling times."""
    x = sample(t_s, v_diff, t_sample_s)
    levels = np.asarray(levels)
    found = []
    for k in range(3):
        lower, upper = x[levels == LEVELS[k]], x[levels == LEVELS[k + 1]]
        if lower.size == 0 or upper.size == 0:
            raise ValueError(f"the sampled symbols hold no level {LEVELS[k]} or {LEVELS[k + 1]}")
        found.append((upper.min() + lower.max()) / 2)
    return found


def level_of(lo, mid, hi):
    """The PAM4 level that the three slicers' decisions (1 = above threshold) name, or None for a
    bubble (a decision that is no thermometer code)."""
    if not (lo >= mid >= hi):
        return None
    return LEVELS[lo + mid + hi]


# ----------------------------------------------------------------------------- pulse response
def fit_pulse(t_s, v, t_launch_s, levels, t0_s, dt_s, n_samples, t_end_s=None):
    """Least-squares pulse response of a linear path from the symbols that were sent.

    Model (superposition; the transmitter's waveform is exactly the sum of one trapezoid a
    symbol, tx_pam4.py): v(t) = dc + sum_n levels[n] * p(t - t_launch_s[n]), where p is the
    response to one symbol of unit level, p = 0 before t0_s and after t0_s + n_samples * dt_s,
    and levels before the first symbol are 0 (the idle line). p is sampled at
    t0_s + i * dt_s, i = 0 .. n_samples - 1; the launch times must lie on a grid of one UI,
    ui = t_launch_s[1] - t_launch_s[0], that is a whole number of dt_s.
    For each phase r (0 <= r < ui / dt_s) the unknowns p(t0 + r dt + m ui), m = 0 .. M - 1, and
    dc_r are the least-squares solution (numpy.linalg.lstsq) of one equation a symbol N:
    v(t_launch[N] + t0 + r dt) = dc_r + sum_m levels[N - m] p(t0 + r dt + m ui), over every N
    whose sample time lies inside the waveform (and before t_end_s when given).
    Returns (pulse_v array of n_samples, dc_v = mean of dc_r, rms residual over all equations)."""
    t_s, v = np.asarray(t_s, float), np.asarray(v, float)
    t_launch_s, levels = np.asarray(t_launch_s, float), np.asarray(levels, float)
    if t_launch_s.shape != levels.shape or t_launch_s.size < 3:
        raise ValueError("launch times and levels must be equal arrays of three or more symbols")
    ui_s = t_launch_s[1] - t_launch_s[0]
    if not np.allclose(np.diff(t_launch_s), ui_s, rtol=0, atol=1e-15):
        raise ValueError("the launch times are not evenly spaced")
    per_ui = ui_s / dt_s
    if dt_s <= 0 or abs(per_ui - round(per_ui)) > 1e-6:
        raise ValueError(f"the UI {ui_s} s is not a whole number of sample steps {dt_s} s")
    per_ui = int(round(per_ui))
    if n_samples < per_ui:
        raise ValueError(f"{n_samples} samples are shorter than one UI")
    m_count = -(-n_samples // per_ui)            # UIs the pulse spans (ceil)
    t_last = t_s[-1] if t_end_s is None else min(t_s[-1], t_end_s)
    pulse = np.zeros(m_count * per_ui)
    dc, squares, equations = [], 0.0, 0
    padded = np.concatenate([np.zeros(m_count - 1), levels])   # idle before symbol 0
    for r in range(per_ui):
        at = t_launch_s + t0_s + r * dt_s
        use = (at >= t_s[0]) & (at <= t_last)
        n_index = np.nonzero(use)[0]
        if n_index.size < m_count + 1:
            raise ValueError(f"phase {r}: {n_index.size} equations for {m_count + 1} unknowns; send more symbols")
        # row N: levels[N], levels[N-1], ..., levels[N-M+1], then 1 for the offset
        matrix = np.empty((n_index.size, m_count + 1))
        for m in range(m_count):
            matrix[:, m] = padded[n_index + m_count - 1 - m]
        matrix[:, m_count] = 1.0
        y = sample(t_s, v, at[n_index])
        solution, _, rank, _ = np.linalg.lstsq(matrix, y, rcond=None)
        if rank < m_count + 1:
            raise ValueError(f"phase {r}: the symbols do not determine the pulse (rank {rank} of {m_count + 1})")
        pulse[r::per_ui] = solution[:m_count]
        dc.append(solution[m_count])
        residual = y - matrix @ solution
        squares += float(residual @ residual)
        equations += residual.size
    return pulse[:n_samples], float(np.mean(dc)), float(np.sqrt(squares / equations))


def superpose(t_s, t_launch_s, levels, t0_s, dt_s, pulse_v):
    """x(t) = sum_n levels[n] * p(t - t_launch_s[n]): the linear sum of one pulse a symbol, p
    sampled at t0_s + i * dt_s, linear between samples and 0 outside its record (no offset)."""
    t_s, pulse_v = np.asarray(t_s, float), np.asarray(pulse_v, float)
    t_pulse_s = t0_s + np.arange(pulse_v.size) * dt_s
    x_v = np.zeros(t_s.shape)
    for launch_s, level in zip(np.asarray(t_launch_s, float), np.asarray(levels, float)):
        x_v += level * np.interp(t_s - launch_s, t_pulse_s, pulse_v, left=0.0, right=0.0)
    return x_v


# The Wiener fit: passes of (linear pulse, cubic, decompression), at least WIENER_MIN_PASSES and at
# most WIENER_MAX_PASSES. It has converged when the last pass moved both the cubic term c x^3 at the
# largest swing and the rms residual by less than WIENER_TOL_REL of that rms residual (the model moves
# by less than a tenth of its own error) or by less than WIENER_TOL_SWING of the largest swing (a fit
# as good as exact, whose residual tends to nil). Newton: NEWTON_STEPS at most, to NEWTON_TOL_V; an
# output within HOLD_MARGIN of the cubic's peak, or beyond it, is held there.
WIENER_MIN_PASSES = 5
WIENER_MAX_PASSES = 30
WIENER_TOL_REL = 0.1
WIENER_TOL_SWING = 1e-4
NEWTON_STEPS = 60
NEWTON_TOL_V = 1e-9
HOLD_MARGIN = 1e-3


def _decompress(y_v, a1, a3):
    """(z, held) with a1 z + a3 z^3 = y_v, by Newton from z = y_v / a1. For a3 < 0 the cubic peaks
    at z_turn = sqrt(a1 / (-3 a3)); an output beyond (1 - HOLD_MARGIN) of that peak is held there
    first (the held branch of model/pulse.py's g), and held counts those samples. ValueError when
    Newton does not reach NEWTON_TOL_V."""
    held = 0
    if a3 < 0:
        z_turn = np.sqrt(a1 / (-3 * a3))
        y_max_v = (1 - HOLD_MARGIN) * (a1 * z_turn + a3 * z_turn ** 3)
        held = int(np.count_nonzero(np.abs(y_v) > y_max_v))
        y_v = np.clip(y_v, -y_max_v, y_max_v)
    z = y_v / a1
    for _ in range(NEWTON_STEPS):
        error_v = a1 * z + a3 * z ** 3 - y_v
        if np.max(np.abs(error_v)) < NEWTON_TOL_V:
            return z, held
        z = z - error_v / (a1 + 3 * a3 * z ** 2)
    raise ValueError(f"the decompression of the output (a1 {a1:.4g}, a3 {a3:.4g} /V^2) does not converge "
                     f"in {NEWTON_STEPS} Newton steps")


def fit_wiener_pulse(t_s, v, t_launch_s, levels, t0_s, dt_s, n_samples, min_passes=WIENER_MIN_PASSES,
                     max_passes=WIENER_MAX_PASSES):
    """Least-squares Wiener model of a path: a linear pulse followed by a memoryless odd cubic.

    Model (model/pulse.py [S]): v(t) = dc_v + g(x(t)), x(t) = sum_n levels[n] p(t - t_launch_s[n]),
    g(x) = x + c x^3 (c = compress_per_v2, 1/V^2). Fitted on the grid t = t_launch_s[0] + t0_s +
    k dt_s up to t_launch_s[-1] + t0_s (the window where every sample sees a full set of sent
    symbols; the idle tail after the last symbol is left out), y = v on that grid. Alternating:
      x_v = y_v at first; each pass (min_passes at least, then until converged, max_passes at most):
        1. p_lin, dc_v = fit_pulse on x_v (the linear least squares of fit_pulse)
        2. L = superpose(p_lin); a1, a3 by least squares of  y_v - dc_v = a1 L + a3 L^3
        3. x_v = dc_v + z, where a1 z + a3 z^3 = y_v - dc_v (Newton): the output decompressed; for
           a3 < 0 an output beyond the cubic's peak is held at its turning point (_decompress)
    After the passes: pulse_v = a1 p_lin, c = a3 / a1^3 (so that g(a1 L) = a1 L + a3 L^3).
    Returns (pulse_v, dc_v, compress_per_v2, rms_v, held_fraction, passes): rms_v the rms of
    y_v - dc_v - g(a1 L) of the last pass, held_fraction the share of the window's samples that the
    last pass's decompression held at the turning point, passes the passes run.
    ValueError when max_passes do not converge (WIENER_TOL_REL, WIENER_TOL_SWING), when a1 is not positive, or when
    g is not monotonic over the fitted swing (1 + 3 c x^2 <= 0 for the largest |x| = |a1 L|)."""
    t_launch_s, levels = np.asarray(t_launch_s, float), np.asarray(levels, float)
    if not 2 <= min_passes <= max_passes:
        raise ValueError(f"the Wiener fit needs 2 <= min_passes <= max_passes to judge its convergence, "
                         f"not {min_passes} and {max_passes}")
    t_grid_s = np.arange(t_launch_s[0] + t0_s, t_launch_s[-1] + t0_s + dt_s / 2, dt_s)
    if t_grid_s[0] < t_s[0] or t_grid_s[-1] > t_s[-1]:
        raise ValueError("the waveform does not span the fit window from the first to the last launch + t0_s")
    y_v = sample(t_s, v, t_grid_s)
    x_v = y_v.copy()
    history = []
    converged = False
    while len(history) < max_passes and not converged:
        p_lin_v, dc_v, _ = fit_pulse(t_grid_s, x_v, t_launch_s, levels, t0_s, dt_s, n_samples)
        l_v = superpose(t_grid_s, t_launch_s, levels, t0_s, dt_s, p_lin_v)
        basis = np.vstack([l_v, l_v ** 3]).T
        (a1, a3), _, _, _ = np.linalg.lstsq(basis, y_v - dc_v, rcond=None)
        if a1 <= 0:
            raise ValueError(f"the Wiener fit's linear gain a1 = {a1:.4g} is not positive")
        residual_v = y_v - dc_v - basis @ np.array([a1, a3])
        swing_v = float(np.max(np.abs(a1 * l_v)))
        history.append((a1, a3, float(np.sqrt(np.mean(residual_v ** 2))), swing_v))
        z_v, held = _decompress(y_v - dc_v, a1, a3)
        x_v = dc_v + z_v
        held_fraction = held / y_v.size
        if len(history) >= 2:
            (a1_prev, a3_prev, rms_prev_v, _), (a1, a3, rms_v, swing_v) = history[-2:]
            cubic_move_v = abs(a3 / a1 ** 3 - a3_prev / a1_prev ** 3) * swing_v ** 3
            moved_v = max(cubic_move_v, abs(rms_v - rms_prev_v))
            converged = len(history) >= min_passes and moved_v <= max(WIENER_TOL_REL * rms_v, WIENER_TOL_SWING * swing_v)
    a1, a3, rms_v, swing_v = history[-1]
    if not converged:
        raise ValueError(f"the Wiener fit has not converged in {max_passes} passes: its cubic term at the largest "
                         f"swing {swing_v:.4g} V moved {cubic_move_v:.3g} V and its rms {rms_prev_v:.4g} -> {rms_v:.4g} V")
    compress_per_v2 = a3 / a1 ** 3
    if 1 + 3 * compress_per_v2 * swing_v ** 2 <= 0:
        raise ValueError(f"the fitted compression c = {compress_per_v2:.4g} /V^2 turns g over inside the fitted swing "
                         f"{swing_v:.4g} V (x_turn = {1 / np.sqrt(-3 * compress_per_v2):.4g} V): g is not monotonic there")
    return a1 * p_lin_v, float(dc_v), float(compress_per_v2), float(rms_v), float(held_fraction), len(history)
