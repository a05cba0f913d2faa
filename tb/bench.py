"""The logic bench's harness: rx_logic (through tb/tb_top.sv) closed around a plant.

A word clock at a time (four 2 GHz cycles), the harness reads the plant controls from rx_logic
(phase_code, band_code, thr_code, cal_en, lf_hold, bst_code), calls plant.cycle() once per 2 GHz cycle
with them (bst_code as boost_code when the plant's record holds boost codes, model/plant.py; a plant
without them holds one pulse, measured at BOOST_RECORD_CODE, and any other bst_code is a ValueError), and hands tb_top the four din values and the four clk_2g periods the plant made (each period
split in equal halves, edges rounded to the 1 ps step with the rounding carried). ref_clk is a
free-running 1 GHz * (1 + ppm 1e-6) clock in tb_top (benches/parts/refclk.py's law); stop_ref()
holds it. idle() stops the oscillator: no clk_2g edge while simulated time (and ref_clk) runs on.
The register port is driven at word boundaries; reg_addr rests on STATUS so the bench can watch the
training through the port every word without an extra event. The harness keeps the fastest clk_2g
the plant delivered since reset (max_clk_2g_hz).

Register addresses and bit positions: rtl/README.md (the map of rtl/rx_regs.sv).
"""

import json
import pathlib

from cocotb.triggers import Timer, ValueChange
from cocotb.utils import get_sim_time

ROOT = pathlib.Path(__file__).resolve().parents[1]

# register map (the datasheet, section "Registers (rx_regs)"; rtl/rx_regs.sv)
REG_ID, REG_CTRL, REG_CFG, REG_STATUS, REG_FAIL = 0x00, 0x01, 0x02, 0x03, 0x04
REG_BAND, REG_COUNT, REG_PHASE, REG_FREQ = 0x05, 0x06, 0x07, 0x08
REG_THR0, REG_ZERO0, REG_PRBS, REG_MARGIN0, REG_LEVELS0 = 0x09, 0x0D, 0x11, 0x12, 0x19
REG_FAIL2 = 0x1D
REG_LOSS, REG_WATCH, REG_WATCHL = 0x1E, 0x1F, 0x20   # the sticky loss of lock and its count;
                                                     # the watch's last short count, its last long count
                                                     # less 4096 (two's complement)
REG_BOOST, REG_SCORE01, REG_SCORE23, REG_BIAS = 0x21, 0x22, 0x23, 0x24   # the boost code, the
                                                     # search's scores (code k in byte k), the vote bias
# the eye monitor (rtl/rx_regs.sv, its block; rtl/eye_monitor.sv)
REG_EYECFG, REG_EYESTAT, REG_EYE0, REG_EDGE0, REG_EYEMIN, REG_EYELAST = 0x2C, 0x2D, 0x2E, 0x31, 0x34, 0x35
EYECFG_RESET = 0x1423              # enable, a window of 32 words, an edge at 4 disagreements, flag below 20
EYE_SETTLE_WORDS = 8               # eye_monitor's SettleWords
EYE_DIST_BITS = 6                  # ... and DistBits: distances 0..63 codes, 6 trials a direction
CFG_LOOPBACK, CFG_RELOCK = 0x100, 0x200
CFG_BOOST_FIX = 0x1000             # CFG[12]: the boost fixed at CFG[11:10], no boost or bias search
CFG_BOOST_SHIFT = 10
BOOST_RECORD_CODE = 2              # the boost code of a record without boost codes (every record before
                                   # the boost search: benches/blocks/common.py BOOST_DEFAULT_CODE), rx_logic's
                                   # bst_code from reset and train_seq's BoostCodeDefault
CTRL_TRAIN, CTRL_MARGIN, CTRL_PRBS_CLEAR, CTRL_PRBS_INJECT = 1, 2, 4, 8
ID_VALUE = 0x5034
# train_seq states (rtl/train_seq.sv)
(S_IDLE, S_BAND, S_TRIM, S_PLLWAIT, S_CDR, S_CSETTLE, S_CCOUNT, S_DONE, S_FAILED,
 S_CDECIDE, S_CCALC, S_CMID, S_CHECK, S_FREQ, S_SEARCH, S_SCAN) = range(16)
STATE_NAMES = ["idle", "band", "trim", "pll_wait", "cdr", "centre", "centre", "done", "failed",
               "centre", "centre", "centre", "check", "freq", "search", "scan"]
