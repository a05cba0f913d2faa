"""The plant that the logic closes around (docs/model-interface.md, "The plant").

One cycle() is one 2 GHz period of the divided ring clock: two ring periods, starting at a c180
rising edge. In it the eight slicers decide on the model's waveform (model/pulse.py, the
periodic superposition of the front end's pulse on the plant's own seeded PRBS7 Gray PAM4 from
stimulus/tx_pam4.py) at the instants of the ring's four phases plus the slicer aperture:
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
Ring: f = ring_scale curve_band(vctl) + drift(vdd, temp) + pull_hz, curve_band the monotone cubic
through f_hz[band] (model/cdr.py [R1]); pull_hz (0 unless set_conditions sets it) is a frequency
offset of the ring that the logic bench's loss-of-lock cases apply after DONE, within or beyond
the PLL's reach. The reference runs at (1 + ppm 1e-6) GHz, the transmitter at 8 GBd exactly.

Supply and temperature (set_conditions; the drift case moves them). Without a "drift" record
only the ring moves: drift = df_dvdd (vdd - vdd0) + df_dtemp (temp - temp0), the ring's linear
terms, and the pulse, the threshold law and Icp stay at the record's point. With one (bench
model measures it: benches/blocks/drift.py, docs/model-interface.md) the plant's nodes are the
record's own point (vdd0, temp0) and the box corners measured on the transistors of the same
process corner; the box (vdd, temp) normalised to [0, 1]^2 is cut into the triangles of the fan
from the record's point to the corners in order round the box (four at tt, whose point lies
inside; two at ss and ff, whose point is a corner), and each quantity q is linear inside a
triangle, exact at every node:
    q(vdd, temp) = sum_i w_i q_i, w the barycentric weights of the triangle holding the point  [B]
for q = the pulse (and with it dc_v: the waveform table is linear in the pulse, so the table is
the same sum of the nodes' tables), thr_v_per_code and thr_offset_v in [D], Icp in [X] and the
ring's drift (0 at the record's point, ring_df_hz at a corner). The tables and thresholds are
rebuilt when a weight has moved by REBUILD_WEIGHT since the last build. Not moved: the noise, the
aperture, the rotator's law, the loop filter and the 8 slicer offsets (slicer_offsets_v).
thr_dac's step follows vdd (2 a vdd / 256, circuits/thr_dac.sp's header) and the slicer's
threshold gain its input common mode: the plant carries the law measured at each corner (the
slicer with its thr_dac at the corner's supply, temperature and front-end common mode) rather
than a DAC referenced to a supply-independent voltage; that choice and its reasons are the
datasheet's (The model, "Thresholds over supply and temperature").
Boost: cycle(..., boost_code=k) plays the table of Pulse(blocks, boost_code=k) (model/pulse.py:
the front end's pulse at the CTLE's boost code k, front_end.boosts, with its compression [S]); the
tables of every code the record holds (model/pulse.py boost_codes) are built once, in __init__; a code
the record lacks raises ValueError. boost_code None plays the record's top-level pulse (the one at
front_end.boost_code, or a record's only pulse when it holds no boost codes). With a drift record,
whose nodes' pulses are all at front_end.boost_code, another code's table moves with the supply and
temperature by the same difference as the record's own code's table [B]:
    table_k(vdd, temp) = table_k(record's point) + (table_top(vdd, temp) - table_top(record's point))  [K]
Margin and the sampling phase of state (margin_reset, sampling_phase_s) keep the top-level pulse's
lock point t_lock_s whatever the code.
Monitor (the eye monitor's ninth slicer, beside phase A's data slicers on c0): with monitor_code set
(a threshold code 0..255; None, the default, leaves it off and cycle() as it was), each cycle's
mon_din holds its two decisions, bit 0 at u = 1 and bit 1 at u = 3 (the logic's mon_din order),
drawn from the same sample and the same noise draw as phase A's data slicers at that instant (the
front end's noise is common to the slicers that sample together), with its own offset and its own
DAC of the data slicers' law [D]:
    mon = v + monitor_offset_v + n > thr_offset_v + (monitor_code - 128) thr_v_per_code          [M]
No draw is added, so the data decisions and the noise sequence are those of a plant without it.
set_noise_vrms changes the front end's noise from the next cycle on (the noise-rise case).
Margin (margin_reset, margin_min_v): while tracking, each data decision's noiseless one-sided
distance v + offset_k - thr_k (the sampled symbol's level above threshold k) or thr_k - v - offset_k
(below), the symbol n = round((t - t_tx0 - t_lock) / UI) of the plant's own stream; the least is
kept (the bench's figure: the logic never sees it).
"""

