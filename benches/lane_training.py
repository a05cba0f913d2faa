"""The logic's trainings on the model for benches model and lane (step 3 of benches/lane.py):
the band search's one start at +-100 ppm and the drift tour round the operating box (train_all,
bench model), and the one handover training whose codes a transistor lane takes (train_handover:
bench lane, its side lanes and dies, and bench slicer_offset's model). Each runs rx_logic (RTL in
Icarus) on the model's plant through tb/train.py.
"""

import pathlib

HERE = pathlib.Path(__file__).resolve().parent

from benches import spice_run  # noqa: E402

ROOT = spice_run.ROOT


# (ppm, band start). The band search always starts at the slowest band, 31 (rtl/band_search.sv: a
# start at the fast end would clock the logic at 6-9 GHz), so the two ends of the band range are one
# start now, run at both signs of the reference's offset.
TRAIN_RUNS = [(+100.0, "slow"), (-100.0, "slow")]
BAND_START_CODES = {"slow": 31}   # the band search's one start: the slowest band
HANDOVER_RUN = (+100.0, "slow")  # the training whose codes the lane takes (its reference is +100 ppm too)
HANDOVER_OFFSETS_V = (0.0,) * 8    # the nominal lane's own slicer offsets, given to the handover training's plant

# The drift case after lock: the tour of the operating box. Trained at the corner's own point
# (its supply and temperature: the record's), held there for DRIFT_HOLD_WORDS (the trained
# margin), then ramped to the box corner nearest that point (a leg at tt; none at ss and ff,
# whose point is a corner) and round the box's four edges back to that corner, one quantity
# moving a leg, so that supply and temperature never cancel in the ring (the case's earlier
# form ramped both together, 0.665 V / 0 C to 0.735 V / 105 C and back, the diagonal where they
# do). A leg takes DRIFT_EDGE_WORDS word clocks for a whole edge, 70 mV or 105 C in 50 us
# (1.4 mV/us, 2.1 C/us: twice the rates of that case, far faster than a package's thermal time
# constant; the thresholds are fixed after DONE, so the rate tries only the loops), the leg to
# the first corner its share of that. With a drift record (bench model) the pulse, the
# threshold law, Icp and the ring move by the corners measured on the transistors
# (model/plant.py [B]); the plant keeps the least sampling margin over the tour.
BOX_VDD_V = (0.665, 0.735)
BOX_TEMP_C = (0.0, 105.0)
BOX_CORNERS = ((BOX_VDD_V[0], BOX_TEMP_C[0]), (BOX_VDD_V[1], BOX_TEMP_C[0]),
               (BOX_VDD_V[1], BOX_TEMP_C[1]), (BOX_VDD_V[0], BOX_TEMP_C[1]))   # in order round the box
DRIFT_EDGE_WORDS = 25000
DRIFT_HOLD_WORDS = 1000
MAX_WORD_CLOCKS = 100000        # a training that has not locked by then has failed (lock_time's limit)


def fail_bits_text(record):
    """How a failed training's record names its failure: "fail bits N (bit ...)", N the sequencer's
    fail bits 0..10 (tb/train.py's fail_bits: FAIL[7:0] and FAIL2[2:0]). The record's fail is the
    FAIL register alone, bits 0..7: a training that failed on a bit of FAIL2 (bit 9: 512) reads 0 there."""
    bits = record.get("fail_bits")
    if isinstance(bits, bool) or not isinstance(bits, int) or not 0 <= bits < 2 ** 11:
        return f"fail bits {bits!r} (not 0 ... 2047: the record holds no fail bits)"
    set_bits = [str(i) for i in range(11) if bits >> i & 1]
    if not set_bits:
        return f"fail bits {bits} (none set)"
    return f"fail bits {bits} ({'bit' if len(set_bits) == 1 else 'bits'} {', '.join(set_bits)})"


def drift_tour(vdd_v, temp_c, edge_words=DRIFT_EDGE_WORDS, hold_words=DRIFT_HOLD_WORDS):
    """The tour (tb/train.py's drift argument) from the point (vdd_v, temp_c) inside the box: to
    the nearest corner (normalised distance), then round the four edges back to it."""
    span_v, span_t = BOX_VDD_V[1] - BOX_VDD_V[0], BOX_TEMP_C[1] - BOX_TEMP_C[0]
    if not (BOX_VDD_V[0] - 1e-9 <= vdd_v <= BOX_VDD_V[1] + 1e-9 and BOX_TEMP_C[0] - 1e-9 <= temp_c <= BOX_TEMP_C[1] + 1e-9):
        raise ValueError(f"the point ({vdd_v} V, {temp_c} C) lies outside the box {BOX_VDD_V} V x {BOX_TEMP_C} C")

    def distance(a, b):
        return max(abs(a[0] - b[0]) / span_v, abs(a[1] - b[1]) / span_t)
    start = min(range(4), key=lambda k: (distance((vdd_v, temp_c), BOX_CORNERS[k]), k))
    path = [(vdd_v, temp_c)] + [BOX_CORNERS[(start + k) % 4] for k in range(5)]
    legs = []
    for a, b in zip(path, path[1:]):
        share = distance(a, b)
        if share < 1e-9:
            continue
        legs.append({"words": int(round(edge_words * share)), "vdd_v": [a[0], b[0]], "temp_c": [a[1], b[1]]})
    return {"legs": legs, "hold_words": hold_words}


