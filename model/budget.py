"""Voltage and timing budget at the CDR's sampling point, with error-rate estimates.

Every figure here is an ESTIMATE. Each term says where it comes from (its `source`): a measurement
of bench model's own run (the blocks record's keys below, each written by a deck of
benches/blocks/), a bench part's stated noise (stimulus/lane_noise.py: the supply noise that
bench lane's noisy lane applies), or an assumption (`Assumptions`, printed as such). A record
without a measured key falls back to the assumption and says so; figures(require_measured=True),
bench model's, refuses such a record.

Measured inputs (docs/model-interface.md):
  front_end.noise_vrms   the front end's output noise (.noise, benches/blocks/front_end.py fe_noise)
  slicer.noise_*         the slicer's input-referred noise with its thr_dac (benches/blocks/slicer_noise.py:
                         a seeded transient's S-curve, noise_fit_vrms, and the DAC's .noise, noise_dac_vrms
                         and its low-frequency density noise_dac_v2_per_hz; noise_vrms the two in quadrature)
  front_end.fit_peak_v   the largest residual of the pulse run less the Wiener model and its tail
                         (fe_pulse_b<N>): the CTLE's nonlinearity beyond the cubic, a bounded term
  front_end.tail_v       the pulse's cursors past the record's 20 UI, from a 40 UI fit (fe_pulse_b<N>)
  ring.jitter.kappa2_s   the ring's random walk at the lock point (benches/blocks/ring_jitter.py)
  ring.df_dvdd_hz_per_v  the ring's supply sensitivity at the lock point (ring_c_supply)
  pll_step.vctl_ripple_* the transistor PLL's ripple on vctl over its run's last 4 ns (pll_step)
  rotator.law            the rotator's zero-current phase at all 256 codes, bench rotator's deck and
                         figures (benches/blocks/rotator.py measure_rotator_law): inl_max_lsb,
                         dnl_max_lsb in its endpoint LSB lsb_s; without it the record's eight codes

Voltage (at the lock point t_lock of model/pulse.py [L]), each eye k on its own:
  available_k = h_k / 2, h_k the eye's worst-case height with the compression g [S] and the
                 interference of the 40 UI pulse: S = sum_{k != 0} |h_k| over the record's cursors
                 plus sum |tail| at the phase (Casper et al. 2002, PDA)
  deterministic: offset after trim = DAC step / 2 + trim residual r_trim [T]; threshold resolution
                 = DAC step / 2; the CTLE's nonlinearity = front_end.fit_peak_v (bounded, not Gaussian)
  random     sigma_v = sqrt(front_end.noise_vrms^2 + slicer.noise_vrms^2) (the front end's output
                 noise and the slicer's own input-referred noise, independent)
  margin at BER: M_v = min_k (available_k - deterministic) - Q^-1(BER) sigma_v               [B1]
  estimate:  BER_v = Q((available - deterministic) / sigma_v), Q(x) = erfc(x / sqrt 2) / 2   [B2]
Timing (around t_lock, where the worst eye still opens by 2 (det_v + Q^-1(BER) sigma_v): the
  random voltage term at the error rate's Q, so that the span's ends keep the voltage budget):
  available  = the nearer end of that open span from t_lock
  deterministic: rotator INL and DNL [B6], CDR dither (the proportional step, at
                 least one code, held for the decision latency), the vctl ripple into phase:
                 Kvco vctl_ripple_vs_pp / 2 / f_ring (the ring integrates its frequency's ripple:
                 the peak-to-peak of vctl's running integral, measured), and the supply's stated
                 ripple tone into phase: (df/dvdd / f_ring) a |H(f)| |y/d(f)|                  [B3]
  random     sigma_t = sqrt(sigma_ring^2 + sigma_supply^2): sigma_ring^2 = 2 kappa^2 integral
                 |y/d(f)|^2 df (the ring's white frequency noise, one-sided density 2 kappa^2);
                 sigma_supply^2 = sum over the stated tones (df/dvdd / f_ring)^2 (a_i^2 / 2)
                 |H(f_i)|^2 |y/d(f_i)|^2, H the board-to-die supply network of lane_noise.py
                 (package R and L, the die's decoupling C and its ESR; the lane's own current
                 left out), y/d = 1 / (s (1 + L)) the PLL's response to a ring frequency
                 disturbance d (Gardner 1980, the phase error for a VCO disturbance)            [B4]
  margin at BER: M_t = available - deterministic - Q^-1(BER) sigma_t                         [B5]
Rotator (the lead(c) of code c, its zero-current phase), from rotator.law when the record has it:
  LSB = (lead(255) - lead(0)) / 255 (the endpoint line, lsb_s); INL = max_c |lead(c) - lead(0) -
  c LSB|; DNL = max_c |step(c) / LSB - 1|, step(c) = lead(c) - lead(c - 1), step(0) = lead(0) -
  (lead(255) - T_ref) (the wrap, T_ref the reference period); in seconds inl_max_lsb lsb_s and
  dnl_max_lsb lsb_s                                                                           [B6]
  else, on the record's codes (every 32nd): INL about the line of slope 1 ns / 256 whose offset
  centres the deviations, DNL between measured codes (model/loop.py rotator_linearity), in
  LSB_S = 1 ns / 256
The trim's residual [T] (rtl/offset_trim.sv): with the CTLE's input nulled, each slicer's DAC code
  is found by successive approximation from the MSB, a trial code kept when its slicer decides 1 in
  at least half of N = 8 CountWords decisions (CountWords read from the RTL). A trial whose
  threshold lies d from the slicer's toggle point (where P(1) = 1/2) gives ones with probability
  p = Phi(-d / sigma_w) under the fast noise the trim sees, sigma_w^2 = front_end.noise_vrms^2 +
  slicer.noise_fit_vrms^2 (the front end's output noise, taken at the null as measured with the
  pads on the line, and the slicer's pairs'; each decision's draw independent, 250 ps apart); the
  count's majority errs when the fraction of ones falls on the wrong side of 1/2: by the normal
  approximation of the binomial count near p = 1/2, with p - 1/2 = -phi(0) d / sigma_w,
      P(wrong) = Q(|d| / sigma_N),   sigma_N^2 = (pi / (2 N)) sigma_w^2 + S_dac / (2 T_count)
  where the second part is the DAC's output noise, slow against the count (its 2.3 ns ladder time
  constant against T_count = CountWords words of 16 UI), entering as the mean of its one-sided
  low-frequency density S_dac (slicer.noise_dac_v2_per_hz) over the count's window. A wrong step
  leaves the result only as far from the toggle point as that trial lay (the later trials converge
  on the wrong trial's side), so beyond the DAC's quantisation the residual is bounded, at the
  budget's Q, by
      r_trim = Q^-1(BER) sigma_N                                                              [T]
  (a trim left further off has a majority wrong by more than Q sigma_N at one of its eight steps:
  at most 8 BER a slicer). The slicer's memory (benches/blocks/slicer.py hysteresis: T1 - T0 at
  most 0.05 mV at tt and ss, 0.20 mV at ff, circuits/slicer.sp's header) does not move the trim's
  point: at the mid point (T0 + T1) / 2 the chance of a 1 after a 0, Phi(h / (2 sigma_w)), and of a
  0 after a 1 are equal, so the decisions' stationary fraction of ones is 1/2 there and the trim
  finds the mean of T0 and T1, the threshold that the data's decisions see within +-h/2 (h << sigma_w:
  the decisions' correlation, about h / (sigma_w sqrt(2 pi)), leaves N unchanged; the +-h/2 itself,
  at most 0.10 mV, is no term of this budget: bench model does not measure the memory). A record without
  the slicer's noise keeps Assumptions.trim_residual_v (printed as assumed) and sigma_v the front
  end's alone.
"""

