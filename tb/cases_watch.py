"""The logic bench's cases of the link watch after DONE (rtl/link_watch.sv).
"""

import os

import cocotb

from tb import bench
from tb import truth
from tb import watch_faults as wf
from tb.logic_harness import ARGS, PLANT_KIND, Checks, plant_for, start, train, _signed, _link_registers


# Faults after DONE that only the data shows (rtl/link_watch.sv): each was first run on the RTL of
# 806bed2 (a worktree of that commit with this bench); what it saw there is in its docstring.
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


def beat_flag_bound_words():
    """The beat alarm's latency bound after a step of the transmitter beyond its integral, from the
    RTL's parameters: the integral moves at most KiLsb a vote (cdr_vote.sv, a vote DecimWords word
    clocks), so it needs at least IntegBeatLsb / KiLsb votes to reach the alarm (link_watch.sv);
    the bound is twice that slew (votes need not all lean one way) plus the alarm's two word clocks
    and the port's (16)."""
    slew_words = truth.rtl_param("link_watch", "IntegBeatLsb") / truth.rtl_param("cdr_vote", "KiLsb") \
        * truth.rtl_param("cdr_vote", "DecimWords")
    return int(2 * slew_words) + 2 + 16


@cocotb.test()
async def watch_step_flag(dut):
    """The transmitter stepped after DONE to ARGS step_ppm from the reference (+275 or -275 ppm:
    beyond the specification's +-100, within the CDR's reach, 976 ppm), the PLL locked to the
    reference: the CDR follows the step, with PRBS errors while its integral slews. The link watch
    must flag it within beat_flag_bound_words of the step (the beat alarm: the integral beyond
    IntegBeatLsb, 200 ppm): ALARM's beat, slip or lock bit, its watch bit not; lol high and the
    sequencer out of DONE; FAIL2's link watch bit (fail bit 12) set; LOSS's sticky bit and count 1.
    On the RTL of ad6d50f (its rtl/ with this bench, run build/dev/logic/old_ad6d50f of 2026-12-23)
    it failed: lol 0 and DONE at each of the 8,264 word clocks watched, ALARM, FAIL2 and LOSS 0,
    the CDR's integral at 2,368 / -2,368 LSB at most (below that RTL's beat alarm, 4096), 147 / 33
    PRBS errors (case watch_step_p275 / watch_step_m275)."""
    c = Checks(ARGS.get("name", "watch_step_flag"))
    h, plant, tx, stuck = await _link_trained(c, dut, ARGS.get("tx_ppm", 0.0))
    await h.write(bench.REG_CTRL, bench.CTRL_PRBS_CLEAR)
    rows = LinkRows(h)
    h.on_word = rows
    tx.set_ppm(wf.tx_ppm_for(ARGS["step_ppm"], h.ppm))
    bound = beat_flag_bound_words()
    await h.run(ARGS.get("watch_words", 4 * bound),
                until=lambda hh: rows.first_out is not None and rows.first_lol is not None)
    h.on_word = None
    last = rows.rows[-1]
    regs = await _link_registers(h)
    integs = [r["integ"] for r in rows.rows if r["integ"] is not None]
    c.figures.update({"words_watched": last["word"], "flag_bound_words": bound,
                      "lol_rise_word": None if rows.first_lol is None else rows.first_lol["word"],
                      "left_done_word": None if rows.first_out is None else rows.first_out["word"],
                      "integ_min_max": [min(integs), max(integs)] if integs else None,
                      "integ_every_64": [r["integ"] for r in rows.rows[::64]], **regs})
    c.check("the case is what it says: the step made PRBS errors", regs["prbs_errors"] > 0, errors=regs["prbs_errors"])
    c.check("the PLL locked at the flag (or the end)", last["pll_locked"], last=last)
    c.check(f"lol high and the sequencer out of DONE within {bound} word clocks of the step",
            rows.first_lol is not None and rows.first_out is not None and rows.first_lol["word"] <= bound
            and rows.first_out["word"] <= bound, lol=rows.first_lol, out=rows.first_out)
    c.check("ALARM's beat, slip or lock bit set, its watch bit not",
            bool(regs["alarm"] & (wf.A_SLIP | wf.A_BEAT | wf.A_LOCK))
            and not regs["alarm"] & wf.A_WATCH, alarm=regs["alarm"])
    c.check("FAIL2's link watch bit (fail bit 12) names the alarm", bool(regs["fail_bits"] & bench.F_LINK_ALARM),
            fail_bits=regs["fail_bits"])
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
    beat_lsb = truth.rtl_param("link_watch", "IntegBeatLsb")
    c.check(f"INTEGPK below the beat alarm's integral (rtl/link_watch.sv IntegBeatLsb, {beat_lsb})",
            0 < regs["integ_peak"] < beat_lsb, integ_peak=regs["integ_peak"])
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
    BoostWinSteps, the default code measured first) must keep the default code, 2. Checks: DONE and locked, BOOST 2.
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
    c.check("four equal eyes: the default code", code == truth.boost_default_code(), code=code, scores=scores)
    c.finish()
