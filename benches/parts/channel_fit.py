"""Fit the bench channel of shortreach_pam4_rx and write benches/parts/channel.sp.

The channel is the project's own short host channel (host trace, edge connector, module trace),
one single-ended side; the differential pair uses it twice, with no coupling between the sides.

    in ── 40 pi sections of an RLGC ladder ── lossless T line (TD = 300 ps, rel=10) ── out

Target: the insertion loss of a board channel between 50 ohm ports, pads excluded,
    IL(f) = A_SKIN_DB * sqrt(f / 1 GHz) + B_DIEL_DB * (f / 1 GHz)   [dB]
with 3.6 dB of conductor (skin) loss and 4.5 dB of dielectric loss at 4 GHz, 8.1 dB in all
(the limits accept 7.9-8.3 dB). On an FR4-class board with 0.1 mm traces the two are about
equal near 4 GHz, the dielectric part a little ahead, which is the split taken here.

Each pi section is half its shunt admittance, its series impedance, and the other half:
  series  Z = R_DC + j w L + sum_k (R_k || L_k)          skin effect: each R||L branch turns from
          inductive to resistive at f_k = R_k / (2 pi L_k); f_k log-spaced 0.1-50 GHz, so the
          sum approximates R ~ sqrt(f) with the internal inductance that goes with it;
  shunt   Y = j w C + sum_k 1 / (R_k + 1 / (j w C_k))     dielectric loss: each series R-C branch
          turns from capacitive to conductive at f_k = 1 / (2 pi R_k C_k); f_k log-spaced
          0.3-100 GHz, so the sum approximates G ~ f.
The ladder is laid out for 200 ps of the delay (5 ps a section: a section's cut-off
1 / (pi 5 ps) = 64 GHz, four times the 16 GHz of the loss plot); after the fit its group delay is
~210 ps at 1 GHz and ~180 ps at 4 GHz (channel.sp's header). It cannot be much shorter: the
ladder's C has to carry the dielectric branches, and a 100 ps ladder needs a dielectric that is
mostly dispersion (in a trial fit, build/dev/channel/explore/ex2.py, its branches' C came to
ten times the line's C; 200 ps gives 1.5 times). The lossless T line carries the rest of
the delay, 300 ps: with the ladder about 0.5 ns in all, or ~70 mm of FR4-class board at ~7 ps/mm
(host trace, edge connector, module trace); it costs the lane only ~4 UI of simulated time and
leaves a clear span before the response for the causality check. The T line is matched (50 ohm
into 50 ohm), so it changes the phase of S21 only and the fit works on the ladder alone.

Fit: first the branch values by non-negative least squares against the R(f) and G(f) that a
matched distributed line with that loss would have (R = 2 Z0 alpha_c, G = 2 alpha_d / Z0), then
all values together (L, C and every branch, in log scale) by scipy least_squares on the ladder's
|S21| in dB between 50 ohm ports from 50 MHz to 20 GHz, with a light weight on |S11| and a
weight on each branch's log change from its start (without it the fit left branches of a few
micro-ohms and femto-henries that do nothing).

ngspice notes (tool notes): LTRA stalls; TXL and CPL have no valid .ac; no net is named 'eq'.
The channel is a board model outside the die's corners: it takes no rscale, cscale or cwire.

Run:  .venv/bin/python benches/parts/channel_fit.py     (writes benches/parts/channel.sp)
"""

import pathlib
import sys

import numpy as np
from scipy.optimize import least_squares, nnls

HERE = pathlib.Path(__file__).resolve().parent
OUT = HERE / "channel.sp"

Z0_OHM = 50.0
A_SKIN_DB = 1.8          # dB / sqrt(GHz): 3.6 dB at 4 GHz
B_DIEL_DB = 1.125        # dB / GHz: 4.5 dB at 4 GHz
R_DC_OHM = 0.7           # ~70 mm of 0.1 mm x 17 um copper: 1.7e-8 * 0.07 / (1e-4 * 17e-6) = 0.7 ohm
N_SECTIONS = 40
LADDER_DELAY_S = 200e-12
TLINE_DELAY_S = 300e-12
SKIN_CORNERS_HZ = np.logspace(8.0, 10.7, 6)
DIEL_CORNERS_HZ = np.logspace(8.5, 11.0, 6)
FIT_BAND_HZ = (50e6, 20e9)
S11_WEIGHT = 6.0         # |S11| = 0.1 costs as much as 0.012 dB of loss error
BRANCH_WEIGHT = 3.0      # keeps each branch within a small factor of the distributed-line start
NEPER_DB = 20.0 / np.log(10.0)


def target_loss_db(f_hz):
    """The board channel's insertion loss a*sqrt(f) + b*f in dB (f in Hz)."""
    f_ghz = np.asarray(f_hz, dtype=float) / 1e9
    return A_SKIN_DB * np.sqrt(f_ghz) + B_DIEL_DB * f_ghz