# train_seq fail bits: FAIL[7:0] holds bits 0..7, FAIL2[3:0] bits 8..11 (read_fail joins them)
F_BAND_TIMEOUT, F_BAND_STEP_TIMEOUT, F_TRIM_FAIL, F_TRIM_TIMEOUT = 1, 2, 4, 8
F_CDR_TIMEOUT, F_CENTRE_FAIL, F_CENTRE_TIMEOUT = 16, 32, 64
F_FREQ_CHECK, F_CDR_CLAMP, F_PRBS_CHECK, F_REF_LOST, F_LOST_LOCK = 128, 256, 512, 1024, 2048
F_LINK_ALARM = 4096                # the link watch's alarm after DONE (ALARM names which)
BAND_SLOWEST = 31                  # band_code after reset and the band search's start (rtl/band_search.sv)
TICK_REF_CYCLES = 256              # ref_monitor: the time-outs' tick
WATCHDOG_REF_CYCLES = 512          # ref_monitor: no oscillator event for this long raises lol
REF_LOSS_WORD_CLOCKS = 4096        # ref_monitor: no tick for this long is a lost reference
WATCH_REF_CYCLES = 4096            # ref_monitor: the watch's window after DONE
WATCH_TARGET_EVENTS = 512          # ... its count at the rate (an event every 4 word clocks)
WATCH_LONG_WINDOWS = 8             # ... its long window: 8 short ones (32768 reference cycles)
WATCH_LONG_TARGET_EVENTS = 4096    # ... the long count at the rate
WATCH_TOL_COUNTS = 2               # ... a count (short or long) outside +-this is a loss of lock


def status_fields(status):
    """The STATUS register's fields (rtl/README.md)."""
    return {
        "locked": status & 1, "done": (status >> 1) & 1, "failed": (status >> 2) & 1,
        "cdr_locked": (status >> 3) & 1, "state": (status >> 4) & 0xF,
        "band_busy": (status >> 8) & 1, "band_done": (status >> 9) & 1, "band_no_rate": (status >> 10) & 1,
        "trim_done": (status >> 11) & 1, "margin_busy": (status >> 12) & 1, "margin_done": (status >> 13) & 1,
        "lol": (status >> 14) & 1, "ref_lost": (status >> 15) & 1,
    }


def eyecfg(enable=1, window_log=1, count=4, flag_codes=20):
    """EYECFG's value: [0] enable, [2:1] window (16 << window_log words), [7:3] the edge's count,
    [15:8] the flag threshold (codes)."""
    return (enable & 1) | ((window_log & 3) << 1) | ((count & 0x1F) << 3) | ((flag_codes & 0xFF) << 8)


def eyestat_fields(v):
    """EYESTAT's fields (rtl/rx_regs.sv)."""
    return {"busy": v & 1, "eye": (v >> 1) & 3, "valid": (v >> 3) & 1, "flags": (v >> 4) & 7,
            "low_sticky": (v >> 7) & 1, "scans": (v >> 8) & 0xFF}


def load_blocks(path):
    """blocks.json through the model's own loader (model/blocks.py), which checks every key."""
    from model import blocks as model_blocks  # noqa: PLC0415 (the model may appear after import time)
    return model_blocks.load(path)


def make_plant(kind, blocks, ppm, seed="model_default", **kw):
    """kind 'model': model.plant.Plant (the cases that check against the model); 'stub': tb/plant_stub.py."""
    if kind == "model":
        from model.plant import Plant  # noqa: PLC0415
        return Plant(blocks, ppm=ppm, seed=seed, **kw)
    if kind == "stub":
        from tb.plant_stub import PlantStub  # noqa: PLC0415
        return PlantStub(blocks, ppm=ppm, seed=seed, **kw)
    raise ValueError(f"plant kind {kind!r} is neither 'model' nor 'stub'")


