"""What the PLL's phase domain, its budget and the CDR's time domain share: the reference and the
ring's divide, the ring's curve and the lock point, the PLL's state matrices, the rotator's law and
linearity, and the logic's CDR gains read from the RTL. The model reads top-down: pulse.py (the eye)
-> loop.py (this module) -> budget.py (voltage and timing) -> cdr.py (the time-domain runs, the
jitter transfer and tolerance) -> report.py; no module imports one after it.

PLL (the clock path; Gardner, "Charge-pump phase-lock loops", 1980, the continuous-time
approximation of a charge-pump loop far below its comparison rate; "A Reference-Less Clock and
Data Recovery Circuit Using Phase-Rotating Phase-Locked Loop", section IV-A for the XOR phase
detector with embedded charge pump):
  y      lead of the I clock (and of c0) over the reference, s; the rotator asks r = lead(code)
  i      = Icp (r - y)                 charge-pump current, Icp = rotator.icp_a_per_s (A per s)  [P1]
  Z(s)   = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)))   loop filter             [P2]
  dy/dt  = Kvco (vctl - v_lock) / f_ring                                 ring, in s per s       [P3]
  L(s)   = Icp Z(s) Kvco / (f_ring s);   y / r = L / (1 + L);   (r - y) / r = 1 / (1 + L)       [P4]
  State form x = [y, vctl, vc1] (vc1 the voltage on C1): C2 dvctl/dt = i - (vctl - vc1) / R1,
  C1 dvc1/dt = (vctl - vc1) / R1; discretised exactly for a zero-order-held r (matrix exponential).
Rotator law: lead(code) = ref_after_c0_s(code) unwrapped (a higher code moves c0 earlier, so the
  reference comes later after it), 256 codes per 1 ns, 64 per 250 ps (section IV-A, Fig. 7).
"""

import math
import pathlib
import re
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm

from model.blocks import ROTATOR_CODES, needs, validate

F_REF_HZ = 1e9                 # nominal reference (specification)
RING_DIVIDE = 4                # ring (4 GHz) to the compared I/Q (1 GHz): two divide-by-2


# ------------------------------------------------------------------------------------------ ring
# The ring table holds each band's frequency at a few vctl points (ring.vctl_v, 50 mV apart);
# between them the model follows one monotone cubic a band (PCHIP: Fritsch and Carlson,
# "Monotone piecewise cubic interpolation", 1980), the curve that bench ring itself draws through
# its measured points (benches/blocks/ring_osc.py) [R1]. The ring's curve is concave in vctl near
# the lock (the starving current saturates), so a straight line between two table points read the
# frequency low: 4.0007 GHz at tt band 13, vctl 0.3751 V, where the transistors ran 4.0083 GHz
# (bench lane's held clock run, signoff sim run build/dev/m_tt of 2026-12-21), and the training
# left vctl 1.4 mV above the transistors' lock (0.3751 against 0.3737 V) for the lane to walk off
# along its loop filter's slow tail (docs/failures/lane-cost.md). The plant reads the curve on a
# RING_FINE_STEP_V grid (ring_fine_table), linearly in between: within 27-33 kHz of the cubic
# (7-8 ppm of 4 GHz, 4-6 uV of vctl) within 20 mV of the lock point, and within 126-269 kHz over
# every band and the whole vctl range (band 0 the worst), on the blocks of the clean-clone CI run
# of 0b11a81 at tt / ss / ff (a check of the two against each other, run on those blocks.json).
RING_FINE_STEP_V = 2.5e-3


def _ring_curve(ring, band):
    from scipy.interpolate import PchipInterpolator
    if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band < ring["bands"]:
        raise ValueError(f"band {band!r} is not a code 0..{ring['bands'] - 1}")
    return PchipInterpolator(np.asarray(ring["vctl_v"], float), np.asarray(ring["f_hz"][band], float))


def ring_fine_table(ring):
    """(grid_v, rows_hz): every band's curve [R1] on a grid RING_FINE_STEP_V apart (or finer, so
    that it falls on ring.vctl_v's ends) from the table's first to its last vctl point."""
    vctl = np.asarray(ring["vctl_v"], float)
    steps = max(1, int(math.ceil((vctl[-1] - vctl[0]) / RING_FINE_STEP_V - 1e-9)))
    grid = np.linspace(vctl[0], vctl[-1], steps + 1)
    return grid, [_ring_curve(ring, band)(grid) for band in range(ring["bands"])]


