"""Block measurement of loop_filter for the model: R1, C1, C2 by a fit of its impedance, and its preset.

measure_loop_filter(run) -> the "loop_filter" record of docs/model-interface.md.

Decks (run.folder):
  lf_ac   circuits/loop_filter.sp with hold low, vctl driven by an AC current of 1 A (so v(vctl)
          is the impedance), its DC level held at vdd / 2 through R_DC_OHM (1 Tohm: without a DC
          path vctl floats and the operating point fails; at the lowest frequency it shunts the
          filter's 40 kohm by 4e-8), F_POINTS_PER_DECADE points a decade over F_HZ.
  lf_op   hold high, the operating point: preset_v = v(vctl).
Fit: Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2))) (circuits/loop_filter.sp,
its header), the series R1 + C1 in parallel with C2, and in parallel with a leak R_leak (the off
switches; detail leak_ohm, not in the record: the model's filter has none); scipy.optimize.
least_squares on the relative complex error (Z_fit - Z) / |Z| over every point, from a start
read off the asymptotes (C1 + C2 a decade above the lowest frequency, C2 at the highest, R1 at
the phase bump).
Prints the fit's largest relative error (fit_error_max) with the record when run alone.
Usage: loop_filter.py --corner tt [--out DIR]
"""

import argparse
import pathlib

import numpy as np

BLOCKS = pathlib.Path(__file__).resolve().parent

from benches.blocks import common  # noqa: E402
from benches import spice_run  # noqa: E402

CELLS = ["loop_filter"]
F_HZ = (1e5, 1e10)
F_POINTS_PER_DECADE = 10
R_DC_OHM = 1e12
FIT_ERROR_LIMIT = 0.05        # a fit worse than 5 % anywhere is no RC filter of this shape


def impedance(r1_ohm, c1_f, c2_f, f_hz, leak_ohm=None):
    """Z of R1 + C1 in parallel with C2 (and with leak_ohm when given), at f_hz."""
    s = 2j * np.pi * np.asarray(f_hz)
    z = (1 + s * r1_ohm * c1_f) / (s * (c1_f + c2_f) * (1 + s * r1_ohm * c1_f * c2_f / (c1_f + c2_f)))
    return z if leak_ohm is None else z * leak_ohm / (z + leak_ohm)


def fit_rc(f_hz, z):
    """(r1_ohm, c1_f, c2_f, leak_ohm, largest relative error) of the loop filter's impedance,
    fitted as R1 + C1 || C2 || R_leak (the off switches' leakage: at ss, 105 C, it turns the
    phase at 100 kHz from -90 to -80 degrees, build/dev/h6/blocks_ss)."""
    from scipy.optimize import least_squares
    f_hz, z = np.asarray(f_hz, float), np.asarray(z, complex)
    w = 2 * np.pi * f_hz
    phase = np.angle(z, deg=True)
    # the capacitors' asymptotes: C1 + C2 a decade above the lowest frequency (above the leak's
    # corner), C2 at the highest
    k_low = min(int(np.searchsorted(f_hz, 10 * f_hz[0])), f_hz.size - 1)
    if not (phase[k_low] < -70 and phase[-1] < -80):
        raise ValueError(f"the impedance's phase is {phase[k_low]:.0f} / {phase[-1]:.0f} degrees at "
                         f"{f_hz[k_low]:.3g} / {f_hz[-1]:.3g} Hz, not a capacitor's")
    c_total = -1 / (w[k_low] * z[k_low].imag)
    c2 = 1 / (w[-1] * abs(z[-1]))
    if not c_total > c2 > 0:
        raise ValueError(f"the impedance does not fall from {abs(z[0]):.4g} to {abs(z[-1]):.4g} ohm like a capacitor's "
                         f"(phase {phase[k_low]:.0f} / {phase[-1]:.0f} degrees)")
    c1 = c_total - c2
    k = int(np.argmax(phase))                   # the phase bump between zero and pole: |Z| there ~ R1
    start = np.log([abs(z[k]), c1, c2, 1e3 * abs(z[0])])

    def residual(x):
        error = (impedance(*np.exp(x[:3]), f_hz, np.exp(x[3])) - z) / np.abs(z)
        return np.concatenate([error.real, error.imag])

    found = least_squares(residual, start, xtol=1e-12, ftol=1e-12)
    r1, c1, c2, leak = np.exp(found.x)
    worst = float(np.max(np.abs(impedance(r1, c1, c2, f_hz, leak) - z) / np.abs(z)))
    return float(r1), float(c1), float(c2), float(leak), worst


def measure_loop_filter(run):
    """The loop_filter record (docs/model-interface.md) of this run's netlist."""
    lo, hi = F_HZ
    body = f"""
{common.supplies()}
{common.ties([("hold", 0)])}
{common.lane_lines(["Xlf"])}
Iac 0 vctl dc 0 ac 1
Vdc dcref 0 {{vdd/2}}
Rdc dcref vctl {R_DC_OHM:g}
.control
op
ac dec {F_POINTS_PER_DECADE} {lo:.4e} {hi:.4e}
let zr = real(v(vctl))
let zi = imag(v(vctl))
wrdata lf_ac.dat zr zi
.endc
"""
    spice_run.simulate(run, "lf_ac", body)
    data = common.read(run, "lf_ac.dat", ["zr", "zi"])
    f, z = data["time"], data["zr"] + 1j * data["zi"]
    if f.size < 10 or f[0] > lo * 1.01 or f[-1] < hi * 0.99:
        raise spice_run.BenchError(f"lf_ac: {f.size} points over {f[0]:.3g}-{f[-1]:.3g} Hz, not {lo:.3g}-{hi:.3g}")
    try:
        r1, c1, c2, leak, worst = fit_rc(f, z)
    except ValueError as error:
        raise spice_run.BenchError(f"lf_ac: {error}") from None
    if worst > FIT_ERROR_LIMIT:
        raise spice_run.BenchError(f"lf_ac: the R1 C1 || C2 fit misses the impedance by {worst * 100:.1f} % somewhere "
                                   f"(at most {FIT_ERROR_LIMIT * 100:g} %); see {run.folder}")
    body = f"""
{common.supplies()}
{common.ties([("hold", 1)])}
{common.lane_lines(["Xlf"])}
.control
op
echo preset_v = $&v(vctl)
.endc
"""
    preset = spice_run.figures(spice_run.simulate(run, "lf_op", body), ["preset_v"], "lf_op")["preset_v"]
    record = {"r1_ohm": r1, "c1_f": c1, "c2_f": c2, "preset_v": float(preset)}
    measure_loop_filter.detail = {"fit_error_max": worst, "leak_ohm": leak}
    return common.finite(record, "loop_filter")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None)
    args = parser.parse_args()
    out = pathlib.Path(args.out or common.ROOT / "build" / "dev" / "loop_filter" / args.corner)
    run = spice_run.dev_run(args.corner, out, CELLS)
    for key, value in {**measure_loop_filter(run), **measure_loop_filter.detail}.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    spice_run.main_guard(main, "loop_filter")