import math
import pathlib
import re
from dataclasses import dataclass, field

import numpy as np
from scipy.special import erfc, log_ndtr
from scipy.stats import norm

from model.blocks import ROTATOR_CODES, validate
from model.loop import (F_REF_HZ, RING_DIVIDE, RTL_TOP, CdrGains, lock_point, pll_matrices, rotator_linearity,
                        rtl_parameters)
from model.pulse import LEVELS, MAX_INTERFERER, Pulse, lock_time_s, open_span

from stimulus import lane_noise  # noqa: E402  (the noisy lane's stated supply noise: its tones and network)

LSB_S = (1 / F_REF_HZ) / ROTATOR_CODES
F_RING_HZ = RING_DIVIDE * F_REF_HZ
RING_NOISE_F_HZ = (1e3, 2e9)      # the ring noise's integral: the PLL's whole band and far above it

# the offset trim's count (rtl/offset_trim.sv): CountWords words a trial code, 8 decisions a word a slicer
RTL_OFFSET_TRIM = pathlib.Path(__file__).resolve().parents[1] / "rtl" / "offset_trim.sv"
TRIM_DECISIONS_A_WORD = 8          # rtl/offset_trim.sv: CntW = $clog2(CountWords * 8 + 1), Half = CountWords * 4
SYMBOLS_A_WORD = 16                # a word of the logic: 16 symbols (4 cycles of 2 GHz, 4 UI each)