def section_zy(f_hz, values):
    """Series impedance and shunt admittance of one pi section (whole Y; each end holds Y/2)."""
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    z = values["r_dc"] + s * values["l"]
    for r, fk in zip(values["skin_r"], SKIN_CORNERS_HZ):
        l = r / (2 * np.pi * fk)
        z = z + r * s * l / (r + s * l)
    y = s * values["c"]
    for g, fk in zip(values["diel_g"], DIEL_CORNERS_HZ):
        r = 1.0 / g
        c = 1.0 / (2 * np.pi * fk * r)
        y = y + s * c / (1 + s * r * c)
    return z, y


def ladder_sparams(f_hz, values):
    """S21 and S11 of the ladder alone between 50 ohm ports (ABCD cascade of the pi sections)."""
    z, y = section_zy(f_hz, values)
    a = 1 + z * y / 2
    c = y * (1 + z * y / 4)
    abcd = np.array([[a, z], [c, a]]).transpose(2, 0, 1)
    total = np.linalg.matrix_power(abcd, N_SECTIONS)
    a_, b_, c_, d_ = total[:, 0, 0], total[:, 0, 1], total[:, 1, 0], total[:, 1, 1]
    den = a_ + b_ / Z0_OHM + c_ * Z0_OHM + d_
    return 2 / den, (a_ + b_ / Z0_OHM - c_ * Z0_OHM - d_) / den


def channel_s21(f_hz, values):
    """S21 of the whole channel: the ladder and the matched T line behind it."""
    s21, _ = ladder_sparams(f_hz, values)
    return s21 * np.exp(-2j * np.pi * np.asarray(f_hz, dtype=float) * TLINE_DELAY_S)


def initial_values():
    """Branch values from a matched distributed line: R = 2 Z0 alpha_c, G = 2 alpha_d / Z0, per section."""
    f = np.logspace(8, np.log10(5e10), 300)
    f_ghz = f / 1e9
    r_target = 2 * Z0_OHM * A_SKIN_DB * np.sqrt(f_ghz) / NEPER_DB / N_SECTIONS
    g_target = 2 / Z0_OHM * B_DIEL_DB * f_ghz / NEPER_DB / N_SECTIONS
    basis_r = np.array([(f / fk) ** 2 / (1 + (f / fk) ** 2) for fk in SKIN_CORNERS_HZ]).T
    basis_g = np.array([(f / fk) ** 2 / (1 + (f / fk) ** 2) for fk in DIEL_CORNERS_HZ]).T
    skin_r, _ = nnls(basis_r / r_target[:, None], np.ones_like(r_target))
    diel_g, _ = nnls(basis_g / g_target[:, None], np.ones_like(g_target))
    # a branch that nnls dropped keeps a small value, so that the log-scale refinement can move it
    skin_r = np.maximum(skin_r, 1e-3 * skin_r.max())
    diel_g = np.maximum(diel_g, 1e-3 * diel_g.max())
    return {"r_dc": R_DC_OHM / N_SECTIONS, "l": Z0_OHM * LADDER_DELAY_S / N_SECTIONS,
            "c": LADDER_DELAY_S / Z0_OHM / N_SECTIONS, "skin_r": skin_r, "diel_g": diel_g}


def fit():
    """All element values of one section, refined on |S21| in dB over the fit band."""
    start = initial_values()
    f = np.linspace(FIT_BAND_HZ[0], FIT_BAND_HZ[1], 200)
    goal = target_loss_db(f)
    n_skin = len(SKIN_CORNERS_HZ)

    def unpack(p):
        return {"r_dc": start["r_dc"], "l": start["l"] * np.exp(p[0]), "c": start["c"] * np.exp(p[1]),
                "skin_r": start["skin_r"] * np.exp(p[2:2 + n_skin]), "diel_g": start["diel_g"] * np.exp(p[2 + n_skin:])}

    def residual(p):
        s21, s11 = ladder_sparams(f, unpack(p))
        return np.concatenate([(-20 * np.log10(np.abs(s21)) - goal) / 0.02, S11_WEIGHT * np.abs(s11),
                               BRANCH_WEIGHT * p[2:]])

    solution = least_squares(residual, np.zeros(2 + n_skin + len(DIEL_CORNERS_HZ)))
    if not solution.success:
        raise RuntimeError(f"channel fit did not converge: {solution.message}")
    return unpack(solution.x)


def summary(values):
    """The fitted figures written into channel.sp's header."""
    f = np.linspace(FIT_BAND_HZ[0], FIT_BAND_HZ[1], 400)
    s21, s11 = ladder_sparams(f, values)
    err = -20 * np.log10(np.abs(s21)) - target_loss_db(f)
    f4 = np.array([4e9])
    s21_4, _ = ladder_sparams(f4, values)
    # ladder group delay at 1 and 4 GHz from the phase slope
    delays = {}
    for fc in (1e9, 4e9):
        pair = np.array([fc - 1e6, fc + 1e6])
        phase = np.unwrap(np.angle(ladder_sparams(pair, values)[0]))
        delays[fc] = -(phase[1] - phase[0]) / (2 * np.pi * 2e6)
    c_diel = sum(g / (2 * np.pi * fk) for g, fk in zip(values["diel_g"], DIEL_CORNERS_HZ))
    return {"loss_4ghz_db": float(-20 * np.log10(np.abs(s21_4[0]))),
            "fit_error_max_db": float(np.max(np.abs(err))),
            "s11_worst_db": float(20 * np.log10(np.max(np.abs(s11)))),
            "ladder_delay_1ghz_ps": delays[1e9] * 1e12, "ladder_delay_4ghz_ps": delays[4e9] * 1e12,
            "c_diel_over_c": float(c_diel / values["c"])}


