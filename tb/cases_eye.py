"""The logic bench's cases of the eye monitor (rtl/eye_monitor.sv).
"""

import cocotb

from tb import bench
from tb import truth
from tb import watch_faults as wf
from tb.logic_harness import ARGS, FIX_BOOST, PLANT_KIND, Checks, need_four_state, plant_for, start, train, _link_registers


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
    need_four_state("watchl_after_done")    # X: Icarus only (tb/run_logic.py ICARUS_CASES)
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


# ----------------------------------------------------------------------------- the eye monitor's alarm
# An eye's reading against the eye's own reference (rtl/eye_monitor.sv [R]: its first reading since
# the training or the enable): a reading below 13/16 of it raises ALARM's eye bit and takes the
# sequencer out of DONE (rtl/link_watch.sv). Each fault case was first run on the RTL of
# ad6d50f (its rtl/ with this bench); what it saw there is in the test's docstring.

def scan_word_clocks(window_words):
    """Word clocks of one whole scan as the RTL runs it: 3 eyes x 2 directions x DistBits trials, each
    SettleWords of settle, the window and its decision's word clock (rtl/eye_monitor.sv)."""
    return 3 * 2 * bench.EYE_DIST_BITS * (bench.EYE_SETTLE_WORDS + window_words + 1)


def eye_drop_bound_words(window_words=32):
    """The eye alarm's latency bound after a fault: the eye's reading that holds no word from before
    it may start a scan later, so two whole scans, then the alarm's and the trip's registers (2) and
    the port's 16 word clocks."""
    return 2 * scan_word_clocks(window_words) + 2 + 16


