"""The plant that the logic closes around (docs/model-interface.md, "The plant").

One cycle() is one 2 GHz period of the divided ring clock: two ring periods, starting at a c180
rising edge. In it the eight slicers decide on the model's waveform (model/pulse.py, the
periodic superposition of the front end's pulse on the plant's own seeded PRBS7 Gray PAM4 from
benches/parts/tx_pam4.py) at the instants of the ring's four phases plus the slicer aperture:
    u = 0: B data at c180, B edge at c270     u = 1: A data at c0, A edge at c90
    u = 2: B data at c180, B edge at c270     u = 3: A data at c0, A edge at c90
(circuits/rx_lane.sp, the demultiplexer table: u = 0 is B q0, u = 1 A q0, u = 2 B q1, u = 3 A q1),
packed as din[4u+s], s = 0 low, 1 middle, 2 high, 3 edge. Decision of slicer k:
    v + offset_k + n > thr_offset_v + (thr_code_k - 128) thr_v_per_code                     [D]
with n Gaussian of front_end.noise_vrms (one draw per sampling instant: the front end's noise is
common to the slicers that sample together); with cal_en, v = 0.

Clock (phase domain, model/cdr.py [P1-P3], with the XOR detector's periodic characteristic):
    delta = phase(I) - phase(ref) - lead(code) in reference periods, wrapped to [-1/2, 1/2);
    tau = -delta T_ref (late > 0); i = Icp tau for |tau| <= T_ref/4, else Icp (sign(tau)
    T_ref/2 - tau) (the XOR triangle, section IV-A, Fig. 7: zero at the lock, peak I at a quarter
    period, the unstable zero half a period away)                                            [X]
    loop filter exact for a held current: the charge Q = C2 vctl + C1 vc1 grows by i h, the
    difference d = vctl - vc1 relaxes as d' = -d (1/(R1 C1) + 1/(R1 C2)) + i / C2            [F]
    vctl is held inside ring.vctl_range_v (the pumps leave saturation there); with lf_hold,
    vctl = vc1 = loop_filter.preset_v and the pump is off. When the band cannot reach 4 f_ref
    inside the range (the slow oscillator, slow_ring_scale), vctl is driven to the end of the
    range and beats just inside it (the XOR detector has no frequency detector: its current
    averages near zero over a beat), and the PLL never locks.
Ring: f = ring_scale curve_band(vctl) + df_dvdd (vdd - vdd0) + df_dtemp (temp - temp0) + pull_hz,
curve_band the monotone cubic through f_hz[band] (model/cdr.py [R1]); pull_hz (0 unless
set_conditions sets it) is a frequency offset of the ring that the logic bench's loss-of-lock
cases apply after DONE, within or beyond the PLL's reach. The reference runs at (1 + ppm 1e-6)
GHz, the transmitter at 8 GBd exactly.
"""

import bisect
import math
import numbers
import zlib

import numpy as np

from model.blocks import ROTATOR_CODES, validate
from model.cdr import F_REF_HZ, PRBS_PERIOD, TABLE_POINTS_PER_UI, ring_fine_table, rotator_lead_s, tx_pam4
from model.pulse import Pulse, lock_time_s, periodic_waveform

SUBSTEPS = 4                 # PLL steps a 2 GHz cycle (125 ps each, against a 69 MHz crossover)
LOCK_BAND_S = 5e-12          # |tau| under this ...
LOCK_CYCLES = 64             # ... for this many cycles in a row, vctl off the rails: locked
NOISE_BLOCK = 4096           # cycles of noise drawn at once
THR_ZERO_CODE = 128


def slow_ring_scale(blocks, short_pct=10.0):
    """The ring_scale of the slow-oscillator case: the fastest point of the ring table (band 0,
    top of the table) ends short_pct below 4 GHz at +100 ppm, so no band reaches the rate."""
    validate(blocks)
    f_max = max(max(row) for row in blocks["ring"]["f_hz"])
    return (1 - short_pct / 100) * 4 * F_REF_HZ * (1 + 100e-6) / f_max


def _seed_int(seed):
    if isinstance(seed, bool):
        raise ValueError(f"seed must be a name or an integer, not {seed!r}")
    if isinstance(seed, int):
        return seed
    if isinstance(seed, str) and seed:
        return zlib.crc32(seed.encode())
    raise ValueError(f"seed must be a non-empty name or an integer, not {seed!r}")


