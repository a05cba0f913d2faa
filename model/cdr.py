"""Time-domain model of the logic's bang-bang CDR on the phase-rotating PLL.

The PLL's phase domain [P1-P4], the ring's curve [R1], the rotator's law and the gains read from the
RTL are model/loop.py's (re-exported here for the benches); the budget [B1-B5] is model/budget.py's,
which this module reads (the model reads top-down: pulse -> loop -> budget -> cdr -> report).

CDR (the logic, rtl/cdr_vote.sv: a digital type-II bang-bang loop whose proportional action is in
the phase domain, "A Reference-Less ...", section III and Fig. 3(d); here the PLL holds frequency and
the phase accumulator rolls over to follow the frequency offset, section II). The gains are read
from rtl/cdr_vote.sv's parameters (CdrGains, RTL); CdrLogic is the RTL line by line:
  votes  for each pair of neighbouring symbols n, n+1 whose middle-slicer decisions differ (any
         crossing of the middle threshold), the edge sample e_n (middle threshold, half a UI after
         data n): e_n == mid_n -> early, else late; s = early - late over D words          [C1]
  b      = -sign(s) (PhaseCodeDelays = 0: late -> code up, clocks earlier)                 [C2]
  f      <- clamp(f + Ki b, +-IntegMaxLsb)                  integral (frequency) register   [C3]
  phi    <- (phi + Kp b + f) mod 2^(8 + F);  code = phi >> F   phase accumulator, 8-bit code [C4]
  the code reaches the rotator RTL_LATENCY_CYCLES 2 GHz cycles after the next word begins.
  CdrVotes is the same rule for many loops at once (numpy); the time-domain runs (simulate_runs)
  use it, and a test feeds their decisions to CdrLogic and compares every cycle's code.
Jitter transfer: output = sampling-clock phase, input = sinusoidal jitter of the transmitter,
  gain = ratio of their fundamentals at the jitter frequency (a time-domain run, section III-A);
  the peaking is the maximum found by a golden-section search (Kiefer 1953) around the grid's.
Jitter tolerance: the largest sinusoidal jitter that time-domain runs pass, each drawing the budget's
  random jitter (model/budget.py sigma_t [B4]) at every sampling instant and its voltage noise
  (sigma_v [B1]) on every sample, over fixed seeds: at the budget's 1e-12 (criterion "window": no
  instant leaves the budget's timing window) and error-free over the run (criterion "errors", a
  1e-5 view of 64,000 symbols a run).
"""

import math

import numpy as np

from model.blocks import ROTATOR_CODES
from model.loop import (F_REF_HZ, RING_DIVIDE, RING_FINE_STEP_V, RTL, RTL_CDR_PARAMETERS,  # noqa: F401
                        RTL_CDR_VOTE, RTL_INTEG_BITS, RTL_LATENCY_CYCLES, RTL_TOP, RTL_WORD_CODE_BITS, CdrGains,
                        kvco_hz_per_v, lock_point, pll_bandwidth, pll_closed_loop, pll_discrete, pll_matrices,
                        pll_step_check, pll_step_error, read_rtl_parameters, ring_fine_table, ring_hz,
                        rotator_lead_s, rotator_linearity, rtl_parameters, step_figures)
from model.budget import Assumptions, budget, timing_window_s
from model.pulse import LEVELS, Pulse, lock_time_s, periodic_waveform

from stimulus import tx_pam4  # noqa: E402  (the transmitter's own PRBS7 Gray PAM4)

WORD_SYMBOLS = 16              # 32-bit word = 16 PAM4 symbols
PRBS_PERIOD = 127
TABLE_POINTS_PER_UI = 128      # periodic waveform table resolution (~1 ps)


def _sign(x):
    return (x > 0) - (x < 0)


