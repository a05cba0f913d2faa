"""The logic bench's cases of a loss of lock after DONE.
"""


import cocotb

from tb import bench
from tb import watch_faults as wf
from tb.logic_harness import ARGS, Checks, plant_for, start, FIX_BOOST, train, _signed


# A loss of lock after DONE. Each was first run on the RTL of 5b65615 (this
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
    lock detect dropped, so lol rose there through locked: too fast a pull to be the case of a pull beyond the PLL's reach.)"""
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
            (bool(fail2_at_flag & 0x8) and watch_alarm) or (not watch_alarm and bool(alarm_at_flag & wf.A_LINK)),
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
    With the link watch (rtl/link_watch.sv) the CDR's slips or the eyes' drop may flag it first: an
    alarm of ALARM[4:0] or ALARM[7] in place of the loss-of-lock bit.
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
            "watch (ALARM[4:0] or [7], rtl/link_watch.sv: it may see the CDR's slips or the eyes' drop first)",
            last["state"] == bench.S_FAILED and (bool(fail & bench.F_LOST_LOCK) or bool(alarm & wf.A_LINK)),
            last=last, fail=fail, alarm=alarm)
    c.check("LOSS: the sticky bit set, one loss counted", loss == 0x0101, loss=loss)
    c.finish()
