"""cocotb cases of the logic bench (run by tb/run_logic.py, one simulation a case).

Environment (set by tb/run_logic.py or tb/train.py):
  LOGIC_PLANT   'model' (model/plant.py: every case that checks against the model) or 'stub'
                (tb/plant_stub.py: the RTL's own unit tests only)
  LOGIC_BLOCKS  blocks.json for the plant (model kind)
  LOGIC_OUT     folder for the case's result.json
  LOGIC_ARGS    JSON of case arguments (ppm, band_start, ...)
Each case writes result.json (figures and checks) and fails (assert) when a check fails.
Every training a case runs (train() below) records the fastest clk_2g the plant delivered from
reset to the training's end, and the case gets three checks: the band search's windows (lf_hold high)
stay within one band step of 2 x ref (truth.clk_2g_search_bound_hz), the whole training within
the ring's spread at the band found, the PLL's reach there (truth.clk_2g_bound_hz), and the whole
training within the clk_2g that the flow times (truth.timed_clk_2g_hz: flow/constraint.sdc); its figures
max_clk_2g_hz and max_clk_2g_search_hz are the largest of them (tb/run_logic.py prints the largest
over the cases, max_clk_2g_ghz and max_clk_2g_search_ghz).

"From band 0": the CFG register's bits [4:0] once gave the band search's start code; the bench
still writes its band_start there (ARGS band_start) before a training. The RTL now ignores the
write (reserved bits) and always starts at the slowest band, 31, so "from band 0" is that request
of the old low-end start; on the RTL of 8b4f863 it started the search at band 0.
"""

import json
import os
import pathlib

import cocotb
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from tb import bench  # noqa: E402
from tb.bench import Harness  # noqa: E402
from tb import truth  # noqa: E402

OUT = pathlib.Path(os.environ.get("LOGIC_OUT", "."))
ARGS = json.loads(os.environ.get("LOGIC_ARGS", "{}"))
PLANT_KIND = os.environ.get("LOGIC_PLANT", "model")
CODES_PER_UI = 32.0          # 256 codes a 1 ns reference period, 8 UI in it
TRAINED = []                 # every training of this case: the fastest clk_2g from reset and its bound


class Checks:
    """Collects named checks; the case fails at the end when one failed (all are reported)."""

    def __init__(self, name):
        self.name = name
        self.items = []
        self.figures = {}

    def check(self, what, ok, **detail):
        self.items.append({"check": what, "ok": bool(ok), **detail})
        return ok

    def finish(self, extra=None):
        if TRAINED:
            worst = max(TRAINED, key=lambda t: t["max_clk_2g_hz"] / t["bound_hz"])
            self.figures["max_clk_2g_hz"] = max(t["max_clk_2g_hz"] for t in TRAINED)
            self.figures["max_clk_2g_over_bound"] = worst["max_clk_2g_hz"] / worst["bound_hz"]
            self.figures["trainings_clk_2g"] = TRAINED
            self.figures["max_clk_2g_search_hz"] = max(t["max_clk_2g_search_hz"] for t in TRAINED)
            self.check("the band search's windows (lf_hold high) never faster than 2 x ref plus one band step at "
                       "the band found", all(t["max_clk_2g_search_hz"] <= t["search_bound_hz"] for t in TRAINED),
                       trainings=[(t["max_clk_2g_search_hz"], t["search_bound_hz"]) for t in TRAINED])
            self.check("the fastest clk_2g from reset to each training's end within the ring's spread at the band "
                       "found (its rate at the top of the control range, the PLL's reach)",
                       all(t["max_clk_2g_hz"] <= t["bound_hz"] for t in TRAINED), worst=worst)
            timed_hz = truth.timed_clk_2g_hz()
            self.figures["timed_clk_2g_hz"] = timed_hz
            self.figures["max_clk_2g_over_timed"] = self.figures["max_clk_2g_hz"] / timed_hz
            self.check("the fastest clk_2g from reset to each training's end within the clk_2g the flow times "
                       "(1 / clk_2g_period of flow/constraint.sdc)",
                       all(t["max_clk_2g_hz"] <= timed_hz for t in TRAINED), timed_hz=timed_hz,
                       fastest_hz=self.figures["max_clk_2g_hz"])
        record = {"case": self.name, "plant": PLANT_KIND, "args": ARGS, "figures": self.figures,
                  "checks": self.items, "passed": all(i["ok"] for i in self.items) and bool(self.items)}
        if extra:
            record.update(extra)
        bench.write_json(OUT / "result.json", record)
        failed = [i for i in self.items if not i["ok"]]
        assert self.items, "no check ran"
        assert not failed, "failed checks: " + "; ".join(f"{i['check']} {i}" for i in failed)


def plant_for(case_args, offsets_v=None, ring_scale=None, blocks_path=None):
    """The plant of a case: blocks from LOGIC_BLOCKS (model; or blocks_path) or the stub's own; the
    model's plant gets the seeded slicer offsets (10 mV sigma, truth.seeded_offsets_v) unless
    offsets_v is given; case_args post_cursor adds a post-cursor to the pulse (truth.post_cursor_blocks)."""
    ppm = case_args.get("ppm", 100.0)
    seed = case_args.get("seed", "model_default")
    blocks = truth.blocks_for(PLANT_KIND, blocks_path or os.environ.get("LOGIC_BLOCKS"))
    if case_args.get("post_cursor"):
        blocks = truth.post_cursor_blocks(blocks, case_args["post_cursor"])
    if ring_scale == "slow":
        ring_scale = truth.slow_ring_scale(blocks, case_args.get("slow_fraction", 0.8))
    kw = truth.plant_kwargs(PLANT_KIND, blocks, offsets_v=offsets_v, ring_scale=ring_scale)
    return bench.make_plant(PLANT_KIND, blocks, ppm, seed, **kw), blocks, ppm


async def start(dut, plant, ppm, trace_every=0):
    h = Harness(dut, plant, ppm, trace_every=trace_every)
    await h.setup()
    await h.reset()
    return h


FIX_BOOST = bench.CFG_BOOST_FIX | (bench.BOOST_RECORD_CODE << bench.CFG_BOOST_SHIFT)


async def train(h, band_start, max_words, stop_states=(bench.S_DONE, bench.S_FAILED), need_lock=True,
                blocks=None, boost_search=False, cfg=0):
    """Start training (band_start written to CFG[4:0], the old start field: see the module's
    docstring; cfg's other bits beside it); run until the state is in stop_states (and, at DONE,
    locked). Without boost_search, CFG's override fixes the boost at BOOST_RECORD_CODE (2) and skips
    the boost and bias searches (issue 15): the training of every case before issue 15, cycle for
    cycle. With blocks given, the fastest clk_2g since reset and its bound at the band found are
    recorded in TRAINED."""
    await h.write(bench.REG_CFG, (band_start & 0x1F) | cfg | (0 if boost_search else FIX_BOOST))
    await h.write(bench.REG_CTRL, bench.CTRL_TRAIN)
    w0 = h.words

    def until(hh):
        st = bench.status_fields(hh.status)
        if st["state"] in stop_states and hh.words - w0 > 4:
            if st["state"] == bench.S_DONE and need_lock:
                return bool(st["locked"])
            return True
        return False
    await h.run(max_words, until=until)
    st = bench.status_fields(h.status)
    if blocks is not None:
        record_training(h, blocks, st, band_start)
    return st, h.words - w0


def record_training(h, blocks, st, band_start):
    """TRAINED gets this training's fastest clk_2g since reset and its bound (truth.clk_2g_bound_hz):
    the band found is the band code at the end unless the band search found none."""
    band = None if (st["state"] == bench.S_FAILED and (st["band_no_rate"] or st["band_busy"])) else h.ctl[1]
    plant = getattr(h.plant, "plant", h.plant)
    TRAINED.append({"max_clk_2g_hz": h.max_clk_2g_hz, "bound_hz": truth.clk_2g_bound_hz(plant, blocks, band),
                    "max_at": h.max_clk_2g_at, "max_clk_2g_search_hz": h.max_clk_2g_hold_hz,
                    "search_bound_hz": truth.clk_2g_search_bound_hz(plant, blocks, band),
                    "band": band, "state": bench.STATE_NAMES[st["state"]], "ppm": h.ppm,
                    "band_start_written": band_start})


# ----------------------------------------------------------------------------- cases
@cocotb.test()
async def deser_decode(dut):
    """deser_1to4 + pam4_decode: din patterns to the word; symbol order, Gray map, word_clk = clk_2g / 4."""
    c = Checks("deser_decode")
    import random  # noqa: PLC0415
    rng = random.Random(7)

    class Pattern:
        """A 'plant' that plays chosen thermometer decisions (no physics)."""
        clk_2g_period_s = 500e-12
        state = {}

        def __init__(self):
            self.sent = []

        def cycle(self, *_):
            levels = [rng.randrange(4) for _ in range(4)]
            din = 0
            for u, lv in enumerate(levels):
                therm = [lv >= 1, lv >= 2, lv >= 3]
                for s in range(3):
                    din |= int(therm[s]) << (4 * u + s)
            self.sent += levels
            return din

        def ring_hz(self, *_):
            return 4e9
    p = Pattern()
    h = await start(dut, p, 0.0)
    gray = {0: 0b00, 1: 0b01, 2: 0b11, 3: 0b10}
    words = []
    n0 = len(p.sent)

    def grab(hh):
        words.append((len(p.sent), int(hh.dut.word.value)))
    h.on_word = grab
    await h.run(40)
    # find the latency (in symbols: the word's first cycle need not be the batch's first) at which
    # every word equals the sent levels
    best = None
    for lag in range(0, 16 * 8):
        ok = 0
        total = 0
        for nsent, w in words[8:]:
            start_sym = nsent - 16 - lag
            if start_sym < n0:
                continue
            exp = 0
            for n in range(16):
                exp |= gray[p.sent[start_sym + n]] << (2 * n)
            total += 1
            ok += int(exp == w)
        if total >= 20 and ok == total:
            best = lag
            break
    c.figures["latency_symbols"] = best
    c.check("every word equals the Gray code of the sent levels at one fixed latency", best is not None)
    # word_clk = clk_2g / 4: 10 word clocks in 40 clk_2g cycles, counted by edges over 10 words
    edges = {"w": 0}

    async def count_edges():
        from cocotb.triggers import RisingEdge  # noqa: PLC0415
        while True:
            await RisingEdge(dut.word_clk)
            edges["w"] += 1
    task = cocotb.start_soon(count_edges())
    await h.run(10)
    task.cancel()
    c.figures["word_clk_edges_in_10_words"] = edges["w"]
    c.check("one word_clk rising edge a word (clk_2g / 4)", edges["w"] == 10, edges=edges["w"])
    c.finish()


@cocotb.test()
async def registers(dut):
    """rx_regs: ID, CFG write and read back, CTRL pulses self-clear, reset values, thr registers = thr_code port."""
    c = Checks("registers")
    plant, blocks, ppm = plant_for(ARGS)
    h = await start(dut, plant, ppm)
    c.check("ID reads 0x5034", (await h.read(bench.REG_ID)) == bench.ID_VALUE)
    c.check("CFG resets to 0", (await h.read(bench.REG_CFG)) == 0)
    await h.write(bench.REG_CFG, 0x11F)
    cfg = await h.read(bench.REG_CFG)
    c.check("CFG reads back loopback; its old band-start bits [4:0] are reserved (a write of 31 reads 0)",
            cfg == 0x100, cfg=cfg)
    await h.write(bench.REG_CFG, 0x005)
    c.check("CFG rewritten with band start 5 reads 0", (await h.read(bench.REG_CFG)) == 0x000)
    c.check("FAIL2 reads 0 after reset", (await h.read(bench.REG_FAIL2)) == 0)
    c.check("band_code is the slowest band (31) after reset", h.ctl[1] == bench.BAND_SLOWEST, band=h.ctl[1])
    c.check("CTRL pulses read 0 after their word", (await h.read(bench.REG_CTRL)) == 0)
    st = bench.status_fields(await h.read(bench.REG_STATUS))
    c.check("STATUS idle after reset", st["state"] == bench.S_IDLE and not st["locked"] and not st["failed"], **st)
    c.check("STATUS shows lol high (not trained) and the reference not lost", st["lol"] == 1 and st["ref_lost"] == 0, **st)
    thr = await h.read_pairs(bench.REG_THR0, 4)
    c.check("THR registers equal the thr_code port (128 each after reset)", thr == list(h.ctl[2]) == [128] * 8,
            thr=thr)
    c.check("PHASE reads the phase_code port", (await h.read(bench.REG_PHASE)) == h.ctl[0])
    c.check("BAND reads the band_code port", (await h.read(bench.REG_BAND)) == h.ctl[1])
    await h.write(bench.REG_CFG, 0x100)
    await h.write(bench.REG_CTRL, bench.CTRL_PRBS_CLEAR)
    await h.run(4)
    c.check("PRBS error count 0 after a clear (loopback)", (await h.read(bench.REG_PRBS)) == 0)
    c.check("unmapped address reads 0", (await h.read(0x3F)) == 0)
    # issue 15: the boost override's bits read back; BOOST reads the port bst_code (2 from reset),
    # the scores and the bias 0 before any training
    await h.write(bench.REG_CFG, bench.CFG_BOOST_FIX | (1 << bench.CFG_BOOST_SHIFT))
    cfg = await h.read(bench.REG_CFG)
    c.check("CFG reads back the boost override and its code (CFG[12:10])", cfg == 0x1400, cfg=cfg)
    boost = await h.read(bench.REG_BOOST)
    c.check("BOOST reads the port bst_code, 2 after reset (the override acts at a training's start)",
            boost == 2 == h.bst, boost=boost, port=h.bst)
    regs = [await h.read(a) for a in (bench.REG_SCORE01, bench.REG_SCORE23, bench.REG_BIAS)]
    c.check("SCORE01, SCORE23 and BIAS read 0 after reset", regs == [0, 0, 0], regs=regs)
    c.finish()


@cocotb.test()
async def prbs_gen_check(dut):
    """prbs7_gen and prbs7_check in loopback: no error over 200 words, one injected bit error counts 3."""
    c = Checks("prbs_gen_check")
    plant, blocks, ppm = plant_for(ARGS)
    h = await start(dut, plant, ppm)
    await h.write(bench.REG_CFG, 0x100)               # loopback
    await h.run(8)
    await h.write(bench.REG_CTRL, bench.CTRL_PRBS_CLEAR)
    await h.run(200)
    e0 = await h.read(bench.REG_PRBS)
    c.figures["loopback_errors_200_words"] = e0
    c.check("loopback: 0 errors in 200 words (6400 bits)", e0 == 0, errors=e0)
    await h.write(bench.REG_CTRL, bench.CTRL_PRBS_INJECT)
    await h.run(20)
    e1 = await h.read(bench.REG_PRBS)
    c.figures["errors_after_one_injected"] = e1
    c.check("one flipped bit counts 3 (itself and the two later bits it predicts)", e1 == 3, errors=e1)
    await h.write(bench.REG_CTRL, bench.CTRL_PRBS_CLEAR)
    await h.run(4)
    c.check("clear returns the count to 0", (await h.read(bench.REG_PRBS)) == 0)
    # the generator's sequence is the transmitter's law: compare one word with tx_pam4's bits
    w = int(dut.dut.u_gen.word_o.value)
    c.check("generator word is a PRBS7 x^7+x^6+1 stream (self-check of 32 bits)", truth.prbs7_word_ok(w))
    c.finish()


