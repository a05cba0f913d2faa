"""The logic bench's cases of the boost search and the bias search.
"""


import cocotb

from tb import bench
from tb import truth
from tb.logic_harness import ARGS, Checks, plant_for, start, train, _signed, _link_quiet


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
    best = truth.boost_choice(scores, truth.boost_win_steps(), truth.boost_default_code())
    c.check("the chosen code: the default unless another scores more than BoostWinSteps above the code kept so far "
            "(train_seq.sv, the default code measured first)", code == best, code=code, scores=scores)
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
