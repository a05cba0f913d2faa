"""Voltage and timing budget at the CDR's sampling point, with error-rate estimates.

Every figure here is an ESTIMATE: it rests on the assumptions of `Assumptions` (random jitter of
the ring, supply noise, vctl ripple, trim residual), each printed with the figures.

Voltage (at the lock point t_lock of model/pulse.py [L]):
  available  = h_pda / 2          half the worst-case inner eye (Casper et al. 2002, PDA)
  deterministic: offset after trim = DAC step / 2 + trim residual; threshold resolution = DAC
                 step / 2 (the threshold code is an integer)
  random     sigma_v = sqrt(noise_vrms^2 + fit_rms_v^2)   (front-end noise and the pulse fit's
                 residual, taken as Gaussian)
  margin at BER: M_v = available - deterministic - Q^-1(BER) sigma_v                         [B1]
  estimate:  BER_v = Q((available - deterministic) / sigma_v), Q(x) = erfc(x / sqrt 2) / 2   [B2]
Timing (around t_lock, where the worst-case eye still opens by twice the deterministic voltage):
  available  = the nearer end of that open span from t_lock
  deterministic: rotator INL and DNL (LSB = 1 ns / 256), CDR dither (the proportional step, at
                 least one code, held for the decision latency), the vctl ripple into phase:
                 amplitude (Kvco V_pp / 2 / f_ring) / (2 pi f_ripple) (the ring integrates its
                 frequency ripple; the PLL does not act at 2 GHz)                             [B3]
  random     sigma_t = sqrt(rj^2 + sigma_supply^2), sigma_supply^2 = (df/dvdd / f_ring)^2 S_v
                 integral |y/d(f)|^2 df for white supply noise S_v, y/d the PLL's response to a
                 ring frequency disturbance d (1 / (s (1 + L)), Gardner 1980, the phase error
                 for a VCO disturbance)                                                      [B4]
  margin at BER: M_t = available - deterministic - Q^-1(BER) sigma_t                         [B5]
"""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.special import erfc, log_ndtr
from scipy.stats import norm

from model.blocks import ROTATOR_CODES, validate
from model.loop import F_REF_HZ, RING_DIVIDE, CdrGains, lock_point, pll_matrices, rotator_linearity
from model.pulse import Pulse, lock_time_s, open_span, pda_eyes, pda_scan

LSB_S = (1 / F_REF_HZ) / ROTATOR_CODES


@dataclass(frozen=True)
class Assumptions:
    """What the budget assumes (printed with every estimate)."""
    ber: float = 1e-12
    rj_rms_s: float = 0.5e-12            # ring random jitter after the PLL (assumed)
    supply_noise_vrms: float = 2e-3      # supply noise on the ring, white up to supply_noise_bw_hz (assumed)
    supply_noise_bw_hz: float = 1e9
    vctl_ripple_vpp: float = 9e-3        # loop ripple on vctl at twice the reference (a transistor data run)
    ripple_hz: float = 2 * F_REF_HZ
    trim_residual_v: float = 0.5e-3      # offset left by the trim beyond its DAC step (assumed)
    gains: CdrGains = field(default_factory=CdrGains)

    def check(self):
        if not 0 < self.ber < 0.5:
            raise ValueError(f"ber {self.ber} must lie in (0, 0.5)")
        for name in ("rj_rms_s", "supply_noise_vrms", "vctl_ripple_vpp", "trim_residual_v", "supply_noise_bw_hz"):
            if getattr(self, name) < 0:
                raise ValueError(f"Assumptions.{name} must not be negative")
        if self.ripple_hz <= 0:
            raise ValueError("Assumptions.ripple_hz must be positive")
        return self


def q_function(x):
    """Gaussian tail Q(x) = erfc(x / sqrt 2) / 2 [B2]."""
    return 0.5 * erfc(np.asarray(x, float) / math.sqrt(2))


def log10_q(x):
    """log10 Q(x), finite far into the tail where Q(x) itself underflows [B2]."""
    return float(log_ndtr(-float(x)) / math.log(10))


def q_inverse(p):
    """x with Q(x) = p."""
    return float(norm.isf(p))