class CdrLogic:
    """Bit-true Python version of rtl/cdr_vote.sv inside rx_logic [C1-C4], step by step (each step
    names the RTL's signals it follows).

    word(raw, en, hold, offs) is one word_clk edge of cdr_vote (raw = its raw_i, the 64-bit word
    raw[4n + s] that rx_logic's raw_q holds); it returns phase_o after the edge. Each step follows:
      votes    rtl/deser_1to4.sv pair_flags and the word's count bal_o (cdr_vote's bal_i = early + 16 - late, cross_i),
               made in clk_2g beside the deserialiser and loaded with the word: for n = 0..15, dn = middle
               bit of symbol n-1 (n = 0: the previous word's symbol 15), en = its edge bit, dn1 = middle
               bit of symbol n; when dn != dn1 (any crossing of the middle threshold, every level
               pair: the RTL's rule, "middle"), en == dn counts early, else late.
      last     the previous word's symbol 15 (its middle and edge bits), kept here as last_d / last_e every word
               (even idle); the RTL reads it from the word before (deser_1to4's part_q and raw_q).
      idle     the branch !en_i: en low clears dsum, dcnt and the lock detect; acc and integ stay.
      window   dsum_w, the branch dcnt_q == DecimWords - 1 and its else: dsum += early - late each word; at dcnt = D - 1 the
               window ends (dcnt <- 0, dsum <- the vote bias, dany <- 0) and one vote is formed from dsum including
               this word; dany (any_w) records that the window saw a crossing; idle also starts dsum at the bias.
      vote     vote: hold or no crossing in the window (!any_w) -> 0; dsum > 0 (early) -> -1 (+1 if PhaseCodeDelays);
               dsum < 0 (late) -> +1 (-1 if PhaseCodeDelays); 0 -> 0. The sum starts at gains.vote_bias
               (bias_ext), so the loop balances where the window's early - late has median -bias.
      integral integ_up / integ_dn, selected by the vote: integ_next = integ + vote Ki, clamped to +-IntegMaxLsb.
      acc      acc_up / acc_dn / acc_0, selected by the vote: acc <- (acc + vote Kp + integ_next) mod 2^(8 + PhaseFracBits)
               (the NEW integral is added, in the same edge).
      lock     lsum_up / lsum_dn / lact_inc / window_good, selected by the vote: not while held; lsum += vote, lact += (vote != 0), lupd += 1; at
               lupd = LockWindowUpdates - 1: window good when |lsum| <= LockMaxImbalance and
               lact >= LockWindowUpdates / 2 (lgood += 1, saturating at 15) else lgood <- 0;
               locked <- lgood >= LockWindows; the window's counters restart.
      output   the assign of phase_o: phase_o = acc[AccW-1 -: 8] + offs (mod 256).
    cycle(din) is one 2 GHz cycle of the plant's din[4u + s] through rx_logic: four cycles make a
    word (the first cycle fed is a word's first: rtl/deser_1to4.sv raw_o[16c + 4u + s], so symbol
    n = 4c + u), which reaches cdr_vote's acc one word clock after rx_logic's raw_q takes it and
    the phase_code port one more (rtl/rx_logic.sv phase_q): the code is in force latency_cycles
    (RTL_LATENCY_CYCLES = 11) cycles after the first cycle of the next word. cycle() returns the
    phase_code for the next cycle, with en high and hold low (the mission state)."""

    def __init__(self, gains=None, code=0, freq_lsb=0):
        self.g = (gains or CdrGains()).check()
        g = self.g
        self.acc_bits = RTL_WORD_CODE_BITS + g.frac_bits
        self.acc = (code << g.frac_bits) % (1 << self.acc_bits)
        self.integ = int(freq_lsb)
        if abs(self.integ) > g.integ_max_lsb:
            raise ValueError(f"freq_lsb {freq_lsb} is outside the clamp +-{g.integ_max_lsb}")
        self.dsum = g.vote_bias
        self.dcnt = 0
        self.dany = False
        self.last_d = 0
        self.last_e = 0
        self.lsum = self.lupd = self.lact = self.lgood = 0
        self.locked = False
        self.offs = 0
        self.cycles = 0
        self.raw = 0
        self.pending = []              # (cycle count at which the code is in force, code)
        self.code = code % 256

    @property
    def phase(self):
        """phase_o: acc's integer part plus offs (rtl/cdr_vote.sv's assign of phase_o)."""
        return ((self.acc >> self.g.frac_bits) + self.offs) % 256

    def word(self, raw, en=True, hold=False, offs=0):
        """One word_clk edge of cdr_vote on raw_i = raw; returns phase_o after it."""
        g = self.g
        n_early = n_late = 0
        dn, e_n = self.last_d, self.last_e                              # dn, en at n = 0
        for n in range(16):
            dn1 = (raw >> (4 * n + 1)) & 1                               # dn1
            if dn != dn1:                                                # dn != dn1
                if e_n == dn:                                            # is_early
                    n_early += 1
                else:                                                    # is_late
                    n_late += 1
            dn, e_n = dn1, (raw >> (4 * n + 3)) & 1                      # dn, en at the next n
        self.last_d, self.last_e = (raw >> 61) & 1, (raw >> 63) & 1     # last_d_d, last_e_d
        dsum_w = self.dsum + n_early - n_late                            # dsum_w
        any_w = self.dany or n_early + n_late > 0                        # any_w
        self.offs = offs & 0xFF
        if not en:                                                       # !en_i
            self.dsum, self.dcnt, self.dany = g.vote_bias, 0, False
            self.lsum = self.lupd = self.lact = self.lgood = 0
            self.locked = False
            return self.phase
        if self.dcnt != g.decimation_words - 1:                          # dcnt_q != DecimWords - 1
            self.dcnt += 1
            self.dsum = dsum_w
            self.dany = any_w
            return self.phase
        self.dcnt = 0                                                    # end of a decimation window
        self.dsum, self.dany = g.vote_bias, False
        if hold or not any_w:                                            # vote
            vote = 0
        else:
            vote = -_sign(dsum_w) if not g.phase_code_delays else _sign(dsum_w)
        integ = max(-g.integ_max_lsb, min(g.integ_max_lsb, self.integ + vote * g.ki_lsb))   # 133-135
        self.integ = integ                                               # integ_d
        self.acc = (self.acc + vote * g.kp_lsb + integ) % (1 << self.acc_bits)              # 137-138
        if not hold:                                                     # lock detect
            lsum_w = self.lsum + vote
            lact_w = self.lact + (vote != 0)
            self.lsum, self.lact = lsum_w, lact_w
            if self.lupd == g.lock_window_updates - 1:
                self.lsum = self.lupd = self.lact = 0
                if abs(lsum_w) <= g.lock_max_imbalance and lact_w >= g.lock_window_updates // 2:
                    self.lgood = min(15, self.lgood + 1)
                else:
                    self.lgood = 0
                self.locked = self.lgood >= g.lock_windows
            else:
                self.lupd += 1
        return self.phase

    def cycle(self, din):
        """One 2 GHz cycle of din[4u + s]; returns the phase_code port for the next cycle."""
        c = self.cycles % 4
        self.raw |= (int(din) & 0xFFFF) << (16 * c)                      # deser_1to4 raw_o[16c + ...]
        self.cycles += 1
        if c == 3:
            self.pending.append((self.cycles + self.g.latency_cycles, self.word(self.raw)))
            self.raw = 0
        while self.pending and self.pending[0][0] <= self.cycles:
            self.code = self.pending.pop(0)[1]
        return self.code


