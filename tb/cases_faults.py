"""The logic bench's cases of the oscillator, the reference, the CDR and the input at fault, and the
fastest clk_2g of a training.
"""

import os

import cocotb
from cocotb.utils import get_sim_time

from tb import bench
from tb.bench import Harness
from tb import truth
from tb.logic_harness import ARGS, TRAINED, Checks, plant_for, start, train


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
    """The slow oscillator of the failure note "band_search: an aliased count passed a slow
    oscillator" (the ring table scaled so that band 0 at the top of the control range is 0.8 x
    4 GHz, ring_scale 0.187) from band 31: the search counts every band from 31 to 0 in
    reference time and ends in the band search's flag, band_code back at 31.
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
    FAILED with the same bit and locked low (lol rising then is case lol_ref_stopped's).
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
    word_clk can say so (every register stops). With the watch after DONE the stop is a loss of lock after
    DONE: lol stays high once the oscillator runs on, the sequencer fails with the loss-of-lock bit
    and LOSS keeps it (before the watch, lol fell again and training stayed DONE; on the RTL of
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
    # a stop after DONE is a loss of lock (the watch's window saw too few events), kept
    # once the oscillator runs on; before the watch this check read "lol low again once the oscillator
    # runs on (still done and locked)"
    c.check("lol stays high once the oscillator runs on: the stop is a loss of lock, FAILED with "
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