def supply_jitter_rms_s(blocks, supply_noise_vrms, bandwidth_hz, kvco=None):
    """Phase error rms (s) for white supply noise of supply_noise_vrms spread evenly over
    0..bandwidth_hz [B4]: sigma^2 = (df/dvdd / f_ring)^2 S_v integral |y/d(f)|^2 df, with
    S_v = supply_noise_vrms^2 / bandwidth_hz and y/d = 1 / (s (1 + L)) from the state form.
    df/dvdd is the ring record's measured df_dvdd_hz_per_v (benches/blocks/ring_osc.py
    supply_sensitivity at the lock band and vctl, vdd +-5 %: the function whose figure bench
    ring prints as supply_sensitivity_ghz_per_v); its sign drops out."""
    a, _, c = pll_matrices(blocks, kvco)
    bd = np.array([1.0, 0.0, 0.0])                 # d enters dy/dt directly (s per s)
    f = np.linspace(bandwidth_hz / 20000, bandwidth_hz, 20000)
    m = 2j * np.pi * f[:, None, None] * np.eye(3)[None] - a[None]
    mag2 = np.abs(np.linalg.solve(m, np.broadcast_to(bd, (f.size, 3))[..., None])[:, :, 0] @ c) ** 2
    s_v = supply_noise_vrms ** 2 / bandwidth_hz
    k = blocks["ring"]["df_dvdd_hz_per_v"] / (RING_DIVIDE * F_REF_HZ)
    return float(math.sqrt(k ** 2 * s_v * np.trapezoid(mag2, f)))


def budget(blocks, assumptions=Assumptions()):
    """The voltage and timing budget rows and the two margins at the assumed BER [B1-B5].

    Returns a dict: voltage_rows and timing_rows (lists of (name, value, unit, kind, note) with
    kind 'available', 'deterministic' or 'random sigma'), ber1e12_voltage_margin_mv,
    ber1e12_timing_margin_ui, log10_ber_voltage_estimate and log10_ber_timing_estimate (log10 of
    Q at the sampling point, one threshold side), t_lock_s, the open span,
    and the assumptions."""
    validate(blocks)
    ass = assumptions.check()
    g = ass.gains.check()
    pulse = Pulse(blocks)
    ui = pulse.ui_s
    q = q_inverse(ass.ber)
    t_lock = lock_time_s(pulse)
    height, _ = pda_eyes(pulse, [t_lock])
    h_inner = float(height[:, 0].min())
    step_v = blocks["slicer"]["thr_v_per_code"]
    fe = blocks["front_end"]
    det_v = {"offset after trim (DAC step / 2 + residual)": step_v / 2 + ass.trim_residual_v,
             "threshold resolution (DAC step / 2)": step_v / 2}
    sigma_v = math.hypot(fe["noise_vrms"], fe["fit_rms_v"])
    avail_v = h_inner / 2
    det_v_sum = sum(det_v.values())
    margin_v = avail_v - det_v_sum - q * sigma_v                                   # B1
    ber_v = log10_q((avail_v - det_v_sum) / sigma_v) if sigma_v > 0 else -math.inf   # B2, log10

    band, vctl, kvco = lock_point(blocks)
    inl_lsb, dnl_lsb = rotator_linearity(blocks)
    kp_codes = g.kp_lsb / (1 << g.frac_bits)
    latency_decisions = math.ceil(g.latency_words / g.decimation_words)
    f_ring = RING_DIVIDE * F_REF_HZ
    ripple_s = (kvco * ass.vctl_ripple_vpp / 2 / f_ring) / (2 * math.pi * ass.ripple_hz)   # B3
    det_t = {"rotator INL": inl_lsb * LSB_S,
             "rotator DNL": dnl_lsb * LSB_S,
             "CDR dither (proportional step, at least a code, over the latency)":
                 max(kp_codes, 1.0) * LSB_S * (1 + latency_decisions),
             "vctl ripple into phase": ripple_s}
    sigma_supply = supply_jitter_rms_s(blocks, ass.supply_noise_vrms, ass.supply_noise_bw_hz, kvco)
    sigma_t = math.hypot(ass.rj_rms_s, sigma_supply)                               # B4
    t, h = pda_scan(pulse, span_ui=1.0, t_centre_s=t_lock)
    span = open_span(t, h.min(axis=0), t_lock, 2 * det_v_sum)
    avail_t = 0.0 if span is None else min(t_lock - span[0], span[1] - t_lock)
    det_t_sum = sum(det_t.values())
    margin_t = avail_t - det_t_sum - q * sigma_t                                   # B5
    ber_t = log10_q((avail_t - det_t_sum) / sigma_t) if sigma_t > 0 else -math.inf   # B2, log10

    voltage_rows = [("half inner eye (PDA) at the lock point", avail_v * 1e3, "mV", "available",
                     f"worst of the three eyes, {h_inner * 1e3:.2f} mV high")]
    voltage_rows += [(k, v * 1e3, "mV", "deterministic", "") for k, v in det_v.items()]
    voltage_rows += [("noise and fit residual", sigma_v * 1e3, "mV rms", "random sigma",
                      f"noise {fe['noise_vrms'] * 1e3:.2f}, fit {fe['fit_rms_v'] * 1e3:.2f} mV rms"),
                     (f"margin at BER {ass.ber:g} (Q = {q:.3f})", margin_v * 1e3, "mV", "margin", "estimate")]
    timing_rows = [("nearer end of the open span", avail_t / ui, "UI", "available",
                    f"eye opening above {2 * det_v_sum * 1e3:.2f} mV")]
    timing_rows += [(k, v / ui, "UI", "deterministic", "") for k, v in det_t.items()]
    timing_rows += [("ring random jitter (assumed)", ass.rj_rms_s / ui, "UI rms", "random sigma",
                     f"{ass.rj_rms_s * 1e12:.2f} ps rms"),
                    ("supply noise into phase", sigma_supply / ui, "UI rms", "random sigma",
                     f"{ass.supply_noise_vrms * 1e3:.1f} mV rms white to {ass.supply_noise_bw_hz / 1e9:g} GHz x "
                     f"{blocks['ring']['df_dvdd_hz_per_v'] / 1e9:.2f} GHz/V measured at the lock point"),
                    (f"margin at BER {ass.ber:g}", margin_t / ui, "UI", "margin", "estimate")]
    return {
        "voltage_rows": voltage_rows, "timing_rows": timing_rows,
        "ber1e12_voltage_margin_mv": margin_v * 1e3, "ber1e12_timing_margin_ui": margin_t / ui,
        "log10_ber_voltage_estimate": ber_v, "log10_ber_timing_estimate": ber_t,
        "t_lock_s": t_lock, "open_span_s": span, "deterministic_voltage_v": det_v_sum,
        "sigma_v": sigma_v, "sigma_t_s": sigma_t, "deterministic_timing_s": det_t,
        "kvco_hz_per_v": kvco, "lock_band": band, "lock_vctl_v": vctl, "assumptions": ass,
    }


