"""lane_noise: the noisy lane's bench parts (bench parts, not blocks of the IP).

The noisy lane: one transistor lane run under stated, seeded noise. Three impairments, each a
bench part outside the die and outside the corners (no rscale, cscale or cwire):

  skew    an intra-pair skew of the channel: SKEW_S more delay on the n leg, between the
          transmitter and its channel, as a 50 ohm LC ladder of SKEW_SECTIONS sections (a
          lossless line's lumped form: each section L = Z0 TD/n, C = TD/(n Z0); cut-off
          1 / (pi sqrt(L C)), above 300 GHz for 10 sections of 1 ps).
  cm      common-mode noise at the transmitter: the transmitter's reference node (the vss port of
          stimulus/tx_pam4.py, under both Thevenin sources and both pad capacitors) driven
          by a seeded noise voltage, so that both outputs move together through their own 50 ohm.
          Into the channels' 50 ohm a leg, the outputs carry about half the source's noise.
  supply  the lane's vdd through a real supply impedance: the integrator's supply as the lane
          sees it, a source on the board (the regulator's output with its seeded noise and
          ripple) behind the package's R_PKG_OHM and L_PKG_H, and the chip's decoupling C_DIE_F
          with its ESR_DIE_OHM on the lane's vdd. The lane's own current flows through it too.

The noise is a sum of sines (a multitone): N tones at frequencies drawn uniformly over a stated
band and phases drawn uniformly, from numpy's generator on a fixed, named seed (SEEDS), each of
amplitude rms sqrt(2 / N), so that the sum has the stated rms and a flat spectrum over the band
(its samples near Gaussian for N of 32 and more). It is written as a behavioural source (no
breakpoints: a PWL of samples every 25 ps put a breakpoint every 25 ps, and the first run of the
noisy lane, design run build/dev/nz_ff of 2026-12-21 at ff, had not reached 9 ns after 15 CPU
minutes, against about 30 CPU s a ns for the quiet lane), zero at t = 0 and raised linearly to its
full level over RAMP_S (the lane's operating point is solved at t = 0 with the sources at their DC
value). The supply source adds a sine ripple of RIPPLE_V peak at F_RIPPLE_HZ (a switching
regulator's ripple reaching the board: stated, not measured). The levels are the sources'; the bench
measures what reaches the transmitter's outputs and the lane's vdd pin in the run itself and prints
it (tx_cm_noise_rms_mv, vdd_noise_rms_mv, vdd_noise_pp_mv), never these constants as figures.

Levels, and why:
  CM_SOURCE_RMS_V 70 mV rms at the source, CM_BAND_HZ 50 MHz to 6 GHz, CM_TONES 48: about
    35 mV rms at the transmitter's outputs, above the 30 mV rms asked of the noisy lane (the AC
    common-mode output limit of an OIF CEI-56G medium-reach transmitter).
  SUPPLY_SOURCE_RMS_V 2 mV rms over SUPPLY_BAND_HZ 10 MHz to 2 GHz, SUPPLY_TONES 32, and a 1.5 mV
    peak ripple at 250 MHz: the package's resonance with the decoupling raises it and the lane's
    own current adds to it; the budget assumes 2 mV rms at the lane's vdd (model/budget.py), so the
    run must show at least that at the pin. (6 mV rms and 5 mV of ripple at the source gave
    9.4 mV rms, 44 mVpp at the pin at ff, design run build/dev/nz_ff of 2026-12-21: far beyond the
    budget's figure.)
  R_PKG_OHM 0.1, L_PKG_H 0.5 nH, C_DIE_F 200 pF, ESR_DIE_OHM 0.2: a flip-chip package's bump
    and plane path to a lane, and the lane's share of the chip's decoupling (resonance near
    500 MHz, characteristic impedance about 1.6 ohm).
"""

import math

import numpy as np

SEEDS = {"noisy_lane_cm": 2101, "noisy_lane_supply": 2102}   # fixed, named seeds
SKEW_S, SKEW_SECTIONS = 10e-12, 10
CM_SOURCE_RMS_V, CM_BAND_HZ, CM_TONES = 0.070, (50e6, 6e9), 48
SUPPLY_SOURCE_RMS_V, SUPPLY_BAND_HZ, SUPPLY_TONES = 0.002, (10e6, 2e9), 32
RIPPLE_V, F_RIPPLE_HZ = 0.0015, 250e6
RAMP_S = 200e-12
R_PKG_OHM, L_PKG_H, C_DIE_F, ESR_DIE_OHM = 0.1, 0.5e-9, 200e-12, 0.2
Z0_OHM = 50.0


def tones(seed_name, rms_v, band_hz, count):
    """[(amplitude V, frequency Hz, phase rad)] of a seeded multitone of rms_v over band_hz."""
    if seed_name not in SEEDS:
        raise ValueError(f"unknown noise seed {seed_name!r}; the seeds are {', '.join(sorted(SEEDS))}")
    if rms_v < 0 or count < 1 or not 0 < band_hz[0] < band_hz[1]:
        raise ValueError("a multitone needs a positive rms, at least one tone and a band low < high")
    rng = np.random.default_rng(SEEDS[seed_name])
    freqs = rng.uniform(band_hz[0], band_hz[1], count)
    phases = rng.uniform(0.0, 2 * math.pi, count)
    amplitude = rms_v * math.sqrt(2.0 / count)
    return [(amplitude, float(f), float(p)) for f, p in zip(freqs, phases)]