@cocotb.test()
async def eye_drop_alarm(dut):
    """A noise rise after DONE that closes phase A's eyes with no level's worth of density: the front
    end's noise raised from the blocks' (1 mV rms on the example blocks) to ARGS noise_mv (20 or 30 mV
    rms). First the case is what it says: with EYECFG's enable at 0 (no scan, no reference) the
    noise runs ARGS error_words (6000) word clocks and makes PRBS errors. Then the noise goes back,
    the enable returns to 1 and a first whole scan reads the eyes' references (no alarm); the noise
    rises again, and the link watch must flag it within eye_drop_bound_words: ALARM's eye bit
    (bit 7), lol high and the sequencer out of DONE, FAIL2's link watch bit (fail bit 12), LOSS's
    sticky bit and count 1.
    On the RTL of ad6d50f (its rtl/ with this bench, run build/dev/logic/old_ad6d50f of 2026-12-23)
    it failed: lol 0 and DONE at each of the 3,034 word clocks watched after the second rise, ALARM,
    FAIL2 and LOSS 0; at 20 mV (case eye_drop_noise20) 23 PRBS errors in the 6,000 word clocks with
    the monitor off and 20 after the rise, the readings 47 / 52 / 51 against the references 64 /
    65 / 65; at 30 mV (eye_drop_noise30) 1,672 and 778 errors, the readings 29 / 36 / 39."""
    from tb.cases_watch import LinkRows  # noqa: PLC0415  (the link watch's per-word rows)
    c = Checks(ARGS.get("name", "eye_drop_alarm"))
    plant, blocks, ppm = _monitor_plant(ARGS)
    h = await start(dut, plant, ppm)
    st, words = await train(h, 31, ARGS.get("max_words", 60000), blocks=blocks)
    c.check("training locked", st["state"] == bench.S_DONE and st["locked"], **st)
    c.figures["train_word_clocks"] = words
    noise0_v, noise_v = blocks["front_end"]["noise_vrms"], ARGS["noise_mv"] * 1e-3
    # the fault's own errors, the monitor off
    await h.write(bench.REG_EYECFG, bench.eyecfg(enable=0))
    plant.set_noise_vrms(noise_v)
    await h.write(bench.REG_CTRL, bench.CTRL_PRBS_CLEAR)
    error_words = ARGS.get("error_words", 6000)
    await h.run(error_words)
    errors_off = await h.read(bench.REG_PRBS)
    st_off = bench.status_fields(await h.read(bench.REG_STATUS))
    alarm_off = await h.read(wf.REG_ALARM)
    c.figures.update({"noise_before_mv": noise0_v * 1e3, "noise_after_mv": noise_v * 1e3, "error_words": error_words,
                      "prbs_errors_monitor_off": errors_off, "state_monitor_off": bench.STATE_NAMES[st_off["state"]],
                      "alarm_monitor_off": alarm_off})
    c.check(f"the case is what it says: the noise made PRBS errors over {error_words} word clocks (the monitor off)",
            errors_off > 0, errors=errors_off)
    # the references: the noise back, the monitor on, a first whole scan
    plant.set_noise_vrms(noise0_v)
    await h.write(bench.REG_EYECFG, bench.eyecfg(enable=1))
    first, ref_scan, _ = await _eye_scan(h, 1, 32, [])
    eyes_ref, edges_ref, _ = await _eye_readings(h)
    st_ref = bench.status_fields(h.status)
    alarm_ref = await h.read(wf.REG_ALARM)
    c.check("with the noise back: a first whole scan (the references) in DONE, no alarm",
            ref_scan["scans"] >= first["scans"] + 1 and st_ref["state"] == bench.S_DONE and alarm_ref == 0
            and st_off["state"] == bench.S_DONE and alarm_off == 0,
            first=first, last=ref_scan, alarm=alarm_ref, alarm_monitor_off=alarm_off)
    # the rise, watched
    await h.write(bench.REG_CTRL, bench.CTRL_PRBS_CLEAR)
    rows = LinkRows(h)
    h.on_word = rows
    plant.set_noise_vrms(noise_v)
    bound = eye_drop_bound_words(32)
    await h.run(ARGS.get("watch_words", bound + 64),
                until=lambda hh: rows.first_out is not None and rows.first_lol is not None)
    h.on_word = None
    regs = await _link_registers(h)
    eyes, edges, _ = await _eye_readings(h)
    c.figures.update({"flag_bound_words": bound, "words_watched": rows.rows[-1]["word"],
                      "lol_rise_word": None if rows.first_lol is None else rows.first_lol["word"],
                      "left_done_word": None if rows.first_out is None else rows.first_out["word"],
                      "eye_readings_ref_codes": eyes_ref, "eye_edges_ref": edges_ref,
                      "eye_readings_end_codes": eyes, "eye_edges_end": edges, **regs})
    c.check(f"lol high and the sequencer out of DONE within {bound} word clocks of the rise",
            rows.first_lol is not None and rows.first_out is not None and rows.first_lol["word"] <= bound
            and rows.first_out["word"] <= bound, lol=rows.first_lol, out=rows.first_out)
    c.check("ALARM's eye bit set", bool(regs["alarm"] & wf.A_EYE), alarm=regs["alarm"])
    c.check("FAIL2's link watch bit (fail bit 12) names the alarm", bool(regs["fail_bits"] & bench.F_LINK_ALARM),
            fail_bits=regs["fail_bits"])
    c.check("LOSS: the sticky bit set, one loss counted", regs["loss"] == 0x0101, loss=regs["loss"])
    c.finish()


