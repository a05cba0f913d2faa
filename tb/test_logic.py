"""The training job of tb/train.py's train_on_model (cocotb test train_job: not a case of the logic
bench), with the link watch's reading at the end of a hold (link_watch_reading), which bench model's
family trainings print.
"""

import cocotb

from tb import bench
from tb import watch_faults as wf
from tb.logic_harness import OUT, ARGS, plant_for, start, train, _signed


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
    # (else CFG's override fixes code 2, the training of a record before the boost search)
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