import bisect
import math
import numbers
import zlib

import numpy as np

from model.blocks import ROTATOR_CODES, validate
from model.cdr import PRBS_PERIOD, TABLE_POINTS_PER_UI, tx_pam4
from model.loop import F_REF_HZ, ring_fine_table, rotator_lead_s
from model.pulse import Pulse, boost_codes, lock_time_s, periodic_waveform

SUBSTEPS = 4                 # PLL steps a 2 GHz cycle (125 ps each, against a 69 MHz crossover)
LOCK_BAND_S = 5e-12          # |tau| under this ...
LOCK_CYCLES = 64             # ... for this many cycles in a row, vctl off the rails: locked
NOISE_BLOCK = 4096           # cycles of noise drawn at once
THR_ZERO_CODE = 128
REBUILD_WEIGHT = 1e-3        # a table or threshold rebuild when a node's weight [B] moved this much
LEVEL_STEPS = (-1, 1, 3)     # a symbol of level >= LEVEL_STEPS[k] lies above data threshold k


def _fan(nodes_xy, base):
    """The triangles (index triples into nodes_xy) of the fan from node `base` to the box's four
    corners in order round the box, leaving out those of zero area (a corner that is the base)."""
    order = [(0.0, 0.0), (1.0, 0.0), (1.0, 1.0), (0.0, 1.0)]
    index = []
    for corner in order:
        found = [i for i, xy in enumerate(nodes_xy) if abs(xy[0] - corner[0]) < 1e-9 and abs(xy[1] - corner[1]) < 1e-9]
        if not found:
            raise ValueError(f"blocks key drift.points holds no node at the box corner {corner} (normalised)")
        index.append(found[0])
    triangles = []
    for k in range(4):
        a, b = index[k], index[(k + 1) % 4]
        if base in (a, b):
            continue
        triangles.append((base, a, b))
    return triangles


def _barycentric(p, a, b, c):
    det = (b[1] - c[1]) * (a[0] - c[0]) + (c[0] - b[0]) * (a[1] - c[1])
    l1 = ((b[1] - c[1]) * (p[0] - c[0]) + (c[0] - b[0]) * (p[1] - c[1])) / det
    l2 = ((c[1] - a[1]) * (p[0] - c[0]) + (a[0] - c[0]) * (p[1] - c[1])) / det
    return l1, l2, 1 - l1 - l2