@cocotb.test()
async def band_search(dut):
    """band_search from ARGS band_start: the band the plant's ring table says is nearest 4 x ref at the preset."""
    c = Checks("band_search")
    plant, blocks, ppm = plant_for(ARGS)
    h = await start(dut, plant, ppm)
    st, words = await train(h, ARGS.get("band_start", 0), ARGS.get("max_words", 30000),
                            stop_states=(bench.S_TRIM, bench.S_PLLWAIT, bench.S_CDR, bench.S_FAILED, bench.S_DONE),
                            blocks=blocks)
    band = await h.read(bench.REG_BAND)
    count = await h.read(bench.REG_COUNT)
    exp = truth.band_expect(plant, blocks, ppm)
    c.figures.update({"band": band, "count_word_clocks": count, "words": words, **exp})
    c.check("band search ends without failure", st["state"] != bench.S_FAILED, **st)
    c.check("band is the nearest in the plant's table, or within the count's resolution of it",
            band in exp["acceptable_bands"], band=band, expected=exp["nearest_band"])
    c.finish()


@cocotb.test()
async def slow_oscillator(dut):
    """An oscillator that cannot reach the rate (the plant's ring scaled so that its fastest band at
    the top of the control range is ARGS slow_fraction of 4 GHz): training ends in a flagged time-out."""
    c = Checks("slow_oscillator")
    plant, blocks, ppm = plant_for(ARGS, ring_scale="slow")
    h = await start(dut, plant, ppm)
    st, words = await train(h, ARGS.get("band_start", 0), ARGS.get("max_words", 25000), blocks=blocks)
    fail = await h.read(bench.REG_FAIL)
    vmax = blocks["ring"]["vctl_range_v"][1]
    fastest = max(max(plant.ring_hz(b, truth.preset_v(blocks)), plant.ring_hz(b, vmax)) for b in range(truth.bands(blocks)))
    c.figures.update({"fail_reg": fail, "words": words, "fastest_ring_hz": fastest, "state": st["state"]})
    c.check("the plant's fastest band is below 4 x ref (the case is what it says)",
            fastest < 4e9 * (1 + ppm * 1e-6))
    flagged = st["state"] == bench.S_FAILED and bool(fail & bench.F_BAND_TIMEOUT)
    c.figures["slow_oscillator_flagged"] = int(flagged)
    c.check("training failed with the band time-out flag", flagged, state=st["state"], fail=fail)
    c.finish()


@cocotb.test()
async def offset_trim(dut):
    """offset_trim: each slicer's zero code within one code of the plant's offset / DAC step."""
    c = Checks("offset_trim")
    plant, blocks, ppm = plant_for(ARGS)
    h = await start(dut, plant, ppm)
    exp_band = truth.band_expect(plant, blocks, ppm)["nearest_band"]
    st, words = await train(h, exp_band, ARGS.get("max_words", 30000),
                            stop_states=(bench.S_PLLWAIT, bench.S_CDR, bench.S_FAILED, bench.S_DONE), blocks=blocks)
    zeros = await h.read_pairs(bench.REG_ZERO0, 4)
    fail = await h.read(bench.REG_FAIL)
    exp = truth.zero_codes(plant, blocks)
    err = [z - e for z, e in zip(zeros, exp)]
    c.figures.update({"zero_codes": zeros, "expected_codes": exp, "error_codes": err, "words": words})
    c.check("trim ended without failure", st["state"] != bench.S_FAILED and (fail >> 8) == 0, fail=fail)
    c.check("every zero code within 1 code of the plant's toggle point", all(abs(e) <= 1.0 for e in err), err=err)
    c.finish()


@cocotb.test()
async def trim_fail(dut):
    """A slicer offset beyond the DAC's range (slicer ARGS bad_slicer at ARGS bad_offset_v): flagged trim failure."""
    c = Checks("trim_fail")
    offs = truth.seeded_offsets_v()
    offs[ARGS.get("bad_slicer", 5)] = ARGS.get("bad_offset_v", 0.35)
    plant, blocks, ppm = plant_for(ARGS, offsets_v=offs)
    h = await start(dut, plant, ppm)
    exp_band = truth.band_expect(plant, blocks, ppm)["nearest_band"]
    st, words = await train(h, exp_band, ARGS.get("max_words", 30000), blocks=blocks)
    fail = await h.read(bench.REG_FAIL)
    exp = truth.zero_codes(plant, blocks)
    out_of_range = [k for k, e in enumerate(exp) if not 0.0 <= e <= 255.0]
    c.figures.update({"fail_reg": fail, "expected_codes": exp, "words": words, "state": st["state"]})
    c.check("the plant's toggle points lie outside the DAC (the case is what it says)", len(out_of_range) > 0)
    mask = fail >> 8
    c.check("training failed with the trim-failure flag", st["state"] == bench.S_FAILED and bool(fail & bench.F_TRIM_FAIL),
            fail=fail)
    c.check("the failing slicers' bits are set", all((mask >> k) & 1 for k in out_of_range), mask=mask)
    c.finish()


class RecordingPlant:
    """The case's plant, recording (phase_code, din) of every 2 GHz cycle (for the bit-true check
    of the model's CdrLogic against the RTL in closed loop); everything else is the plant's."""

    def __init__(self, plant):
        self.plant = plant
        self.log = []

    def cycle(self, phase_code, *args, **kw):
        din = self.plant.cycle(phase_code, *args, **kw)
        self.log.append((phase_code, din))
        return din

    def __getattr__(self, name):
        return getattr(self.plant, name)


def _signed(value, bits):
    v = int(value)
    return v - (1 << bits) if v >= 1 << (bits - 1) else v


def cdr_logic_from_rtl(h, log):
    """The model's CdrLogic (model/cdr.py) set to the RTL's cdr_vote state at this point of the
    harness (after a batch was handed to tb_top and before it plays: the word clock has just risen
    at the last clk_2g edge of the previous batch), and the index in the plant's cycle log of the
    first cycle of the next word to be fed to its cycle(). rx_logic's raw_q (already loaded) is run
    through word() here: its code, code_r, reaches phase_code two word clocks on, at cycle index
    first + 11. The reference of raw_q's first pair (the middle and edge decisions of the word
    before it, symbol 15) is read from the plant's log, the cycle before raw_q's word: the RTL
    keeps no register of it (deser_1to4 counts the word's pairs a clk_2g cycle at a time, and
    cdr_vote reads the count); that raw_q is the log's four cycles before `first` is checked
    first. Returns (logic, first, code_r)."""
    from model.cdr import CdrGains, CdrLogic  # noqa: PLC0415
    cdr = h.dut.dut.u_cdr
    # the vote bias in force (issue 15; 0 with CFG's boost override) and the window's crossing flag
    logic = CdrLogic(gains=CdrGains(vote_bias=_signed(cdr.bias_i.value, 6)))
    g = logic.g
    logic.acc = int(cdr.acc_q.value)
    logic.integ = _signed(cdr.integ_q.value, 16)
    logic.dsum = _signed(cdr.dsum_q.value, 9)
    logic.dany = bool(int(cdr.dany_q.value))
    logic.dcnt = int(cdr.dcnt_q.value)
    # the RTL's word framing: rx_logic's raw_q holds cycles 1..3 of the batch before the last one
    # played and cycle 0 of the last one (rtl/deser_1to4.sv counter after the bench's reset); the next
    # word begins at cycle 1 of the last batch played: index len(log) - 7 (the log counts the batch
    # just handed too)
    first = len(log) - 7
    raw = int(h.dut.dut.raw_q.value)
    framed = sum(log[first - 4 + c][1] << (16 * c) for c in range(4))
    if raw != framed:
        raise AssertionError(f"rx_logic's raw_q {raw:016x} is not the log's cycles {first - 4}..{first - 1} "
                             f"({framed:016x}): the word framing assumed here does not hold")
    before = log[first - 5][1]                                    # the word before raw_q's: its cycle 3
    logic.last_d, logic.last_e = (before >> 13) & 1, (before >> 15) & 1
    in_flight = [int(h.dut.dut.phase_q.value), logic.phase]       # phase_code now, and after this batch
    code_r = logic.word(raw)
    logic.cycles = 0
    logic.code = in_flight[0]
    logic.pending = [(g.latency_cycles, code_r)]
    return logic, first, code_r


def cdr_logic_mismatches(logic, first, code_r, log, latency_cycles):
    """(compared, mismatches) of the phase_code the plant got against CdrLogic.cycle() fed the
    plant's din from `first` on, with the given latency (the RTL's state from cdr_logic_from_rtl),
    over the cycles from first + 12 on (in force for every latency up to 12)."""
    import copy  # noqa: PLC0415
    import dataclasses  # noqa: PLC0415
    lg = copy.deepcopy(logic)
    lg.g = dataclasses.replace(lg.g, latency_cycles=latency_cycles)
    lg.pending = [(latency_cycles, code_r)]
    predicted = [lg.cycle(log[k][1]) for k in range(first, len(log))]    # the code for cycle k + 1
    compared = [(predicted[k - first - 1], log[k][0]) for k in range(first + 12, len(log))]
    return len(compared), sum(a != b for a, b in compared)


async def _cdr_track(dut, name):
    c = Checks(name)
    plant, blocks, ppm = plant_for(ARGS)
    plant = RecordingPlant(plant)
    h = await start(dut, plant, ppm)
    exp_band = truth.band_expect(plant, blocks, ppm)["nearest_band"]
    st, words = await train(h, exp_band, ARGS.get("max_words", 60000), blocks=blocks)
    c.check("training locked", st["state"] == bench.S_DONE and st["locked"], **st)
    logic, first, code_r = cdr_logic_from_rtl(h, plant.log)
    # tracking: phase_code rotation rate and the sampling phase against the model's eye centre
    track_words = ARGS.get("track_words", 3000)
    codes = []
    errs = []
    enables = []

    def grab(hh):
        codes.append(hh.ctl[0])
        errs.append(truth.phase_error_codes(hh.plant, blocks))
        enables.append((int(hh.dut.dut.u_cdr.en_i.value), int(hh.dut.dut.u_cdr.hold_i.value)))
    h.on_word = grab
    await h.run(track_words)
    h.on_word = None
    # bit-true check: the model's CdrLogic fed the plant's din from `first` on gives the phase_code
    # of every cycle equal to the RTL's, with its latency_cycles (and not with one cycle more or less)
    lat = logic.g.latency_cycles
    n_cmp, mismatches = cdr_logic_mismatches(logic, first, code_r, plant.log, lat)
    off_by_one = [cdr_logic_mismatches(logic, first, code_r, plant.log, lat + d)[1] for d in (-1, 1)]
    c.figures.update({"cdr_logic_cycles_compared": n_cmp, "cdr_logic_mismatches": mismatches,
                      "cdr_latency_cycles_model": lat, "cdr_logic_mismatches_latency_minus_plus_1": off_by_one})
    c.check("the CDR stays enabled and not held while tracking", all(e == (1, 0) for e in enables))
    c.check("model/cdr.py CdrLogic, fed the plant's din, predicts every phase_code the RTL gave the plant "
            "(vote rule, accumulator, clamp and latency_cycles bit-true)",
            n_cmp > 4 * (track_words - 8) and mismatches == 0, mismatches=mismatches, compared=n_cmp)
    c.check("the comparison sees the latency: one cycle more or less gives mismatches", min(off_by_one) > 0,
            off_by_one=off_by_one)
    unwrapped = [codes[0]]
    for a, b in zip(codes, codes[1:]):
        unwrapped.append(unwrapped[-1] + ((b - a + 128) % 256) - 128)
    rate = (unwrapped[-1] - unwrapped[0]) / (len(codes) - 1)
    exp_rate = truth.expected_rotation_codes_per_word(ppm)
    worst = max(abs(e) for e in errs if e is not None) if any(e is not None for e in errs) else None
    c.figures.update({"rotation_codes_per_word": rate, "expected_codes_per_word": exp_rate,
                      "phase_error_max_codes": worst, "words_to_lock": words,
                      "phase_error_mean_codes": (sum(e for e in errs if e is not None) / len(errs)) if worst is not None else None})
    c.check("phase_code rotates at the rate of the ppm offset within 15 %",
            abs(rate - exp_rate) <= 0.15 * abs(exp_rate), rate=rate, expected=exp_rate)
    c.check("sampling phase known from the plant", worst is not None)
    c.check("sampling phase within 6 codes (0.19 UI) of the model's eye centre while tracking",
            worst is not None and worst <= 6, worst=worst)
    c.finish()


@cocotb.test()
async def cdr_track_p100(dut):
    """cdr_vote: lock and tracking at +100 ppm (steady rotation, phase within N codes of the eye centre)."""
    await _cdr_track(dut, "cdr_track_p100")


@cocotb.test()
async def cdr_track_m100(dut):
    """cdr_vote: lock and tracking at -100 ppm."""
    await _cdr_track(dut, "cdr_track_m100")


@cocotb.test()
async def train_whole(dut):
    """train_seq: whole training from ARGS band_start; band, thresholds, phase against the model; 0 errors after."""
    c = Checks("train_whole")
    plant, blocks, ppm = plant_for(ARGS)
    h = await start(dut, plant, ppm, trace_every=ARGS.get("trace_every", 64))
    w_reset = h.words
    st, words = await train(h, ARGS.get("band_start", 0), ARGS.get("max_words", 60000), blocks=blocks)
    lock_words = h.words - w_reset
    c.check("training locked", st["state"] == bench.S_DONE and st["locked"], **st)
    band = await h.read(bench.REG_BAND)
    thr = await h.read_pairs(bench.REG_THR0, 4)
    zeros = await h.read_pairs(bench.REG_ZERO0, 4)
    expb = truth.band_expect(plant, blocks, ppm)
    perr = truth.phase_error_codes(plant, blocks)
    await h.write(bench.REG_CTRL, bench.CTRL_PRBS_CLEAR)
    check_words = ARGS.get("check_words", 1000)
    phases = []
    h.on_word = lambda hh: phases.append(truth.sampling_phase_s(hh.plant))
    await h.run(check_words)
    h.on_word = None
    errors = await h.read(bench.REG_PRBS)
    # the thresholds' targets at the mean sampling phase of the check window (the CDR dithers)
    expt = truth.thresholds_expect(plant, blocks, truth.mean_phase_shift_s(plant, phases))
    terr = [t - e if e is not None else None for t, e in zip(thr, expt)]
    c.figures.update({"band": band, "nearest_band": expb["nearest_band"], "thr_code": thr, "zero_codes": zeros,
                      "thr_expected": expt, "thr_error_codes": terr, "phase_error_codes": perr,
                      "lock_word_clocks": lock_words, "errors_after_lock": errors,
                      "bits_checked": 32 * check_words})
    c.check("band nearest the rate (or within the count's resolution)", band in expb["acceptable_bands"], band=band)
    c.check("data thresholds within 4 codes of the model's level midpoints",
            all(e is None or abs(e) <= 4 for k, e in enumerate(terr) if k % 4 != 3), terr=terr)
    c.check("phase within 6 codes of the model's eye centre", perr is not None and abs(perr) <= 6, perr=perr)
    c.check("lock within 100,000 word clocks", lock_words <= 100000, lock=lock_words)
    c.check("zero PRBS errors after lock", errors == 0, errors=errors)
    lol = str(dut.lol.value)
    c.figures["lol_after_lock"] = lol
    c.check("lol low once trained and locked", lol == "0", lol=lol)
    c.finish({"trace": h.trace})