def ring_hz(blocks, band, vctl_v):
    """Ring frequency (Hz) at a band code and vctl on the band's curve [R1] (clamped at the
    table's ends)."""
    ring = blocks["ring"]
    vctl = ring["vctl_v"]
    return float(_ring_curve(ring, band)(min(max(vctl_v, vctl[0]), vctl[-1])))


def kvco_hz_per_v(blocks, band, vctl_v):
    """Slope of the band's curve [R1] at vctl (Hz/V)."""
    return float(_ring_curve(blocks["ring"], band).derivative()(vctl_v))


def lock_point(blocks, f_ring_hz=RING_DIVIDE * F_REF_HZ):
    """(band, vctl_v, kvco_hz_per_v) of the lock: of the bands that reach f_ring_hz inside
    ring.vctl_range_v, the one whose vctl lies nearest the middle of the range; raises ValueError
    when no band reaches it."""
    validate(blocks)
    lo, hi = blocks["ring"]["vctl_range_v"]
    best = None
    grid = np.linspace(lo, hi, 401)
    for band in range(blocks["ring"]["bands"]):
        f = _ring_curve(blocks["ring"], band)(grid)
        if not (f.min() <= f_ring_hz <= f.max()) or np.any(np.diff(f) <= 0):
            continue
        v = float(np.interp(f_ring_hz, f, grid))
        if best is None or abs(v - (lo + hi) / 2) < abs(best[1] - (lo + hi) / 2):
            best = (band, v)
    if best is None:
        raise ValueError(f"no band of the ring table reaches {f_ring_hz / 1e9:g} GHz within vctl {lo}-{hi} V")
    return best[0], best[1], kvco_hz_per_v(blocks, best[0], best[1])


# ------------------------------------------------------------------------------------------- PLL
def pll_matrices(blocks, kvco=None, f_ring_hz=RING_DIVIDE * F_REF_HZ):
    """(A, B, C) of the linear PLL [P1-P4], state x = [y (s), vctl - v_lock (V), vc1 - v_lock (V)],
    input r (s), output y."""
    validate(blocks)
    if kvco is None:
        kvco = lock_point(blocks, f_ring_hz)[2]
    if kvco <= 0:
        raise ValueError(f"Kvco {kvco:g} Hz/V is not positive: the loop would not be stable")
    lf = blocks["loop_filter"]
    icp = blocks["rotator"]["icp_a_per_s"]
    r1, c1, c2 = lf["r1_ohm"], lf["c1_f"], lf["c2_f"]
    kv = kvco / f_ring_hz                                            # P3: s of lead per s per V
    a = np.array([[0.0, kv, 0.0],
                  [-icp / c2, -1 / (r1 * c2), 1 / (r1 * c2)],        # P1, P2: C2 dvctl/dt
                  [0.0, 1 / (r1 * c1), -1 / (r1 * c1)]])             # P2: C1 dvc1/dt
    b = np.array([0.0, icp / c2, 0.0])
    c = np.array([1.0, 0.0, 0.0])
    return a, b, c


def pll_discrete(blocks, dt_s, kvco=None):
    """(Ad, Bd) of the PLL for a zero-order-held target over dt_s (exact, matrix exponential)."""
    a, b, _ = pll_matrices(blocks, kvco)
    m = np.zeros((4, 4))
    m[:3, :3], m[:3, 3] = a * dt_s, b * dt_s
    e = expm(m)
    return e[:3, :3], e[:3, 3]


def pll_closed_loop(blocks, f_hz, kvco=None):
    """y / r = L / (1 + L) at the frequencies f_hz [P4] (complex)."""
    a, b, c = pll_matrices(blocks, kvco)
    f = np.atleast_1d(np.asarray(f_hz, float))
    m = 2j * np.pi * f[:, None, None] * np.eye(3)[None] - a[None]
    return np.linalg.solve(m, np.broadcast_to(b, (f.size, 3))[..., None])[:, :, 0] @ c


def pll_bandwidth(blocks, kvco=None):
    """(f_3db_hz, peaking_db) of the PLL's closed loop y / r [P4], read on a log grid."""
    f = np.logspace(5, 10, 2001)
    g = 20 * np.log10(np.abs(pll_closed_loop(blocks, f, kvco)))
    below = np.nonzero(g < -3.0)[0]
    if below.size == 0:
        raise ValueError("the PLL's closed loop does not fall 3 dB below 10 GHz")
    j = below[0]
    f3 = 10 ** np.interp(-3.0, [g[j], g[j - 1]], [np.log10(f[j]), np.log10(f[j - 1])])
    return float(f3), float(max(0.0, g.max()))


STEP_SETTLE_SPAN_S = 300e-9          # the model's step run for its settling time (pll_step_check)


