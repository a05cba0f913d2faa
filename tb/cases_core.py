"""The logic bench's cases of each function of the logic: the word, the registers, the PRBS, the band
search, the offset trim, the CDR against the model, a whole training, the margin scan, the reset.
"""


import cocotb
from cocotb.triggers import Timer

from tb import bench
from tb.bench import Harness
from tb import truth
from tb.logic_harness import ARGS, Checks, need_four_state, plant_for, start, train, _signed, _link_quiet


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
    # the boost override's bits read back; BOOST reads the port bst_code (2 from reset),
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
    # the vote bias in force (0 with CFG's boost override) and the window's crossing flag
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
    need_four_state("reset_outputs")        # X and Z: Icarus only (tb/run_logic.py ICARUS_CASES)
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
