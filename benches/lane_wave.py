"""Waveform arithmetic of the lane bench: edges, eyes, decisions, energy.

Pure functions on numpy arrays (times in seconds, volts in volts), so that the tests can feed
them made-up waveforms. The bench (benches/lane.py) reads ngspice's wrdata files into these.
"""

import numpy as np

# PAM4 levels in transmit order -3 -1 +1 +3; eye k lies between LEVELS[k] and LEVELS[k + 1].
LEVELS = (-3, -1, 1, 3)
EYE_NAMES = ("lower", "middle", "upper")


def read_wrdata(path):
    """{vector name: array} of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ValueError(f"{path}: {data.shape} values under {len(names)} names")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def crossings(t_s, v, level, rising=True):
    """Times at which v crosses level (upward when rising), by linear interpolation."""
    above = v > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t_s[index] + fraction * (t_s[index + 1] - t_s[index])


def sample(t_s, v, at_s):
    """v at the times at_s (linear interpolation)."""
    return np.interp(at_s, t_s, v)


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
    """Per eye: height (greatest opening, V) and width (the open span around it, UI)."""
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
        found.append((upper.min() + lower.max()) / 2)
    return found


def level_of(lo, mid, hi):
    """The PAM4 level that the three slicers' decisions (1 = above threshold) name, or None for a
    bubble (a decision that is no thermometer code)."""
    if not (lo >= mid >= hi):
        return None
    return LEVELS[lo + mid + hi]


def energy_j(t_s, i_a, vdd_v, window_s):
    """Supply energy over the window: integral of vdd times the current drawn from the supply."""
    inside = (t_s >= window_s[0]) & (t_s <= window_s[1])
    if inside.sum() < 2:
        raise ValueError("the energy window holds fewer than two time points")
    return vdd_v * np.trapezoid(i_a[inside], t_s[inside])