def read_trim_count_words(path=RTL_OFFSET_TRIM, top=RTL_TOP):
    """CountWords of rtl/offset_trim.sv (its default, the one rx_logic builds): ValueError when the
    file or the parameter is missing, when the count is not CountWords * 8 decisions against a
    half of CountWords * 4, or when the top (rtl/rx_logic.sv) overrides offset_trim's parameters."""
    path, top = pathlib.Path(path), pathlib.Path(top)
    if not path.is_file() or not top.is_file():
        raise ValueError(f"{path} or {top} is missing: the trim's count is read from them")
    if re.search(r"\boffset_trim\s*#", top.read_text()):
        raise ValueError(f"{top} sets offset_trim's parameters: the model reads only {path.name}'s defaults")
    text = path.read_text()
    if f"CountWords * {TRIM_DECISIONS_A_WORD}" not in text or f"CountWords * {TRIM_DECISIONS_A_WORD // 2}" not in text:
        raise ValueError(f"{path}: the count is not CountWords * {TRIM_DECISIONS_A_WORD} decisions against half of them")
    return rtl_parameters(text, ("CountWords",), source=str(path))["CountWords"]


TRIM_COUNT_WORDS = read_trim_count_words()     # read once at import, as CdrGains reads cdr_vote.sv


def trim_residual(sigma_w_v, dac_v2_per_hz, q, ui_s, count_words=TRIM_COUNT_WORDS):
    """(r_trim, sigma_N) in V [T]: the trim's residual beyond its quantisation at the budget's Q, and
    the noise of its majority, sigma_N^2 = (pi / (2 N)) sigma_w^2 + S_dac / (2 T_count), N = 8
    CountWords decisions, T_count = CountWords words of 16 UI."""
    if sigma_w_v < 0 or dac_v2_per_hz < 0 or count_words <= 0 or ui_s <= 0:
        raise ValueError("trim_residual: the noise, the DAC's density, the count and the UI must not be negative")
    n = TRIM_DECISIONS_A_WORD * count_words
    t_count_s = count_words * SYMBOLS_A_WORD * ui_s
    sigma_n = math.sqrt(math.pi / (2 * n) * sigma_w_v ** 2 + dac_v2_per_hz / (2 * t_count_s))
    return q * sigma_n, sigma_n


# where each measured term comes from (bench model's run: the deck and the record's key)
SOURCES = {
    "noise": "bench model, front_end fe_noise (.noise of v(sp, sn)): front_end.noise_vrms",
    "slicer_noise": ("bench model, slicer_noise sn_tran (seeded transient, the S-curve's probit fit) and sn_dev "
                     "(.noise of its pairs and thr_dac): slicer.noise_vrms"),
    "nonlinearity": "bench model, front_end fe_pulse_b<N> (the Wiener fit's largest residual): front_end.fit_peak_v",
    "tail": "bench model, front_end fe_pulse_b<N> (a 40 UI linear fit): front_end.tail_v",
    "ring": "bench model, ring_jitter rj_noise (.noise) and rj_tran (seeded transient): ring.jitter.kappa2_s",
    "supply": ("bench lane's noisy-lane supply as stated (stimulus/lane_noise.py tones and network) x "
               "bench model, ring ring_c_supply: ring.df_dvdd_hz_per_v"),
    "ripple": "bench model, pll_step (the transistor PLL's vctl, last 4 ns): pll_step.vctl_ripple_vs_pp",
    "rotator law": ("bench model, rotator_law rot_codes_law (its 256-code rotator deck, bench rotator's deck and "
                    "figures): rotator.law"),
    "rotator": "the record's rotator rot_codes (every 32nd code; no rotator.law): rotator.ref_after_c0_s",
    "dac": "bench model, slicer sl_thr: slicer.thr_v_per_code",
    "cdr": "rtl/cdr_vote.sv parameters (CdrGains)",
}