class Plant:
    """Plant(blocks, ppm=+100.0, seed="model_default", vdd_v=None, temp_c=None,
    slicer_offsets_v=None, ring_scale=1.0, prbs_seed="lane_default", sj_uipp=0.0, sj_hz=0.0).

    seed names the noise generator and the transmitter's start time; prbs_seed is the PRBS7
    seed of benches/parts/tx_pam4.py. slicer_offsets_v: 8 input-referred offsets (V) in the
    thr_code order (A low, middle, high, edge, then B). ring_scale scales the ring table (the
    slow-oscillator case: 0.7). sj_uipp, sj_hz: sinusoidal jitter on the transmitter."""

    def __init__(self, blocks, ppm=100.0, seed="model_default", vdd_v=None, temp_c=None,
                 slicer_offsets_v=None, ring_scale=1.0, prbs_seed="lane_default", sj_uipp=0.0, sj_hz=0.0):
        validate(blocks)
        if not isinstance(ppm, (int, float)) or isinstance(ppm, bool) or not math.isfinite(ppm):
            raise ValueError(f"ppm must be a finite number, not {ppm!r}")
        if not isinstance(ring_scale, (int, float)) or not ring_scale > 0:
            raise ValueError(f"ring_scale must be positive, not {ring_scale!r}")
        offsets = [0.0] * 8 if slicer_offsets_v is None else list(slicer_offsets_v)
        if len(offsets) != 8 or not all(isinstance(x, (int, float)) and math.isfinite(x) for x in offsets):
            raise ValueError(f"slicer_offsets_v must be 8 finite numbers (V), not {slicer_offsets_v!r}")
        self.blocks = blocks
        self.prbs_seed = prbs_seed                                 # tx_pam4 seed name (public: the bench's truth)
        self.offsets_v = [float(x) for x in offsets]
        self.ring_scale = float(ring_scale)
        rng_seed = _seed_int(seed)
        self._rng = np.random.default_rng(rng_seed)
        pulse = Pulse(blocks)
        self.ui_s = pulse.ui_s
        levels = tx_pam4.symbols(prbs_seed, PRBS_PERIOD)
        self._table = periodic_waveform(pulse, levels, TABLE_POINTS_PER_UI).tolist()
        self._table.append(self._table[0])                         # wrap point for interpolation
        self._table_n = PRBS_PERIOD * TABLE_POINTS_PER_UI
        self._points_per_s = TABLE_POINTS_PER_UI / self.ui_s
        self.t_lock_s = lock_time_s(pulse)
        self._t_tx0_s = float(self._rng.uniform(0.0, self.ui_s))  # launch of the stream's symbol 0
        self._sj_amp_s = sj_uipp * self.ui_s / 2
        self._sj_w = 2 * math.pi * sj_hz
        fe, sl, ring, lf = blocks["front_end"], blocks["slicer"], blocks["ring"], blocks["loop_filter"]
        self._sigma_v = fe["noise_vrms"]
        self._thr_step = sl["thr_v_per_code"]
        self._thr_offset = sl["thr_offset_v"]
        self._aperture_s = sl["aperture_s"]
        grid, rows = ring_fine_table(ring)            # the bands' curves [R1], model/cdr.py
        self._vctl_grid = grid.tolist()
        self._f_rows = [row.tolist() for row in rows]
        self.bands = ring["bands"]
        self._v_lo, self._v_hi = ring["vctl_range_v"]
        self._df_dvdd = ring["df_dvdd_hz_per_v"]
        self._df_dtemp = ring["df_dtemp_hz_per_c"]
        self._vdd0, self._temp0 = blocks["vdd_v"], blocks["temp_c"]
        self.vdd_v = self._vdd0 if vdd_v is None else float(vdd_v)
        self.temp_c = self._temp0 if temp_c is None else float(temp_c)
        self.pull_hz = 0.0
        self._lead_cycles = (rotator_lead_s(blocks) * F_REF_HZ % 1.0).tolist()  # lead(code) in ref periods
        self._icp = blocks["rotator"]["icp_a_per_s"]
        self._r1, self._c1, self._c2 = lf["r1_ohm"], lf["c1_f"], lf["c2_f"]
        self._lambda = 1 / (self._r1 * self._c1) + 1 / (self._r1 * self._c2)
        self._preset = lf["preset_v"]
        self.f_ref_hz = F_REF_HZ * (1 + ppm * 1e-6)
        self._t_ref_s = 1 / self.f_ref_hz
        self._ref_phase0 = float(self._rng.uniform(0.0, 1.0))     # reference's phase at t = 0
        # state
        self.time_s = 0.0
        self._ring_count = 0                                       # ring periods done (cycle starts at m + 1/2)
        self.vctl_v = self._preset
        self._vc1 = self._preset
        self._tau_s = 0.0
        self._in_band = 0
        self.locked = False
        self.clk_2g_period_s = 2 / (4 * F_REF_HZ)
        self._thr_key = None
        self._thr_v = [0.0] * 8
        self._noise = []
        self._noise_at = NOISE_BLOCK
        self._last = (0, 0)

    # ------------------------------------------------------------------ the ring and the conditions
    def set_conditions(self, vdd_v=None, temp_c=None, pull_hz=None):
        """Move the supply and the temperature (the drift case ramps these), or pull the ring by
        pull_hz (the logic bench's loss-of-lock cases)."""
        if vdd_v is not None:
            self.vdd_v = float(vdd_v)
        if temp_c is not None:
            self.temp_c = float(temp_c)
        if pull_hz is not None:
            if not isinstance(pull_hz, (int, float)) or isinstance(pull_hz, bool) or not math.isfinite(pull_hz):
                raise ValueError(f"pull_hz must be a finite number, not {pull_hz!r}")
            self.pull_hz = float(pull_hz)

    def ring_hz(self, band, vctl_v):
        """The ring frequency (4 GHz at lock): ring_scale x the band's curve at vctl [R1] plus the
        supply and temperature terms and the pull."""
        if isinstance(band, bool) or not isinstance(band, numbers.Integral) or not 0 <= band < self.bands:
            raise ValueError(f"band {band!r} is not a code 0..{self.bands - 1}")
        band = int(band)
        return self._ring_fast(self._f_rows[band], vctl_v, self._drift_hz())

    def _drift_hz(self):
        return (self._df_dvdd * (self.vdd_v - self._vdd0) + self._df_dtemp * (self.temp_c - self._temp0)
                + self.pull_hz)

    def _ring_fast(self, row, vctl_v, drift_hz):
        """ring_hz without the checks, for a band's table row (the per-cycle path)."""
        grid = self._vctl_grid
        v = min(max(vctl_v, grid[0]), grid[-1])
        j = min(max(bisect.bisect_right(grid, v) - 1, 0), len(grid) - 2)
        f = row[j] + (row[j + 1] - row[j]) * (v - grid[j]) / (grid[j + 1] - grid[j])
        return self.ring_scale * f + drift_hz

    # ----------------------------------------------------------------------------- the slicers
    def _thresholds(self, thr_codes):
        if isinstance(thr_codes, numbers.Integral) and not isinstance(thr_codes, bool):
            codes = tuple((int(thr_codes) >> (8 * k)) & 0xFF for k in range(8))
        else:
            codes = tuple(thr_codes)
        if codes != self._thr_key:
            if len(codes) != 8 or not all(isinstance(c, numbers.Integral) and 0 <= c <= 255 for c in codes):
                raise ValueError(f"thr_codes must be 8 codes 0..255 (or the 64-bit thr_code), not {thr_codes!r}")
            self._thr_key = codes
            self._thr_v = [self._thr_offset + (c - THR_ZERO_CODE) * self._thr_step for c in codes]   # D
        return self._thr_v

    def _v_at(self, t_s):
        """The slicer input at time t_s (periodic table, linear between points) [S]."""
        if self._sj_amp_s:
            t_s -= self._sj_amp_s * math.sin(self._sj_w * t_s)
        x = (t_s - self._t_tx0_s) * self._points_per_s
        i = math.floor(x)
        w = x - i
        i %= self._table_n
        table = self._table
        return table[i] + (table[i + 1] - table[i]) * w

    def _noise_cycle(self):
        """The eight noise draws of one cycle (V), from a block drawn NOISE_BLOCK cycles at once."""
        if self._noise_at >= NOISE_BLOCK:
            self._noise = (self._sigma_v * self._rng.standard_normal(8 * NOISE_BLOCK)).tolist()
            self._noise_at = 0
        k = 8 * self._noise_at
        self._noise_at += 1
        return self._noise[k:k + 8]

    # ------------------------------------------------------------------------------------ cycle
    def cycle(self, phase_code, band_code, thr_codes, cal_en, lf_hold):
        """One 2 GHz cycle: returns din (16 bits, din[4u+s]) and advances the clock and the loop."""
        if not isinstance(phase_code, numbers.Integral) or not 0 <= phase_code < ROTATOR_CODES:
            raise ValueError(f"phase_code {phase_code!r} is not a code 0..255")
        phase_code = int(phase_code)
        band_code = int(band_code) if isinstance(band_code, numbers.Integral) else band_code
        thr = self._thresholds(thr_codes)
        f0 = self.ring_hz(band_code, self.vctl_v)
        if f0 <= 0:
            raise ValueError(f"the ring frequency {f0:g} Hz is not positive")
        quarter = 0.25 / f0
        t_start = self.time_s + self._aperture_s
        offs = self.offsets_v
        noise = self._noise_cycle()
        din = 0
        for u in range(4):
            base = 4 if u % 2 == 0 else 0                       # u even: phase B (c180), odd: A (c0)
            t_d = t_start + 2 * u * quarter
            if cal_en:
                v_d = v_e = 0.0
            else:
                v_d = self._v_at(t_d)
                v_e = self._v_at(t_d + quarter)
            v_d += noise[2 * u]
            v_e += noise[2 * u + 1]
            bits = ((v_d + offs[base] > thr[base])
                    | ((v_d + offs[base + 1] > thr[base + 1]) << 1)
                    | ((v_d + offs[base + 2] > thr[base + 2]) << 2)
                    | ((v_e + offs[base + 3] > thr[base + 3]) << 3))
            din |= bits << (4 * u)
        self._advance(phase_code, self._f_rows[band_code], f0, lf_hold)
        return din

    def _advance(self, phase_code, row, f0, lf_hold):
        """The PLL over one cycle [X, F]; the cycle lasts two ring periods."""
        t0 = self.time_s
        phase_i = (self._ring_count + 0.5) / 4                  # I clock phase at the cycle's start
        delta0 = phase_i - (self._ref_phase0 + self.f_ref_hz * t0) - self._lead_cycles[phase_code]
        delta0 -= math.floor(delta0 + 0.5)
        if lf_hold:
            self.vctl_v = self._vc1 = self._preset
            duration = 2 / f0
            self._in_band = 0
            self.locked = False
        else:
            h = 2 / (SUBSTEPS * f0)
            slope = f0 / 4 - self.f_ref_hz                      # d delta / dt within the cycle
            q = self._c2 * self.vctl_v + self._c1 * self._vc1
            d = self.vctl_v - self._vc1
            decay = math.exp(-self._lambda * h)
            f_sum = 0.0
            f_prev = f0
            t_ref = self._t_ref_s
            drift = self._drift_hz()
            for j in range(SUBSTEPS):
                delta = delta0 + slope * (j + 0.5) * h
                delta -= math.floor(delta + 0.5)
                tau = -delta * t_ref
                if abs(tau) <= t_ref / 4:                        # X: the XOR triangle
                    i_cp = self._icp * tau
                else:
                    i_cp = self._icp * (math.copysign(t_ref / 2, tau) - tau)
                q += i_cp * h                                    # F: charge
                d = d * decay + i_cp / (self._c2 * self._lambda) * (1 - decay)   # F: difference
                v = (q + self._c1 * d) / (self._c1 + self._c2)
                v1 = (q - self._c2 * d) / (self._c1 + self._c2)
                if v > self._v_hi or v < self._v_lo or v1 > self._v_hi or v1 < self._v_lo:
                    v = min(max(v, self._v_lo), self._v_hi)
                    v1 = min(max(v1, self._v_lo), self._v_hi)
                    q = self._c2 * v + self._c1 * v1
                    d = v - v1
                self.vctl_v, self._vc1 = v, v1
                f_new = self._ring_fast(row, v, drift)
                f_sum += (f_prev + f_new) / 2
                f_prev = f_new
            duration = 2 / (f_sum / SUBSTEPS)
            railed = self.vctl_v <= self._v_lo + 1e-6 or self.vctl_v >= self._v_hi - 1e-6
            self._tau_s = -delta0 * self._t_ref_s
            self._in_band = self._in_band + 1 if (abs(self._tau_s) < LOCK_BAND_S and not railed) else 0
            self.locked = self._in_band >= LOCK_CYCLES
        self.clk_2g_period_s = duration
        self.time_s = t0 + duration
        self._ring_count += 2

    def ring_count_parity(self):
        """1 when the next cycle starts half a ring period after an odd count (no I edge in it)."""
        return (self._ring_count // 2) % 2

    # ------------------------------------------------------------------------------------ state
    @property
    def state(self):
        """vctl_v, locked, phase_error_s (PLL, late > 0), sampling_phase_s (the phase-B data instant
        against the eye's lock point, wrapped to +-UI/2), time_s, clk_2g_period_s, tx_after_ref_s
        (the transmitter's launch mid-edge after the last reference rising edge, modulo a UI)."""
        x = (self.time_s + self._aperture_s - self._t_tx0_s - self.t_lock_s) / self.ui_s
        # the transmitter against the reference: the mid-edge of a launch after the last
        # reference rising edge (the reference rises where ref_phase0 + f_ref t is whole),
        # modulo one UI; the lane bench continues the same transmitter from there
        t_ref_edge = (math.floor(self._ref_phase0 + self.f_ref_hz * self.time_s) - self._ref_phase0) / self.f_ref_hz
        tx_after_ref = (self._t_tx0_s - t_ref_edge) % self.ui_s
        return {"vctl_v": self.vctl_v, "locked": self.locked, "phase_error_s": self._tau_s,
                "sampling_phase_s": (x - math.floor(x + 0.5)) * self.ui_s, "time_s": self.time_s,
                "clk_2g_period_s": self.clk_2g_period_s, "tx_after_ref_s": tx_after_ref}