@cocotb.test()
async def margin_scan(dut):
    """margin_scan: steps reached each way for the 6 data thresholds and the phase, against the model's eye."""
    c = Checks("margin_scan")
    plant, blocks, ppm = plant_for(ARGS)
    h = await start(dut, plant, ppm)
    exp_band = truth.band_expect(plant, blocks, ppm)["nearest_band"]
    st, words = await train(h, exp_band, ARGS.get("max_words", 60000), blocks=blocks)
    c.check("training locked", st["state"] == bench.S_DONE and st["locked"], **st)
    thr = await h.read_pairs(bench.REG_THR0, 4)
    await h.write(bench.REG_CTRL, bench.CTRL_MARGIN)
    phases = []

    def until(hh):
        phases.append(truth.sampling_phase_s(hh.plant))
        f = bench.status_fields(hh.status)
        return f["margin_done"] and hh.words > 8
    await h.run(ARGS.get("scan_words", 16000), until=until)
    st2 = bench.status_fields(h.status)
    res = await h.read_pairs(bench.REG_MARGIN0, 7)
    # the model's eye at the mean sampling phase of the scan, and at its 10th and 90th percentiles
    # (the CDR dithers while it runs: errors come first at the worst phase visited)
    srt = sorted(phases)
    p10, p90 = srt[len(srt) // 10], srt[(9 * len(srt)) // 10]
    exp = truth.margins_expect(plant, blocks, thr, shift_s=truth.mean_phase_shift_s(plant, phases))
    e10 = truth.margins_expect(plant, blocks, thr, shift_s=truth.mean_phase_shift_s(plant, [p10]))
    e90 = truth.margins_expect(plant, blocks, thr, shift_s=truth.mean_phase_shift_s(plant, [p90]))
    worst = [None if e is None else (min(e[0], a[0], b[0]), min(e[1], a[1], b[1])) for e, a, b in zip(exp, e10, e90)]
    got = [(res[2 * i], res[2 * i + 1]) for i in range(7)]       # (up, down)
    c.figures.update({"margins_up_down": got, "expected_up_down": exp, "expected_worst_phase_up_down": worst,
                      "thr_code": thr, "phase_p10_p90_codes": [p10 / truth.code_s(plant), p90 / truth.code_s(plant)]})
    c.check("margin scan finished", bool(st2["margin_done"]), **st2)
    tol = ARGS.get("margin_tol_codes", 3)
    for i, ((up, dn), e, w) in enumerate(zip(got, exp, worst)):
        if e is None:
            continue
        ok = all(lo - tol <= g <= hi + tol for g, lo, hi in ((up, w[0], e[0]), (dn, w[1], e[1])))
        c.check(f"item {i} margins between the model's eye at the worst and at the mean phase, +-{tol} codes",
                ok, got=(up, dn), mean_phase=e, worst_phase=w)
    await _link_quiet(c, h)
    c.finish()


@cocotb.test()
async def reset_outputs(dut):
    """Reset: every output of rx_logic 0 or defined (no X or Z) during and after reset, inputs held at 0."""
    c = Checks("reset_outputs")

    class Quiet:
        clk_2g_period_s = 500e-12
        state = {}

        def cycle(self, *_):
            return 0

    h = Harness(dut, Quiet(), 0.0)
    await h.setup()
    outs = ["word", "word_clk", "phase_code", "band_code", "thr_code", "cal_en", "lf_hold", "reg_rdata", "lol"]

    def unknown():
        bad = []
        for name in outs:
            s = str(getattr(dut.dut, name).value).lower()
            if "x" in s or "z" in s:
                bad.append(name)
        return bad
    await Timer(10, unit="ps")
    before_clock = unknown()
    await h.run(8)                 # clocks running with rst_n low
    during = unknown()
    dut.rst_n.value = 1
    await h.run(16)
    after = unknown()
    values = {name: str(getattr(dut.dut, name).value) for name in outs}
    n_unknown = len(set(before_clock) | set(during) | set(after))
    c.figures.update({"reset_unknown_outputs": n_unknown, "before_clock": before_clock, "during": during,
                      "after": after, "values_after": values})
    c.check("no output X or Z after reset", n_unknown == 0, unknown=sorted(set(before_clock) | set(during) | set(after)))
    c.check("thr_code resets to 128 each", int(dut.dut.thr_code.value) == int("80" * 8, 16))
    c.check("band_code resets to the slowest band, 31", str(dut.dut.band_code.value) == "11111",
            band_code=str(dut.dut.band_code.value))
    c.check("lol is high after reset (not trained)", str(dut.dut.lol.value) == "1", lol=str(dut.dut.lol.value))
    c.finish()


# ----------------------------------------------------------------------------- cases of issue 12
# Each was first run on the RTL of commit 8b4f863 (a scratch worktree, build/old, with this bench:
# its tb_top without the port lol, which the old RTL does not have, so lol reads z there; the
# scratch copy's diff is kept as build/dev/old_scratch_bench.diff); what it saw there is in its
# docstring, with the run folder.

class DeadPlant:
    """The case's plant with a dead input: every slicer low (din 0: every symbol at -3) except while
    cal_en nulls the input, when the slicers see their own offsets as on the plant (the trim then
    works as on a live link). The clock is the plant's."""

    def __init__(self, plant):
        self.plant = plant

    def cycle(self, phase_code, band_code, thr_codes, cal_en, lf_hold, **kw):
        din = self.plant.cycle(phase_code, band_code, thr_codes, cal_en, lf_hold, **kw)
        return din if cal_en else 0

    def __getattr__(self, name):
        return getattr(self.plant, name)


class QuietPlant:
    """No plant: din 0 (every slicer low) at a steady 2 GHz clk_2g."""
    clk_2g_period_s = 500e-12
    state = {}
    f_ref_hz = 1e9

    def cycle(self, *_):
        return 0


def now_ns():
    return get_sim_time("ps") * 1e-3


async def _slow_search(dut, name):
    c = Checks(name)
    plant, blocks, ppm = plant_for(ARGS, ring_scale="slow")
    h = await start(dut, plant, ppm)
    band_start = ARGS["band_start"]
    bands_seen = [h.ctl[1]]            # band_code after reset, then each change

    def watch(hh):
        if bands_seen[-1] != hh.ctl[1]:
            bands_seen.append(hh.ctl[1])
    h.on_word = watch
    t0_ns = now_ns()                   # the register writes of the start included (a few words)
    st, words = await train(h, band_start, ARGS.get("max_words", 25000), blocks=blocks)
    t_flag_ns = now_ns() - t0_ns
    h.on_word = None
    await h.run(8)
    fail, _ = await h.read_fail()
    count = await h.read(bench.REG_COUNT)
    vmax = blocks["ring"]["vctl_range_v"][1]
    fastest = max(max(plant.ring_hz(b, truth.preset_v(blocks)), plant.ring_hz(b, vmax)) for b in range(truth.bands(blocks)))
    lol = str(dut.lol.value)
    c.figures.update({"fail_bits": fail, "words": words, "time_to_flag_us": t_flag_ns * 1e-3, "bands_seen": bands_seen,
                      "last_count": count, "fastest_ring_hz": fastest, "state": bench.STATE_NAMES[st["state"]],
                      "band_code_after": h.ctl[1], "lol": lol, "cfg_band_start_written": band_start})
    c.check("the plant's fastest band is below 4 x ref (the case is what it says)", fastest < 4e9 * (1 + ppm * 1e-6))
    c.check("training failed with the band search's flag (the range ended without the rate)",
            st["state"] == bench.S_FAILED and bool(fail & bench.F_BAND_TIMEOUT), state=st["state"], fail=fail)
    c.check("the search counted band 31 first, then each faster band in turn down to 0",
            bands_seen[:32] == list(range(31, -1, -1)), bands_seen=bands_seen)
    c.check("band_code back at the slowest band (31) after the flag", h.ctl[1] == bench.BAND_SLOWEST, band=h.ctl[1])
    c.check("the last count below the rate's 128 (no aliased count)", count < truth.COUNT_TARGET_EVENTS, count=count)
    # 32 windows of 32 + 1024 reference cycles and the crossings (a few word clocks of 24 ns each)
    c.check("flagged within the reference time of 32 windows (at most 40 us)", t_flag_ns <= 40e3, t_ns=t_flag_ns)
    c.check("lol high (never trained)", lol == "1", lol=lol)
    c.finish()


@cocotb.test()
async def slow_osc_band31(dut):
    """The slow oscillator of the issue (the ring table scaled so that band 0 at the top of the
    control range is 0.8 x 4 GHz, ring_scale 0.187) from band 31: the search counts every band from
    31 to 0 in reference time and ends in the band search's flag, band_code back at 31.
    On the RTL of 8b4f863 (run build/dev/old_new_cases2, 2026-12-20) it failed: the aliased count
    (word_clk sampling the divided reference) read 266 at band 22 (the target 256), and training
    ended DONE and locked after 4,105 word clocks."""
    await _slow_search(dut, "slow_osc_band31")


@cocotb.test()
async def slow_osc_band0(dut):
    """The same slow oscillator "from band 0" (CFG[4:0] = 0 written before the start, the old
    low-end start; ignored now): the search still starts at 31 and ends as from 31.
    On the RTL of 8b4f863 (run build/dev/old_new_cases2, 2026-12-20) it failed: the search started
    at band 0 and was flagged there after one window (191 word clocks), and band_code stayed at 0, the
    fastest band, after the flag; its flag check passed there."""
    await _slow_search(dut, "slow_osc_band0")


@cocotb.test()
async def ref_stopped(dut):
    """ref_clk stopped at the logic's pin after reset (the plant's PLL keeps its own reference):
    training ends FAILED with the reference-lost bit within 4096 word clocks of no tick, lol high;
    then with the reference back, a training that locks, and the reference stopped after DONE:
    FAILED with the same bit and locked low (lol rising then is case lol_ref_stopped's, issue 21).
    On the RTL of 8b4f863 (run build/dev/old_new_cases2, 2026-12-20) it failed: the band step's
    time-out in word clocks ended it (FAIL 0x03) after 20,002 word clocks, with no bit for the lost
    reference; stopped after DONE, training stayed DONE and locked 4,500 word clocks on."""
    c = Checks("ref_stopped")
    plant, blocks, ppm = plant_for(ARGS)
    h = await start(dut, plant, ppm)
    h.stop_ref(True)
    st, words = await train(h, 31, ARGS.get("max_words", 30000), blocks=blocks)
    fail, _ = await h.read_fail()
    lol1 = str(dut.lol.value)
    c.figures.update({"stopped_from_reset": {"state": bench.STATE_NAMES[st["state"]], "fail_bits": fail,
                                             "words": words, "lol": lol1, "ref_lost": st["ref_lost"]}})
    c.check("reference stopped before the start: FAILED with the reference-lost bit",
            st["state"] == bench.S_FAILED and bool(fail & bench.F_REF_LOST), state=st["state"], fail=fail)
    c.check("... within 4096 word clocks of the last tick (plus the start and the port's delay)",
            words <= bench.REF_LOSS_WORD_CLOCKS + 300, words=words)
    c.check("... STATUS says the reference is lost, and lol is high", st["ref_lost"] == 1 and lol1 == "1",
            ref_lost=st["ref_lost"], lol=lol1)
    h.stop_ref(False)
    await h.run(300)                   # the lost flag clears at the first tick (256 reference cycles)
    st_back = bench.status_fields(h.status)
    c.check("reference back: STATUS's reference-lost flag clears", st_back["ref_lost"] == 0, **st_back)
    st, words = await train(h, 31, ARGS.get("max_words", 60000), blocks=blocks)
    c.check("reference back: training locks", st["state"] == bench.S_DONE and st["locked"], **st)
    await h.run(64)
    lol_done = str(dut.lol.value)
    h.stop_ref(True)
    w0 = h.words
    await h.run(bench.REF_LOSS_WORD_CLOCKS + 400,
                until=lambda hh: bench.status_fields(hh.status)["state"] == bench.S_FAILED)
    st = bench.status_fields(h.status)
    fail, _ = await h.read_fail()
    lol2 = str(dut.lol.value)
    c.figures["stopped_after_done"] = {"state": bench.STATE_NAMES[st["state"]], "fail_bits": fail, "lol_before": lol_done,
                                       "words": h.words - w0, "lol_after": lol2, "locked": st["locked"]}
    c.check("reference stopped after DONE: FAILED with the reference-lost bit, locked low",
            st["state"] == bench.S_FAILED and bool(fail & bench.F_REF_LOST) and not st["locked"],
            state=st["state"], fail=fail)
    c.finish()


@cocotb.test()
async def osc_stopped(dut):
    """The oscillator stopped after DONE (no clk_2g edge, the reference running): lol, low once
    trained, rises within the watchdog's 512 reference cycles (plus its synchroniser); nothing of
    word_clk can say so (every register stops). Since issue 21 the stop is a loss of lock after
    DONE: lol stays high once the oscillator runs on, the sequencer fails with the loss-of-lock bit
    and LOSS keeps it (until issue 21, lol fell again and training stayed DONE; on the RTL of
    5b65615, run build/dev/lol_old3 of 2026-12-21, this last check failed: lol rose 510 ns after the
    stop and fell again once the oscillator ran on, training still DONE, fail bits 0, LOSS 0).
    On the RTL of 8b4f863 (run build/dev/old_new_cases2, 2026-12-20) it failed: that RTL has no
    output that changes with the word clock stopped (no port lol; the bench read z), while training
    stayed DONE through the stop."""
    c = Checks("osc_stopped")
    plant, blocks, ppm = plant_for(ARGS)
    h = await start(dut, plant, ppm)
    st, words = await train(h, 31, ARGS.get("max_words", 60000), blocks=blocks)
    c.check("training locks", st["state"] == bench.S_DONE and st["locked"], **st)
    await h.run(64)
    lol_run = str(dut.lol.value)
    await h.finish_batch()
    t_stop = now_ns()
    rise_ns = None
    for _ in range(100):                         # 1 us in 10 ns steps
        await h.idle(10000)
        if rise_ns is None and str(dut.lol.value) == "1":
            rise_ns = now_ns() - t_stop
    lol_stopped = str(dut.lol.value)
    await h.run(200)
    lol_again = str(dut.lol.value)
    st2 = bench.status_fields(h.status)
    fail2, _ = await h.read_fail()
    loss = await h.read(bench.REG_LOSS)
    c.figures.update({"lol_running": lol_run, "lol_rise_ns": rise_ns, "lol_stopped_1us": lol_stopped,
                      "lol_after_restart": lol_again, "state_after_restart": bench.STATE_NAMES[st2["state"]],
                      "fail_bits_after_restart": fail2, "loss_reg_after_restart": loss})
    c.check("lol low while trained and running", lol_run == "0", lol=lol_run)
    c.check("lol high within 512 reference cycles of the stop (plus 10 for its synchroniser and the step)",
            rise_ns is not None and rise_ns <= bench.WATCHDOG_REF_CYCLES + 10, rise_ns=rise_ns)
    c.check("... and not before the watchdog's count (no false alarm while running)",
            rise_ns is not None and rise_ns >= bench.WATCHDOG_REF_CYCLES - 10, rise_ns=rise_ns)
    # issue 21: a stop after DONE is a loss of lock (the watch's window saw too few events), kept
    # once the oscillator runs on; until issue 21 this check read "lol low again once the oscillator
    # runs on (still done and locked)"
    c.check("lol stays high once the oscillator runs on: the stop is a loss of lock (issue 21), FAILED with "
            "the loss-of-lock bit, LOSS's sticky bit and count 1",
            lol_again == "1" and st2["state"] == bench.S_FAILED and bool(fail2 & bench.F_LOST_LOCK) and loss == 0x0101,
            lol_port=lol_again, status=st2, fail=fail2, loss=loss)
    c.finish()


async def _train_to_end(c, dut, plant, blocks, ppm):
    """A whole training from reset; its state, fail bits and word count into c's figures, and where it
    ended DONE the PRBS errors of the 500 words after it (the figure None otherwise). Returns (status,
    fail bits)."""
    h = await start(dut, plant, ppm)
    st, words = await train(h, 31, ARGS.get("max_words", 80000), blocks=blocks)
    fail, _ = await h.read_fail()
    errors = None
    if st["state"] == bench.S_DONE:
        await h.write(bench.REG_CTRL, bench.CTRL_PRBS_CLEAR)
        await h.run(500)
        errors = await h.read(bench.REG_PRBS)
    c.figures.update({"state": bench.STATE_NAMES[st["state"]], "fail_bits": fail, "words": words,
                      "errors_500_words_after_done": errors, "freq_word": await h.read(bench.REG_FREQ)})
    return st, fail


@cocotb.test()
async def cdr_no_lock(dut):
    """A CDR that cannot lock: the reference ARGS ppm off the transmitter, beyond the reach of the
    CDR's integral (its clamp is 976 ppm at 4 words a vote): the phase slips through the eye, a beat.
    Training must not end DONE: the CDR's time-out, or past its lock detect (which counts the votes'
    balance only, and a beat balances them) the beat checks (integral at its clamp, PRBS errors).
    On the RTL of 8b4f863 (run build/dev/old_new_cases, 2026-12-20) at 2000 ppm it failed: training
    ended DONE and locked after 6,622 word clocks (the lock detect satisfied by the beat), then 2,301
    PRBS errors in 500 words."""
    c = Checks("cdr_no_lock")
    plant, blocks, ppm = plant_for(ARGS)
    st, fail = await _train_to_end(c, dut, plant, blocks, ppm)
    c.check("training did not end DONE", st["state"] != bench.S_DONE, state=st["state"],
            errors=c.figures["errors_500_words_after_done"])
    c.check("it failed with a flag: the CDR's time-out or a beat check",
            st["state"] == bench.S_FAILED and bool(fail & (bench.F_CDR_TIMEOUT | bench.F_CDR_CLAMP | bench.F_PRBS_CHECK
                                                           | bench.F_FREQ_CHECK | bench.F_CENTRE_FAIL)), fail=fail)
    c.finish()


@cocotb.test()
async def dead_input(dut):
    """A dead input (every slicer low, din 0: every symbol at -3) from the start, the clock running:
    training ends in a flagged failure (the CDR sees no transition), and the PRBS checker counts the
    dead link: every bit after seven zeros is an error, at least 32 x 200 - 40 in 200 words.
    On the RTL of 8b4f863 (run build/dev/old_new_cases, 2026-12-20) it failed: the checker counted
    0 errors in the 200 dead words (an all-zero stream obeys b = 0 xor 0); its training ended FAILED
    with the CDR's time-out there too."""
    c = Checks("dead_input")
    plant, blocks, ppm = plant_for(ARGS)
    h = await start(dut, DeadPlant(plant), ppm)
    st, words = await train(h, 31, ARGS.get("max_words", 60000), blocks=blocks)
    fail, _ = await h.read_fail()
    await h.write(bench.REG_CTRL, bench.CTRL_PRBS_CLEAR)
    await h.run(200)
    errors = await h.read(bench.REG_PRBS)
    c.figures.update({"state": bench.STATE_NAMES[st["state"]], "fail_bits": fail, "words": words,
                      "errors_200_words": errors})
    c.check("training ended FAILED with a flag", st["state"] == bench.S_FAILED and fail != 0, state=st["state"], fail=fail)
    c.check("the PRBS checker counts the dead link: at least 32 x 200 - 40 errors in 200 words",
            errors >= 32 * 200 - 40, errors=errors)
    c.finish()


@cocotb.test()
async def prbs_saturation(dut):
    """prbs7_check's count saturates: a dead stream (din 0, every symbol at -3, 32 errors a word)
    for 2200 words reaches 65535 and stays there 300 words more (no wrap); a clear in loopback
    returns it to 0.
    On the RTL of 8b4f863 (run build/dev/old_new_cases, 2026-12-20) it failed: the dead stream
    counted 0 after 2,200 and 2,500 words, so the count never reached its saturation (the saturating
    sum itself is unchanged)."""
    c = Checks("prbs_saturation")
    h = Harness(dut, QuietPlant(), 0.0)
    await h.setup()
    await h.reset()
    await h.write(bench.REG_CTRL, bench.CTRL_PRBS_CLEAR)
    await h.run(2200)
    e1 = await h.read(bench.REG_PRBS)
    await h.run(300)
    e2 = await h.read(bench.REG_PRBS)
    await h.write(bench.REG_CFG, 0x100)
    await h.run(8)
    await h.write(bench.REG_CTRL, bench.CTRL_PRBS_CLEAR)
    await h.run(20)
    e3 = await h.read(bench.REG_PRBS)
    c.figures.update({"errors_2200_words": e1, "errors_2500_words": e2, "errors_after_clear_loopback": e3})
    c.check("the count saturates at 65535 after 2200 dead words", e1 == 0xFFFF, errors=e1)
    c.check("... and stays there (no wrap) 300 words later", e2 == 0xFFFF, errors=e2)
    c.check("a clear (in loopback) returns it to 0", e3 == 0, errors=e3)
    c.finish()


@cocotb.test()
async def eye_closed(dut):
    """A plant whose eye is closed at the CDR's lock point: the front end's pulse with a post-cursor
    of ARGS post_cursor x the pulse one UI late (truth.post_cursor_blocks; the peak-distortion eye
    at the lock point is negative). The CDR locks (its votes see the crossings) and the blind
    centring finds level medians, but the decisions are wrong: training must end in a flagged
    failure (the PRBS check), never DONE.
    On the RTL of 8b4f863 (run build/dev/old_new_cases, 2026-12-20) with a post-cursor of 0.5 (the eye
    at the lock point -164 mV) it failed: training ended DONE and locked after 7,138 word clocks,
    then 6,552 PRBS errors in 500 words."""
    c = Checks("eye_closed")
    plant, blocks, ppm = plant_for(ARGS)
    height = truth.eye_height_at_lock_v(blocks)
    c.figures["eye_height_at_lock_v"] = height
    st, fail = await _train_to_end(c, dut, plant, blocks, ppm)
    c.check("the peak-distortion eye is closed at the lock point (the case is what it says)", height < 0, height=height)
    c.check("training did not end DONE", st["state"] != bench.S_DONE, state=st["state"],
            errors=c.figures["errors_500_words_after_done"])
    c.check("it failed with the PRBS check's bit (or the centring's no-eye bit)",
            st["state"] == bench.S_FAILED and bool(fail & (bench.F_PRBS_CHECK | bench.F_CENTRE_FAIL)), fail=fail)
    c.finish()


@cocotb.test()
async def max_clk_2g(dut):
    """The fastest clk_2g the plant delivers from reset to DONE, on every plant of the bench (the
    example blocks and the blocks measured at tt, ss and ff) from both starts the bench writes
    (CFG[4:0] = 0, the old low end, at +100 ppm; 31 at -100 ppm), each from its own reset. The band
    search's windows (lf_hold high) stay within one band step of 2 x ref (truth.band_spread: the
    larger step either side of the band found, at the preset vctl); the whole training within the
    ring's spread at the lock band, its rate at the top of the control range (once lf_hold is
    released the PLL's acquisition may take vctl anywhere in it). The bench prints the largest over
    every case, max_clk_2g_ghz and max_clk_2g_search_ghz.
    On the RTL of 8b4f863 (run build/dev/old_new_cases, 2026-12-20) it failed: the logic ran at
    6.94 GHz clk_2g (example), 6.28 (tt), 4.71 (ss) and 7.93 (ff) at band 0, from both starts (band_code
    is 0 from reset until the start)."""
    c = Checks("max_clk_2g")
    plants = [("example", os.environ.get("LOGIC_BLOCKS"))] + [
        (corner, str(bench.ROOT / "tests" / "cases" / f"blocks_{corner}_measured.json")) for corner in ("tt", "ss", "ff")]
    plants = [p for p in plants if p[0] in ARGS.get("plants", [p[0] for p in plants])]
    runs = []
    h = None
    for name, path in plants:
        for band_start, ppm in ARGS.get("starts", ((0, 100.0), (31, -100.0))):
            plant, blocks, _ = plant_for({**ARGS, "ppm": ppm}, blocks_path=path)
            if h is not None:
                await h.finish_batch()
            h = await start(dut, plant, ppm)
            st, words = await train(h, band_start, ARGS.get("max_words", 60000), blocks=blocks)
            t = TRAINED[-1]
            dut._log.info(f"max_clk_2g: {name} start {band_start} {ppm:+g} ppm: {t['state']} band {t['band']} "
                          f"after {words} words, max clk_2g {t['max_clk_2g_hz'] * 1e-9:.4f} GHz")
            runs.append({"plant": name, "band_start_written": band_start, "ppm": ppm, "state": t["state"],
                         "locked": st["locked"], "band": t["band"], "max_clk_2g_ghz": t["max_clk_2g_hz"] * 1e-9,
                         "bound_ghz": t["bound_hz"] * 1e-9, "max_clk_2g_search_ghz": t["max_clk_2g_search_hz"] * 1e-9,
                         "search_bound_ghz": t["search_bound_hz"] * 1e-9, "max_at": t["max_at"]})
            c.check(f"{name}, start {band_start}, {ppm:+g} ppm: training locks", st["state"] == bench.S_DONE and st["locked"],
                    **st)
    c.figures["runs"] = runs
    c.finish()


class QuietRun:
    """The word clocks of a hold over which the link watch's windows ran, as the logic's STATUS
    says (the register port rests on STATUS between reads: Harness.status): counted from the hold's
    first word while STATUS reads DONE with no margin scan running (rtl/rx_logic.sv: link_watch's
    quiet_i is DONE and no margin scan), and stopped for good at the first word where it does not
    (the windows restart SettleWords after quiet_i rises again). Nothing of the plant or of the
    logic's inner nets is read."""

    def __init__(self):
        self.words = 0
        self.broken_at = None

    def __call__(self, hh):
        if self.broken_at is not None:
            return
        st = bench.status_fields(hh.status)
        if st["state"] == bench.S_DONE and not st["margin_busy"]:
            self.words += 1
        else:
            self.broken_at = self.words


async def link_watch_reading(h, quiet):
    """The link watch read through the register port at the end of a hold (tb/train.py's drift):
    ALARM, THRW, INTEGPK, SLIPPK and STATUS (DONE, lol), with the hold's quiet word clocks
    (QuietRun) and the windows the watch judged over them: the windows run back to back while
    quiet_i stays high (rtl/link_watch.sv), and quiet_i rose at DONE before the hold began, so a
    run of Q quiet word clocks holds at least Q // WindowWords judged windows (wf.WINDOW_WORDS,
    the RTL's parameter: tests/test_family_link_watch.py)."""
    regs = {"alarm": await h.read(wf.REG_ALARM), "thrw": await h.read(wf.REG_THRW),
            "integ_peak": await h.read(wf.REG_INTEGPK), "slip_peak": await h.read(wf.REG_SLIPPK)}
    st = bench.status_fields(await h.read(bench.REG_STATUS))
    regs.update({"state": bench.STATE_NAMES[st["state"]], "done": int(st["state"] == bench.S_DONE and bool(st["locked"])),
                 "lol": int(st["lol"]), "quiet_words": quiet.words, "quiet_broken": quiet.broken_at is not None,
                 "window_words": wf.WINDOW_WORDS, "windows": quiet.words // wf.WINDOW_WORDS})
    return regs


@cocotb.test()
async def train_job(dut):
    """Not a case: the whole training for tb/train.py's train_on_model (codes, lock time, errors, trace)."""
    plant, blocks, ppm = plant_for(ARGS, offsets_v=ARGS.get("offsets_v"))
    drift = ARGS.get("drift")
    legs = (drift["legs"] if "legs" in drift else [drift]) if drift else []
    if drift:   # the drift case trains at its first leg's start conditions, so the ramp starts with no step
        plant.set_conditions(vdd_v=legs[0].get("vdd_v", [None])[0], temp_c=legs[0].get("temp_c", [None])[0])
    h = await start(dut, plant, ppm, trace_every=ARGS.get("trace_every", 64))
    w_reset = h.words
    # the boost and bias searches run when the record holds the pulse at more than one boost code
    # (else CFG's override fixes code 2, the training of a record before issue 15)
    search = ARGS.get("boost_search")
    if search is None:
        search = len(getattr(plant, "boost_codes", [])) > 1
    st, words = await train(h, ARGS.get("band_start", 31), ARGS.get("max_word_clocks", 100000), blocks=blocks,
                            boost_search=bool(search))
    lock_words = h.words - w_reset if (st["state"] == bench.S_DONE and st["locked"]) else None
    fail_bits, _ = await h.read_fail()
    # the codes in the logic's registers at the hand-over (BAND, PHASE, THR0..3 through the register
    # port): bench lane starts its transistor lane from these, and reads its deck back against them
    registers = {"band_code": (await h.read(bench.REG_BAND)) & 0x1F, "phase_code": (await h.read(bench.REG_PHASE)) & 0xFF,
                 "thr_code": await h.read_pairs(bench.REG_THR0, 4),
                 "boost_code": (await h.read(bench.REG_BOOST)) & 3,
                 "boost_scores": (await h.read_pairs(bench.REG_SCORE01, 2)),
                 "vote_bias": _signed(await h.read(bench.REG_BIAS), 16)}
    record = {"band_code": h.ctl[1], "phase_code": h.ctl[0], "thr_code": list(h.ctl[2]), "registers": registers,
              "vctl_v": float(plant.state["vctl_v"]), "lock_word_clocks": lock_words,
              "max_clk_2g_hz": h.max_clk_2g_hz, "fail_bits": fail_bits, "boost_search": bool(search),
              "boost_code": h.bst, "boost_scores": registers["boost_scores"], "vote_bias": registers["vote_bias"],
              "state": bench.STATE_NAMES[st["state"]], "fail": await h.read(bench.REG_FAIL),
              "plant_state": {k: (bool(v) if isinstance(v, bool) else float(v) if isinstance(v, (int, float)) else str(v))
                              for k, v in plant.state.items()}}
    errors = None
    if lock_words is not None:
        await h.write(bench.REG_CTRL, bench.CTRL_PRBS_CLEAR)
        n = ARGS.get("check_words", 1000)
        if drift:
            # the tour: held at the trained point for hold_words, then each leg ramped in turn; the
            # plant keeps its least sampling margin over the hold and over each leg (the bench's)
            hold = int(drift.get("hold_words", 0)) if "legs" in drift else 0
            record["margin_trained_v"] = None
            quiet = QuietRun()          # the link watch's run over the hold, from STATUS (link_watch_reading)
            h.on_word = quiet
            if hold:
                plant.margin_reset()
                await h.run(hold)
                record["margin_trained_v"] = plant.margin_min_v
            record["margin_legs_v"] = []
            n = hold
            for leg in legs:
                words = int(leg["words"])
                v0, v1 = leg.get("vdd_v", [None, None])
                t0, t1 = leg.get("temp_c", [None, None])

                def ramp(hh, v0=v0, v1=v1, t0=t0, t1=t1, words=words):
                    k = (hh.words - w_ramp) / max(1, words)
                    hh.plant.set_conditions(vdd_v=None if v0 is None else v0 + (v1 - v0) * k,
                                            temp_c=None if t0 is None else t0 + (t1 - t0) * k)
                    quiet(hh)
                w_ramp = h.words
                plant.margin_reset()
                h.on_word = ramp
                await h.run(words)
                h.on_word = None
                record["margin_legs_v"].append(plant.margin_min_v)
                n += words
            plant.margin_reset(tracking=False)
            done = [m for m in record["margin_legs_v"] if m is not None]
            record["margin_min_v"] = min(done) if len(done) == len(legs) else None
            record["conditions_end"] = [plant.vdd_v, plant.temp_c]
        else:
            await h.run(n)
        errors = await h.read(bench.REG_PRBS)
        record["bits_checked_after_lock"] = 32 * n
        record["phase_code_end"] = h.ctl[0]
        record["thr_code_end"] = list(h.ctl[2])
        record["vctl_v_end"] = float(plant.state["vctl_v"])
        if drift:
            # the link watch at the end of the hold (and the legs), through the register port alone
            record["link_watch"] = await link_watch_reading(h, quiet)
    record["errors_after_lock"] = errors
    # read last, so that no register read before it moves the codes, the lock or the check
    record["zero_codes"] = await h.read_pairs(bench.REG_ZERO0, 4)
    record["trace"] = h.trace
    bench.write_json(OUT / "train.json", record)


# ----------------------------------------------------------------------------- cases of issue 15
# The boost search and the bias search (train_seq.sv, "Boost and sampling point") on plants whose
# record holds the front end's pulse at the four boost codes on one host channel
# (tests/cases/blocks_tt_boosts_*.json, tests/cases/make_boost_cases.py).

def _eye_best_s(blocks, code):
    """The sampling time (after launch) of the largest least peak-distortion eye at boost code
    `code` within half a UI of its bang-bang lock point [L], and that lock point (model/pulse.py)."""
    from model import pulse as mp  # noqa: PLC0415
    p = mp.Pulse(blocks, boost_code=code)
    t_lock = mp.lock_time_s(p)
    t, height = mp.pda_scan(p, span_ui=0.5, t_centre_s=t_lock)
    inner = height.min(axis=0)
    return float(t[int(inner.argmax())]), t_lock, float(inner.max())


def _wrap_s(x_s, ui_s):
    return x_s - ui_s * round(x_s / ui_s)


@cocotb.test()
async def boost_train(dut):
    """The whole training with the boost search and the bias search on a record with the four boost
    codes (ARGS expect_codes: the codes the case accepts). Checks: locked within the lock time; the
    chosen code one of expect_codes; BOOST, SCORE01/23 and BIAS read what the port and the search
    hold; 0 PRBS errors in ARGS check_words after the lock; the bias search does not move the data
    sample away from the eye's centre at the chosen code (truth.margins_expect:
    the midpoint of the phase margins, noise-free, on the plant's own pattern
    at the chosen code with the trained thresholds): the mean sampling instant's distance from it
    in the check and after DONE is at most its distance over the chosen code's centring before the
    bias search plus ARGS centre_tol_codes (figures sample_to_centre_before_codes and _after_codes,
    + late). The peak-distortion eye's best instant is printed beside it (pda_eye_best_*)."""
    c = Checks(ARGS.get("name", "boost_train"))
    plant, blocks, ppm = plant_for(ARGS)
    h = await start(dut, plant, ppm)
    w_reset = h.words
    t_lock_top = plant.t_lock_s
    ui = plant.ui_s
    seen = {"before": [], "after": [], "last": None, "scan": [], "steps": []}
    u_train = dut.dut.u_train
    u_margin = dut.dut.u_margin

    def watch(hh):
        state = int(u_train.state_q.value)
        v = u_train.tph_q.value
        tph = int(v) if v.is_resolvable else None       # no reset: defined from the start
        t_sample = t_lock_top + truth.sampling_phase_s(hh.plant)
        if state == bench.S_SCAN:
            seen["scan"].append(t_sample)
        elif seen["last"] == bench.S_SCAN and tph is not None:
            # a scan ended: the bias it ran at, its results and the mean sampling instant over it
            res = int(u_margin.res_q.value)
            ts = seen["scan"]
            seen["steps"].append({"bias": _signed(int(u_train.bias_q.value), 6) if tph != 1 else 0,
                                  "tph_after": tph, "phase_up_down": [(res >> 96) & 0xFF, (res >> 104) & 0xFF],
                                  "thr_a_up_down": [[(res >> (16 * i)) & 0xFF, (res >> (16 * i + 8)) & 0xFF] for i in range(3)],
                                  "sample_after_launch_ps": 1e12 * sum(ts) / len(ts) if ts else None,
                                  "word": hh.words})
            seen["scan"] = []
        seen["last"] = state
        if tph == 2 and state in (bench.S_CSETTLE, bench.S_CCOUNT, bench.S_CDECIDE):
            seen["before"].append(t_sample)
        if state in (bench.S_CHECK, bench.S_FREQ, bench.S_DONE):
            seen["after"].append(t_sample)
    h.on_word = watch
    st, words = await train(h, 31, ARGS.get("max_words", 100000), blocks=blocks, boost_search=True)
    h.on_word = None
    lock_words = h.words - w_reset
    c.check("training locked", st["state"] == bench.S_DONE and st["locked"], **st)
    fail, _ = await h.read_fail()
    code = (await h.read(bench.REG_BOOST)) & 3
    scores = await h.read_pairs(bench.REG_SCORE01, 2)
    bias = _signed(await h.read(bench.REG_BIAS), 16)
    bias_sig = _signed(int(u_train.bias_q.value), 6)
    scores_sig = [(int(u_train.scores_q.value) >> (8 * k)) & 0xFF for k in range(4)]
    c.check("BOOST reads the port bst_code", code == h.bst, reg=code, port=h.bst)
    c.check("SCORE01/23 and BIAS read the search's own registers", scores == scores_sig and bias == bias_sig,
            scores=scores, bias=bias)
    best = truth.boost_choice(scores, truth.boost_win_steps())
    c.check("the chosen code: the lowest unless a higher one scores more than BoostWinSteps above the best so far "
            "(train_seq.sv)", code == best, code=code, scores=scores)
    c.check("the chosen code is one the case accepts", code in ARGS.get("expect_codes", [0, 1, 2, 3]),
            code=code, expect=ARGS.get("expect_codes"))
    c.check("lock within 100,000 word clocks", lock_words <= 100000, lock=lock_words)
    await h.write(bench.REG_CTRL, bench.CTRL_PRBS_CLEAR)
    await h.run(ARGS.get("check_words", 1000))
    errors = await h.read(bench.REG_PRBS)
    c.check("zero PRBS errors after lock", errors == 0, errors=errors)
    t_best, t_lock_k, inner_v = _eye_best_s(blocks, code)
    thr = await h.read_pairs(bench.REG_THR0, 4)
    c.figures.update({"boost_code": code, "boost_scores": scores, "vote_bias": bias, "lock_word_clocks": lock_words,
                      "fail_bits": fail, "errors_after_lock": errors, "thr_code": thr,
                      "pda_eye_best_after_launch_ps": t_best * 1e12, "pda_eye_best_inner_mv": inner_v * 1e3,
                      "lock_point_after_launch_ps": t_lock_k * 1e12, "scans": seen["steps"]})
    ok = bool(seen["before"]) and bool(seen["after"])
    c.check("the sampling instant was seen before and after the bias search", ok,
            before=len(seen["before"]), after=len(seen["after"]))
    if ok:
        # the eye's centre in phase as the phase scan sees it, noise-free on the plant's own pattern
        # at the chosen code with the trained thresholds (truth.margins_expect): (up - down) / 2 codes
        # off it, at the mean sampling instant before the bias search and after it
        now_s = t_lock_top + truth.sampling_phase_s(plant)
        off = {}
        for key in ("before", "after"):
            t_mean = sum(seen[key]) / len(seen[key])
            (up, dn), = truth.margins_expect(plant, blocks, thr, shift_s=_wrap_s(t_mean - now_s, ui),
                                             boost_code=code, phase_only=True)
            off[key] = (up - dn) / 2
            c.figures[f"sample_{key}_after_launch_ps"] = t_mean * 1e12
            c.figures[f"expected_phase_up_down_{key}"] = [up, dn]
            c.figures[f"sample_to_centre_{key}_codes"] = off[key]
        dut._log.info(f"boost_train: code {code}, scores {scores}, bias {bias}: the data sample "
                      f"{off['before']:+.1f} codes from the eye's centre (the model's noise-free phase margins; "
                      f"+: late) before the bias search, {off['after']:+.1f} after")
        tol = ARGS.get("centre_tol_codes", 1.0)
        c.check("the bias search moves the sample no further from the eye's centre (+ centre_tol_codes)",
                abs(off["after"]) <= abs(off["before"]) + tol, before=off["before"], after=off["after"])
    await _link_quiet(c, h)
    c.finish()


# ----------------------------------------------------------------------------- cases of issue 21
# A loss of lock after DONE (issue 21, part 1). Each was first run on the RTL of 5b65615 (this
# worktree before its RTL changed, with this bench); what it saw there is in its docstring, with
# the run folder.

def _ring_top_hz(plant, blocks, band):
    """The band's ring rate at the end of the control range that the PLL pushes it to when it is too
    slow (the higher of the two ends), with the plant's present pull."""
    v_lo, v_hi = blocks["ring"]["vctl_range_v"]
    return max(plant.ring_hz(band, v_lo), plant.ring_hz(band, v_hi))


class Watch:
    """Per word after DONE: the port lol, STATUS's locked and state, the ring's rate and vctl."""

    def __init__(self, h, f_ref_hz):
        self.h = h
        self.f_ref_hz = f_ref_hz
        self.rows = []
        self.first_lol = None          # (words since the watch began, the row then)
        self.first_out = None          # the first word the ring was outside the watch's sure-refusal offset
        self.w0 = h.words

    def __call__(self, hh):
        st = bench.status_fields(hh.status)
        f_ring = 2.0 / hh.plant.clk_2g_period_s
        ppm = (f_ring / (4.0 * self.f_ref_hz) - 1.0) * 1e6
        row = {"word": hh.words - self.w0, "lol": str(hh.dut.lol.value), "locked": st["locked"],
               "cdr_locked": st["cdr_locked"], "state": st["state"], "ring_ppm": ppm,
               "vctl_v": float(hh.plant.state["vctl_v"])}
        self.rows.append(row)
        # the watch refuses every offset beyond 3 counts of 512 (5859 ppm) for a whole window
        if self.first_out is None and abs(ppm) > 3e6 / bench.WATCH_TARGET_EVENTS:
            self.first_out = row["word"]
        if self.first_lol is None and row["lol"] == "1":
            self.first_lol = row


async def _trained(c, dut, blocks_args):
    plant, blocks, ppm = plant_for(blocks_args)
    h = await start(dut, plant, ppm)
    st, words = await train(h, 31, ARGS.get("max_words", 60000), blocks=blocks)
    c.check("training locks", st["state"] == bench.S_DONE and st["locked"], **st)
    c.figures["train_word_clocks"] = words
    return h, plant, blocks


async def _pull(h, plant, pull_hz, ramp_words):
    """Ramp the plant's ring pull from 0 to pull_hz over ramp_words word clocks (then held)."""
    w0 = h.words
    inner = h.on_word

    def ramp(hh):
        k = min(1.0, (hh.words - w0) / max(1, ramp_words))
        plant.set_conditions(pull_hz=pull_hz * k)
        if inner is not None:
            inner(hh)
    h.on_word = ramp


@cocotb.test()
async def lol_pull_beyond_reach(dut):
    """The oscillator pulled beyond the PLL's reach after DONE: the ring's pull ramped over ARGS
    ramp_words to where the top of the band's control range is ARGS short_pct below 4 x ref (the
    loop filter at its rail, the ring beating below the rate). The watch's count after DONE must
    leave its window: lol high and locked low within two watch windows (2 x 4096 reference cycles)
    and a crossing of the ring's leaving the sure-refusal offset, the sequencer out of DONE with the
    loss-of-lock bit (FAIL2[3]), LOSS's sticky bit and count 1. With CFG's relock bit written
    before, the sequencer then trains again by itself (after its wait in FAILED, train_seq.sv
    RelockWaitTicks, the loss named in FAIL2[3] or, the link watch having flagged the CDR's slips
    first, in ALARM) and locks at a faster band (the pull held),
    lol low again, 0 PRBS errors in 500 words after; LOSS keeps its sticky bit until written.
    On the RTL of 5b65615 (run build/dev/lol_old3, 2026-12-21) it failed: from word 1,837 of the
    pull the ring was beyond 5859 ppm; for the 6,000 word clocks watched lol stayed 0, locked 1 and
    cdr_locked 1, with vctl at its rail (0.55 V), the ring's mean 3.9 % below the rate over the last
    2,048 word clocks and 21,444 PRBS errors; LOSS read 0 (no such register) and CFG did not keep the relock bit. (With a ramp of 200
    word clocks, run build/dev/lol_old, the PLL fell out in transit at vctl 0.505 V and the CDR's
    lock detect dropped, so lol rose there through locked: too fast a pull to be the issue's case.)"""
    c = Checks("lol_pull_beyond_reach")
    h, plant, blocks = await _trained(c, dut, ARGS)
    band0 = h.ctl[1]
    await h.write(bench.REG_CFG, bench.CFG_RELOCK | FIX_BOOST)
    f_target = 4.0 * plant.f_ref_hz
    f_top = _ring_top_hz(plant, blocks, band0)
    pull_hz = (1.0 - ARGS.get("short_pct", 3.0) / 100.0) * f_target - f_top
    await h.write(bench.REG_CTRL, bench.CTRL_PRBS_CLEAR)
    watch = Watch(h, plant.f_ref_hz)
    h.on_word = watch
    await _pull(h, plant, pull_hz, ARGS.get("ramp_words", 200))
    budget = ARGS.get("watch_words", 6000)
    await h.run(budget, until=lambda hh: watch.first_lol is not None and watch.rows[-1]["state"] != bench.S_DONE)
    h.on_word = None
    plant.set_conditions(pull_hz=pull_hz)
    last = watch.rows[-1]
    at_flag = watch.first_lol
    errors = await h.read(bench.REG_PRBS)
    loss = await h.read(bench.REG_LOSS)
    cfg = await h.read(bench.REG_CFG)
    fail2_at_flag = await h.read(bench.REG_FAIL2)          # before the relock's training clears it
    alarm_at_flag = await h.read(wf.REG_ALARM)            # the link watch's alarms (sticky)
    rail = max(blocks["ring"]["vctl_range_v"]) if plant.ring_hz(band0, max(blocks["ring"]["vctl_range_v"])) >= \
        plant.ring_hz(band0, min(blocks["ring"]["vctl_range_v"])) else min(blocks["ring"]["vctl_range_v"])
    seen = at_flag or last
    # the beat swings vctl below the rail and the ring's rate about its mean: the rail reached while
    # watched, and the ring's mean offset over the 2048 word clocks (one watch window) before the flag
    last_win = [r for r in watch.rows if seen["word"] - 2048 < r["word"] <= seen["word"]]
    mean_ppm = sum(r["ring_ppm"] for r in last_win) / max(1, len(last_win))
    vctl_max = max(r["vctl_v"] for r in watch.rows)
    c.figures.update({"ring_mean_ppm_window_before_flag": mean_ppm, "vctl_max_watched_v": vctl_max,"band_trained": band0, "pull_hz": pull_hz, "ring_top_before_pull_hz": f_top,
                      "words_watched": last["word"], "first_out_word": watch.first_out,
                      "lol_rise_word": None if at_flag is None else at_flag["word"], "at_flag_or_end": seen,
                      "prbs_errors_pull_to_flag": errors, "loss_reg": loss, "cfg_reg": cfg,
                      "lol_seen": sorted({r["lol"] for r in watch.rows}),
                      "locked_seen": sorted({r["locked"] for r in watch.rows}),
                      "cdr_locked_seen": sorted({r["cdr_locked"] for r in watch.rows}),
                      "rail_vctl_v": rail})
    # the link watch (rtl/link_watch.sv) flags the CDR's slips before the reference's watch counts a
    # window, so the ring's mean over the window before the flag holds the ramp: the case's beat is
    # the ring at the flag
    c.check("the case is what it says: vctl reached its rail while watched, and the ring more than 2 % below "
            "the rate at the flag (or the end)",
            abs(vctl_max - rail) < 1e-3 and seen["ring_ppm"] < -20000.0, vctl_max=vctl_max, mean_ppm=mean_ppm,
            seen=seen)
    c.check("the pull reached the sure-refusal offset (5859 ppm) while watched", watch.first_out is not None)
    flag_bound = watch.first_out + 2 * bench.WATCH_REF_CYCLES // 2 + 64 if watch.first_out is not None else None
    c.check("lol high within two watch windows (2 x 4096 reference cycles, 4096 word clocks) plus 64 word clocks "
            "of the ring's leaving it", at_flag is not None and flag_bound is not None and at_flag["word"] <= flag_bound,
            lol_rise=None if at_flag is None else at_flag["word"], bound=flag_bound)
    c.check("locked fell and the sequencer left DONE", last["state"] != bench.S_DONE and last["locked"] == 0,
            last=last)
    c.check("LOSS: the sticky bit set, one loss counted", loss == 0x0101, loss=loss)
    # the link watch after DONE: the loss-of-lock bit readable before the relock's training clears
    # it (train_seq.sv RelockWaitTicks); on the RTL of 806bed2 the restart cleared it in the same
    # word clock (FAIL2 read 0 here, run build/dev/old_watch2 of 2026-12-23, the relock then DONE)
    c.figures["fail2_at_flag"] = fail2_at_flag
    c.figures["alarm_at_flag"] = alarm_at_flag
    watch_alarm = bool(alarm_at_flag & wf.A_WATCH)
    c.check("the loss named after the flag, before the relock's training: FAIL2[3] (the reference's watch, with "
            "ALARM's watch bit) or ALARM's link-watch bits",
            (bool(fail2_at_flag & 0x8) and watch_alarm) or (not watch_alarm and bool(alarm_at_flag & 0x1F)),
            fail2=fail2_at_flag, alarm=alarm_at_flag)
    # relock: the sequencer trains again by itself (CFG[9]) after its wait in FAILED (train_seq.sv
    # RelockWaitTicks, 4 ticks: about 512 word clocks); the pull held
    left_failed = await h.run(ARGS.get("relock_wait_words", 2048),
                              until=lambda hh: bench.status_fields(hh.status)["state"] != bench.S_FAILED)
    c.figures["relock_wait_word_clocks"] = left_failed
    w0 = h.words

    def relocked(hh):
        st = bench.status_fields(hh.status)
        return st["state"] in (bench.S_DONE, bench.S_FAILED) and hh.words - w0 > 16 and \
            (st["state"] == bench.S_FAILED or st["locked"])
    await h.run(ARGS.get("max_words", 60000), until=relocked)
    st = bench.status_fields(h.status)
    fail, _ = await h.read_fail()
    band1 = h.ctl[1]
    errors2 = None
    if st["state"] == bench.S_DONE:
        await h.write(bench.REG_CTRL, bench.CTRL_PRBS_CLEAR)
        await h.run(500)
        errors2 = await h.read(bench.REG_PRBS)
    lol_after = str(dut.lol.value)
    loss2 = await h.read(bench.REG_LOSS)
    c.figures.update({"relock_state": bench.STATE_NAMES[st["state"]], "relock_word_clocks": h.words - w0,
                      "relock_fail_bits": fail, "band_relocked": band1, "relock_errors_500_words": errors2,
                      "lol_after_relock": lol_after, "loss_reg_after_relock": loss2})
    c.check("relock (CFG[9]): the sequencer trained again by itself and locked, at a faster band",
            st["state"] == bench.S_DONE and st["locked"] and band1 < band0, state=st, band=(band0, band1))
    c.check("... lol low again, 0 PRBS errors in the 500 words after", lol_after == "0" and errors2 == 0,
            lol=lol_after, errors=errors2)
    c.check("... LOSS still holds its sticky bit and count", loss2 == 0x0101, loss=loss2)
    await h.write(bench.REG_LOSS, 0x0001)
    loss3 = await h.read(bench.REG_LOSS)
    c.figures["loss_reg_after_clear"] = loss3
    c.check("LOSS cleared by writing 1 to bit 0", loss3 == 0, loss=loss3)
    c.finish()


@cocotb.test()
async def lol_ref_stopped(dut):
    """The reference stopped at the logic's pin after DONE (the plant's PLL keeps its own
    reference, the oscillator runs): lol high within the lost reference's 4096 word clocks (plus a
    register and the bench's step), locked low, FAILED with the reference-lost bit, LOSS's sticky
    bit and count 1; with the reference back lol stays high (the lock is lost until a training).
    On the RTL of 5b65615 (run build/dev/lol_old3, 2026-12-21) it failed: lol stayed 0 for the 4,496
    word clocks after the stop while the sequencer ended FAILED with the reference-lost bit (FAIL2
    0x4) and STATUS read the reference lost; LOSS read 0 (no such register)."""
    c = Checks("lol_ref_stopped")
    h, plant, blocks = await _trained(c, dut, ARGS)
    await h.run(16)
    lol_before = str(dut.lol.value)
    watch = Watch(h, plant.f_ref_hz)
    h.on_word = watch
    h.stop_ref(True)
    await h.run(bench.REF_LOSS_WORD_CLOCKS + 400, until=lambda hh: watch.first_lol is not None and hh.words - watch.w0 > 8)
    h.on_word = None
    await h.run(8)                     # STATUS through the port: a word clock and the read
    st = bench.status_fields(h.status)
    fail, _ = await h.read_fail()
    loss = await h.read(bench.REG_LOSS)
    lol_stopped = str(dut.lol.value)
    h.stop_ref(False)
    await h.run(600)
    lol_back = str(dut.lol.value)
    st_back = bench.status_fields(h.status)
    c.figures.update({"lol_before": lol_before, "lol_rise_word": None if watch.first_lol is None else watch.first_lol["word"],
                      "words_watched": watch.rows[-1]["word"], "state": bench.STATE_NAMES[st["state"]], "fail_bits": fail,
                      "locked": st["locked"], "ref_lost": st["ref_lost"], "loss_reg": loss, "lol_stopped": lol_stopped,
                      "lol_reference_back": lol_back, "status_reference_back": st_back})
    c.check("lol low while trained", lol_before == "0", lol=lol_before)
    c.check("lol high within 4096 word clocks of the stop plus 16",
            watch.first_lol is not None and watch.first_lol["word"] <= bench.REF_LOSS_WORD_CLOCKS + 16,
            rise=None if watch.first_lol is None else watch.first_lol["word"])
    c.check("locked low, FAILED with the reference-lost bit, STATUS's reference lost",
            not st["locked"] and st["state"] == bench.S_FAILED and bool(fail & bench.F_REF_LOST) and st["ref_lost"] == 1,
            state=st, fail=fail)
    c.check("LOSS: the sticky bit set, one loss counted", loss == 0x0101, loss=loss)
    c.check("reference back: lol stays high (not trained), the reference-lost flag clears",
            lol_back == "1" and st_back["ref_lost"] == 0 and not st_back["locked"], lol=lol_back, status=st_back)
    c.finish()


@cocotb.test()
async def lol_pull_followed(dut):
    """A pull that the PLL follows after DONE: the ring's pull ramped over ARGS ramp_words to ARGS
    reach_fraction of the way to the top of the band's control range, then held for ARGS hold_words
    (the pull's ramp and hold outlast one long watch window, 32768 reference cycles). Nothing may be
    flagged: lol low and locked high at every word, still DONE, LOSS 0, 0 PRBS errors over the pull,
    and the watch's last counts within their windows (WATCH +-2 of 512; WATCHL, the long count less
    4096, within +-2): the watch ran and counted the followed ring at the rate.
    On the RTL of 5b65615 (run build/dev/lol_old4, 2026-12-21) it failed on WATCH alone, which read 0
    (that RTL has no watch; WATCHL read 0 too, which the check then read as a long count of 0 and
    now reads as a long count at the rate): nothing was flagged there either (lol 0 and locked 1 at
    every one of 16,800 word clocks, 0 PRBS errors, vctl 0.345 V to 0.416 V with the pull)."""
    c = Checks("lol_pull_followed")
    h, plant, blocks = await _trained(c, dut, ARGS)
    band0 = h.ctl[1]
    f_target = 4.0 * plant.f_ref_hz
    f_top = _ring_top_hz(plant, blocks, band0)
    pull_hz = -ARGS.get("reach_fraction", 0.5) * (f_top - f_target)
    vctl0 = float(plant.state["vctl_v"])
    await h.write(bench.REG_CTRL, bench.CTRL_PRBS_CLEAR)
    watch = Watch(h, plant.f_ref_hz)
    h.on_word = watch
    ramp_words = ARGS.get("ramp_words", 1000)
    await _pull(h, plant, pull_hz, ramp_words)
    await h.run(ramp_words + ARGS.get("hold_words", 4400))
    h.on_word = None
    errors = await h.read(bench.REG_PRBS)
    loss = await h.read(bench.REG_LOSS)
    wcount = await h.read(bench.REG_WATCH)
    wlcount = _signed(await h.read(bench.REG_WATCHL), 16)
    st = bench.status_fields(h.status)
    lol_words = sum(r["lol"] != "0" for r in watch.rows)
    unlocked_words = sum(not r["locked"] for r in watch.rows)
    ppm_hold = [r["ring_ppm"] for r in watch.rows[ramp_words:]]
    c.figures.update({"band_trained": band0, "pull_hz": pull_hz, "ring_top_before_pull_hz": f_top,
                      "vctl_before_v": vctl0, "vctl_end_v": float(plant.state["vctl_v"]),
                      "words_watched": len(watch.rows), "lol_words": lol_words, "unlocked_words": unlocked_words,
                      "prbs_errors": errors, "loss_reg": loss, "watch_count": wcount, "watch_long_deviation": wlcount,
                      "ring_ppm_held_min_max": [min(ppm_hold), max(ppm_hold)], "state": bench.STATE_NAMES[st["state"]]})
    v_lo, v_hi = blocks["ring"]["vctl_range_v"]
    c.check("the case is what it says: vctl moved by the pull and stays off its rails",
            abs(float(plant.state["vctl_v"]) - vctl0) > 0.01 and v_lo + 1e-3 < float(plant.state["vctl_v"]) < v_hi - 1e-3,
            vctl=(vctl0, float(plant.state["vctl_v"])))
    c.check("lol low and locked high at every word of the pull", lol_words == 0 and unlocked_words == 0,
            lol_words=lol_words, unlocked_words=unlocked_words)
    c.check("still DONE, LOSS 0, 0 PRBS errors over the pull", st["state"] == bench.S_DONE and loss == 0 and errors == 0,
            state=st["state"], loss=loss, errors=errors)
    c.check("WATCH: the last watch count within +-2 of 512", abs(wcount - bench.WATCH_TARGET_EVENTS) <= bench.WATCH_TOL_COUNTS,
            count=wcount)
    c.check("WATCHL: the last long watch count within +-2 of 4096 (WATCHL its deviation)",
            abs(wlcount) <= bench.WATCH_TOL_COUNTS, deviation=wlcount)
    c.finish()


@cocotb.test()
async def lol_small_beat(dut):
    """The oscillator pulled just beyond the PLL's reach after DONE: the ring's pull ramped over ARGS
    ramp_words to where the top of the band's control range is ARGS short_pct (0.1 %) below 4 x ref,
    an offset beyond the CDR's reach (976 ppm) that the short watch window (sure to refuse only
    beyond 5859 ppm) may pass. The long window (32768 reference cycles, 4096 +- 2 events: sure to
    refuse beyond 732 ppm) must flag it: lol high within two long windows plus 64 word clocks of the
    ramp's end, the sequencer out of DONE with the loss-of-lock bit, LOSS's sticky bit and count 1.
    With the link watch (rtl/link_watch.sv) the CDR's slips may flag it first: an alarm of ALARM[4:0]
    in place of the loss-of-lock bit.
    On the RTL of 5b65615 (run build/dev/lol_old4, 2026-12-21, this case before its two reads of
    WATCH and WATCHL for figures) it failed: for the 34,968 word clocks watched lol stayed 0, locked
    1 and cdr_locked 1, vctl at its rail (0.55 V), the ring's mean 2,213 ppm below the rate from the
    ramp's end, the PRBS count at its saturation (65,535); LOSS read 0."""
    c = Checks("lol_small_beat")
    h, plant, blocks = await _trained(c, dut, ARGS)
    band0 = h.ctl[1]
    f_target = 4.0 * plant.f_ref_hz
    f_top = _ring_top_hz(plant, blocks, band0)
    pull_hz = (1.0 - ARGS.get("short_pct", 0.1) / 100.0) * f_target - f_top
    await h.write(bench.REG_CTRL, bench.CTRL_PRBS_CLEAR)
    watch = Watch(h, plant.f_ref_hz)
    h.on_word = watch
    ramp_words = ARGS.get("ramp_words", 2000)
    await _pull(h, plant, pull_hz, ramp_words)
    long_words = bench.WATCH_REF_CYCLES * bench.WATCH_LONG_WINDOWS // 2       # 16384 word clocks
    await h.run(ramp_words + 2 * long_words + 200,
                until=lambda hh: watch.first_lol is not None and watch.rows[-1]["state"] != bench.S_DONE)
    h.on_word = None
    plant.set_conditions(pull_hz=pull_hz)
    last = watch.rows[-1]
    at_flag = watch.first_lol
    errors = await h.read(bench.REG_PRBS)
    loss = await h.read(bench.REG_LOSS)
    fail, _ = await h.read_fail()
    alarm = await h.read(wf.REG_ALARM)
    wcount = await h.read(bench.REG_WATCH)          # the last windows' counts (the watch stops with DONE)
    wlcount = _signed(await h.read(bench.REG_WATCHL), 16)
    seen = at_flag or last
    after_ramp = [r for r in watch.rows if ramp_words < r["word"] <= seen["word"]]
    mean_ppm = sum(r["ring_ppm"] for r in after_ramp) / max(1, len(after_ramp))
    rail = max(blocks["ring"]["vctl_range_v"]) if plant.ring_hz(band0, max(blocks["ring"]["vctl_range_v"])) >= \
        plant.ring_hz(band0, min(blocks["ring"]["vctl_range_v"])) else min(blocks["ring"]["vctl_range_v"])
    vctl_max = max(r["vctl_v"] for r in watch.rows)
    bound = ramp_words + 2 * long_words + 64
    c.figures.update({"band_trained": band0, "pull_hz": pull_hz, "ring_top_before_pull_hz": f_top,
                      "words_watched": last["word"], "lol_rise_word": None if at_flag is None else at_flag["word"],
                      "ring_mean_ppm_ramp_end_to_flag": mean_ppm, "vctl_max_watched_v": vctl_max, "rail_vctl_v": rail,
                      "prbs_errors_pull_to_flag": errors, "loss_reg": loss, "fail_bits": fail,
                      "watch_count_last": wcount, "watch_long_deviation_last": wlcount,
                      "lol_seen": sorted({r["lol"] for r in watch.rows}),
                      "locked_seen": sorted({r["locked"] for r in watch.rows}),
                      "cdr_locked_seen": sorted({r["cdr_locked"] for r in watch.rows})})
    c.check("the case is what it says: vctl reached its rail, the ring's mean from the ramp's end to the flag (or "
            "the end) below the rate by more than the CDR's reach (976 ppm) and less than the short window's sure "
            "refusal (5859 ppm), and the link made PRBS errors",
            abs(vctl_max - rail) < 1e-3 and -5859.0 < mean_ppm < -976.0 and errors > 0,
            vctl_max=vctl_max, mean_ppm=mean_ppm, errors=errors)
    c.check("lol high within two long watch windows plus 64 word clocks of the ramp's end",
            at_flag is not None and at_flag["word"] <= bound, lol_rise=None if at_flag is None else at_flag["word"],
            bound=bound)
    c.figures["alarm"] = alarm
    c.check("locked fell and the sequencer left DONE with the loss-of-lock bit, or with an alarm of the link "
            "watch (ALARM[4:0], rtl/link_watch.sv: it may see the CDR's slips first)",
            last["state"] == bench.S_FAILED and (bool(fail & bench.F_LOST_LOCK) or bool(alarm & 0x1F)),
            last=last, fail=fail, alarm=alarm)
    c.check("LOSS: the sticky bit set, one loss counted", loss == 0x0101, loss=loss)
    c.finish()


# ----------------------------------------------------------------------------- the link watch after DONE
# Faults after DONE that only the data shows (rtl/link_watch.sv): each was first run on the RTL of
# 806bed2 (a worktree of that commit with this bench); what it saw there is in its docstring.
from tb import watch_faults as wf  # noqa: E402


class LinkRows:
    """Per word after a fault: the port lol, STATUS's state, locked and the CDR's lock flag, the
    PLL's lock (the plant's own flag) and the CDR's integral (FREQ, read from the logic's register
    rx_logic.u_cdr.integ_q, not through the port)."""

    def __init__(self, h):
        self.h = h
        self.w0 = h.words
        self.rows = []
        self.first_lol = None
        self.first_out = None          # the first word that STATUS left DONE

    def __call__(self, hh):
        st = bench.status_fields(hh.status)
        v = hh.dut.dut.u_cdr.integ_q.value
        integ = _signed(int(v), 16) if v.is_resolvable else None
        row = {"word": hh.words - self.w0, "lol": str(hh.dut.lol.value), "locked": st["locked"],
               "cdr_locked": st["cdr_locked"], "state": st["state"], "pll_locked": bool(hh.plant.locked),
               "integ": integ}
        self.rows.append(row)
        if self.first_lol is None and row["lol"] == "1":
            self.first_lol = row
        if self.first_out is None and row["state"] != bench.S_DONE:
            self.first_out = row


async def _link_trained(c, dut, tx_relative_ppm):
    """A training (boost fixed, as _trained) with the transmitter tx_relative_ppm from the reference
    (the reference at ARGS ppm); returns the harness, the plant, its TxRate and StuckThreshold."""
    plant, blocks, ppm = plant_for(ARGS)
    tx = wf.TxRate(plant, wf.tx_ppm_for(tx_relative_ppm, ppm))
    stuck = wf.StuckThreshold(plant)
    h = await start(dut, plant, ppm)
    st, words = await train(h, 31, ARGS.get("max_words", 60000), blocks=blocks)
    c.check("training locks", st["state"] == bench.S_DONE and st["locked"], **st)
    c.figures["train_word_clocks"] = words
    return h, plant, tx, stuck


async def _link_quiet(c, h):
    """The link watch on a healthy link after DONE (the case's own record: a host channel, a corner):
    two of its windows run (after any margin scan: the windows pause while it runs), then ALARM
    must read 0 and DONE hold; the largest slips and |integral| of a window are the figures."""
    await h.run(2 * wf.WINDOW_WORDS + 32)
    regs = await _link_registers(h)
    st = bench.status_fields(h.status)
    c.figures["link_watch_quiet"] = regs
    c.check("the link watch raises nothing on the healthy link (ALARM 0, still DONE) over two windows",
            regs["alarm"] == 0 and st["state"] == bench.S_DONE, state=st["state"], **regs)


async def _link_registers(h):
    fail, _ = await h.read_fail()
    return {"alarm": await h.read(wf.REG_ALARM), "thrw": await h.read(wf.REG_THRW),
            "integ_peak": await h.read(wf.REG_INTEGPK), "slip_peak": await h.read(wf.REG_SLIPPK), "loss": await h.read(bench.REG_LOSS),
            "fail_bits": fail, "prbs_errors": await h.read(bench.REG_PRBS)}


@cocotb.test()
async def watch_stuck_thr(dut):
    """A threshold DAC stuck after DONE (ARGS slicer k at ARGS code, whatever the logic writes): the
    threshold watch (rtl/link_watch.sv: each data slicer's density of ones over WindowWords words,
    against the bounds of random PAM4) must flag it on the live data within two windows and 16 word
    clocks: ALARM's density bit, THRW's density bits naming slicer k alone, lol high, the sequencer
    out of DONE, LOSS's sticky bit and count 1; and the case is what it says (PRBS errors counted).
    On the RTL of 806bed2 (a worktree of that commit with this bench, run build/dev/old_watch of
    2026-12-23) it failed: A-middle stuck at 0 (case watch_stuck_mid0), lol 0, DONE and locked at
    each of the 1,056 word clocks watched, 9,005 PRBS errors; A-high stuck at 128 (case
    watch_stuck_high128), the same with 6,438 errors; ALARM, THRW and LOSS read 0."""
    c = Checks(ARGS.get("name", "watch_stuck_thr"))
    h, plant, tx, stuck = await _link_trained(c, dut, ARGS.get("tx_ppm", 0.0))
    await h.write(bench.REG_CTRL, bench.CTRL_PRBS_CLEAR)
    rows = LinkRows(h)
    h.on_word = rows
    k = ARGS.get("slicer", 1)
    stuck.set(k, ARGS.get("code", 0))
    bound = 2 * wf.WINDOW_WORDS + 16
    await h.run(ARGS.get("watch_words", 2 * bound),
                until=lambda hh: rows.first_out is not None and rows.first_lol is not None)
    h.on_word = None
    regs = await _link_registers(h)
    c.figures.update({"slicer": k, "code": ARGS.get("code", 0), "words_watched": rows.rows[-1]["word"],
                      "lol_rise_word": None if rows.first_lol is None else rows.first_lol["word"],
                      "left_done_word": None if rows.first_out is None else rows.first_out["word"],
                      "lol_seen": sorted({r["lol"] for r in rows.rows}), **regs})
    c.check("the case is what it says: the stuck DAC made PRBS errors", regs["prbs_errors"] > 0,
            errors=regs["prbs_errors"])
    c.check(f"lol high and the sequencer out of DONE within two windows plus 16 word clocks ({bound})",
            rows.first_lol is not None and rows.first_out is not None and rows.first_lol["word"] <= bound
            and rows.first_out["word"] <= bound, lol=rows.first_lol, out=rows.first_out, bound=bound)
    c.check("ALARM's density bit set", bool(regs["alarm"] & wf.A_DENSITY), alarm=regs["alarm"])
    c.check("THRW's density bits name the stuck slicer alone", (regs["thrw"] & 0xFF) == (1 << k),
            thrw=regs["thrw"], slicer=k)
    c.check("LOSS: the sticky bit set, one loss counted", regs["loss"] == 0x0101, loss=regs["loss"])
    await h.write(wf.REG_ALARM, 0xFFFF)
    after = await h.read(wf.REG_ALARM)
    thrw_after = await h.read(wf.REG_THRW)
    c.figures.update({"alarm_after_clear": after, "thrw_after_clear": thrw_after})
    c.check("ALARM and THRW cleared by writing 1s to ALARM", after == 0 and thrw_after == 0,
            alarm=after, thrw=thrw_after)
    c.finish()


@cocotb.test()
async def watch_beat(dut):
    """The transmitter stepped after DONE beyond the CDR's reach (ARGS beat_ppm from the reference,
    +1500: the integral's clamp is 976 ppm), the PLL locked to the reference: the CDR slips. The
    link watch must flag it within ARGS flag_bound words of the step: ALARM's beat or lock bit, lol
    high, the sequencer out of DONE, LOSS's sticky bit and count 1; the reference's watch (the
    oscillator against the reference) raises nothing (ALARM's watch bit 0: it is the CDR's beat, not
    the ring's), and the PLL stays locked (the plant's lock flag at the flag).
    On the RTL of 806bed2 (a worktree of that commit with this bench, run build/dev/old_watch of
    2026-12-23) it failed: lol 0, DONE and locked at each of the 4,160 word clocks watched, the PLL
    locked at each, 20,261 PRBS errors; the CDR's integral rose from 16 to 1,104 LSB (1,200 at most)
    and its lock flag stayed high; ALARM and LOSS read 0."""
    c = Checks("watch_beat")
    h, plant, tx, stuck = await _link_trained(c, dut, ARGS.get("tx_ppm", 0.0))
    await h.write(bench.REG_CTRL, bench.CTRL_PRBS_CLEAR)
    rows = LinkRows(h)
    h.on_word = rows
    tx.set_ppm(wf.tx_ppm_for(ARGS.get("beat_ppm", 1500.0), h.ppm))
    bound = ARGS.get("flag_bound", 4096)
    await h.run(ARGS.get("watch_words", bound + 64),
                until=lambda hh: rows.first_out is not None and rows.first_lol is not None)
    h.on_word = None
    last = rows.rows[-1]
    regs = await _link_registers(h)
    integs = [r["integ"] for r in rows.rows if r["integ"] is not None]
    c.figures.update({"words_watched": last["word"],
                      "lol_rise_word": None if rows.first_lol is None else rows.first_lol["word"],
                      "left_done_word": None if rows.first_out is None else rows.first_out["word"],
                      "integ_min_max": [min(integs), max(integs)] if integs else None,
                      "integ_every_256": [r["integ"] for r in rows.rows[::256]],
                      "pll_locked_words": sum(r["pll_locked"] for r in rows.rows), **regs})
    c.check("the case is what it says: the beat made PRBS errors", regs["prbs_errors"] > 0, errors=regs["prbs_errors"])
    c.check("the PLL locked at the flag (or the end)", last["pll_locked"], last=last)
    c.check(f"lol high and the sequencer out of DONE within {bound} word clocks of the step",
            rows.first_lol is not None and rows.first_out is not None and rows.first_lol["word"] <= bound
            and rows.first_out["word"] <= bound, lol=rows.first_lol, out=rows.first_out)
    c.check("ALARM's slip, beat or lock bit set, its watch bit not",
            bool(regs["alarm"] & (wf.A_SLIP | wf.A_BEAT | wf.A_LOCK))
            and not regs["alarm"] & wf.A_WATCH, alarm=regs["alarm"])
    c.check("LOSS: the sticky bit set, one loss counted", regs["loss"] == 0x0101, loss=regs["loss"])
    c.finish()


@cocotb.test()
async def watch_freq_step(dut):
    """An in-specification frequency step after DONE: the transmitter stepped from ARGS tx_ppm (+100)
    to ARGS step_ppm (-100) from the reference, then ARGS watch_words watched. Nothing may be
    flagged: lol low and locked high at every word, still DONE, ALARM 0, LOSS 0, 0 PRBS errors
    over the step; the case is what it says (the CDR's lock flag, STATUS[3], dropped while the
    integral slewed) and INTEGPK, the largest |integral| since DONE, stays below the beat alarm's.
    On the RTL of 806bed2 (a worktree of that commit with this bench, run build/dev/old_watch of
    2026-12-23) it failed: lol high and locked low for 768 word clocks (the CDR's lock flag's drop),
    then low again, still DONE, 0 PRBS errors, no fail bit and LOSS 0.
    With ARGS ramp_words > 0 (case watch_freq_ramp) the same change comes as a ramp over that many
    word clocks, a new transmitter offset each word clock; the same checks hold, but for the
    case's own: the CDR's integral followed the ramp (its lock flag need not drop). That case
    passed on the RTL of 806bed2 too (no alarm there either), so it guards the link watch's alarms
    against a slow in-specification change; it was not seen failing."""
    c = Checks(ARGS.get("name", "watch_freq_step"))
    from_ppm, to_ppm = ARGS.get("tx_ppm", 100.0), ARGS.get("step_ppm", -100.0)
    h, plant, tx, stuck = await _link_trained(c, dut, from_ppm)
    await h.write(bench.REG_CTRL, bench.CTRL_PRBS_CLEAR)
    rows = LinkRows(h)
    ramp_words = ARGS.get("ramp_words", 0)
    if ramp_words > 0:
        # the ramp: the transmitter moved linearly from from_ppm to to_ppm (from the reference) over
        # ramp_words word clocks, a new offset each word clock, then held
        w0 = h.words

        def on_word(hh):
            k = min(1.0, (hh.words - w0) / ramp_words)
            tx.set_ppm(wf.tx_ppm_for(from_ppm + k * (to_ppm - from_ppm), hh.ppm))
            rows(hh)
        h.on_word = on_word
    else:
        h.on_word = rows
        tx.set_ppm(wf.tx_ppm_for(to_ppm, h.ppm))
    await h.run(ARGS.get("watch_words", 3000))
    h.on_word = None
    st = bench.status_fields(h.status)
    regs = await _link_registers(h)
    lol_words = sum(r["lol"] != "0" for r in rows.rows)
    unlocked_words = sum(not r["locked"] for r in rows.rows)
    cdr_unlocked = sum(not r["cdr_locked"] for r in rows.rows)
    integs = [r["integ"] for r in rows.rows if r["integ"] is not None]
    c.figures.update({"words_watched": len(rows.rows), "lol_words": lol_words, "unlocked_words": unlocked_words,
                      "cdr_lock_flag_low_words": cdr_unlocked, "state": bench.STATE_NAMES[st["state"]],
                      "integ_min_max": [min(integs), max(integs)] if integs else None, **regs})
    if ramp_words > 0:
        # a ramp slow enough for the CDR's integral to follow need not drop its lock flag: the case
        # is what it says when the integral moved across the change (ARGS integ_lsb_per_100ppm,
        # cdr_vote.sv's integral per 100 ppm of transmitter offset, 839 LSB)
        span = (ARGS.get("integ_lsb_per_100ppm", 839) * abs(to_ppm - from_ppm) / 100.0)
        c.check("the case is what it says: the CDR's integral followed the ramp over at least three quarters of "
                "the change's integral", bool(integs) and max(integs) - min(integs) >= 0.75 * span,
                integ_min_max=[min(integs), max(integs)] if integs else None, span_lsb=span)
    else:
        c.check("the case is what it says: the CDR's lock flag dropped while the integral slewed, and came back",
                cdr_unlocked > 0 and rows.rows[-1]["cdr_locked"], low_words=cdr_unlocked)
    c.check("lol low and locked high at every word", lol_words == 0 and unlocked_words == 0,
            lol_words=lol_words, unlocked_words=unlocked_words)
    c.check("still DONE, ALARM 0, LOSS 0, 0 PRBS errors over the step",
            st["state"] == bench.S_DONE and regs["alarm"] == 0 and regs["loss"] == 0 and regs["prbs_errors"] == 0,
            state=st["state"], **regs)
    c.check("INTEGPK below the beat alarm's integral (rtl/link_watch.sv IntegBeatLsb, 4096)",
            0 < regs["integ_peak"] < ARGS.get("integ_beat_lsb", 4096), integ_peak=regs["integ_peak"])
    c.finish()


def _equal_boost_blocks(blocks):
    """The record with its four boost codes' pulses all the top level's (four equal eyes)."""
    import copy  # noqa: PLC0415
    b = copy.deepcopy(blocks)
    fe = b["front_end"]
    keys = ("t0_s", "pulse_v", "dc_v", "fit_rms_v", "compress_per_v2")
    fe["boosts"] = [{"boost_code": k, **{key: copy.deepcopy(fe[key]) for key in keys if key in fe}}
                    for k in range(4) if k != fe["boost_code"]]
    return b


@cocotb.test()
async def boost_equal_eyes(dut):
    """The boost search on four equal eyes (ARGS' record with every boost code's pulse the top
    level's): the scores differ by the scan's noise alone, and the tie rule (train_seq.sv
    BoostWinSteps) must keep the lowest code, 0. Checks: DONE and locked, BOOST 0.
    On the RTL of 806bed2 (a worktree of that commit with this bench, run build/dev/old_watch2 of
    2026-12-23) it failed with the seed of ARGS (equal_eyes_5): code 3 chosen on scores 24, 25, 25,
    26 (a strict >: a one-step lead of the scan's noise wins); seeds equal_eyes_3 and _4 chose code 1
    (25, 26, 25, 25 and 25, 26, 26, 25), model_default, equal_eyes_1, _2 and _6 code 0 (run
    build/dev/old_watch, build/dev/old_eyes, build/dev/old_watch2)."""
    c = Checks("boost_equal_eyes")
    ppm = ARGS.get("ppm", 100.0)
    blocks = _equal_boost_blocks(truth.blocks_for(PLANT_KIND, os.environ.get("LOGIC_BLOCKS")))
    kw = truth.plant_kwargs(PLANT_KIND, blocks)
    plant = bench.make_plant(PLANT_KIND, blocks, ppm, ARGS.get("seed", "model_default"), **kw)
    h = await start(dut, plant, ppm)
    st, words = await train(h, 31, ARGS.get("max_words", 100000), blocks=blocks, boost_search=True)
    code = (await h.read(bench.REG_BOOST)) & 3
    scores = await h.read_pairs(bench.REG_SCORE01, 2)
    c.figures.update({"boost_code": code, "boost_scores": scores, "lock_word_clocks": words})
    c.check("training locked", st["state"] == bench.S_DONE and st["locked"], **st)
    c.check("four equal eyes: the lowest code, 0", code == 0, code=code, scores=scores)
    c.finish()


# ----------------------------------------------------------------------------- the eye monitor
EYE_TOL = 0.20               # the monitor's reading of each eye within 20 % of the plant's opening


def _monitor_plant(case_args):
    """The case's model plant (plant_for's, seeded slicer offsets) with the eye monitor's seeded offset
    (truth.seeded_monitor_offset_v); the stub plant has no monitor."""
    plant, blocks, ppm = plant_for(case_args)
    if PLANT_KIND == "model":
        plant.monitor_offset_v = truth.seeded_monitor_offset_v()
    return plant, blocks, ppm


def _scan_words(window_words):
    """Word clocks of one whole scan: 3 eyes x 2 directions x DistBits trials x (settle + window)."""
    return 3 * 2 * bench.EYE_DIST_BITS * (bench.EYE_SETTLE_WORDS + window_words)


async def _eye_scan(h, scans_more, window_words, phases, also=None):
    """Run until EYESTAT's count of whole scans has grown by scans_more (read every 64 words), each
    word's sampling phase into phases (and also(h) called, when given); at most scans_more whole
    scans and 256 words more. Returns EYESTAT's fields at the start and at the end, and the words run."""
    first = bench.eyestat_fields(await h.read(bench.REG_EYESTAT))
    w0 = h.words

    def each(hh):
        phases.append(truth.sampling_phase_s(hh.plant))
        if also is not None:
            also(hh)
    h.on_word = each
    budget = scans_more * _scan_words(window_words) + 256
    st = first
    while h.words - w0 < budget:
        await h.run(64)
        st = bench.eyestat_fields(await h.read(bench.REG_EYESTAT))
        if st["scans"] >= first["scans"] + scans_more:
            break
    h.on_word = None
    return first, st, h.words - w0


async def _eye_readings(h):
    """EYE0..EYE2, EDGE0..EDGE2 ((up, down) each) and EYEMIN ((least, its eye))."""
    eyes = [(await h.read(bench.REG_EYE0 + k)) & 0xFF for k in range(3)]
    edges = [await h.read(bench.REG_EDGE0 + k) for k in range(3)]
    emin = await h.read(bench.REG_EYEMIN)
    return eyes, [(e >> 8, e & 0xFF) for e in edges], (emin & 0xFF, (emin >> 8) & 3)


def _eye_expect(h, plant, blocks, thr, phases, window_words=32, count=4, noise_vrms=None):
    """The plant's own openings (truth.eye_openings_expect) at the mean sampling phase of the scan and
    the boost code played."""
    return truth.eye_openings_expect(plant, blocks, thr, count, window_words,
                                     shift_s=truth.mean_phase_shift_s(plant, phases),
                                     boost_code=h.bst if h.plant_boosts else None, noise_vrms=noise_vrms)


@cocotb.test()
async def eye_monitor(dut):
    """The live eye monitor after DONE (rtl/eye_monitor.sv): from its reset settings (enabled, a window
    of 32 words, an edge at 4 disagreements, a flag below 20 codes) it scans phase A's three inner
    eyes by itself once training is DONE. Each eye's reading (EYE0..EYE2, up + down + 1 codes) must lie
    within 20 % of the plant's own opening at the same criterion (tb/truth.py eye_openings_expect: the
    expected count of a window from the plant's sampled levels at the scan's mean sampling phase, its
    noise, the data slicer's and the monitor's offsets), while the data are undisturbed: 0 PRBS
    errors from the scan's start to its end, the data thresholds unchanged, lol low. No eye flagged
    (each reading at or above 20 codes), EYEMIN the least, and mon_code only at codes within 63 of a
    data threshold of phase A (the distances under trial) or at 128 (idle)."""
    c = Checks(ARGS.get("name", "eye_monitor"))
    plant, blocks, ppm = _monitor_plant(ARGS)
    h = await start(dut, plant, ppm)
    st, words = await train(h, 31, ARGS.get("max_words", 60000), blocks=blocks)
    c.check("training locked", st["state"] == bench.S_DONE and st["locked"], **st)
    c.figures["train_word_clocks"] = words
    thr = await h.read_pairs(bench.REG_THR0, 4)
    thr_port = list(h.ctl[2])
    await h.write(bench.REG_CTRL, bench.CTRL_PRBS_CLEAR)
    codes = set()
    phases = []

    def seen(hh):
        if hh.mon_code is not None:
            codes.add(hh.mon_code)
    first, last, scan_words = await _eye_scan(h, ARGS.get("scans", 1), 32, phases, also=seen)
    errors = await h.read(bench.REG_PRBS)
    eyes, edges, emin = await _eye_readings(h)
    cfg = await h.read(bench.REG_EYECFG)
    exp = _eye_expect(h, plant, blocks, thr, phases)
    lol = str(dut.lol.value)
    c.figures.update({"eye_readings_codes": eyes, "eye_edges_up_down": edges, "eye_min": emin,
                      "eye_expected": exp, "eyestat_first": first, "eyestat_last": last,
                      "scan_word_clocks": scan_words, "prbs_errors_over_scan": errors, "eyecfg": cfg,
                      "thr_code": thr, "boost_code": h.bst,
                      "eye_readings_mv": [round(e * blocks["slicer"]["thr_v_per_code"] * 1e3, 2) for e in eyes],
                      "reading_over_expected": [e / x["opening_codes"] if x["opening_codes"] > 0 else None
                                                for e, x in zip(eyes, exp)]})
    c.check("EYECFG reads its reset settings (enabled, 32 words, 4 disagreements, flag below 20)",
            cfg == bench.EYECFG_RESET, cfg=cfg)
    c.check("a whole scan of the three eyes finished", last["scans"] >= first["scans"] + ARGS.get("scans", 1)
            and last["valid"] == 1, first=first, last=last)
    for k in range(3):
        x = exp[k]["opening_codes"]
        c.check(f"eye {k}: the monitor's reading within 20 % of the plant's opening",
                x > 0 and abs(eyes[k] - x) <= EYE_TOL * x, reading=eyes[k], expected=x, edges=edges[k])
    c.check("EDGE: up + down + 1 = the reading, each eye", all(u + d + 1 == e for (u, d), e in zip(edges, eyes)),
            edges=edges, eyes=eyes)
    c.check("EYEMIN: the least reading and its eye", emin[0] == min(eyes) and eyes[emin[1]] == emin[0], emin=emin)
    c.check("no eye flagged (each reading at or above 20 codes), the sticky bit clear",
            last["flags"] == 0 and last["low_sticky"] == 0, last=last)
    c.check("the data undisturbed: 0 PRBS errors over the scan, the data thresholds unchanged, lol low",
            errors == 0 and list(h.ctl[2]) == thr_port and lol == "0", errors=errors, lol=lol)
    lo_hi = [(thr[k] - 63, thr[k] + 63) for k in range(3)]
    c.check("mon_code visited codes only within 63 of a data threshold of phase A (and 128 when idle)",
            bool(codes) and all(m == 128 or any(a <= m <= b for a, b in lo_hi) for m in codes),
            codes=sorted(codes))
    c.finish()


@cocotb.test()
async def watchl_after_done(dut):
    """WATCHL, the watch's long count less 4096, reads 0 until the first long window (32,768
    reference cycles) after DONE: read through the port at every word clock from DONE to ARGS
    read_words (past the first short window's acknowledge, which copies the held long count);
    every value defined (no X) and 0; the link watch's registers (ALARM, THRW, INTEGPK's bits
    above the integral's, SLIPPK) defined too.
    On the RTL of 806bed2 (a worktree of that commit with this bench, run build/dev/old_watch2 of
    2026-12-23) it failed: WATCHL read X from the first short window's acknowledge on (0 before)."""
    c = Checks("watchl_after_done")
    plant, blocks, ppm = plant_for(ARGS)
    h = await start(dut, plant, ppm)
    st, words = await train(h, 31, ARGS.get("max_words", 60000), blocks=blocks)
    c.check("training locks", st["state"] == bench.S_DONE and st["locked"], **st)
    h._addr(bench.REG_WATCHL)
    seen = []

    def read_port(hh):
        seen.append(str(hh.dut.reg_rdata.value))
    h.on_word = read_port
    await h.run(ARGS.get("read_words", 2600))
    h.on_word = None
    h._addr(bench.REG_STATUS)
    values = sorted(set(seen[2:]))
    others = {}
    for name, addr in (("alarm", wf.REG_ALARM), ("thrw", wf.REG_THRW), ("slip_peak", wf.REG_SLIPPK)):
        h._addr(addr)
        await h.run(2)
        others[name] = str(h.dut.reg_rdata.value)
    h._addr(bench.REG_STATUS)
    c.figures.update({"watchl_values_seen": values, "words_read": len(seen), "link_registers": others})
    c.check("WATCHL read 0 at every word clock from DONE (defined, no X)", values == ["0" * 16], values=values)
    c.check("ALARM, THRW and SLIPPK defined", all(set(v) <= {"0", "1"} for v in others.values()), **others)
    c.finish()


@cocotb.test()
async def eye_noise_rise(dut):
    """A noise rise after DONE, seen by the eye monitor: on the example blocks the plant's noise
    raised from 1 to ARGS noise_mv (30) mV rms once a first scan at 1 mV has read the three eyes
    (each within 20 % of the plant's opening, none flagged). Two writes of EYECFG then set its flag
    threshold a quarter below the least first reading (the link's own eyes as the reference: the
    reset's 20 codes, the specification's least eye of 40 mV, lies below what 30 mV of noise leaves)
    with the enable at 0 and back at 1, which starts a fresh scan under the new noise: every reading
    smaller than before, each eye flagged, EYESTAT's sticky bit set and cleared by a write,
    and the readings within 20 % (or 2 codes) of the plant's opening at the new noise. The case is
    what it says: the noise made PRBS errors.
    On the RTL of 806bed2 (run build/dev/eyem_old, 2026-12-23, this bench with a tb_top without the
    monitor's ports) it failed: nothing flagged. Training ended DONE and locked after 13,034 word
    clocks; EYECFG, EYESTAT and EYE0..EYE2 read 0 before and after the rise (no such registers, no
    scan, no flag, no sticky bit), while the 30 mV of noise made 423 PRBS errors in the 1,716 word
    clocks watched, the sequencer still DONE and lol 0."""
    c = Checks("eye_noise_rise")
    plant, blocks, ppm = _monitor_plant(ARGS)
    h = await start(dut, plant, ppm)
    st, words = await train(h, 31, ARGS.get("max_words", 60000), blocks=blocks)
    c.check("training locked", st["state"] == bench.S_DONE and st["locked"], **st)
    c.figures["train_word_clocks"] = words
    thr = await h.read_pairs(bench.REG_THR0, 4)
    await h.write(bench.REG_CTRL, bench.CTRL_PRBS_CLEAR)
    phases1 = []
    first1, last1, w1 = await _eye_scan(h, 1, 32, phases1)
    errors1 = await h.read(bench.REG_PRBS)
    eyes1, edges1, _ = await _eye_readings(h)
    exp1 = _eye_expect(h, plant, blocks, thr, phases1)
    noise_v = ARGS.get("noise_mv", 30.0) * 1e-3
    plant.set_noise_vrms(noise_v)
    flag = (3 * min(eyes1)) // 4            # the flag threshold: a quarter below the least first reading
    await h.write(bench.REG_EYECFG, bench.eyecfg(enable=0, flag_codes=flag))
    await h.write(bench.REG_EYECFG, bench.eyecfg(enable=1, flag_codes=flag))
    await h.write(bench.REG_CTRL, bench.CTRL_PRBS_CLEAR)
    phases2 = []
    first2, last2, w2 = await _eye_scan(h, 1, 32, phases2)
    errors2 = await h.read(bench.REG_PRBS)
    eyes2, edges2, emin2 = await _eye_readings(h)
    exp2 = _eye_expect(h, plant, blocks, thr, phases2)
    await h.write(bench.REG_EYESTAT, 0x80)
    cleared = bench.eyestat_fields(await h.read(bench.REG_EYESTAT))
    st2 = bench.status_fields(h.status)
    c.figures.update({"noise_before_mv": blocks["front_end"]["noise_vrms"] * 1e3, "noise_after_mv": noise_v * 1e3,
                      "flag_threshold_codes": flag,
                      "eye_readings_before_codes": eyes1, "eye_edges_before": edges1, "eye_expected_before": exp1,
                      "eye_readings_after_codes": eyes2, "eye_edges_after": edges2, "eye_expected_after": exp2,
                      "eye_min_after": emin2, "eyestat_before": last1, "eyestat_after": last2,
                      "eyestat_after_clear": cleared, "scan_word_clocks": [w1, w2],
                      "prbs_errors_scan_before": errors1, "prbs_errors_scan_after": errors2,
                      "state_after": bench.STATE_NAMES[st2["state"]], "lol_after": str(dut.lol.value)})
    for k in range(3):
        x = exp1[k]["opening_codes"]
        c.check(f"before the rise, eye {k}: the reading within 20 % of the plant's opening",
                x > 0 and abs(eyes1[k] - x) <= EYE_TOL * x, reading=eyes1[k], expected=x)
    c.check("before the rise: a whole scan, no eye flagged, 0 PRBS errors",
            last1["scans"] >= 1 and last1["flags"] == 0 and last1["low_sticky"] == 0 and errors1 == 0,
            eyestat=last1, errors=errors1)
    c.check("the case is what it says: the noise made PRBS errors", errors2 > 0, errors=errors2)
    c.check("after the rise: a fresh whole scan finished", last2["scans"] >= first2["scans"] + 1, first=first2,
            last=last2)
    c.check("after the rise: every eye's reading smaller than before",
            all(b < a for a, b in zip(eyes1, eyes2)), before=eyes1, after=eyes2)
    c.check("after the rise: every eye flagged below EYECFG's threshold, the sticky bit set, EYEMIN below it",
            last2["flags"] == 7 and last2["low_sticky"] == 1 and emin2[0] < flag, eyestat=last2, emin=emin2, flag=flag)
    for k in range(3):
        x = exp2[k]["opening_codes"]
        c.check(f"after the rise, eye {k}: the reading within 20 % (or 2 codes) of the plant's opening at the new "
                f"noise", abs(eyes2[k] - x) <= max(EYE_TOL * x, 2.0), reading=eyes2[k], expected=x)
    c.check("EYESTAT's sticky bit cleared by a write of bit 7", cleared["low_sticky"] == 0, eyestat=cleared)
    c.finish()