@dataclass(frozen=True)
class Assumptions:
    """What the budget assumes where the record holds no measurement (each printed as assumed).
    trim_residual_v stands only for a record without the slicer's noise (slicer.noise_*): with it
    the residual is derived [T]."""
    ber: float = 1e-12
    rj_rms_s: float = 0.5e-12            # ring random jitter after the PLL (assumed; ring.jitter measures it)
    supply_noise_vrms: float = 2e-3      # white supply noise (assumed; without lane_noise's stated tones)
    supply_noise_bw_hz: float = 1e9
    vctl_ripple_vpp: float = 9e-3        # vctl ripple at ripple_hz (assumed; pll_step measures it)
    ripple_hz: float = 2 * F_REF_HZ
    trim_residual_v: float = 0.5e-3      # offset left by the trim beyond its DAC step (assumed; [T] derives it)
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


def disturbance_gain2(blocks, f_hz, kvco=None):
    """|y/d(f)|^2 (s^2): the PLL's phase error y (s) for a ring frequency disturbance d (s per s)
    entering dy/dt, y/d = 1 / (s (1 + L)), from the state form [B4]."""
    a, _, c = pll_matrices(blocks, kvco)
    f = np.atleast_1d(np.asarray(f_hz, float))
    bd = np.array([1.0, 0.0, 0.0])                 # d enters dy/dt directly (s per s)
    m = 2j * np.pi * f[:, None, None] * np.eye(3)[None] - a[None]
    return np.abs(np.linalg.solve(m, np.broadcast_to(bd, (f.size, 3))[..., None])[:, :, 0] @ c) ** 2


def supply_jitter_rms_s(blocks, supply_noise_vrms, bandwidth_hz, kvco=None):
    """Phase error rms (s) for white supply noise of supply_noise_vrms spread evenly over
    0..bandwidth_hz [B4] (the assumed form): sigma^2 = (df/dvdd / f_ring)^2 S_v integral
    |y/d(f)|^2 df, S_v = supply_noise_vrms^2 / bandwidth_hz."""
    f = np.linspace(bandwidth_hz / 20000, bandwidth_hz, 20000)
    s_v = supply_noise_vrms ** 2 / bandwidth_hz
    k = blocks["ring"]["df_dvdd_hz_per_v"] / F_RING_HZ
    return float(math.sqrt(k ** 2 * s_v * np.trapezoid(disturbance_gain2(blocks, f, kvco), f)))


def supply_network_gain(f_hz):
    """|H(f)|: the lane's vdd pin over the board source of stimulus/lane_noise.py (R_PKG and
    L_PKG in series, the die's C_DIE with its ESR to ground; the lane's own current left out)."""
    w = 2 * np.pi * np.asarray(f_hz, float)
    z_die = lane_noise.ESR_DIE_OHM + 1 / (1j * w * lane_noise.C_DIE_F)
    return np.abs(z_die / (z_die + lane_noise.R_PKG_OHM + 1j * w * lane_noise.L_PKG_H))


def stated_supply_jitter_s(blocks, kvco=None):
    """(sigma_s, ripple_amplitude_s): the phase error of the noisy lane's stated supply [B3, B4]:
    its multitone (random: each tone's a^2 / 2 summed) and its ripple tone (a peak amplitude),
    each through the supply network H and the PLL's y/d, times df/dvdd / f_ring."""
    k = blocks["ring"]["df_dvdd_hz_per_v"] / F_RING_HZ
    tones = lane_noise.tones("noisy_lane_supply", lane_noise.SUPPLY_SOURCE_RMS_V, lane_noise.SUPPLY_BAND_HZ,
                             lane_noise.SUPPLY_TONES)
    a = np.array([t[0] for t in tones])
    f = np.array([t[1] for t in tones])
    var = np.sum(k ** 2 * a ** 2 / 2 * supply_network_gain(f) ** 2 * disturbance_gain2(blocks, f, kvco))
    f_r = lane_noise.F_RIPPLE_HZ
    ripple = abs(k) * lane_noise.RIPPLE_V * float(supply_network_gain(f_r)) * math.sqrt(
        float(disturbance_gain2(blocks, f_r, kvco)[0]))
    return float(math.sqrt(var)), ripple


