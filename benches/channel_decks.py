"""Bench channel's decks and checks: the bench channel and the host channel family's members
(benches/parts/channel.sp, channel_family.sp) in the .ac deck between 50 ohm ports and the pulse
transient, the loss at 4 GHz and the pulse check of the FFT against the transient (channel_figures).
Bench channel (benches/channel.py, whose docstring states the method) prints their figures; the
channel plot (docs/plot_channel.py) runs the same decks.
"""


import numpy as np

from benches.parts import channel_family  # noqa: E402
from benches.spice_run import ROOT, BenchError, figures, simulate  # noqa: E402

CHANNEL_SP = ROOT / "benches" / "parts" / "channel.sp"
FAMILY_SP = ROOT / "benches" / "parts" / "channel_family.sp"
FAMILY = tuple(channel_family.FAMILY_TARGET_DB)     # the members' names, shortest first
Z0_OHM = 50.0
F_STEP_HZ = 10e6
F_MAX_HZ = 100e9
N_FREQ = int(round(F_MAX_HZ / F_STEP_HZ)) + 1
F_LOSS_HZ = 4e9
PULSE_T0_S = 100e-12
PULSE_UI_S = 125e-12
PULSE_EDGE_S = 25e-12
TRAN_STOP_S = 4e-9
TRAN_TMAX_S = 0.25e-12
IFFT_DT_S = 1e-12


def subckt_of(member):
    """The subckt of a channel: "channel" for the bench channel (member None), channel_<name> for a
    family member; BenchError for an unknown name."""
    if member is None:
        return "channel"
    if member not in FAMILY:
        raise BenchError(f"unknown channel family member {member!r}: one of {', '.join(FAMILY)}")
    return f"channel_{member}"


def deck_prefix(member):
    """channel for the bench channel, the member's name for a family member."""
    return "channel" if member is None else member


def _fixture(source, member=None):
    """The channel (the bench channel, or the family member `member`) between a 50 ohm source
    (node src) and a 50 ohm load (node out)."""
    subckt = subckt_of(member)
    if not CHANNEL_SP.is_file():
        raise BenchError(f"no channel netlist {CHANNEL_SP}: run benches/parts/channel_fit.py")
    family = ""
    if member is not None:
        if not FAMILY_SP.is_file():
            raise BenchError(f"no channel family netlist {FAMILY_SP}: run benches/parts/channel_family.py")
        family = f'.include "{FAMILY_SP}"\n'
    return (f'.include "{CHANNEL_SP}"\n{family}'
            f"{source}\n"
            f"Rsrc src in {Z0_OHM:g}\n"
            f"Xch in out 0 {subckt}\n"
            f"Rload out 0 {Z0_OHM:g}\n")


def ac_body(member=None):
    """Deck body of the .ac run: writes <prefix>_ac.dat (f, Re S21, Im S21) and echoes loss_4ghz_db."""
    return (_fixture("Vsrc src 0 dc 0 ac 1", member) +
            ".control\n"
            f"ac lin {N_FREQ} 0 {F_MAX_HZ:g}\n"
            "let s21 = 2*v(out)/v(src)\n"
            f"wrdata {deck_prefix(member)}_ac.dat s21\n"
            f"meas ac vout_4ghz_db find vdb(out) at={F_LOSS_HZ:g}\n"
            "let loss_4ghz_db = -(vout_4ghz_db + 20*log10(2))\n"
            "echo loss_4ghz_db = $&loss_4ghz_db\n"
            ".endc\n")


def pulse_pwl():
    """The one-UI trapezoid as PWL points (1 V)."""
    t0, tr, ui = PULSE_T0_S, PULSE_EDGE_S, PULSE_UI_S
    points = [(0.0, 0.0), (t0, 0.0), (t0 + tr, 1.0), (t0 + ui, 1.0), (t0 + ui + tr, 0.0)]
    return " ".join(f"{t:.6g} {v:g}" for t, v in points)


def tran_body(member=None):
    """Deck body of the transient: writes <prefix>_tran.dat (t, 2 V(out))."""
    return (_fixture(f"Vsrc src 0 PWL({pulse_pwl()})", member) +
            ".control\n"
            f"tran {TRAN_TMAX_S:g} {TRAN_STOP_S:g} 0 {TRAN_TMAX_S:g}\n"
            "let y = 2*v(out)\n"
            f"wrdata {deck_prefix(member)}_tran.dat y\n"
            "let tran_points = length(time)\n"
            "echo tran_points = $&tran_points\n"
            ".endc\n")