def freq_lsb_for_ppm(gains, ppm, ui_s=125e-12):
    """The integral-register value that follows a reference ppm off the transmitter: the code
    must fall by ppm 1e-6 of the elapsed time a vote (a faster reference runs the clock early)."""
    drift_s = ppm * 1e-6 * gains.decimation_words * WORD_SYMBOLS * ui_s
    lsb_s = (1 / F_REF_HZ) / ROTATOR_CODES / (1 << gains.frac_bits)
    return int(round(-drift_s / lsb_s))


class CdrVotes:
    """cdr_vote's votes, integral and accumulator for R independent loops at once (numpy), in the
    mission state (en_i high, hold_i low, offs_i 0): CdrLogic.word's rule, word by word [C1-C4].

    words(mid, edge) takes k whole words of middle-slicer and edge-slicer decisions, (R, 16 k)
    booleans each (symbol n of word w in column 16 w + n: the raw word's bits 4n + 1 and 4n + 3),
    and returns the accumulator (R, k) after each word's edge. The accumulator is kept unwrapped:
    the RTL's acc_q wraps mod 2^(8 + F), and (acc >> F) mod 256, its phase_o, is the same integer.
    Every run votes at the same words (one decimation count dcnt for all). The lock detect and
    the idle and hold branches are not here (the time-domain runs use none of them): CdrLogic has
    them. tests/test_model_cdr.py feeds simulate_runs()' own decisions to CdrLogic and compares
    every code, over more than 10,000 votes."""

    def __init__(self, gains, runs, code=0, freq_lsb=0):
        self.g = g = gains.check()
        if isinstance(runs, bool) or not isinstance(runs, (int, np.integer)) or runs < 1:
            raise ValueError(f"runs must be a positive integer, not {runs!r}")
        self.acc = np.broadcast_to(np.asarray(code, np.int64) << g.frac_bits, (runs,)).copy()
        self.integ = np.broadcast_to(np.asarray(freq_lsb, np.int64), (runs,)).copy()
        if np.any(np.abs(self.integ) > g.integ_max_lsb):
            raise ValueError(f"freq_lsb {freq_lsb} is outside the clamp +-{g.integ_max_lsb}")
        self.dsum = np.full(runs, g.vote_bias, np.int64)   # dsum_q, from the vote bias
        self.dany = np.zeros(runs, bool)              # dany_q: a crossing seen in the window
        self.dcnt = 0                                 # dcnt_q
        self.last_d = np.zeros(runs, bool)            # last_d_q, last_e_q (reset values)
        self.last_e = np.zeros(runs, bool)
        self.sign = 1 if g.phase_code_delays else -1  # C2: early -> -1 when PhaseCodeDelays 0

    def words(self, mid, edge):
        """k word_clk edges of cdr_vote on the decisions mid, edge (R, 16 k); returns acc (R, k)."""
        g = self.g
        mid = np.asarray(mid, bool)
        edge = np.asarray(edge, bool)
        runs = self.acc.size
        if mid.shape != edge.shape or mid.ndim != 2 or mid.shape[0] != runs or mid.shape[1] % WORD_SYMBOLS:
            raise ValueError(f"mid and edge must both be ({runs}, 16 k) arrays, not {mid.shape} and {edge.shape}")
        dn = np.concatenate([self.last_d[:, None], mid[:, :-1]], axis=1)     # dn: symbol n-1's middle bit
        en = np.concatenate([self.last_e[:, None], edge[:, :-1]], axis=1)    # en: its edge bit
        cross = dn != mid                                                    # C1: any middle crossing
        early = cross & (en == dn)                                           # is_early
        k = mid.shape[1] // WORD_SYMBOLS
        n_early = early.reshape(runs, k, WORD_SYMBOLS).sum(axis=2)
        n_late = cross.reshape(runs, k, WORD_SYMBOLS).sum(axis=2) - n_early  # is_late
        self.last_d, self.last_e = mid[:, -1].copy(), edge[:, -1].copy()    # last_d_d, last_e_d
        out = np.empty((runs, k), np.int64)
        for w in range(k):
            dsum_w = self.dsum + n_early[:, w] - n_late[:, w]                # dsum_w
            any_w = self.dany | (n_early[:, w] + n_late[:, w] > 0)           # any_w
            if self.dcnt != g.decimation_words - 1:
                self.dcnt += 1
                self.dsum = dsum_w
                self.dany = any_w
            else:                                                            # end of a window: a vote
                self.dcnt = 0
                self.dsum = np.full(runs, g.vote_bias, np.int64)
                self.dany = np.zeros(runs, bool)
                vote = self.sign * np.sign(dsum_w) * any_w                   # C2 (no crossing: no vote)
                self.integ = np.clip(self.integ + vote * g.ki_lsb, -g.integ_max_lsb, g.integ_max_lsb)  # C3
                self.acc = self.acc + vote * g.kp_lsb + self.integ           # C4 (the new integral)
            out[:, w] = self.acc
        return out


# ----------------------------------------------------------------------- time-domain bang-bang run
class _Eye:
    """The periodic PRBS7 eye, thresholds and lock point shared by the time-domain runs."""

    def __init__(self, blocks, prbs_seed="lane_default"):
        pulse = Pulse(blocks)
        self.ui_s = pulse.ui_s
        self.levels = np.asarray(tx_pam4.symbols(prbs_seed, PRBS_PERIOD), int)
        self.table_v = periodic_waveform(pulse, self.levels.tolist(), TABLE_POINTS_PER_UI)
        self.t_lock_s = lock_time_s(pulse)
        h0 = float(pulse.p(self.t_lock_s))
        self.thr_v = pulse.dc_v + h0 * np.array([-2.0, 0.0, 2.0])     # eye centres, PDA centre_v
        self.pulse = pulse

    def sample(self, tau_s):
        """v at times tau_s after the launch of symbol 0 of the periodic stream."""
        x = np.asarray(tau_s) / self.ui_s * TABLE_POINTS_PER_UI
        n = self.table_v.size
        i = np.floor(x)
        w = x - i
        i = i.astype(np.int64) % n
        return self.table_v[i] * (1 - w) + self.table_v[(i + 1) % n] * w