def ring_jitter_rms_s(blocks, kvco=None):
    """The ring's random jitter after the PLL (s rms) [B4]: its white frequency noise of one-sided
    density 2 kappa^2 (ring.jitter.kappa2_s) through |y/d|^2, integrated over RING_NOISE_F_HZ."""
    kappa2 = blocks["ring"]["jitter"]["kappa2_s"]
    f = np.logspace(math.log10(RING_NOISE_F_HZ[0]), math.log10(RING_NOISE_F_HZ[1]), 4001)
    return float(math.sqrt(2 * kappa2 * np.trapezoid(disturbance_gain2(blocks, f, kvco), f)))


def eyes_v(pulse, t_s, tail_v=None):
    """The three eyes' worst-case heights (3, len(t)) at the sampling times [PDA] with the
    compression g [S], the interference of the record's cursors and of the tail past its window
    (tail_v, sampled every dt_s from the record's end): S = sum |h_k| + sum |tail| at each phase."""
    t = np.atleast_1d(np.asarray(t_s, float))
    h0, h = pulse.cursors(t)
    s = np.abs(h).sum(axis=1)
    if tail_v is not None and len(tail_v):
        tail = np.asarray(tail_v, float)
        t_tail = pulse.t_end_s + pulse.dt_s * (1 + np.arange(tail.size))
        k = np.arange(1, int(np.ceil((t_tail[-1] - t.min()) / pulse.ui_s)) + 2)
        s = s + np.abs(np.interp(t[:, None] + k[None] * pulse.ui_s, t_tail, tail, left=0.0, right=0.0)).sum(axis=1)
    height = np.empty((3, t.size))
    for e in range(3):
        height[e] = pulse.g(LEVELS[e + 1] * h0 - MAX_INTERFERER * s) - pulse.g(LEVELS[e] * h0 + MAX_INTERFERER * s)
    return height


def _measured(blocks, path):
    node = blocks
    for key in path:
        if not isinstance(node, dict) or key not in node:
            return None
        node = node[key]
    return node