def _eng(value):
    return f"{value:.6g}"


def netlist(values, figures):
    """The text of channel.sp."""
    lines = [
        "* channel: the bench's short host channel of shortreach_pam4_rx (host trace, edge connector,",
        "* module trace), one single-ended side; use it once per side of the pair (no coupling).",
        "* GENERATED by benches/parts/channel_fit.py -- do not edit; rerun that script instead.",
        "* Topology: in -- 40 pi sections of an RLGC ladder (channel_sec) -- lossless T line -- out.",
        f"*   T line: Z0 = {Z0_OHM:g} ohm, TD = {TLINE_DELAY_S * 1e12:g} ps, rel=10 (LTRA stalls; TXL/CPL have no valid .ac).",
        "*   channel_sec: half shunt at a | series R_DC + L + 6 skin branches (R || L) | half shunt at b;",
        "*   a shunt is C + 6 dielectric branches (series R-C); a half shunt has 2R and C/2.",
        f"* Target: IL = {A_SKIN_DB:g} dB*sqrt(f/GHz) + {B_DIEL_DB:g} dB*(f/GHz) between 50 ohm ports, pads excluded",
        f"*   ({target_loss_db(4e9):.2f} dB at 4 GHz); fitted over {FIT_BAND_HZ[0] / 1e6:g} MHz - {FIT_BAND_HZ[1] / 1e9:g} GHz.",
        "* Fitted figures (numpy ABCD model in channel_fit.py; the bench benches/channel.py measures",
        "* the same netlist in ngspice):",
        f"*   loss at 4 GHz {figures['loss_4ghz_db']:.3f} dB; largest |IL - target| {figures['fit_error_max_db']:.3f} dB;"
        f" worst S11 {figures['s11_worst_db']:.1f} dB",
        f"*   ladder group delay {figures['ladder_delay_1ghz_ps']:.1f} ps at 1 GHz, {figures['ladder_delay_4ghz_ps']:.1f} ps at 4 GHz;"
        f" dielectric branches' C / line C = {figures['c_diel_over_c']:.2f}",
        "* Per section: R_DC " + _eng(values["r_dc"]) + " ohm, L " + _eng(values["l"]) + " H, C " + _eng(values["c"]) + " F",
        "*   skin R (ohm) at f_k (Hz): " + ", ".join(f"{_eng(r)} @ {fk:.3g}" for r, fk in zip(values["skin_r"], SKIN_CORNERS_HZ)),
        "*   dielectric G (S) at f_k (Hz): " + ", ".join(f"{_eng(g)} @ {fk:.3g}" for g, fk in zip(values["diel_g"], DIEL_CORNERS_HZ)),
        "* A board model outside the die's corners: no rscale, cscale or cwire. Ports: in out vss.",
        "",
        ".subckt channel_sec a b vss",
    ]

    def half_shunt(node):
        out = [f"C_{node} {node} vss {_eng(values['c'] / 2)}"]
        for k, (g, fk) in enumerate(zip(values["diel_g"], DIEL_CORNERS_HZ), start=1):
            r = 1.0 / g
            c = 1.0 / (2 * np.pi * fk * r)
            out += [f"R_d{k}{node} {node} d{k}{node} {_eng(2 * r)}", f"C_d{k}{node} d{k}{node} vss {_eng(c / 2)}"]
        return out

    lines += half_shunt("a")
    lines += [f"R_dc a s0 {_eng(values['r_dc'])}", f"L_0 s0 s1 {_eng(values['l'])}"]
    n_skin = len(SKIN_CORNERS_HZ)
    for k, (r, fk) in enumerate(zip(values["skin_r"], SKIN_CORNERS_HZ), start=1):
        right = "b" if k == n_skin else f"s{k + 1}"
        lines += [f"R_s{k} s{k} {right} {_eng(r)}", f"L_s{k} s{k} {right} {_eng(r / (2 * np.pi * fk))}"]
    lines += half_shunt("b")
    lines += [".ends channel_sec", "", ".subckt channel in out vss"]
    for k in range(1, N_SECTIONS + 1):
        left = "in" if k == 1 else f"n{k - 1}"
        right = "ladder_end" if k == N_SECTIONS else f"n{k}"
        lines.append(f"X{k} {left} {right} vss channel_sec")
    lines += [f"T1 ladder_end vss out vss Z0={Z0_OHM:g} TD={TLINE_DELAY_S * 1e12:g}p rel=10", ".ends channel", ""]
    return "\n".join(lines)


def main():
    values = fit()
    figures = summary(values)
    OUT.write_text(netlist(values, figures))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"wrote {OUT}", file=sys.stderr)


if __name__ == "__main__":
    main()