def pll_step_error(blocks, step_s, t_s, kvco=None):
    """Phase error r - y (s) after the target jumps by step_s at t = 0 from lock [P4: 1/(1+L)]."""
    t = np.asarray(t_s, float)
    out = np.empty(t.size)
    x = np.zeros(3)
    t_now = 0.0
    steps = {}                                       # (Ad, Bd) by step length (uniform records: one)
    for k, t_k in enumerate(t):
        if t_k < t_now - 1e-18:
            raise ValueError("pll_step_error needs rising times")
        if t_k > t_now:
            key = round((t_k - t_now) * 1e15)
            if key not in steps:
                steps[key] = pll_discrete(blocks, t_k - t_now, kvco)
            ad, bd = steps[key]
            x = ad @ x + bd * step_s
            t_now = t_k
        out[k] = step_s - x[0] if t_k >= 0 else 0.0
    return out


def step_figures(t_s, error_s, step_s, settle_band_s=1e-12):
    """(overshoot_s, settle_s) of a phase-step error record: the largest excursion past zero on
    the other side of the step, and the last time the error lies outside +-settle_band_s."""
    t = np.asarray(t_s, float)
    e = np.asarray(error_s, float) * math.copysign(1.0, step_s)
    overshoot = float(max(0.0, -e.min()))
    outside = np.nonzero(np.abs(e) > settle_band_s)[0]
    settle = float(t[outside[-1] + 1]) if outside.size and outside[-1] + 1 < t.size else (
        float(t[-1]) if outside.size else float(t[0]))
    return overshoot, settle


def pll_step_check(blocks, kvco=None, settle_span_s=STEP_SETTLE_SPAN_S):
    """The model's phase-step response against the transistor record blocks["pll_step"]: the same
    step on the same times (the overshoot and the rms difference), and the model's settling time
    from the same step run on the record's time step over settle_span_s: the record's run is cut
    short for its CPU cost, so its settle_s is extrapolated beyond its last time
    (benches/blocks/pll_step.py), where the model on the record's times alone would read that
    last time whenever it has not settled by then. Returns the overshoots, settling times and
    the rms difference. ValueError on a record that omits pll_step (bench lane's: model/blocks.py
    OMITTABLE)."""
    rec = needs(blocks, "pll_step")
    t = np.asarray(rec["t_s"], float)
    model = pll_step_error(blocks, rec["step_s"], t - t[0], kvco)
    ov_m, _ = step_figures(t - t[0], model, rec["step_s"])
    if t.size < 2:
        raise ValueError(f"the PLL step record holds {t.size} time point(s): no step can be compared")
    dt = (t[-1] - t[0]) / (t.size - 1)
    t_long = np.arange(0, max(int(math.ceil(settle_span_s / dt)), t.size - 1) + 1) * dt
    long_error = pll_step_error(blocks, rec["step_s"], t_long, kvco)
    _, st_m = step_figures(t_long, long_error, rec["step_s"])
    if st_m >= t_long[-1]:
        raise ValueError(f"the model's PLL step has not settled within {settle_span_s * 1e9:g} ns")
    return {
        "overshoot_model_s": ov_m, "overshoot_measured_s": rec["overshoot_s"],
        "settle_model_s": st_m, "settle_measured_s": rec["settle_s"],
        "rms_difference_s": float(np.sqrt(np.mean((model - np.asarray(rec["phase_error_s"])) ** 2))),
    }


# --------------------------------------------------------------------------------------- rotator
def rotator_lead_s(blocks, t_ref_s=1 / F_REF_HZ):
    """lead(code) for every code 0..255: the measured ref_after_c0_s unwrapped by 250 ps quarters
    around the ideal law code t_ref / 256, interpolated between the measured codes (periodic:
    code + 256 is lead + t_ref)."""
    rot = blocks["rotator"]
    codes = np.asarray(rot["codes"], float)
    r = np.asarray(rot["ref_after_c0_s"], float)
    quarter = t_ref_s / 4
    lsb = t_ref_s / ROTATOR_CODES
    ideal = codes * lsb + (r[0] - codes[0] * lsb)
    lead = r + quarter * np.round((ideal - r) / quarter)
    if np.any(np.diff(lead) <= 0):
        raise ValueError("rotator.ref_after_c0_s is not monotonic in the code after unwrapping")
    ext_codes = np.concatenate([codes, codes[:1] + ROTATOR_CODES])
    ext_lead = np.concatenate([lead, lead[:1] + t_ref_s])
    return np.interp(np.arange(ROTATOR_CODES), ext_codes, ext_lead)