class DriftNodes:
    """The measured nodes of the drift record [B]: weights(vdd_v, temp_c) -> one weight a node."""

    def __init__(self, blocks):
        drift = blocks["drift"]
        (v_lo, v_hi), (t_lo, t_hi) = drift["box_vdd_v"], drift["box_temp_c"]
        self.box = (v_lo, v_hi, t_lo, t_hi)
        points = [(blocks["vdd_v"], blocks["temp_c"])] + [(p["vdd_v"], p["temp_c"]) for p in drift["points"]]
        for v, t in points:
            if not (v_lo - 1e-9 <= v <= v_hi + 1e-9 and t_lo - 1e-9 <= t <= t_hi + 1e-9):
                raise ValueError(f"blocks key drift: the point ({v} V, {t} C) lies outside the box "
                                 f"{drift['box_vdd_v']} V x {drift['box_temp_c']} C")
        self.xy = [self._xy(v, t) for v, t in points]
        self.triangles = _fan(self.xy, 0)

    def _xy(self, vdd_v, temp_c):
        v_lo, v_hi, t_lo, t_hi = self.box
        return ((vdd_v - v_lo) / (v_hi - v_lo), (temp_c - t_lo) / (t_hi - t_lo))

    def weights(self, vdd_v, temp_c):
        v_lo, v_hi, t_lo, t_hi = self.box
        if not (v_lo - 1e-9 <= vdd_v <= v_hi + 1e-9 and t_lo - 1e-9 <= temp_c <= t_hi + 1e-9):
            raise ValueError(f"conditions ({vdd_v} V, {temp_c} C) lie outside the measured box "
                             f"{v_lo}-{v_hi} V, {t_lo}-{t_hi} C")
        p = self._xy(vdd_v, temp_c)
        best = None
        for tri in self.triangles:
            lam = _barycentric(p, *(self.xy[i] for i in tri))
            if best is None or min(lam) > min(best[1]):
                best = (tri, lam)
        w = [0.0] * len(self.xy)
        for i, x in zip(best[0], best[1]):
            w[i] += x
        return w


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
    seed of stimulus/tx_pam4.py. slicer_offsets_v: 8 input-referred offsets (V) in the
    thr_code order (A low, middle, high, edge, then B). ring_scale scales the ring table (the
    slow-oscillator case: 0.7). sj_uipp, sj_hz: sinusoidal jitter on the transmitter.
    monitor_offset_v: the eye monitor slicer's input-referred offset (V; module docstring, Monitor)."""

    def __init__(self, blocks, ppm=100.0, seed="model_default", vdd_v=None, temp_c=None,
                 slicer_offsets_v=None, ring_scale=1.0, prbs_seed="lane_default", sj_uipp=0.0, sj_hz=0.0,
                 monitor_offset_v=0.0):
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
        if not isinstance(monitor_offset_v, (int, float)) or isinstance(monitor_offset_v, bool) \
                or not math.isfinite(monitor_offset_v):
            raise ValueError(f"monitor_offset_v must be a finite number (V), not {monitor_offset_v!r}")
        self.monitor_offset_v = float(monitor_offset_v)
        self.monitor_code = None          # the monitor's threshold code (set before a cycle), None: off
        self.mon_din = 0                  # the monitor's two decisions of the last cycle (Monitor)
        self.ring_scale = float(ring_scale)
        rng_seed = _seed_int(seed)
        self._rng = np.random.default_rng(rng_seed)
        pulse = Pulse(blocks)
        self.ui_s = pulse.ui_s
        levels = tx_pam4.symbols(prbs_seed, PRBS_PERIOD)
        self._levels = [int(a) for a in levels]
        base_table = periodic_waveform(pulse, levels, TABLE_POINTS_PER_UI)
        self._table = base_table.tolist()
        self._table.append(self._table[0])                         # wrap point for interpolation
        self._table_n = PRBS_PERIOD * TABLE_POINTS_PER_UI
        # the boost codes' tables (module docstring, Boost), each built once
        self.boost_codes = boost_codes(blocks)
        self._boost_base = {k: periodic_waveform(Pulse(blocks, boost_code=k), levels, TABLE_POINTS_PER_UI)
                            for k in self.boost_codes}
        self._boost_tables = {k: t.tolist() + [float(t[0])] for k, t in self._boost_base.items()}
        self._base_table = base_table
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
        self.pull_hz = 0.0
        self._lead_cycles = (rotator_lead_s(blocks) * F_REF_HZ % 1.0).tolist()  # lead(code) in ref periods
        self._icp = blocks["rotator"]["icp_a_per_s"]
        self._nodes = None
        self._ring_df = 0.0
        if blocks.get("drift") is not None:                        # [B]: the measured nodes
            self._nodes = DriftNodes(blocks)
            node_blocks = [blocks] + [{**blocks, "front_end": {**fe, **p["front_end"]}} for p in blocks["drift"]["points"]]
            self._node_tables = [base_table] + [periodic_waveform(Pulse(b), levels, TABLE_POINTS_PER_UI)
                                                for b in node_blocks[1:]]
            self._node_step = [sl["thr_v_per_code"]] + [p["slicer"]["thr_v_per_code"] for p in blocks["drift"]["points"]]
            self._node_offset = [sl["thr_offset_v"]] + [p["slicer"]["thr_offset_v"] for p in blocks["drift"]["points"]]
            self._node_icp = [self._icp] + [p["icp_a_per_s"] for p in blocks["drift"]["points"]]
            self._node_ring_df = [0.0] + [p["ring_df_hz"] for p in blocks["drift"]["points"]]
            self._built_w = [1.0] + [0.0] * len(blocks["drift"]["points"])
        self.vdd_v, self.temp_c = self._vdd0, self._temp0
        self._margin_on = False
        self.margin_min_v = None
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
        self.set_conditions(vdd_v=vdd_v, temp_c=temp_c)

    # ------------------------------------------------------------------ the ring and the conditions
    def set_conditions(self, vdd_v=None, temp_c=None, pull_hz=None):
        """Move the supply and the temperature (the drift case ramps these). With a drift record
        the pulse, the threshold law, Icp and the ring follow [B] (ValueError outside its box).
        pull_hz: pull the ring by this much (the logic bench's loss-of-lock cases)."""
        if pull_hz is not None:
            if not isinstance(pull_hz, (int, float)) or isinstance(pull_hz, bool) or not math.isfinite(pull_hz):
                raise ValueError(f"pull_hz must be a finite number, not {pull_hz!r}")
            self.pull_hz = float(pull_hz)
        vdd = self.vdd_v if vdd_v is None else float(vdd_v)
        temp = self.temp_c if temp_c is None else float(temp_c)
        if self._nodes is not None:
            w = self._nodes.weights(vdd, temp)
            self._icp = sum(wi * x for wi, x in zip(w, self._node_icp))
            self._ring_df = sum(wi * x for wi, x in zip(w, self._node_ring_df))
            if max(abs(a - b) for a, b in zip(w, self._built_w)) >= REBUILD_WEIGHT:
                self._rebuild(w)
        self.vdd_v, self.temp_c = vdd, temp

    def _rebuild(self, w):
        """The waveform table and the threshold law at the weights w [B]."""
        table = sum(wi * t for wi, t in zip(w, self._node_tables) if wi != 0.0)
        self._table = table.tolist()
        self._table.append(self._table[0])
        moved = table - self._base_table                            # K: the record's code's move
        for k, base in self._boost_base.items():
            t = base + moved
            self._boost_tables[k] = t.tolist() + [float(t[0])]
        self._thr_step = sum(wi * x for wi, x in zip(w, self._node_step))
        self._thr_offset = sum(wi * x for wi, x in zip(w, self._node_offset))
        self._thr_key = None                                       # thresholds recomputed in [D]
        self._built_w = list(w)

    def margin_reset(self, tracking=True):
        """Start (or stop, tracking False) keeping the least sampling margin of the data decisions."""
        self._margin_on = bool(tracking)
        self.margin_min_v = None

    def ring_hz(self, band, vctl_v):
        """The ring frequency (4 GHz at lock): ring_scale x the band's curve at vctl [R1] plus the
        supply and temperature terms and the pull."""
        if isinstance(band, bool) or not isinstance(band, numbers.Integral) or not 0 <= band < self.bands:
            raise ValueError(f"band {band!r} is not a code 0..{self.bands - 1}")
        band = int(band)
        return self._ring_fast(self._f_rows[band], vctl_v, self._drift_hz())

    def _drift_hz(self):
        if self._nodes is not None:
            return self._ring_df + self.pull_hz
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

    def _v_at(self, t_s, table=None):
        """The slicer input at time t_s (periodic table, linear between points) [S]; table: a boost
        code's (cycle), the top-level pulse's by default."""
        if self._sj_amp_s:
            t_s -= self._sj_amp_s * math.sin(self._sj_w * t_s)
        x = (t_s - self._t_tx0_s) * self._points_per_s
        i = math.floor(x)
        w = x - i
        i %= self._table_n
        if table is None:
            table = self._table
        return table[i] + (table[i + 1] - table[i]) * w

    def _monitor_threshold_v(self):
        """The monitor's threshold [M] at monitor_code (None when the monitor is off)."""
        code = self.monitor_code
        if code is None:
            return None
        if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code <= 255:
            raise ValueError(f"monitor_code {code!r} is not a code 0..255")
        return self._thr_offset + (int(code) - THR_ZERO_CODE) * self._thr_step         # D, the monitor's DAC

    @property
    def noise_vrms(self):
        """The front end's noise drawn at each sampling instant (V rms) [D]."""
        return self._sigma_v

    def set_noise_vrms(self, noise_vrms):
        """Change the front end's noise from the next cycle on (the logic bench's noise-rise case):
        the draws left in the present block are dropped and the next block is drawn at the new sigma."""
        if isinstance(noise_vrms, bool) or not isinstance(noise_vrms, (int, float)) or not math.isfinite(noise_vrms) \
                or noise_vrms < 0:
            raise ValueError(f"noise_vrms must be a finite number >= 0 (V rms), not {noise_vrms!r}")
        self._sigma_v = float(noise_vrms)
        self._noise_at = NOISE_BLOCK

    def _noise_cycle(self):
        """The eight noise draws of one cycle (V), from a block drawn NOISE_BLOCK cycles at once."""
        if self._noise_at >= NOISE_BLOCK:
            self._noise = (self._sigma_v * self._rng.standard_normal(8 * NOISE_BLOCK)).tolist()
            self._noise_at = 0
        k = 8 * self._noise_at
        self._noise_at += 1
        return self._noise[k:k + 8]

    # ------------------------------------------------------------------------------------ cycle
    def cycle(self, phase_code, band_code, thr_codes, cal_en, lf_hold, boost_code=None):
        """One 2 GHz cycle: returns din (16 bits, din[4u+s]) and advances the clock and the loop.
        boost_code: the CTLE's boost code (module docstring, Boost); None, the top-level pulse."""
        if boost_code is None:
            table = self._table
        else:
            ok = isinstance(boost_code, numbers.Integral) and not isinstance(boost_code, bool)
            table = self._boost_tables.get(int(boost_code)) if ok else None
            if table is None:
                raise ValueError(f"boost_code {boost_code!r}: the blocks record holds pulses at codes "
                                 f"{self.boost_codes} only")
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
        mon_thr = self._monitor_threshold_v()
        mon = 0
        for u in range(4):
            base = 4 if u % 2 == 0 else 0                       # u even: phase B (c180), odd: A (c0)
            t_d = t_start + 2 * u * quarter
            if cal_en:
                v_d = v_e = 0.0
            else:
                v_d = self._v_at(t_d, table)
                v_e = self._v_at(t_d + quarter, table)
            if self._margin_on and not cal_en:
                self._track_margin(t_d, v_d, thr, offs, base)
            v_d += noise[2 * u]
            v_e += noise[2 * u + 1]
            bits = ((v_d + offs[base] > thr[base])
                    | ((v_d + offs[base + 1] > thr[base + 1]) << 1)
                    | ((v_d + offs[base + 2] > thr[base + 2]) << 2)
                    | ((v_e + offs[base + 3] > thr[base + 3]) << 3))
            din |= bits << (4 * u)
            if mon_thr is not None and base == 0:               # Monitor [M]: phase A's data instants
                mon |= (v_d + self.monitor_offset_v > mon_thr) << (u // 2)
        self.mon_din = mon
        self._advance(phase_code, self._f_rows[band_code], f0, lf_hold)
        return din

    def _track_margin(self, t_d, v_d, thr, offs, base):
        """The least one-sided distance of this noiseless data sample from the three data
        thresholds of its phase (module docstring, Margin)."""
        n = math.floor((t_d - self._t_tx0_s - self.t_lock_s) / self.ui_s + 0.5)
        level = self._levels[n % PRBS_PERIOD]
        least = None
        for k in range(3):
            d = v_d + offs[base + k] - thr[base + k]
            if level < LEVEL_STEPS[k]:
                d = -d
            least = d if least is None or d < least else least
        if self.margin_min_v is None or least < self.margin_min_v:
            self.margin_min_v = least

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