def logic_verilator(run):
    """The one Verilator build of the logic that a bench run's trainings share (benches model and
    train: tb/logic_build.py), made in run.folder/logic_verilator; {simulator, build_dir}, the
    arguments that tb/train.py's train_on_model takes for it."""
    from tb import logic_build
    folder = pathlib.Path(run.folder) / "logic_verilator"
    logic_build.build(folder, simulator="verilator")
    return {"simulator": "verilator", "build_dir": str(folder / "sim_build")}


def train_all(run, blocks_path, log, blocks, logic=None):
    """Step 3: the logic on the model from the band search's one start at +-100 ppm, and the drift
    tour. Returns the trainings by (ppm, band start), the worst lock time, the drift errors and the
    tour's margins {drift_margin_min_mv, drift_margin_trained_mv}.

    The lock time is lock_time's figure, "word clocks to lock", a measurement bounded by the limit:
    the harness runs each training until the sequencer ends DONE and locked, or FAILED, or
    MAX_WORD_CLOCKS (lock_time's own limit) have passed. A training that did not end DONE and
    locked within them has been seen not to lock within MAX_WORD_CLOCKS (FAILED is final: the
    training leaves CFG[9], the relock, clear, so the sequencer never leaves it by itself), and
    its count is MAX_WORD_CLOCKS + 1, the least whole count that says so: derived from what was
    measured, a censored measurement, not a stand-in. Against the limit it gives exactly the
    verdict observed (over the limit: the row fails by its value, and signoff's [[fault]]
    thr_dac_attenuator_dropped_digit is caught so on bench train's row train_lock_time, whose one
    training is train_lock's), and it is never a guess at a lock time: the
    log names the failure (state, fail bits). The tour's figures have no such bound: a tour that
    did not lock counted no error and formed no margin, so drift_errors is None and the margins {}
    (bench model prints none of them, and their rows fail for a missing figure); a margin that the
    plant did not form is left out alone (the earlier form printed every bit of the tour as an
    error and -1000 mV for both margins). logic: the simulator and build (logic_verilator) that
    every training takes; None, each on Icarus with a build of its own."""
    from tb import train
    runs, worst = {}, 0
    for ppm, band_start in TRAIN_RUNS:
        found, count = train_lock(run, blocks_path, log, ppm, band_start, logic)
        runs[(ppm, band_start)] = found
        worst = max(worst, count)
    ppm, band_start = HANDOVER_RUN
    tour = drift_tour(blocks["vdd_v"], blocks["temp_c"])
    found = train.train_on_model(blocks_path, ppm=ppm, out_dir=pathlib.Path(run.folder) / "train_drift_tour", drift=tour,
                                 max_word_clocks=MAX_WORD_CLOCKS, **(logic or {}))
    if found["lock_word_clocks"] is None or found["errors_after_lock"] is None:
        # nothing of the tour ran: no error was counted and no margin formed, so no drift figure is
        # printed (the rows that read them fail for a missing figure; no stand-in)
        log.write(f"drift tour ({tour}): the training FAILED (state {found['state']}, {fail_bits_text(found)}; see "
                  f"{found['run_dir']}): no drift_errors, drift_margin_min_mv or drift_margin_trained_mv is printed\n")
        return runs, worst, None, {}
    margins = {"drift_margin_min_mv": found.get("margin_min_v"), "drift_margin_trained_mv": found.get("margin_trained_v")}
    unformed = [name for name, value in margins.items() if value is None]
    margins = {name: value * 1e3 for name, value in margins.items() if value is not None}
    log.write(f"drift tour from ({blocks['vdd_v']} V, {blocks['temp_c']} C), {'with' if 'drift' in blocks else 'WITHOUT'} "
              f"the corners' record: {found['errors_after_lock']} errors in {found['bits_checked_after_lock']} bits; "
              f"vctl {found['vctl_v']:.4f} -> {found['vctl_v_end']:.4f} V; margin "
              + "; ".join(f"{name} {value:.2f} mV" for name, value in margins.items())
              + (f"; not formed (not printed): {', '.join(unformed)}" if unformed else "") + "\n")
    for leg, margin in zip(tour["legs"], found.get("margin_legs_v") or []):
        log.write(f"  leg {leg['vdd_v'][0]:g} -> {leg['vdd_v'][1]:g} V, {leg['temp_c'][0]:g} -> {leg['temp_c'][1]:g} C "
                  f"over {leg['words']} word clocks: least margin "
                  f"{'not formed' if margin is None else f'{margin * 1e3:.2f} mV'}\n")
    return runs, worst, found["errors_after_lock"], margins


