"""A stand-in plant for the RTL's own unit tests (NOT the model).

It has the interface of model/plant.py (docs/model-interface.md): Plant(blocks, ppm, seed, ...),
cycle(phase_code, band_code, thr_codes, cal_en, lf_hold) -> din, clk_2g_period_s, ring_hz(band,
vctl_v), state, set_conditions(). Its physics is deliberately plain (a linear-interpolated PAM4
waveform with no ISI at the symbol centre, a first-order PLL, a first-order rotator) so that the
logic's own functions can be tested before, and apart from, the model. The cases that check the
logic against the model use model.plant only (tb/run_logic.py refuses to run them on this class).

Conventions shared with the model (docs/model-interface.md and spec/blocks.md):
  din[4*u + s]: unit interval u = 0..3 in time order, slicer s = 0 low, 1 middle, 2 high, 3 edge
  (the edge sample half a UI after data sample u);
  thr_codes[k], k = 4*phase + s; threshold = (code - 128) * thr_v_per_code + thr_offset_v;
  decision = v + offset_k + noise > threshold. A larger phase_code samples earlier (3.9 ps a code,
  256 codes a reference period), as the model's rotator lead. u even is phase B, u odd phase A
  (model/plant.py). A larger band code is slower.
"""

import math
import random
import zlib

UI_S = 125e-12
PRBS7_SEED = 0b1010110          # stimulus/tx_pam4.py "lane_default"
GRAY = {(0, 0): -3, (0, 1): -1, (1, 1): 1, (1, 0): 3}


def prbs7_levels(state=PRBS7_SEED):
    """127 Gray PAM4 levels of PRBS7 x^7 + x^6 + 1 (the transmitter's law), symbol n from bits 2n, 2n+1."""
    if not 0 < state < 128:
        raise ValueError(f"PRBS7 state {state} must be a non-zero 7-bit value")
    bits = []
    for _ in range(254):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return [GRAY[(bits[2 * n], bits[2 * n + 1])] for n in range(127)]


def stub_blocks(ring_scale=1.0, thr_offset_v=0.0):
    """A small blocks-like record for the stub: 32 bands, 4.95 GHz * 0.985^band at the 0.35 V preset."""
    vctl = [0.15 + 0.05 * k for k in range(9)]
    f_hz = [[ring_scale * 4.95e9 * 0.985 ** b * (0.8 + (v - 0.15)) for v in vctl] for b in range(32)]
    return {
        "ui_s": UI_S,
        "front_end": {"noise_vrms": 1.5e-3, "dc_v": 0.0, "unit_v": 0.040},
        "slicer": {"thr_v_per_code": 2.0e-3, "thr_offset_v": thr_offset_v},
        "ring": {"bands": 32, "vctl_v": vctl, "f_hz": f_hz, "vctl_range_v": [0.15, 0.55]},
        "loop_filter": {"preset_v": 0.35},
    }