class Harness:
    """rx_logic in tb_top closed around `plant`; one run() step is one word clock."""

    def __init__(self, dut, plant, ppm, trace_every=0):
        self.dut = dut
        self.plant = plant
        self.ppm = ppm
        self.words = 0
        self.started = False
        self.go = 0
        self.t_edge_s = 0.0        # plant time of the last clk_2g edge
        self.t_edge_ps = 0         # the same, rounded, as played by tb_top
        self.pending = []          # register writes waiting for a word
        self.we_up = False
        self.ctl = None
        self.status = 0
        self.trace_every = trace_every
        self.trace = []
        self.on_word = None
        self.port_addr = REG_STATUS     # the address on reg_addr and the word it was set
        self.port_since = 0
        self.max_clk_2g_hz = 0.0        # the fastest clk_2g the plant delivered since setup()
        self.max_clk_2g_at = None       # ... the word, band, lf_hold, cal_en and vctl then
        self.max_clk_2g_hold_hz = 0.0   # the fastest with lf_hold high (the band search)
        self.bst = BOOST_RECORD_CODE    # bst_code at the last word
        self.plant_boosts = list(getattr(plant, "boost_codes", None) or [])
        # the eye monitor: a plant that makes the monitor's decisions (model/plant.py, Monitor) gets
        # the port mon_code before each word and gives mon_din a cycle; a tb_top without the ports
        # (an RTL before the monitor: Icarus drops the undriven mon_code wire) or another plant
        # leaves mon_din at 0
        self.plant_monitor = hasattr(plant, "monitor_code") and hasattr(plant, "mon_din")
        self.tb_monitor = hasattr(dut, "mon_batch") and hasattr(dut, "mon_code")
        self.mon_code = None            # mon_code at the last word (None: not driven, or no port)

    async def setup(self):
        """Inputs to defined values, ref_clk running, reset asserted (released by reset())."""
        d = self.dut
        d.rst_n.value = 0
        d.din.value = 0
        d.reg_addr.value = REG_STATUS
        d.reg_wdata.value = 0
        d.reg_we.value = 0
        f_ref_hz = 1e9 * (1.0 + self.ppm * 1e-6)            # benches/parts/refclk.py
        d.ref_half_fs.value = int(round(0.5e15 / f_ref_hz))
        d.ref_run.value = 1
        self.go = int(d.go.value)       # a harness after another in one simulation toggles on from there
        await Timer(1, unit="ps")
        self.t_edge_ps = int(get_sim_time("ps"))
        self.t_edge_s = self.t_edge_ps * 1e-12

    def _controls(self):
        v = int(self.dut.ctl.value)
        thr = [(v >> (8 * k)) & 0xFF for k in range(8)]
        phase = (v >> 64) & 0xFF
        band = (v >> 72) & 0x1F
        cal = (v >> 77) & 1
        hold = (v >> 78) & 1
        self.bst = (v >> 79) & 3
        return phase, band, thr, cal, hold

    async def run(self, words, until=None):
        """Play `words` word clocks; stop early when until(self) is true after a word. Returns words run."""
        d = self.dut
        plant = self.plant
        for n in range(words):
            if self.started:
                await ValueChange(d.need)
            self.started = True
            phase, band, thr, cal, hold = self._controls()
            self.ctl = (phase, band, thr, cal, hold)
            if self.tb_monitor:
                self.mon_code = self._monitor_code()
                if self.plant_monitor:
                    plant.monitor_code = self.mon_code
            mon_packed = 0
            bst = self.bst
            if not self.plant_boosts and bst != BOOST_RECORD_CODE:
                raise ValueError(f"bst_code {bst}: the plant's record holds one pulse, at boost code "
                                 f"{BOOST_RECORD_CODE}, and no boost codes")
            if self.port_addr == REG_STATUS and self.words - self.port_since >= 2:
                self.status = int(d.reg_rdata.value)
            # register port: a pending write for exactly one word clock
            if self.we_up:
                d.reg_we.value = 0
                self._addr(REG_STATUS)
                self.we_up = False
            elif self.pending:
                addr, data = self.pending.pop(0)
                self._addr(addr)
                d.reg_wdata.value = data
                d.reg_we.value = 1
                self.we_up = True
            packed = 0
            durs = 0
            for i in range(4):
                if self.plant_boosts:
                    din = plant.cycle(phase, band, thr, cal, hold, boost_code=bst)
                else:
                    din = plant.cycle(phase, band, thr, cal, hold)
                period_s = plant.clk_2g_period_s
                if 1.0 / period_s > self.max_clk_2g_hz:
                    self.max_clk_2g_hz = 1.0 / period_s
                    st = plant.state
                    self.max_clk_2g_at = {"word": self.words, "band": band, "lf_hold": hold, "cal_en": cal,
                                          "vctl_v": float(st["vctl_v"]) if "vctl_v" in st else None}
                if hold and 1.0 / period_s > self.max_clk_2g_hold_hz:
                    self.max_clk_2g_hold_hz = 1.0 / period_s
                packed |= (din & 0xFFFF) << (16 * i)
                if self.plant_monitor and self.mon_code is not None:
                    mon_packed |= (plant.mon_din & 3) << (2 * i)
                t_half = self.t_edge_s + 0.5 * period_s
                t_full = self.t_edge_s + period_s
                lo = int(round(t_half * 1e12)) - self.t_edge_ps
                hi = int(round(t_full * 1e12)) - self.t_edge_ps - lo
                if not (1 <= lo < 65536 and 1 <= hi < 65536):
                    raise ValueError(f"clk_2g half periods {lo} ps, {hi} ps from a plant period of {period_s} s")
                self.t_edge_s = t_full
                self.t_edge_ps += lo + hi
                durs |= (lo | (hi << 16)) << (32 * i)
            d.batch.value = packed | (durs << 64)
            if self.tb_monitor:
                d.mon_batch.value = mon_packed
            self.go ^= 1
            d.go.value = self.go
            self.words += 1
            if self.trace_every and self.words % self.trace_every == 0:
                self.trace.append(self.snapshot())
            if self.on_word is not None:
                self.on_word(self)
            if until is not None and until(self):
                return n + 1
        return words

    def _monitor_code(self):
        """The port mon_code, or None when it is not driven (an RTL without the eye monitor: z)."""
        v = self.dut.mon_code.value
        if not v.is_resolvable:
            return None
        return int(v)

    async def finish_batch(self):
        """Wait until tb_top has played the last batch handed to it (the clock then rests)."""
        if self.started:
            await ValueChange(self.dut.need)
            self.started = False

    async def idle(self, time_ps):
        """The oscillator stopped for time_ps: no clk_2g edge, no plant cycle, ref_clk runs on."""
        await self.finish_batch()
        now_ps = int(get_sim_time("ps"))
        await Timer(int(time_ps), unit="ps")
        gap_ps = int(get_sim_time("ps")) - self.t_edge_ps
        self.t_edge_ps += gap_ps
        self.t_edge_s += gap_ps * 1e-12
        return int(get_sim_time("ps")) - now_ps

    def stop_ref(self, stopped=True):
        """Hold ref_clk (the reference stopped at the logic's pin), or let it run again."""
        self.dut.ref_stop.value = int(bool(stopped))

    def _addr(self, addr):
        self.dut.reg_addr.value = addr
        self.port_addr = addr
        self.port_since = self.words

    def snapshot(self):
        phase, band, thr, cal, hold = self.ctl
        st = self.plant.state
        return {"word": self.words, "band": band, "phase_code": phase, "thr_code": list(thr),
                "cal_en": cal, "lf_hold": hold, "bst_code": self.bst, "train_state": (self.status >> 4) & 0xF,
                "vctl_v": float(st["vctl_v"]) if "vctl_v" in st else None}

    async def reset(self, words=4):
        self.dut.rst_n.value = 0
        await self.run(words)
        self.dut.rst_n.value = 1
        await self.run(words)

    async def write(self, addr, data):
        """Write a register (one word clock with reg_we high) and wait until it has been taken."""
        self.pending.append((addr, data))
        while self.pending or self.we_up:
            await self.run(1)
        await self.run(1)

    async def read(self, addr):
        """Read a register through the port (registered read: two word clocks)."""
        while self.pending or self.we_up:
            await self.run(1)
        self._addr(addr)
        await self.run(2)
        value = int(self.dut.reg_rdata.value)
        self._addr(REG_STATUS)
        return value

    async def read_fail(self):
        """(sequencer fail bits 0..12 from FAIL[7:0] and FAIL2[4:0], trim failure per slicer FAIL[15:8])."""
        fail = await self.read(REG_FAIL)
        fail2 = await self.read(REG_FAIL2)
        return (fail & 0xFF) | ((fail2 & 0x1F) << 8), fail >> 8

    async def read_pairs(self, base, count):
        """count 16-bit registers from base, split in bytes (low byte first)."""
        out = []
        for i in range(count):
            v = await self.read(base + i)
            out += [v & 0xFF, (v >> 8) & 0xFF]
        return out

    def state(self):
        return (self.status >> 4) & 0xF


def write_json(path, record):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1, default=float))


def nearest_band(plant, vctl_v, f_ref_hz, bands):
    """The band whose ring rate at vctl_v lies nearest 4 x ref (clk_2g nearest 2 x ref), from the plant's table."""
    errs = [abs(plant.ring_hz(b, vctl_v) - 4.0 * f_ref_hz) for b in range(bands)]
    best = min(range(bands), key=lambda b: errs[b])
    return best, errs