def _window_maps(blocks, cycle_s, cycles, switch, kvco=None):
    """The PLL over one decimation window of `cycles` 2 GHz cycles whose target is r_a before
    cycle `switch` and r_b from it on (one vote's code comes into force inside a window): y at
    the start of cycle i is yx[i] @ x + ya[i] r_a + yb[i] r_b, and the state after the window is
    px @ x + qa r_a + qb r_b (exact for the zero-order-held target of pll_discrete) [P4]."""
    ad1, bd1 = pll_discrete(blocks, cycle_s, kvco)
    p, qa, qb = np.eye(3), np.zeros(3), np.zeros(3)
    yx, ya, yb = np.empty((cycles, 3)), np.empty(cycles), np.empty(cycles)
    for i in range(cycles):
        yx[i], ya[i], yb[i] = p[0], qa[0], qb[0]
        p = ad1 @ p
        qa, qb = (ad1 @ qa + bd1, ad1 @ qb) if i < switch else (ad1 @ qa, ad1 @ qb + bd1)
    return yx, ya, yb, p, qa, qb


NOISE_BLOCK_WINDOWS = 64       # decimation windows of Gaussian draws taken from each run's generator at once


def simulate_runs(blocks, gains=None, n_words=20000, sj_amp_s=0.0, sj_hz=0.0, ppm=100.0, seed=1,
                  noise_vrms=None, rj_rms_s=0.0, ripple_amp_s=0.0, x_start_s=0.0, preload_freq=True,
                  kvco=None, eye=None, count_from_word=0, keep_bits=False, keep_x=False):
    """Time-domain runs of the logic's CDR on the PLL, R independent loops at once [C1-C4, P1-P4].

    sj_amp_s, sj_hz, ppm, seed, x_start_s, noise_vrms and rj_rms_s are scalars or (R,) arrays (one
    value a run, broadcast). In each run the transmitter sends the periodic PRBS7 with sinusoidal
    jitter theta_in = sj_amp_s sin(2 pi sj_hz t); the sampling clock is theta_clk = -ppm 1e-6 t -
    (y - y0) (+ ripple_amp_s sin(2 pi 2 GHz t)), where y follows lead(code) through the PLL, solved
    exactly at each 2 GHz cycle (the clock phase is held over the cycle's 4 symbols). Data n is
    sampled at n UI + t_lock + theta_clk - theta_in (+ a Gaussian random jitter of rj_rms_s, drawn
    for each sampling instant), its edge half a UI later (with its own draw); every sample gets
    Gaussian noise of noise_vrms (front_end.noise_vrms by default). The decisions go through
    CdrVotes (CdrLogic's rule: any middle-threshold crossing votes, the integral's clamp, the
    accumulator); a vote's code is in force latency_cycles cycles after the first cycle of the next
    word (rx_logic's pipeline). Each run draws from its own generator, seeded by its seed, so a run
    gives the same figures whatever else is in the batch.

    Returns a dict: t_s (n_words,) at each word's first cycle; (R, n_words) theta_clk_s,
    theta_in_s and code (in force at each word's first cycle, mod 256); per run (R,) errors
    (decisions against the sent levels from word count_from_word on), x_min_s and x_max_s (the
    sampling offset from t_lock, from the same word on), integ (the integral register at the
    end); with keep_bits the middle and edge
    decisions, the decided levels' counts (0..3) (R, 16 n_words) and the code in force in every
    cycle (R, 4 n_words); with keep_x the sampling offset of every symbol x_s (R, 16 n_words)."""
    g = (gains or CdrGains()).check()
    eye = eye or _Eye(blocks)
    amp, fj, ppm, seeds, x_start, sigma_v, rj = np.broadcast_arrays(
        np.asarray(sj_amp_s, float), np.asarray(sj_hz, float), np.asarray(ppm, float), np.asarray(seed),
        np.asarray(x_start_s, float),
        np.asarray(blocks["front_end"]["noise_vrms"] if noise_vrms is None else noise_vrms, float),
        np.asarray(rj_rms_s, float))
    if amp.ndim > 1:
        raise ValueError(f"the per-run arguments must be scalars or one-dimensional, not of shape {amp.shape}")
    amp, fj, ppm, seeds, x_start, sigma_v, rj = (np.atleast_1d(v) for v in (amp, fj, ppm, seeds, x_start, sigma_v, rj))
    if not np.issubdtype(seeds.dtype, np.integer):
        raise ValueError(f"seed must be an integer a run, not {seed!r}")
    if np.any(sigma_v < 0) or np.any(rj < 0):
        raise ValueError("noise_vrms and rj_rms_s must not be negative")
    runs = amp.size
    ui = eye.ui_s
    word_s = WORD_SYMBOLS * ui
    cycle_s = word_s / 4
    d_words = g.decimation_words
    win_cycles = 4 * d_words
    win_sym = WORD_SYMBOLS * d_words
    n_dec = max(1, int(n_words) // d_words)
    n_out = n_dec * d_words
    # the code of the vote at the end of window j is in force from cycle win_cycles (j + 1) + latency:
    # in window k, from cycle `switch` on that of vote k - 1 - lag, before it that of vote k - 2 - lag
    lag, switch = divmod(g.latency_cycles, win_cycles)
    yx, ya, yb, px, qa, qb = _window_maps(blocks, cycle_s, win_cycles, switch, kvco)
    lead = rotator_lead_s(blocks)
    y0 = lead[0]

    def target(code):
        # lead of the unwrapped code: the accumulator rolls over, lead(c + 256) = lead(c) + 1 ns
        return lead[code % ROTATOR_CODES] + (code // ROTATOR_CODES) / F_REF_HZ - y0

    integ0 = np.array([freq_lsb_for_ppm(g, p, ui) if preload_freq else 0 for p in ppm], np.int64)
    votes = CdrVotes(g, runs, code=0, freq_lsb=np.clip(integ0, -g.integ_max_lsb, g.integ_max_lsb))
    history = [np.zeros(runs, np.int64)] * (lag + 2)         # codes of the last lag + 2 votes, oldest first
    x = np.zeros((runs, 3))                                   # PLL state [y, vctl, vc1] (s, V, V)
    drift_per_cycle_s = -ppm * 1e-6 * cycle_s
    sent_count = np.searchsorted(LEVELS, eye.levels)          # the sent level's index (0..3) a PRBS symbol
    k_sym = np.arange(win_sym)
    cyc = np.arange(win_cycles)
    word_first = cyc[::4]
    count_from_sym = int(count_from_word) * WORD_SYMBOLS
    generators = [np.random.default_rng(int(s)) for s in seeds]
    draws = 4                                                 # data noise, edge noise, data and edge jitter
    noise = None

    out_theta_clk = np.empty((runs, n_out))
    out_code = np.empty((runs, n_out), np.int64)
    errors = np.zeros(runs, np.int64)
    x_min = np.full(runs, np.inf)
    x_max = np.full(runs, -np.inf)
    if keep_bits:
        bits_mid = np.empty((runs, n_out * WORD_SYMBOLS), bool)
        bits_edge = np.empty_like(bits_mid)
        bits_count = np.empty((runs, n_out * WORD_SYMBOLS), np.int8)
        code_cycles = np.empty((runs, 4 * n_out), np.int64)
    if keep_x:
        x_all = np.empty((runs, n_out * WORD_SYMBOLS))
    for d in range(n_dec):
        if d % NOISE_BLOCK_WINDOWS == 0:
            block = min(NOISE_BLOCK_WINDOWS, n_dec - d)
            noise = np.stack([gen.standard_normal((block, draws, win_sym)) for gen in generators])
        z = noise[:, d % NOISE_BLOCK_WINDOWS]                # (R, draws, win_sym)
        code_a, code_b = history[-2 - lag], history[-1 - lag]
        r_a, r_b = target(code_a), target(code_b)
        c0 = d * win_cycles
        y = x @ yx.T + r_a[:, None] * ya[None] + r_b[:, None] * yb[None]          # P4, each cycle's start
        theta_cycles = drift_per_cycle_s[:, None] * (c0 + cyc)[None] - y
        x = x @ px.T + r_a[:, None] * qa[None] + r_b[:, None] * qb[None]
        w0 = d * d_words
        out_theta_clk[:, w0:w0 + d_words] = theta_cycles[:, word_first]
        in_force = np.where((word_first < switch)[None], code_a[:, None], code_b[:, None])
        out_code[:, w0:w0 + d_words] = in_force % ROTATOR_CODES
        n0 = d * win_sym
        t_sym = (n0 + k_sym) * ui
        theta_clk = np.repeat(theta_cycles, WORD_SYMBOLS // 4, axis=1)
        if ripple_amp_s:
            theta_clk = theta_clk + ripple_amp_s * np.sin(2 * np.pi * 2e9 * t_sym)[None]
        x_sym = theta_clk - amp[:, None] * np.sin(2 * np.pi * fj[:, None] * t_sym[None]) + x_start[:, None]
        tau = t_sym[None] + eye.t_lock_s + x_sym
        tau_data = tau + rj[:, None] * z[:, 2]
        tau_edge = tau + ui / 2 + rj[:, None] * z[:, 3]
        v_data = eye.sample(tau_data) + sigma_v[:, None] * z[:, 0]
        v_edge = eye.sample(tau_edge) + sigma_v[:, None] * z[:, 1]
        count = ((v_data > eye.thr_v[0]).astype(np.int8) + (v_data > eye.thr_v[1]) + (v_data > eye.thr_v[2]))
        mid = v_data > eye.thr_v[1]
        edge = v_edge > eye.thr_v[1]
        if n0 + win_sym > count_from_sym:
            first = max(0, count_from_sym - n0)
            sent = sent_count[(n0 + k_sym[first:]) % PRBS_PERIOD]
            errors += np.count_nonzero(count[:, first:] != sent[None], axis=1)
            x_min = np.minimum(x_min, x_sym[:, first:].min(axis=1))
            x_max = np.maximum(x_max, x_sym[:, first:].max(axis=1))
        acc = votes.words(mid, edge)                          # C1-C4
        history = history[1:] + [acc[:, -1] >> g.frac_bits]
        if keep_bits:
            bits_mid[:, n0:n0 + win_sym], bits_edge[:, n0:n0 + win_sym] = mid, edge
            bits_count[:, n0:n0 + win_sym] = count
            code_cycles[:, c0:c0 + win_cycles] = np.where((cyc < switch)[None], code_a[:, None], code_b[:, None])
        if keep_x:
            x_all[:, n0:n0 + win_sym] = x_sym
    t_words = np.arange(n_out) * word_s
    out = {"t_s": t_words, "theta_clk_s": out_theta_clk,
           "theta_in_s": amp[:, None] * np.sin(2 * np.pi * fj[:, None] * t_words[None]),
           "code": out_code, "errors": errors, "x_min_s": x_min, "x_max_s": x_max, "integ": votes.integ.copy(),
           "t_lock_s": eye.t_lock_s, "ui_s": ui}
    if keep_bits:
        out.update(mid=bits_mid, edge=bits_edge, count=bits_count, code_cycles=code_cycles)
    if keep_x:
        out["x_s"] = x_all
    return out


def simulate(blocks, gains=None, n_words=20000, sj_amp_s=0.0, sj_hz=0.0, ppm=100.0, seed=1,
             noise_vrms=None, rj_rms_s=0.0, ripple_amp_s=0.0, x_start_s=0.0, preload_freq=True,
             kvco=None, eye=None):
    """One time-domain run of the logic's CDR: simulate_runs() with one run. Returns per-word
    arrays (t_s, theta_in_s, theta_clk_s at each word's first cycle, code) and per-symbol
    results (x_s: the sampling offset from t_lock; errors: decisions against the sent levels)."""
    r = simulate_runs(blocks, gains, n_words=n_words, sj_amp_s=sj_amp_s, sj_hz=sj_hz, ppm=ppm, seed=seed,
                      noise_vrms=noise_vrms, rj_rms_s=rj_rms_s, ripple_amp_s=ripple_amp_s, x_start_s=x_start_s,
                      preload_freq=preload_freq, kvco=kvco, eye=eye, keep_x=True)
    if r["code"].shape[0] != 1:
        raise ValueError("simulate() is one run: give scalars (simulate_runs() takes one value a run)")
    return {"t_s": r["t_s"], "theta_clk_s": r["theta_clk_s"][0], "theta_in_s": r["theta_in_s"][0],
            "code": r["code"][0], "x_s": r["x_s"][0], "errors": int(r["errors"][0]),
            "t_lock_s": r["t_lock_s"], "ui_s": r["ui_s"]}


def _fundamental(t_s, y, f_hz):
    """Amplitude and phase of the f_hz component of y(t) by least squares on sin, cos, 1 and t."""
    w = 2 * np.pi * f_hz * t_s
    basis = np.column_stack([np.sin(w), np.cos(w), np.ones_like(t_s), t_s - t_s.mean()])
    coef, *_ = np.linalg.lstsq(basis, y, rcond=None)
    return float(np.hypot(coef[0], coef[1])), float(np.arctan2(coef[1], coef[0]))


def jitter_frequencies_hz(count=16, f_lo_hz=0.2e6, f_hi_hz=50e6):
    """count log-spaced jitter frequencies (the set of the jitter-transfer run)."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 3:
        raise ValueError(f"count must be an integer of at least 3, not {count!r}")
    return np.logspace(np.log10(f_lo_hz), np.log10(f_hi_hz), count)


def _transfer_db(blocks, gains, eye, amp_s, f_hz, ppm, seeds, periods, min_words, settle_words, **run):
    """The jitter-transfer gain (dB) of each run of one batch (f_hz, ppm, seeds: one a run): each
    run measures the ratio of the fundamentals of the sampling-clock phase and the transmitter's
    jitter over the larger of min_words and `periods` jitter periods (a whole number of periods)
    after settle_words; the batch runs as long as its longest measurement."""
    word_s = WORD_SYMBOLS * eye.ui_s
    f = np.atleast_1d(np.asarray(f_hz, float))
    period_words = 1 / (f * word_s)
    n_meas = (np.ceil(np.maximum(min_words, periods * period_words) / period_words) * period_words).astype(int)
    d_words = (gains or CdrGains()).decimation_words
    n_words = -(-(settle_words + int(n_meas.max())) // d_words) * d_words
    r = simulate_runs(blocks, gains, n_words=n_words, sj_amp_s=amp_s, sj_hz=f, ppm=ppm, seed=seeds, eye=eye, **run)
    out = np.empty(f.size)
    for i in range(f.size):
        keep = slice(settle_words, settle_words + n_meas[i])
        amp_out, _ = _fundamental(r["t_s"][keep], r["theta_clk_s"][i, keep], f[i])
        out[i] = 20 * np.log10(max(amp_out, 1e-18) / amp_s)
    return out


GOLDEN = (math.sqrt(5) - 1) / 2


class GoldenMax:
    """Golden-section search for the maximum of a function of x on [a, b] whose values come
    from outside (batched runs): asks() lists the x still to evaluate (two at the start, then
    one a step), tell(values) gives their values in that order and narrows the bracket by the
    golden ratio toward the larger value (Kiefer 1953). best is the largest value told and its x."""

    def __init__(self, a, b):
        if not a < b:
            raise ValueError(f"the bracket needs a < b, not {a} and {b}")
        self.a, self.b = float(a), float(b)
        self.c, self.d = self.b - GOLDEN * (self.b - self.a), self.a + GOLDEN * (self.b - self.a)
        self.gc = self.gd = None
        self.best = (-math.inf, None)

    def asks(self):
        return [x for x, g in ((self.c, self.gc), (self.d, self.gd)) if g is None]

    def tell(self, values):
        asked = self.asks()
        if len(values) != len(asked):
            raise ValueError(f"{len(asked)} values were asked for, {len(values)} given")
        values = [float(v) for v in values]
        for x, v in zip(asked, values):
            self.best = max(self.best, (v, x))
        if self.gc is None:
            self.gc = values.pop(0)
        if self.gd is None:
            self.gd = values.pop(0)
        if self.gc >= self.gd:                               # the maximum lies in [a, d]
            self.b, self.d, self.gd = self.d, self.c, self.gc
            self.c, self.gc = self.b - GOLDEN * (self.b - self.a), None
        else:                                                # in [c, b]
            self.a, self.c, self.gc = self.c, self.d, self.gd
            self.d, self.gd = self.a + GOLDEN * (self.b - self.a), None


def jitter_transfer_by_ppm(blocks, gains=None, amplitude_uipp=0.1, f_hz=None, ppms=(0.0,), periods=6,
                           min_words=16000, settle_words=4000, seed=1, refine_steps=4, peak_steps=8, **run):
    """Jitter transfer of the CDR at amplitude_uipp of sinusoidal jitter, in time-domain runs, at
    each reference offset of ppms (all offsets' runs in the same batches).

    Grid: at each frequency of f_hz (jitter_frequencies_hz() by default) one run, seed
    seed + 100 k + j (offset k, frequency j). Bandwidth: where the gain first falls 3 dB below
    its low-frequency value (0 dB, the loop is type II), bracketed on the grid, then
    refine_steps more runs bisect the bracket (in log f) and the last bracket is interpolated in
    log f. Peaking: a golden-section search (in log f) for the gain's maximum between the grid
    frequencies either side of the grid's largest gain, peak_steps steps, its runs all on one
    seed (seed + 100 k + 50, so that the search compares frequencies, not noise draws); the
    peaking is the largest gain over every run (dB, at least 0). Returns {ppm: {f_hz, gain_db
    (every run, in f order), bandwidth_hz, peaking_db, peak_hz}}; ValueError when a transfer
    does not cross -3 dB inside the grid."""
    f = jitter_frequencies_hz() if f_hz is None else np.asarray(f_hz, float)
    if f.ndim != 1 or f.size < 3 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("f_hz must be at least three rising positive frequencies")
    for name, value in (("refine_steps", refine_steps), ("peak_steps", peak_steps)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ValueError(f"{name} must be a non-negative integer, not {value!r}")
    ppms = [float(p) for p in ppms]
    eye = _Eye(blocks)
    amp_s = amplitude_uipp * eye.ui_s / 2
    common = dict(periods=periods, min_words=min_words, settle_words=settle_words, **run)
    n = f.size
    k_of = np.repeat(np.arange(len(ppms)), n)
    grid = _transfer_db(blocks, gains, eye, amp_s, np.tile(f, len(ppms)), np.asarray(ppms)[k_of],
                        seed + 100 * k_of + np.tile(np.arange(n), len(ppms)), **common).reshape(len(ppms), n)
    state = []
    for k, ppm in enumerate(ppms):
        g = grid[k]
        below = np.nonzero(g < -3.0)[0]
        if below.size == 0 or below[0] == 0:
            raise ValueError(f"the jitter transfer at {ppm:+g} ppm does not cross -3 dB inside {f[0]:g}-{f[-1]:g} Hz "
                             f"(gains {np.round(g, 2).tolist()} dB)")
        j, top = below[0], int(np.argmax(g))
        search = GoldenMax(math.log(f[max(top - 1, 0)]), math.log(f[min(top + 1, n - 1)]))
        state.append({"points": list(zip(f, g)), "lo": (f[j - 1], g[j - 1]), "hi": (f[j], g[j]), "peak": search})
    for step in range(max(refine_steps, peak_steps)):
        asks = []                                           # (offset index, what, frequency, seed)
        for k, s in enumerate(state):
            if step < refine_steps:
                asks.append((k, "bw", math.sqrt(s["lo"][0] * s["hi"][0]), seed + 100 * k + n + step))
            if step < peak_steps:
                asks += [(k, "peak", math.exp(x), seed + 100 * k + 50) for x in s["peak"].asks()]
        got = _transfer_db(blocks, gains, eye, amp_s, [q[2] for q in asks], [ppms[q[0]] for q in asks],
                           [q[3] for q in asks], **common)
        told = {k: [] for k in range(len(state))}
        for (k, what, fq, _), gq in zip(asks, got):
            s = state[k]
            s["points"].append((fq, float(gq)))
            if what == "bw":                                # bisect the -3 dB bracket in log f
                s["lo"], s["hi"] = ((fq, gq), s["hi"]) if gq >= -3.0 else (s["lo"], (fq, gq))
            else:
                told[k].append(gq)
        if step < peak_steps:                               # golden section toward the larger gain
            for k, s in enumerate(state):
                s["peak"].tell(told[k])
    out = {}
    for ppm, s in zip(ppms, state):
        lo, hi = s["lo"], s["hi"]
        points = sorted(s["points"])
        f_all = np.array([p[0] for p in points])
        g_all = np.array([p[1] for p in points])
        out[ppm] = {"f_hz": f_all, "gain_db": g_all,
                    "bandwidth_hz": float(10 ** np.interp(-3.0, [hi[1], lo[1]], [np.log10(hi[0]), np.log10(lo[0])])),
                    "peaking_db": float(max(0.0, g_all.max())), "peak_hz": float(f_all[np.argmax(g_all)])}
    return out


def jitter_transfer(blocks, gains=None, amplitude_uipp=0.1, f_hz=None, periods=6, min_words=16000,
                    settle_words=4000, ppm=100.0, seed=1, refine_steps=4, peak_steps=8, **run):
    """jitter_transfer_by_ppm() at one offset: (f_hz, gain_db, bandwidth_hz, peaking_db), every
    run (grid, bisection, golden section) in f order."""
    r = jitter_transfer_by_ppm(blocks, gains, amplitude_uipp, f_hz, (ppm,), periods, min_words, settle_words,
                               seed, refine_steps, peak_steps, **run)[float(ppm)]
    return r["f_hz"], r["gain_db"], r["bandwidth_hz"], r["peaking_db"]


JTOL_SEEDS = (7, 8, 9, 10, 11)     # the tolerance runs' fixed seeds (7: the earlier single seed)


def jitter_tolerance(blocks, f_hz=500e3, gains=None, ppms=(0.0,), seeds=JTOL_SEEDS, criterion="errors",
                     low_uipp=0.05, high_uipp=4.0, points=6, steps=4, periods=4, settle_words=2000,
                     assumptions=None, window_s=None, require_measured=False, **run):
    """The largest sinusoidal jitter amplitude (UIpp) at f_hz that each (seed, offset) run passes,
    and the least and the median over the seeds of each seed's least over the offsets.

    Every run injects the budget's random figures (model/budget.py budget(): sigma_t_s, the ring's
    random jitter and the supply noise into phase [B4], a Gaussian draw at every data and edge
    sampling instant; sigma_v, the front end's noise [B1], on every sample), so that the loop
    dithers as it would. The criteria:
    "errors" (an error-free run, about a 1e-5 view: `symbols` decisions a run): a run passes when
    no symbol is decided wrong over `periods` jitter periods after settle_words. The deterministic
    allowances that the run does not simulate (the trimmed offset, the DAC's resolution, the
    CTLE's nonlinearity, the vctl and supply ripple) are not in it.
    "window" (the estimate at the budget's error rate, 1e-12): a run passes when no symbol is
    wrong and no sampling instant, the drawn random jitter left out, leaves window_s
    (timing_window_s() by default: the span where the eye opens by 2 (det_v + Q sigma_v), less
    the unsimulated deterministic timing terms and Q sigma_t): the sinusoidal jitter and the
    loop's own dither then stay where the budget leaves the error rate below its BER.
    Search: every unresolved run at `points` amplitudes at once, log-spaced over low..high in the
    first step and inside the bracket (last pass, first fail) in each of `steps` - 1 more; each
    run keeps its seed at every amplitude. Returns a dict: uipp (len(seeds), len(ppms)), least,
    median, per_seed (each seed's least), symbols (compared a run), rj_rms_s, noise_vrms,
    window_s (or None)."""
    if criterion not in ("errors", "window"):
        raise ValueError(f"criterion must be 'errors' or 'window', not {criterion!r}")
    for name, value, least in (("points", points, 2), ("steps", steps, 1)):
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            raise ValueError(f"{name} must be an integer of at least {least}, not {value!r}")
    if not 0 < low_uipp < high_uipp:
        raise ValueError(f"need 0 < low_uipp < high_uipp, not {low_uipp} and {high_uipp}")
    if len(seeds) < 1 or len(ppms) < 1:
        raise ValueError("seeds and ppms must not be empty")
    ass = assumptions or Assumptions()
    b = budget(blocks, ass, require_measured)
    shape = (len(seeds), len(ppms))
    eye = _Eye(blocks)
    word_s = WORD_SYMBOLS * eye.ui_s
    n_meas = int(math.ceil(periods / (f_hz * word_s)))
    d_words = (gains or CdrGains()).decimation_words
    n_words = -(-(settle_words + n_meas) // d_words) * d_words
    result = {"symbols": (n_words - settle_words) * WORD_SYMBOLS, "window_s": None}
    rj, noise = b["sigma_t_s"], b["sigma_v"]
    if criterion == "window":
        window = window_s
        if window is None:
            try:
                window = timing_window_s(blocks, ass, require_measured=require_measured) if b["open_span_s"] is not None else None
            except ValueError as error:
                if "no timing window" not in str(error):
                    raise
                window = None
        result["window_s"] = window
    result.update(rj_rms_s=rj, noise_vrms=noise)
    items = [(s, p) for s in seeds for p in ppms]
    lo = np.zeros(len(items))
    hi = np.full(len(items), np.inf)
    open_items = list(range(len(items))) if criterion == "errors" or result["window_s"] is not None else []
    for step in range(steps):
        if not open_items:
            break
        if step == 0:
            amps = {i: low_uipp * (high_uipp / low_uipp) ** (np.arange(points) / (points - 1)) for i in open_items}
        else:
            amps = {i: lo[i] * (hi[i] / lo[i]) ** (np.arange(1, points + 1) / (points + 1)) for i in open_items}
        runs = [(i, a) for i in open_items for a in amps[i]]
        r = simulate_runs(blocks, gains, n_words=n_words, sj_amp_s=np.array([a for _, a in runs]) * eye.ui_s / 2,
                          sj_hz=f_hz, ppm=np.array([items[i][1] for i, _ in runs]),
                          seed=np.array([items[i][0] for i, _ in runs]), noise_vrms=noise, rj_rms_s=rj,
                          eye=eye, count_from_word=settle_words, **run)
        ok = r["errors"] == 0
        if criterion == "window":
            ok &= (r["x_min_s"] > result["window_s"][0]) & (r["x_max_s"] < result["window_s"][1])
        ok = ok.reshape(len(open_items), points)
        still = []
        for row, i in zip(ok, open_items):
            fails = np.nonzero(~row)[0]
            if fails.size == 0:
                lo[i] = amps[i][-1]
                if step == 0:
                    continue                                 # even high_uipp passes
            else:
                jf = fails[0]
                hi[i] = amps[i][jf]
                if jf > 0:
                    lo[i] = amps[i][jf - 1]
                elif step == 0:
                    continue                                 # low_uipp fails: 0
            still.append(i)
        open_items = still
    uipp = lo.reshape(shape)
    per_seed = uipp.min(axis=1)
    result.update(uipp=uipp, per_seed=per_seed, least=float(per_seed.min()), median=float(np.median(per_seed)))
    return result