class PlantStub:
    """Stand-in plant; see the module docstring. offsets_v overrides the seeded slicer offsets."""

    def __init__(self, blocks, ppm=100.0, seed="model_default", vdd_v=None, temp_c=None, offsets_v=None,
                 pll_tau_s=0.3e-6, rot_tau_s=10e-9, skew_s=37e-12):
        if not -1000.0 <= ppm <= 1000.0:
            raise ValueError(f"ppm {ppm} is outside +-1000")
        self.blocks = blocks
        self.ppm = ppm
        self.f_ref_hz = 1e9 * (1.0 + ppm * 1e-6)                 # benches/parts/refclk.py
        ring = blocks["ring"]
        self.vctl_grid = ring["vctl_v"]
        self.f_table = ring["f_hz"]
        self.vlo, self.vhi = ring["vctl_range_v"]
        self.preset_v = blocks["loop_filter"]["preset_v"]
        self.thr_step_v = blocks["slicer"]["thr_v_per_code"]
        self.thr_off_v = blocks["slicer"]["thr_offset_v"]
        self.noise_v = blocks["front_end"]["noise_vrms"]
        self.unit_v = blocks["front_end"].get("unit_v", 0.040)
        self.dc_v = blocks["front_end"].get("dc_v", 0.0)
        self.ui_s = blocks.get("ui_s", UI_S)
        self.rng = random.Random(zlib.crc32(str(seed).encode()))
        self.offsets_v = list(offsets_v) if offsets_v is not None else [self.rng.gauss(0.0, 0.010) for _ in range(8)]
        if len(self.offsets_v) != 8:
            raise ValueError(f"offsets_v needs 8 values, not {len(self.offsets_v)}")
        self.levels = prbs7_levels()
        self.pll_tau_s = pll_tau_s
        self.rot_tau_s = rot_tau_s
        self.skew_s = skew_s
        self.vctl_v = self.preset_v
        self._vctl_cache = {}
        self.t_clk_s = 0.0          # ck0 edge of the current cycle, before the rotator
        self.rot_s = 0.0            # rotator delay (follows the code)
        self.code_unwrapped = 0
        self.last_code = 0
        self.clk_2g_period_s = 2.0 / self.ring_hz(0, self.preset_v)
        self.locked = False
        self.last_frac = 0.0
        self.vdd_v = vdd_v
        self.temp_c = temp_c

    # ------------------------------------------------------------------ ring
    def ring_hz(self, band, vctl_v):
        """Ring frequency (4 GHz at lock) by linear interpolation of the table in vctl."""
        if not 0 <= band < len(self.f_table):
            raise ValueError(f"band {band} outside 0..{len(self.f_table) - 1}")
        v = min(max(vctl_v, self.vctl_grid[0]), self.vctl_grid[-1])
        row = self.f_table[band]
        for k in range(len(self.vctl_grid) - 1):
            if v <= self.vctl_grid[k + 1]:
                a = (v - self.vctl_grid[k]) / (self.vctl_grid[k + 1] - self.vctl_grid[k])
                return row[k] + a * (row[k + 1] - row[k])
        return row[-1]

    def _vctl_for(self, band, f_hz):
        key = (band, f_hz)
        if key not in self._vctl_cache:
            self._vctl_cache[key] = self._solve_vctl(band, f_hz)
        return self._vctl_cache[key]

    def _solve_vctl(self, band, f_hz):
        lo, hi = self.vlo, self.vhi
        if self.ring_hz(band, lo) > f_hz:
            return lo
        if self.ring_hz(band, hi) < f_hz:
            return hi
        for _ in range(40):
            mid = 0.5 * (lo + hi)
            if self.ring_hz(band, mid) < f_hz:
                lo = mid
            else:
                hi = mid
        return 0.5 * (lo + hi)

    def set_conditions(self, vdd_v=None, temp_c=None):
        self.vdd_v = vdd_v if vdd_v is not None else self.vdd_v
        self.temp_c = temp_c if temp_c is not None else self.temp_c

    @property
    def state(self):
        return {"vctl_v": self.vctl_v, "locked": self.locked, "sampling_phase_ui": self.last_frac,
                "time_s": self.t_clk_s}

    # ------------------------------------------------------------------ one 2 GHz cycle
    def _v(self, t_s):
        x = (t_s - self.skew_s) / self.ui_s - 0.5
        n = math.floor(x)
        frac = x - n
        a = self.levels[n % 127]
        b = self.levels[(n + 1) % 127]
        return self.unit_v * (a * (1.0 - frac) + b * frac) + self.dc_v, frac

    def cycle(self, phase_code, band_code, thr_codes, cal_en, lf_hold):
        """Advance one 2 GHz period; return din (16 bits)."""
        if len(thr_codes) != 8:
            raise ValueError(f"thr_codes needs 8 codes, not {len(thr_codes)}")
        target_hz = 4.0 * self.f_ref_hz
        if lf_hold:
            self.vctl_v = self.preset_v
            self.locked = False
        else:
            goal = self._vctl_for(band_code, target_hz)
            self.vctl_v += (goal - self.vctl_v) * min(1.0, self.clk_2g_period_s / self.pll_tau_s)
            f = self.ring_hz(band_code, self.vctl_v)
            self.locked = abs(f - target_hz) < 1e-6 * target_hz
        f_ring = self.ring_hz(band_code, self.vctl_v)
        if not lf_hold and self.locked:
            f_ring = target_hz
        period = 2.0 / f_ring
        # rotator: a larger code samples earlier, 1/256 of a reference period a code
        d = ((phase_code - self.last_code + 128) % 256) - 128
        self.code_unwrapped += d
        self.last_code = phase_code
        goal_s = -self.code_unwrapped / (256.0 * self.f_ref_hz)
        self.rot_s += (goal_s - self.rot_s) * min(1.0, period / self.rot_tau_s)
        t0 = self.t_clk_s + self.rot_s
        step = period / 4.0
        din = 0
        thr_v = [(c - 128) * self.thr_step_v + self.thr_off_v for c in thr_codes]
        gauss = self.rng.gauss
        for u in range(4):
            ph = 0 if (u & 1) else 4          # u odd: phase A (k 0..3), even: phase B (k 4..7)
            if cal_en:
                vd = ve = 0.0
            else:
                vd, frac = self._v(t0 + u * step)
                ve, _ = self._v(t0 + u * step + 0.5 * step)
                if u == 0:
                    self.last_frac = frac if frac < 0.5 else frac - 1.0
            for s in range(3):
                k = ph + s
                if vd + self.offsets_v[k] + gauss(0.0, self.noise_v) > thr_v[k]:
                    din |= 1 << (4 * u + s)
            k = ph + 3
            if ve + self.offsets_v[k] + gauss(0.0, self.noise_v) > thr_v[k]:
                din |= 1 << (4 * u + 3)
        self.t_clk_s += period
        self.clk_2g_period_s = period
        return din