def timing_window_s(blocks, assumptions=Assumptions(), simulated=("CDR dither",)):
    """(x_low_s, x_high_s): how far the sampling instant may move from t_lock, either way, with
    no error at the assumed BER: the open span less the deterministic timing terms other than
    those a time-domain run simulates itself (`simulated`, names' prefixes) and less
    Q^-1(BER) sigma_t [B5]. The jitter-tolerance run counts an error outside this window."""
    b = budget(blocks, assumptions)
    if b["open_span_s"] is None:
        raise ValueError("the eye is not open at the lock point: no timing window")
    det = sum(v for k, v in b["deterministic_timing_s"].items() if not k.startswith(simulated))
    allowance = det + q_inverse(assumptions.ber) * b["sigma_t_s"]
    lo = b["open_span_s"][0] - b["t_lock_s"] + allowance
    hi = b["open_span_s"][1] - b["t_lock_s"] - allowance
    if lo >= hi:
        raise ValueError("the timing allowances close the eye: no timing window")
    return lo, hi


def format_estimates(b):
    """The two margins as printed lines, each with the noise and jitter assumed."""
    a = b["assumptions"]
    assumed = (f"assumed: front-end noise and fit {b['sigma_v'] * 1e3:.2f} mV rms, ring random jitter "
               f"{a.rj_rms_s * 1e12:.2f} ps rms, supply noise {a.supply_noise_vrms * 1e3:.1f} mV rms white to {a.supply_noise_bw_hz / 1e9:g} GHz, vctl ripple "
               f"{a.vctl_ripple_vpp * 1e3:.1f} mVpp, trim residual {a.trim_residual_v * 1e3:.2f} mV")
    return [f"ber1e12_voltage_margin_mv = {b['ber1e12_voltage_margin_mv']:.4g}   (estimate; {assumed})",
            f"ber1e12_timing_margin_ui = {b['ber1e12_timing_margin_ui']:.4g}   (estimate; {assumed})"]