@cocotb.test()
async def eye_alarm_quiet(dut):
    """The eye monitor's alarm on a healthy link (the case's blocks: each corner's measured record and
    the longest host channel's): ARGS scans (3) whole scans after DONE, the first the eyes'
    references, the later ones judged against them: ALARM 0, still DONE, lol 0. It guards the alarm
    against the readings' own spread; on the RTL of ad6d50f, which has no such alarm, it passed too
    (run build/dev/logic/old_ad6d50f of 2026-12-23), so it was not seen failing first."""
    c = Checks(ARGS.get("name", "eye_alarm_quiet"))
    plant, blocks, ppm = _monitor_plant(ARGS)
    h = await start(dut, plant, ppm)
    st, words = await train(h, 31, ARGS.get("max_words", 60000), blocks=blocks)
    c.check("training locked", st["state"] == bench.S_DONE and st["locked"], **st)
    c.figures["train_word_clocks"] = words
    readings = []

    async def one_scan():
        phases = []
        f, last, w = await _eye_scan(h, 1, 32, phases)
        eyes, edges, _ = await _eye_readings(h)
        readings.append({"eyes": eyes, "edges": edges, "scans": last["scans"], "words": w})
        return f, last
    await h.write(bench.REG_CTRL, bench.CTRL_PRBS_CLEAR)
    first = None
    for _ in range(ARGS.get("scans", 3)):
        f, last = await one_scan()
        first = first or f
    st = bench.status_fields(h.status)
    regs = await _link_registers(h)
    c.figures.update({"scans": readings, **regs})
    c.check(f"{ARGS.get('scans', 3)} whole scans finished", last["scans"] >= first["scans"] + ARGS.get("scans", 3),
            first=first, last=last)
    c.check("no alarm: ALARM 0, still DONE, lol 0, 0 PRBS errors over the scans",
            regs["alarm"] == 0 and st["state"] == bench.S_DONE and str(dut.lol.value) == "0"
            and regs["prbs_errors"] == 0, state=st["state"], **regs)
    c.finish()


@cocotb.test()
async def eye_valid_new_training(dut):
    """EYESTAT's valid bit (a whole scan done) belongs to the training it scanned: after a whole scan
    in DONE (valid 1), a new training (CTRL's train bit) clears it at its start; it reads 0 at every
    read through the training and at its DONE, and 1 again after the new DONE's first whole scan.
    On the RTL of ad6d50f (its rtl/ with this bench, run build/dev/logic/old_ad6d50f of 2026-12-23)
    it failed: valid read 1 at each of the 196 reads through the new training (from its band
    search on) and at its DONE, before the new DONE's first scan."""
    c = Checks("eye_valid_new_training")
    plant, blocks, ppm = _monitor_plant(ARGS)
    h = await start(dut, plant, ppm)
    st, words = await train(h, 31, ARGS.get("max_words", 60000), blocks=blocks)
    c.check("training locked", st["state"] == bench.S_DONE and st["locked"], **st)
    _, scan1, _ = await _eye_scan(h, 1, 32, [])
    c.check("a whole scan in DONE: valid 1", scan1["valid"] == 1, eyestat=scan1)
    await h.write(bench.REG_CFG, 31 | FIX_BOOST)      # as train(): band_start 31, the boost fixed
    await h.write(bench.REG_CTRL, bench.CTRL_TRAIN)
    seen = []
    w0 = h.words
    while h.words - w0 < ARGS.get("max_words", 60000):
        await h.run(64)
        e = bench.eyestat_fields(await h.read(bench.REG_EYESTAT))
        s = bench.status_fields(await h.read(bench.REG_STATUS))
        seen.append({"word": h.words - w0, "valid": e["valid"], "state": bench.STATE_NAMES[s["state"]]})
        if s["state"] == bench.S_DONE and s["locked"] and h.words - w0 > 64:
            break
    st2 = bench.status_fields(h.status)
    c.check("the new training locked", st2["state"] == bench.S_DONE and st2["locked"], **st2)
    at_done = bench.eyestat_fields(await h.read(bench.REG_EYESTAT))
    _, scan2, _ = await _eye_scan(h, 1, 32, [])
    c.figures.update({"eyestat_first_scan": scan1, "reads_through_training": seen, "eyestat_at_done": at_done,
                      "eyestat_after_scan": scan2})
    c.check("valid 0 at every read from the new training's start to its DONE",
            bool(seen) and all(r["valid"] == 0 for r in seen) and at_done["valid"] == 0,
            valid_1_at=[r for r in seen if r["valid"]][:4], at_done=at_done)
    c.check("valid 1 after the new DONE's first whole scan", scan2["valid"] == 1, eyestat=scan2)
    c.finish()