def value_v(t_s, tone_list, dc_v=0.0):
    """The multitone's value at t_s (array), with the ramp, as the behavioural source computes it."""
    t_s = np.asarray(t_s, dtype=float)
    total = sum(a * np.sin(2 * math.pi * f * t_s + p) for a, f, p in tone_list)
    return dc_v + np.clip(t_s / RAMP_S, 0.0, 1.0) * total


def source_lines(name, node, ref, tone_list, dc_v=0.0):
    """A behavioural voltage source of dc_v plus the ramped multitone (four tones a line)."""
    terms = [f"{a:.6g}*sin({2 * math.pi * f:.10g}*time+{p:.6f})" for a, f, p in tone_list]
    rows = [f"{name} {node} {ref} V = {dc_v:.6g} + min(time/{RAMP_S:.4g}, 1) * ("]
    rows += ["+ " + " + ".join(terms[k:k + 4]) + (" +" if k + 4 < len(terms) else "") for k in range(0, len(terms), 4)]
    return "\n".join(rows + ["+ )"])


def skew_ladder(a, b):
    """The n leg's skew: a 50 ohm LC ladder of SKEW_SECTIONS sections from a to b, SKEW_S in all."""
    l_h = Z0_OHM * SKEW_S / SKEW_SECTIONS
    c_f = SKEW_S / SKEW_SECTIONS / Z0_OHM
    nodes = [a] + [f"skew{k}" for k in range(1, SKEW_SECTIONS)] + [b]
    rows = []
    for k in range(SKEW_SECTIONS):
        rows += [f"Lskew{k} {nodes[k]} {nodes[k + 1]} {l_h:.6g}", f"Cskew{k} {nodes[k + 1]} 0 {c_f:.6g}"]
    return "\n".join(rows)


def bench_lines(vdd_v):
    """The noisy lane's bench lines: the supply behind its impedance onto the lane's vdd (the
    source keeps the name Vdd, a 0 V ammeter in series with the board's behavioural source, so
    i(vdd) is still the whole lane's current, with the quiet lane's sign), the transmitter on a noisy reference node txref, and
    the n leg's skew ladder ahead of its channel (txn -> txn_skew). The lane deck then wires
    Xtx txp txn txref and Xchn txn_skew ..."""
    supply = tones("noisy_lane_supply", SUPPLY_SOURCE_RMS_V, SUPPLY_BAND_HZ, SUPPLY_TONES)
    supply.append((RIPPLE_V, F_RIPPLE_HZ, 0.0))
    cm = tones("noisy_lane_cm", CM_SOURCE_RMS_V, CM_BAND_HZ, CM_TONES)
    return "\n".join([
        "* the supply: board source (noise and ripple), package, the chip's decoupling (stimulus/lane_noise.py)",
        source_lines("Bboard", "vdd_src", "0", supply, dc_v=vdd_v),
        # the ammeter written as the quiet lane's "Vdd vdd 0 {vdd}" is: its + node toward the lane,
        # so i(vdd) is negative for the current the lane draws and the bench's energy (-i(vdd) x
        # vdd over the window) has the quiet lane's sign; the board's current is the lane's but for
        # the decoupling's charge, which is the same at both ends of a window to within its ripple
        "Vdd vdd_board vdd_src 0",
        f"Rpkg vdd_board vdd_pkg {R_PKG_OHM:g}",
        f"Lpkg vdd_pkg vdd {L_PKG_H:g}",
        f"Cdie vdd vdd_decap {C_DIE_F:g}",
        f"Rdie vdd_decap 0 {ESR_DIE_OHM:g}",
        "* the transmitter's common-mode noise: its reference node",
        source_lines("Btxcm", "txref", "0", cm),
        "* the channel's intra-pair skew: the n leg late by a 50 ohm LC ladder",
        skew_ladder("txn", "txn_skew"),
    ])


def stated():
    """The noise as stated (inputs, printed beside the measured figures for the record)."""
    return {"skew_ps": SKEW_S * 1e12, "cm_source_rms_mv": CM_SOURCE_RMS_V * 1e3,
            "supply_source_rms_mv": SUPPLY_SOURCE_RMS_V * 1e3, "supply_ripple_mv": RIPPLE_V * 1e3,
            "supply_ripple_mhz": F_RIPPLE_HZ / 1e6}

def rms_v(t_s, v, t_from_s, t_to_s):
    """The rms of v about its mean between t_from_s and t_to_s, time-weighted (the transient's
    points are not evenly spaced)."""
    inside = (t_s >= t_from_s) & (t_s <= t_to_s)
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"too few points between {t_from_s} and {t_to_s} s for an rms")
    t, x = t_s[inside], v[inside]
    dt = np.diff(t)
    mid = (x[1:] + x[:-1]) / 2
    mean = np.sum(mid * dt) / np.sum(dt)
    return float(math.sqrt(np.sum((mid - mean) ** 2 * dt) / np.sum(dt)))