def budget(blocks, assumptions=Assumptions(), require_measured=False):
    """The voltage and timing budget rows and the two margins at the assumed BER [B1-B5].

    Returns a dict: voltage_rows and timing_rows (lists of (name, value, unit, kind, note) with
    kind 'available', 'deterministic', 'random sigma' or 'margin'; each note names the term's
    source), ber1e12_voltage_margin_mv, ber1e12_timing_margin_ui, log10_ber_voltage_estimate and
    log10_ber_timing_estimate, eye_margins_mv (each eye's), t_lock_s, the open span, sigma_v,
    sigma_t_s, the terms (terms: name -> value in V or s, kind, source) and `assumed` (the
    terms taken from Assumptions). require_measured: ValueError when a measured term is missing."""
    validate(blocks)
    ass = assumptions.check()
    g = ass.gains.check()
    pulse = Pulse(blocks)
    ui = pulse.ui_s
    q = q_inverse(ass.ber)
    fe = blocks["front_end"]
    measured = {"nonlinearity": _measured(blocks, ("front_end", "fit_peak_v")),
                "tail": _measured(blocks, ("front_end", "tail_v")),
                "ring": _measured(blocks, ("ring", "jitter", "kappa2_s")),
                "ripple": _measured(blocks, ("pll_step", "vctl_ripple_vs_pp")),
                "slicer noise": _measured(blocks, ("slicer", "noise_vrms"))}
    law = _measured(blocks, ("rotator", "law"))
    missing = [name for name, value in measured.items() if value is None]
    if require_measured and (missing or law is None):
        keys = {"nonlinearity": "front_end.fit_peak_v", "tail": "front_end.tail_v", "ring": "ring.jitter",
                "ripple": "pll_step.vctl_ripple_vs_pp", "slicer noise": "slicer.noise_vrms"}
        raise ValueError("the blocks record lacks the budget's measured "
                         + ", ".join([keys[m] for m in missing] + (["rotator.law"] if law is None else []))
                         + " (bench model's block measurements write them)")
    terms = {}

    def term(name, value, kind, source):
        terms[name] = (float(value), kind, source)
        return float(value)

    # ---- voltage [B1]
    t_lock = lock_time_s(pulse)
    tail = measured["tail"]
    heights = eyes_v(pulse, [t_lock], tail)[:, 0]
    step_v = blocks["slicer"]["thr_v_per_code"]
    sl = blocks["slicer"]
    det_v = term("trim quantisation (DAC step / 2)", step_v / 2, "deterministic", SOURCES["dac"])
    if measured["slicer noise"] is not None:                                        # T
        r_trim, sigma_n = trim_residual(math.hypot(fe["noise_vrms"], sl["noise_fit_vrms"]), sl["noise_dac_v2_per_hz"],
                                        q, blocks["ui_s"])
        det_v += term("trim residual (the majority's noise at Q)", r_trim, "deterministic",
                      f"derived [T]: Q x sigma_N, sigma_N {sigma_n * 1e3:.4f} mV from {TRIM_DECISIONS_A_WORD * TRIM_COUNT_WORDS} "
                      f"decisions a code (rtl/offset_trim.sv CountWords {TRIM_COUNT_WORDS}), front_end.noise_vrms, "
                      f"slicer.noise_fit_vrms and slicer.noise_dac_v2_per_hz over {TRIM_COUNT_WORDS} words")
    else:
        r_trim, sigma_n = ass.trim_residual_v, None
        det_v += term("trim residual (the majority's noise at Q)", r_trim, "deterministic",
                      f"assumed: {ass.trim_residual_v * 1e3:.2f} mV (no slicer.noise_vrms)")
    det_v += term("threshold resolution (DAC step / 2)", step_v / 2, "deterministic", SOURCES["dac"])
    if measured["nonlinearity"] is not None:
        det_v += term("CTLE nonlinearity (the fit's largest residual)", measured["nonlinearity"], "deterministic",
                      SOURCES["nonlinearity"])
        sigma_fe = term("front-end noise", fe["noise_vrms"], "random sigma", SOURCES["noise"])
    else:                                            # the earlier form: the fit's rms taken as Gaussian
        sigma_fe = term("front-end noise and fit residual", math.hypot(fe["noise_vrms"], fe["fit_rms_v"]), "random sigma",
                        SOURCES["noise"] + "; fit residual rms taken as Gaussian (assumed: no front_end.fit_peak_v)")
    if measured["slicer noise"] is not None:
        sigma_sl = term("slicer noise", sl["noise_vrms"], "random sigma",
                        SOURCES["slicer_noise"] + f" (S-curve {sl['noise_fit_vrms'] * 1e3:.3f} +- "
                        f"{sl['noise_fit_se_vrms'] * 1e3:.3f} mV over {sl['noise_decisions']} decisions, thr_dac "
                        f"{sl['noise_dac_vrms'] * 1e3:.3f} mV)")
    else:
        sigma_sl = term("slicer noise", 0.0, "random sigma", "not in the record (no slicer.noise_vrms): left out")
    # the total (kind "random total", not a row: the rows' random sigmas are the independent terms)
    sigma_v = term("voltage noise (front end and slicer in quadrature)", math.hypot(sigma_fe, sigma_sl), "random total",
                   "sqrt(front-end^2 + slicer^2) [B1]")
    eye_margins = heights / 2 - det_v - q * sigma_v
    worst = int(np.argmin(heights))
    avail_v = float(heights[worst] / 2)
    margin_v = avail_v - det_v - q * sigma_v                                        # B1
    ber_v = log10_q((avail_v - det_v) / sigma_v) if sigma_v > 0 else -math.inf      # B2, log10

    # ---- timing [B3-B5]
    band, vctl, kvco = lock_point(blocks)
    if law is not None:                              # all 256 codes, in the law's endpoint LSB [B6]
        inl_s, dnl_s = law["inl_max_lsb"] * law["lsb_s"], law["dnl_max_lsb"] * law["lsb_s"]
        rotator_source = SOURCES["rotator law"]
    else:                                            # the record's every 32nd code, in LSB_S [B6]
        inl_lsb, dnl_lsb = rotator_linearity(blocks)
        inl_s, dnl_s = inl_lsb * LSB_S, dnl_lsb * LSB_S
        rotator_source = SOURCES["rotator"]
    kp_codes = g.kp_lsb / (1 << g.frac_bits)
    latency_decisions = math.ceil(g.latency_words / g.decimation_words)
    det_t = {}
    det_t["rotator INL"] = term("rotator INL", inl_s, "deterministic", rotator_source)
    det_t["rotator DNL"] = term("rotator DNL", dnl_s, "deterministic", rotator_source)
    name = "CDR dither (proportional step, at least a code, over the latency)"
    det_t[name] = term(name, max(kp_codes, 1.0) * LSB_S * (1 + latency_decisions), "deterministic", SOURCES["cdr"])
    if measured["ripple"] is not None:
        ripple_s = kvco * measured["ripple"] / 2 / F_RING_HZ                        # B3
        note = SOURCES["ripple"]
    else:
        ripple_s = (kvco * ass.vctl_ripple_vpp / 2 / F_RING_HZ) / (2 * math.pi * ass.ripple_hz)
        note = f"assumed: {ass.vctl_ripple_vpp * 1e3:.1f} mVpp at {ass.ripple_hz / 1e9:g} GHz (no pll_step.vctl_ripple_vs_pp)"
    det_t["vctl ripple into phase"] = term("vctl ripple into phase", ripple_s, "deterministic", note)
    sigma_supply, supply_ripple_s = stated_supply_jitter_s(blocks, kvco)
    det_t["supply ripple into phase"] = term("supply ripple into phase", supply_ripple_s, "deterministic",
                                             SOURCES["supply"] + f" ({lane_noise.RIPPLE_V * 1e3:g} mV at "
                                             f"{lane_noise.F_RIPPLE_HZ / 1e6:g} MHz)")
    if measured["ring"] is not None:
        sigma_ring = term("ring random jitter", ring_jitter_rms_s(blocks, kvco), "random sigma", SOURCES["ring"])
    else:
        sigma_ring = term("ring random jitter", ass.rj_rms_s, "random sigma", "assumed (no ring.jitter)")
    term("supply noise into phase", sigma_supply, "random sigma",
         SOURCES["supply"] + f" ({lane_noise.SUPPLY_SOURCE_RMS_V * 1e3:g} mV rms, {lane_noise.SUPPLY_TONES} tones "
         f"over {lane_noise.SUPPLY_BAND_HZ[0] / 1e6:g} MHz-{lane_noise.SUPPLY_BAND_HZ[1] / 1e9:g} GHz)")
    sigma_t = math.hypot(sigma_ring, sigma_supply)                                 # B4
    v_required = 2 * (det_v + q * sigma_v)
    t = t_lock + np.arange(-int(round(ui / pulse.dt_s)), int(round(ui / pulse.dt_s)) + 1) * pulse.dt_s
    span = open_span(t, eyes_v(pulse, t, tail).min(axis=0), t_lock, v_required)
    avail_t = 0.0 if span is None else min(t_lock - span[0], span[1] - t_lock)
    det_t_sum = sum(det_t.values())
    margin_t = avail_t - det_t_sum - q * sigma_t                                   # B5
    ber_t = log10_q((avail_t - det_t_sum) / sigma_t) if sigma_t > 0 else -math.inf  # B2, log10

    def notes(name):
        return terms[name][2]

    voltage_rows = [("half the worst eye (PDA, 40 UI pulse) at the lock point", avail_v * 1e3, "mV", "available",
                     f"the {('lower', 'middle', 'upper')[worst]} eye; eyes " + ", ".join(f"{h * 1e3:.2f}" for h in heights)
                     + " mV high" + ("" if tail is not None else " (no front_end.tail_v: the 20 UI pulse alone)"))]
    voltage_rows += [(k, v * 1e3, "mV", kind, notes(k)) for k, (v, kind, _) in terms.items()
                     if kind == "deterministic" and k not in det_t]
    voltage_rows += [(k, v * 1e3, "mV rms", kind, notes(k)) for k, (v, kind, _) in terms.items()
                     if kind == "random sigma" and k.startswith(("front-end", "slicer"))]
    voltage_rows += [(f"margin at BER {ass.ber:g} (Q = {q:.3f})", margin_v * 1e3, "mV", "margin", "estimate")]
    timing_rows = [("nearer end of the open span", avail_t / ui, "UI", "available",
                    f"eye opening above 2 (det_v + Q sigma_v) = {v_required * 1e3:.2f} mV")]
    timing_rows += [(k, v / ui, "UI", "deterministic", notes(k)) for k, v in det_t.items()]
    timing_rows += [(k, terms[k][0] / ui, "UI rms", "random sigma", notes(k) + f" ({terms[k][0] * 1e12:.3f} ps rms)")
                    for k in ("ring random jitter", "supply noise into phase")]
    timing_rows += [(f"margin at BER {ass.ber:g}", margin_t / ui, "UI", "margin", "estimate")]
    assumed = (["trim residual"] if measured["slicer noise"] is None else []) + [m for m in missing]
    return {
        "voltage_rows": voltage_rows, "timing_rows": timing_rows,
        "ber1e12_voltage_margin_mv": margin_v * 1e3, "ber1e12_timing_margin_ui": margin_t / ui,
        "log10_ber_voltage_estimate": ber_v, "log10_ber_timing_estimate": ber_t,
        "eye_margins_mv": [float(m) * 1e3 for m in eye_margins], "eye_heights_v": [float(h) for h in heights],
        "t_lock_s": t_lock, "open_span_s": span, "deterministic_voltage_v": det_v, "required_opening_v": v_required,
        "sigma_v": sigma_v, "sigma_front_end_v": sigma_fe, "sigma_slicer_v": sigma_sl, "trim_residual_v": r_trim,
        "trim_sigma_v": sigma_n, "sigma_t_s": sigma_t, "sigma_ring_s": sigma_ring, "sigma_supply_s": sigma_supply,
        "deterministic_timing_s": det_t, "terms": terms, "assumed": assumed,
        "kvco_hz_per_v": kvco, "lock_band": band, "lock_vctl_v": vctl, "assumptions": ass,
    }