def rotator_linearity(blocks, t_ref_s=1 / F_REF_HZ):
    """(inl_lsb, dnl_lsb): the largest |deviation| from the best straight line of slope t_ref/256
    (offset fitted), and the largest |step / LSB - 1| between measured codes (per code): the
    budget's rotator terms on a record without rotator.law (model/budget.py [B6])."""
    rot = blocks["rotator"]
    codes = np.asarray(rot["codes"], float)
    lead = rotator_lead_s(blocks, t_ref_s)[codes.astype(int)]
    lsb = t_ref_s / ROTATOR_CODES
    dev = lead - codes * lsb
    dev -= (dev.max() + dev.min()) / 2
    gaps = np.diff(codes)
    dnl = np.abs(np.diff(lead) / (gaps * lsb) - 1) if codes.size > 1 else np.zeros(1)
    return float(np.abs(dev).max() / lsb), float(dnl.max())


# ------------------------------------------------------------------------------ the CDR's gains (RTL)
RTL_CDR_VOTE = pathlib.Path(__file__).resolve().parents[1] / "rtl" / "cdr_vote.sv"
RTL_TOP = RTL_CDR_VOTE.with_name("rx_logic.sv")       # instantiates cdr_vote with its defaults
# the parameters of rtl/cdr_vote.sv the model reads (CdrGains' defaults): a missing one is an error
RTL_CDR_PARAMETERS = ("DecimWords", "PhaseFracBits", "KpLsb", "KiLsb", "IntegMaxLsb", "PhaseCodeDelays",
                      "LockWindowUpdates", "LockMaxImbalance", "LockWindows")
RTL_INTEG_BITS = 16            # rtl/cdr_vote.sv: localparam int IntegW = 16 (read too, checked)
RTL_WORD_CODE_BITS = 8         # rtl/cdr_vote.sv: AccW = 8 + PhaseFracBits, phase_o = acc_q[AccW-1 -: 8]
# Pipeline of rx_logic around cdr_vote, in 2 GHz cycles (rtl/deser_1to4.sv, rtl/rx_logic.sv): the
# last cycle of a word is sampled into din_q at the clk_2g edge with cnt_q = 2; deser's raw_q
# takes the word at the next edge (cnt_q = 3); word_clk rises two edges later (cnt_q = 1) and
# rx_logic's raw_q takes it (+3 edges); cdr_vote's acc_q takes the vote one word clock later
# (+4); rx_logic's phase_q (the phase_code port) one more (+4). So the code decided on a word
# is in force from the 12th cycle after that word's last, that is 11 cycles after the first cycle
# of the next word. tb/test_logic.py (cdr_track cases) checks this against the RTL cycle by cycle.
RTL_LATENCY_CYCLES = 11
_PARAM_LINE = re.compile(r"^\s*(parameter|localparam)\s+(int|bit)\s+(\w+)\s*=\s*([^,;/]+?)\s*(?:[,;)]|//|$)")


def _sv_literal(text):
    """An integer SystemVerilog literal: decimal (optionally signed) or sized/unsized based
    (4'b1010, 8'hff, 'd3, 1'b0); None for anything else (an expression)."""
    t = text.replace("_", "").strip()
    if re.fullmatch(r"[+-]?\d+", t):
        return int(t)
    m = re.fullmatch(r"(\d*)'([sS]?)([bBoOdDhH])([0-9a-fA-F]+)", t)
    if m:
        return int(m.group(4), {"b": 2, "o": 8, "d": 10, "h": 16}[m.group(3).lower()])
    return None


def rtl_parameters(text, names=RTL_CDR_PARAMETERS, source="rtl/cdr_vote.sv"):
    """The values of the `parameter int Name = value` (and `parameter bit`, `localparam int`)
    lines of a SystemVerilog text, for each of `names`; raises ValueError naming a parameter that
    is missing, defined twice, or whose value is not an integer literal."""
    found = {}
    for line in text.splitlines():
        m = _PARAM_LINE.match(line)
        if not m:
            continue
        name, value = m.group(3), m.group(4)
        if name not in names:
            continue
        if name in found:
            raise ValueError(f"{source}: parameter {name} is defined twice")
        v = _sv_literal(value)
        if v is None:
            raise ValueError(f"{source}: parameter {name} = {value!r} is not an integer literal")
        found[name] = v
    missing = [n for n in names if n not in found]
    if missing:
        raise ValueError(f"{source}: no `parameter int {missing[0]} = value` line"
                         + (f" (missing: {', '.join(missing)})" if len(missing) > 1 else ""))
    return found