def train_lock(run, blocks_path, log, ppm, band_start, logic=None):
    """One of train_all's trainings (TRAIN_RUNS: ppm from band_start's code, the plant's default
    seeded offsets, a check of 1000 word clocks after the lock) in run.folder/train_<start>_<p|m><ppm>ppm;
    (the record, its lock count). The count is the record's lock_word_clocks, or MAX_WORD_CLOCKS + 1
    for a training that did not end DONE and locked within MAX_WORD_CLOCKS (train_all's docstring:
    a censored measurement); the log names the failure. Bench train runs HANDOVER_RUN's alone."""
    from tb import train
    code = BAND_START_CODES[band_start]
    out = pathlib.Path(run.folder) / f"train_{band_start}_{'p' if ppm > 0 else 'm'}{abs(ppm):g}ppm"
    found = train.train_on_model(blocks_path, ppm=ppm, out_dir=out, max_word_clocks=MAX_WORD_CLOCKS, **(logic or {}))
    if found["lock_word_clocks"] is None:
        log.write(f"training {ppm:+g} ppm from band {code}: FAILED ({found['state']}, "
                  f"{fail_bits_text(found)}; see {found.get('run_dir')}): not locked within {MAX_WORD_CLOCKS} word "
                  f"clocks, so lock_word_clocks counts it as {MAX_WORD_CLOCKS + 1}\n")
        return found, MAX_WORD_CLOCKS + 1
    log.write(f"training {ppm:+g} ppm from band {code}: band {found['band_code']}, phase {found['phase_code']}, "
              f"thresholds {found['thr_code']}, vctl {found['vctl_v']:.4f} V, locked with settled thresholds "
              f"after {found['lock_word_clocks']} word clocks, {found['errors_after_lock']} errors in "
              f"{found['bits_checked_after_lock']} bits after it\n")
    return found, found["lock_word_clocks"]


def train_handover(run, blocks_path, log, offsets_v=HANDOVER_OFFSETS_V, prefix=""):
    """Step 3 of bench lane: the logic's whole training on the model at HANDOVER_RUN, the plant's
    slicers with the nominal lane's own offsets, HANDOVER_OFFSETS_V (zero: the lane has no mismatch).
    Left to its default the plant draws a 10 mV sigma set (tb/truth.py seeded_offsets_v, up to
    16.6 mV), and the offset trim folds that set into the codes that the nominal lane then uses
    (the model's least sampling margin fell from about 38-41 mV to 27-29 mV).
    offsets_v: a mismatched die's offsets in their place (benches/mismatch_lane.py [O]).
    The lane takes the codes of the logic's registers at the lock (the record's "registers"), which
    start_codes_from_logic reads the lane's deck back against."""
    from tb import train
    ppm, band_start = HANDOVER_RUN
    codes = train.train_on_model(blocks_path, ppm=ppm,
                                 out_dir=pathlib.Path(run.folder) / f"{prefix}train_{band_start}_{'p' if ppm > 0 else 'm'}{abs(ppm):g}ppm",
                                 max_word_clocks=MAX_WORD_CLOCKS, offsets_v=list(offsets_v))
    if codes["lock_word_clocks"] is not None and codes.get("registers"):
        # the hand-over: the codes of the logic's registers (read through its register port at the
        # lock, tb/test_logic.py train_job), which the lane's deck is read back against
        regs = codes["registers"]
        ports = {"band_code": codes["band_code"], "phase_code": codes["phase_code"], "thr_code": list(codes["thr_code"]),
                 "boost_code": codes["boost_code"]}
        if ports != {"band_code": regs["band_code"], "phase_code": regs["phase_code"], "thr_code": list(regs["thr_code"]),
                     "boost_code": regs["boost_code"]}:
            log.write(f"the logic's ports {ports} moved from its registers {regs} in the word clocks of the reads: "
                      f"the lane takes the registers\n")
        # state_phase_code: the code at which the plant's state was sampled (after the reads; the
        # CDR moves meanwhile), which the model's own sampling instant is formed from (lane_steps)
        codes = dict(codes, state_phase_code=int(codes["phase_code"]), band_code=int(regs["band_code"]),
                     phase_code=int(regs["phase_code"]),
                     thr_code=[int(c) for c in regs["thr_code"]], boost_code=int(regs["boost_code"]))
    if codes["lock_word_clocks"] is None:
        raise spice_run.BenchError(f"the logic's training at {ppm:+g} ppm from band {BAND_START_CODES[band_start]} failed "
                                   f"({codes['state']}, {fail_bits_text(codes)}): the lane has no codes to start "
                                   f"from; see {codes['run_dir']}")
    log.write(f"training {ppm:+g} ppm from band {BAND_START_CODES[band_start]}: band {codes['band_code']}, phase "
              f"{codes['phase_code']}, thresholds {codes['thr_code']}, boost {codes['boost_code']}, vctl "
              f"{codes['vctl_v']:.4f} V, locked after {codes['lock_word_clocks']} word clocks\n")
    return codes
