"""The transistor lane on mismatched dies: bench lane's seed lanes, the steps of
one die in a process of its own (run by bench lane: benches/seed_lanes.py start).

Besides its nominal lane, bench lane runs the whole transistor lane on three named seeds of bench
slicer_offset (MISMATCH_LANES), chosen by the lane's own least margin over the corners (the design
run benches/die_screen.py), each at the corner where its margin is predicted least, and prints each
one's figures under the seed's name (mm07_symbol_errors, ...). At the other corners, and in the run with every wire load doubled, no seed lane runs.

The die. delvtrand from N(0, SIGMA_V = 10 mV) on every transistor line of the lane (the
specification's mismatch, "each matched device" read as every device, as bench slicer_offset
reads it):
  - the CTLE, the eight slicers and the eight DACs drawn exactly as bench slicer_offset draws that
    seed (benches/mismatch.py mismatch_cells: default_rng(seed), the CTLE, then slicer k = 0 ... 7, then
    thr_dac k = 0 ... 7), so that the trim here is that bench's trim of the same die;
  - every other instance of circuits/rx_lane.sp (bias, rx_term, eight demux12, the ring, four
    clk_buf, two div2, quad_mux, cp_dac, xor_cp, loop_filter), in its order there, from a second
    stream default_rng([seed, REST_STREAM]): one copy of its cell an instance, and inside it one copy
    of each helper cell a call (demux12's flip-flops, quad_mux's gates, xor_cp's inverters and XORs),
    depth first in file order.
The die's files (benches/mismatch.py die_files): its cell netlist, the run's cells with all the die's copies added, and
its lane file, rx_lane with each instance on its own copy; the die's decks include them where the
nominal lane's include the run's cells and circuits/rx_lane.sp, and every deck that places an
instance of the lane takes its line from the die's lane file (common.LANE_SP, set in the seed's
own process, and common.lane_lines with its path).

The steps of one seed, in a process of its own (seed_job) beside the nominal lane:
  1. The trim: bench slicer_offset's own (benches/trim.py run_trim: the RTL offset_trim in Icarus
     against that bench's trim decks of this seed: the seed's CTLE in cal mode, its slicers and
     DACs, the clock buffers and bias nominal, as that bench has them), giving the zero codes Z_k
     and the fail bits.
  2. The blocks measured on the die (benches/blocks/measure_all.py: its front end, ring, rotator,
     loop filter from the die's own instances, no PLL step as for the nominal lane (no lane row
     reads it: blocks.json "omitted": ["pll_step"]); the slicer record from the nominal slicer,
     as for every lane, its offsets being the trim's), and the model built from them. A first cut
     trained on the nominal lane's blocks: on seed mm15 at ss the die's PLL then locked 35 ps
     (sampling_offset_ps 34.6) from where the nominal model put the sampling instants, and the
     lane made 20 symbol errors in 130 with its best-phase eyes 104-116 mV open (signoff sim run
     build/dev/lane_ss_seeds of 2026-12-20): the phase that the training chooses depends on the
     die's clocking, which only the die's own blocks carry.
  3. The rest of the training on the die's model, with the CTLE's offset counted once. The trim
     runs with the CTLE's input nulled (cal = 1), so each zero code holds the CTLE's cal-mode output
     offset v_cal beside the slicer's own offset s_k (its DAC's included): offset_trim's zero code
     is the largest code whose decisions are still 1 at zero input, so on the transistors
     v_cal + s_k lies between the thresholds of codes Z_k and Z_k + 1, and the middle of that
     interval is
        o_k = thr_offset_v + (Z_k - 128 + 1/2) thr_v_per_code  (~ v_cal + s_k)               [O]
     v_cal is read from the trim's own decks (v(sp) - v(sn) at t = 0 of each trim trial, their
     median: trim_cal_offset_v), so that
        s_k = o_k - v_cal                                                                   [S]
     The die's pulse fit (its front end in data mode) carries the CTLE's data-mode offset as its DC
     term dc_v. Formerly the plant's slicers got o_k and the pulse kept dc_v, so in data mode
     the model's slicers saw dc_v + v_cal + s_k: the CTLE's offset twice (dc_v -16.9 / +13.2 /
     -7.6 mV for mm15 / mm24 / mm01 at ss; docs/failures/mismatch-lane-double-counted-offset.md).
     Which side holds it now: the slicers hold v_cal, the pulse only what data mode adds to it.
        plant slicer offsets   o_k = v_cal + s_k                                            [O]
        plant pulse DC term    dc_v_b - v_cal   at every boost code b                       [C]
     (dc_v_b: the die's pulse fit at boost code b, front_end.dc_v at the record's own code and
     front_end.boosts[].dc_v at the others; the training's boost search plays every code's table,
     so each is corrected: a correction of code 2's alone left codes 0, 1 and 3 with the offset
     twice, -9.9 / -9.8 / -9.7 mV of dc_v_b beside v_cal -10.1 mV for mm07 at ff in the clean-clone
     CI run of 093711e from 2026-12-22T20:44Z)
     The reason is the plant's calibration mode (model/plant.py: with cal_en the slicers see
     v = 0, the front end's output nulled): in the model the trim's condition, the CTLE's cal-mode
     offset at the slicers, can stand nowhere but in the slicers' offsets, so that the model's trim
     finds Z_k again (zero_code_disagreements counts the slicers where it does not: the
     training's codes are the model die's). In data mode the model's slicers then see
     (dc_v_b - v_cal) + v_cal + s_k = dc_v_b + s_k, the die's CTLE offset once at each code, as on the
     transistors.
     The training reads the die's blocks with [C] (training_blocks: blocks_training.json, every
     other record the die's own); bench lane's own comparison of model and transistors reads the
     die's blocks as measured (blocks.json), against the thresholds of step 4.
  4. The transistor lane from the training's codes (benches/lane_deck.py lane_steps on the die's files: its held
     clock runs and its one transient, acquiring from the logic's codes and carrying data on, all
     on the die's instances), with the nominal lane's rules. Its eyes' margins are taken against
     the thresholds that the transistors' v(sp) - v(sn), which carries the CTLE's data-mode offset
     itself, meets: thr_offset_v + (code_k - 128) thr_v_per_code - s_k, the slicers' own offsets of
     [S] (each within half a DAC step of the transistors' own, which the trim places between two
     codes' thresholds). Against the codes' nominal thresholds the first run of seed mm01 at ss
     read a sampling margin of -33 mV on a lane that decided all 130 symbols right (design run
     build/dev/seedtest of 2026-12-20); against o_k (the CTLE's offset taken off a second time)
     the margins read up to about 17 mV too well on one side (a design review of commit 5b65615).
Nothing in it reads the sent symbols but the bench's own error count, as in the nominal lane.

Figures of a seed (printed by bench lane with the prefix <tag>_): every figure of lane_deck.lane_steps
(symbol_errors, eye_height_min_mv, sampling_margin_mv, margin_*, lock_drift_ps,
start_codes_from_logic, ctle_sat_margin_min_mv: the die's own CTLE copy's saturation in its transient,
its vdssat from the CTLE block check's DC sweep run on that copy, ...), zero_code_k and the trim's fail bits (trim_fail_bits),
outer_codes_spare_min (the least of thr_code and 255 - thr_code over the four outer data slicers),
zero_code_disagreements, trim_cal_offset_mv (v_cal of [S]), front_end_dc_mv (the die's pulse fit's
dc_v), and seed_cpu_s (the seed process's CPU seconds, ngspice and Icarus included).
"""