def timing_window_s(blocks, assumptions=Assumptions(), simulated=("CDR dither",), require_measured=False):
    """(x_low_s, x_high_s): how far the sampling instant may move from t_lock, either way, with
    no error at the assumed BER: the open span (the eye opening by 2 (det_v + Q sigma_v)) less the
    deterministic timing terms other than those a time-domain run simulates itself (`simulated`,
    names' prefixes) and less Q^-1(BER) sigma_t [B5]. The jitter-tolerance run at 1e-12 counts a
    failure when an instant leaves this window."""
    b = budget(blocks, assumptions, require_measured)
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
    """The two margins as printed lines, each with its random terms and what was assumed."""
    assumed = ", ".join(b["assumed"]) or "none"
    random = (f"front-end noise {b['sigma_front_end_v'] * 1e3:.2f} mV rms, slicer noise {b['sigma_slicer_v'] * 1e3:.2f} "
              f"mV rms, trim residual {b['trim_residual_v'] * 1e3:.2f} mV, ring random jitter {b['sigma_ring_s'] * 1e12:.3f} ps rms, "
              f"supply noise into phase {b['sigma_supply_s'] * 1e12:.3f} ps rms")
    return [f"ber1e12_voltage_margin_mv = {b['ber1e12_voltage_margin_mv']:.4g}   (estimate; {random}; assumed: {assumed})",
            f"ber1e12_timing_margin_ui = {b['ber1e12_timing_margin_ui']:.4g}   (estimate; {random}; assumed: {assumed})"]


def format_table(b):
    """The budget as a Markdown table: part, term, value, unit, kind, source (what the datasheet's
    budget table names for each term)."""
    lines = ["| part | term | value | unit | kind | source |", "|---|---|---|---|---|---|"]
    for part, rows in (("voltage", b["voltage_rows"]), ("timing", b["timing_rows"])):
        for name, value, unit, kind, note in rows:
            lines.append(f"| {part} | {name} | {value:.4g} | {unit} | {kind} | {note} |")
    return "\n".join(lines) + "\n"