def read_rtl_parameters(path=RTL_CDR_VOTE, top=RTL_TOP):
    """rtl_parameters() of the file at path (rtl/cdr_vote.sv by default), with its IntegW checked
    against RTL_INTEG_BITS; ValueError when the file is missing or a parameter is, or when the top
    (rtl/rx_logic.sv) overrides cdr_vote's parameters (the defaults would then not be what is built)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing: the CDR's gains are read from it")
    if top is not None:
        top = pathlib.Path(top)
        if not top.is_file():
            raise ValueError(f"{top} is missing: cannot tell whether it overrides cdr_vote's parameters")
        if re.search(r"\bcdr_vote\s*#", top.read_text()):
            raise ValueError(f"{top} sets cdr_vote's parameters: the model reads only {path.name}'s defaults")
    text = path.read_text()
    params = rtl_parameters(text, source=str(path))
    integ_w = rtl_parameters(text, ("IntegW",), source=str(path))["IntegW"]
    if integ_w != RTL_INTEG_BITS:
        raise ValueError(f"{path}: IntegW is {integ_w}, the model assumes {RTL_INTEG_BITS}")
    return params


RTL = read_rtl_parameters()    # read once at import: the model cannot run on gains the RTL does not have


@dataclass(frozen=True)
class CdrGains:
    """The logic's CDR parameters; defaults read from rtl/cdr_vote.sv (RTL) at import, so that the
    model and the RTL cannot differ. Other values are for studies (the RTL would need the same).

    kp_lsb / ki_lsb / integ_max_lsb in accumulator LSBs (2^-frac_bits code); decimation_words
    words (of 16 symbols) a vote; latency_cycles 2 GHz cycles from the first cycle of the word
    after a vote's last word to the first cycle that uses the new code (RTL_LATENCY_CYCLES);
    phase_code_delays 0: a late vote raises the code (a larger code samples earlier)."""
    kp_lsb: int = RTL["KpLsb"]
    ki_lsb: int = RTL["KiLsb"]
    decimation_words: int = RTL["DecimWords"]
    frac_bits: int = RTL["PhaseFracBits"]
    integ_max_lsb: int = RTL["IntegMaxLsb"]
    latency_cycles: int = RTL_LATENCY_CYCLES
    phase_code_delays: int = RTL["PhaseCodeDelays"]
    lock_window_updates: int = RTL["LockWindowUpdates"]
    lock_max_imbalance: int = RTL["LockMaxImbalance"]
    lock_windows: int = RTL["LockWindows"]
    # the vote bias (rtl/cdr_vote.sv bias_i): not a parameter but the value the training
    # sets (train_seq's bias search, held after DONE; rx_regs BIAS), -32..+31; 0 is the loop without it
    vote_bias: int = 0

    @property
    def latency_words(self):
        """latency_cycles in words (4 cycles a word), for the budget's dither row."""
        return self.latency_cycles / 4

    def check(self):
        for name in ("kp_lsb", "ki_lsb", "decimation_words", "frac_bits", "integ_max_lsb", "latency_cycles",
                     "phase_code_delays", "lock_window_updates", "lock_max_imbalance", "lock_windows"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, int) or value < 0:
                raise ValueError(f"CdrGains.{name} must be a non-negative integer, not {value!r}")
        if not 1 <= self.decimation_words <= 8:
            raise ValueError(f"CdrGains.decimation_words {self.decimation_words} is not 1..8 (specification)")
        if isinstance(self.vote_bias, bool) or not isinstance(self.vote_bias, int) or not -32 <= self.vote_bias <= 31:
            raise ValueError(f"CdrGains.vote_bias must be an integer -32..31 (cdr_vote's 6-bit bias_i), not {self.vote_bias!r}")
        if self.phase_code_delays not in (0, 1):
            raise ValueError(f"CdrGains.phase_code_delays {self.phase_code_delays} is not 0 or 1")
        if self.integ_max_lsb + self.ki_lsb >= 1 << (RTL_INTEG_BITS - 1):
            raise ValueError(f"CdrGains.integ_max_lsb {self.integ_max_lsb} + ki_lsb {self.ki_lsb} overflows the "
                             f"RTL's {RTL_INTEG_BITS}-bit integral register")
        acc_half = 1 << (RTL_WORD_CODE_BITS + self.frac_bits - 1)
        if self.kp_lsb + self.integ_max_lsb >= acc_half:
            raise ValueError(f"CdrGains.kp_lsb + integ_max_lsb ({self.kp_lsb + self.integ_max_lsb}) is not below "
                             f"half the accumulator ({acc_half})")
        return self