def _read(path, columns):
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < columns:
        raise BenchError(f"{path} does not hold {columns} columns")
    return data


def run_ac(run, member=None):
    """(f_hz, s21 complex, loss_4ghz_db from ngspice's meas) of the channel's .ac run (the bench
    channel, or the family member `member`)."""
    name = f"{deck_prefix(member)}_ac"
    log = simulate(run, name, ac_body(member))
    loss = figures(log, ["loss_4ghz_db"], where=f"{run.folder / (name + '.log')}")["loss_4ghz_db"]
    data = _read(run.folder / f"{name}.dat", 3)
    if len(data) != N_FREQ:
        raise BenchError(f"{name}.dat holds {len(data)} frequencies, not {N_FREQ}")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], loss


def run_tran(run, member=None):
    """(t_s, 2 V(out)) of the one-UI pulse through the channel (the bench channel, or `member`)."""
    name = f"{deck_prefix(member)}_tran"
    log = simulate(run, name, tran_body(member))
    figures(log, ["tran_points"], where=f"{run.folder / (name + '.log')}")
    data = _read(run.folder / f"{name}.dat", 2)
    return data[:, 0], data[:, 1]


def pulse_spectrum(f_hz):
    """Exact Fourier transform of the 1 V trapezoid of pulse_pwl()."""
    f = np.asarray(f_hz, dtype=float)
    t0, tr, ui = PULSE_T0_S, PULSE_EDGE_S, PULSE_UI_S
    return ui * np.sinc(f * ui) * np.sinc(f * tr) * np.exp(-2j * np.pi * f * (t0 + (ui + tr) / 2))


def inverse_fft(f_hz, spectrum, dt_s=IFFT_DT_S):
    """(t_s, y) = real inverse Fourier transform of a spectrum on the uniform grid 0..fmax.

    Zero-padded above fmax so the time step is dt_s; y(t) = integral of H(f) exp(j 2 pi f t) df.
    """
    df = f_hz[1] - f_hz[0]
    if abs(f_hz[0]) > 1e-9 * df or np.max(np.abs(np.diff(f_hz) - df)) > 1e-6 * df:
        raise BenchError("the .ac grid is not uniform from 0 Hz")
    n = int(round(1.0 / (dt_s * df)))
    if n // 2 + 1 < len(f_hz):
        raise BenchError("the IFFT time step is too coarse for the frequency grid")
    padded = np.zeros(n // 2 + 1, dtype=complex)
    padded[:len(f_hz)] = spectrum
    y = np.fft.irfft(padded, n) * n * df
    return np.arange(n) * dt_s, y


def impulse_response(f_hz, s21, dt_s=IFFT_DT_S):
    """(t_s, h) of S21, in 1/s, for the causality check."""
    return inverse_fft(f_hz, s21, dt_s)


def pulse_check(f_hz, s21, t_tran, y_tran):
    """Largest |transient - inverse FFT| over the transient's span, in % of the pulse peak."""
    t, y_ref = inverse_fft(f_hz, s21 * pulse_spectrum(f_hz))
    inside = t <= t_tran[-1]
    y_sim = np.interp(t[inside], t_tran, y_tran)
    peak = np.max(np.abs(y_ref[inside]))
    if peak <= 0:
        raise BenchError("the pulse response has no peak")
    return 100.0 * np.max(np.abs(y_sim - y_ref[inside])) / peak, peak


def channel_figures(run, member=None):
    """(loss_4ghz_db, pulse_fft_error_pct) of the bench channel (member None) or a family member."""
    f, s21, loss_meas = run_ac(run, member)
    k = int(round(F_LOSS_HZ / F_STEP_HZ))
    loss_data = -20 * np.log10(np.abs(s21[k]))
    if abs(loss_data - loss_meas) > 0.01:
        raise BenchError(f"{deck_prefix(member)}: ngspice's meas gives {loss_meas:.4f} dB at 4 GHz and its data "
                         f"{loss_data:.4f} dB")
    t, y = run_tran(run, member)
    error_pct, _ = pulse_check(f, s21, t, y)
    return loss_data, error_pct