import json
import pathlib
import resource
import sys

HERE = pathlib.Path(__file__).resolve().parent

from benches import one_thread  # noqa: E402,F401   (the BLAS thread counts at 1, before numpy loads)
from benches import spice_run as sr  # noqa: E402
from benches import jobs  # noqa: E402   (its out file: run_from_record, write_error)
from benches.blocks import common  # noqa: E402
from benches import lane_deck  # noqa: E402   (steps 4 and 5 of the transistor lane, lane_steps)
from benches import lane_training  # noqa: E402   (the handover training, train_handover)
from benches import mismatch  # noqa: E402   (the seed's draws and its die's files)
from benches import trim as trim_chain  # noqa: E402   (bench slicer_offset's trim against the seed's transistors, run_trim)
from benches.mismatch import LANE_SP, die_files  # noqa: E402
from benches.seed_lanes import outer_spare, own_offsets_v, plant_offsets_v, training_blocks, trim_cal_offset_v  # noqa: E402

ROOT = sr.ROOT


# ----------------------------------------------------------------------------- the seed's process
def cpu_s():
    me, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return me.ru_utime + me.ru_stime + kids.ru_utime + kids.ru_stime


def seed_job(job_path):
    """One seed's steps 1-4 (the module's docstring); writes the job's out file: figures or error."""
    from benches.blocks import measure_all  # noqa: PLC0415
    job = json.loads(pathlib.Path(job_path).read_text())
    out = pathlib.Path(job["out"])
    cpu0 = cpu_s()
    try:
        run = jobs.run_from_record(job["run"])
        tag, seed = job["tag"], int(job["seed"])
        run.folder.mkdir(parents=True, exist_ok=True)
        (run.folder / "mm").mkdir(exist_ok=True)
        seed_cells, draws = mismatch.mismatch_cells(tag, seed, run.netlist)
        (run.folder / "mm" / f"{tag}.sp").write_text(f"* mismatch copies of seed {tag} (default_rng({seed}), delvtrand "
                                                     f"sigma {mismatch.SIGMA_V * 1e3:g} mV), as bench slicer_offset "
                                                     "draws them\n" + seed_cells)
        cells, lane_text, rest = die_files(run.netlist, LANE_SP, tag, seed, seed_cells)
        die_cells, die_lane = run.folder / f"cells_{tag}.spice", run.folder / f"rx_lane_{tag}.sp"
        die_cells.write_text(cells)
        die_lane.write_text(lane_text)
        die = sr.Run(run.corner, run.folder / "die", run.header, die_cells, run.vdd, run.temp, dict(run.params))
        die.folder.mkdir(exist_ok=True)
        with open(run.folder / "seed.log", "w") as log:
            # 1. the trim on the seed's transistors (bench slicer_offset's decks, on the run's cells)
            trim = trim_chain.run_trim(run, [(tag, seed)], 1, run.folder / "cosim")
            zero = [int(z) for z in trim["seeds"][tag]["zero"]]
            fails = [int(f) for f in trim["seeds"][tag]["fail"]]
            log.write(f"trim: zero codes {zero}, fail bits {fails}, {trim['decks']} decks\n")
            # 2. the blocks measured on the die: every instance the decks place is the die's
            common.LANE_SP = die_lane
            blocks = measure_all.measure_blocks(die, pll_step_response=False)
            # 3. the rest of the training on the die's model, the CTLE's offset counted once: the
            # plant's slicers at [O] (v_cal + s_k), its pulse's DC term at [C] (dc_v - v_cal)
            slicer = blocks["slicer"]
            trim_offsets = plant_offsets_v(zero, slicer["thr_offset_v"], slicer["thr_v_per_code"])
            cal_offset = trim_cal_offset_v(trim, tag)
            own = own_offsets_v(trim_offsets, cal_offset)
            trained_on = die.folder / "blocks_training.json"
            measured = json.loads((die.folder / "blocks.json").read_text())    # the die's blocks as written (plain JSON)
            trained_on.write_text(json.dumps(training_blocks(measured, cal_offset), indent=1) + "\n")
            log.write(f"the CTLE's cal-mode offset in the trim's decks {cal_offset * 1e3:+.2f} mV, the die's pulse "
                      f"fit's dc_v {blocks['front_end']['dc_v'] * 1e3:+.2f} mV: the training's pulse DC term "
                      f"{(blocks['front_end']['dc_v'] - cal_offset) * 1e3:+.2f} mV ({trained_on.name}); the slicers' "
                      f"own offsets {[round(o * 1e3, 2) for o in own]} mV\n")
            codes = lane_training.train_handover(die, trained_on, log, offsets_v=trim_offsets)
            model_zero = [int(z) for z in codes.get("zero_codes", [])]
            if len(model_zero) != 8:
                raise sr.BenchError(f"the training's record has no eight zero codes ({codes.get('zero_codes')!r})")
            # 4. the transistor lane from the training's codes
            # (the transistors' v(sp) - v(sn) carries the CTLE's offset itself: the slicers' own, [S])
            figures = lane_deck.lane_steps(die, log, blocks, codes, lane_sp=die_lane, offsets_v=own)
        for k in range(8):
            figures[f"zero_code_{k}"] = zero[k]
        figures["trim_fail_bits"] = sum(fails)
        figures["zero_code_disagreements"] = sum(a != b for a, b in zip(zero, model_zero))
        figures["outer_codes_spare_min"] = outer_spare(list(codes["thr_code"]))
        figures["trim_cal_offset_mv"] = cal_offset * 1e3
        figures["front_end_dc_mv"] = blocks["front_end"]["dc_v"] * 1e3
        figures["mismatch_devices"] = draws + rest
        figures["seed_cpu_s"] = cpu_s() - cpu0
        out.write_text(json.dumps({"figures": figures}))
    except Exception as error:  # the parent reads and raises it: nothing is lost
        jobs.write_error(out, error)
        raise


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] != "--seed-job":
        raise SystemExit("usage: mismatch_lane.py --seed-job JOB.json (bench lane starts it)")
    seed_job(sys.argv[2])
