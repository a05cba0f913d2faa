"""The blocks at the four corners of the operating box, for bench model's drift tour.

measure_drift(run, blocks, detail) -> the "drift" record of docs/model-interface.md: at each
corner of the box (supply BOX_VDD_V, junction BOX_TEMP_C: the datasheet's operating conditions)
that is not the run's own point, the run's process corner (its model header and netlist) with
that supply and temperature, and these figures, each measured on the transistors:
  front_end.pulse_v, dc_v, cm_v, compress_per_v2   deck drift_<tag>/fe_pulse: the front end's
                    PRBS7 run (front_end.pulse_run) with DRIFT_SYMBOLS symbols at the record's boost
                    code (front_end.boost_code), fitted as the record is, by the Wiener model of
                    wave.fit_wiener_pulse (a linear pulse and the CTLE's compression as an
                    odd cubic behind it), at the record's own t0_s, dt_s and length (so that the
                    pulses add sample by sample); the slicers' load as the record's (deck fe_cin is
                    not rerun). The plant moves the other codes' pulses by this code's difference
  slicer.thr_v_per_code, thr_offset_v   decks drift_<tag>/sl_thr_NN: the slicer with its
                    thr_dac at the corner's front-end common mode (the measured cm_v), the
                    record's codes (slicer.THR_CODES), bisected over THR_SPAN_V either side of the
                    record's own thresholds in THR_STEPS steps (0.39 mV, the record's resolution);
                    the line through the three, as slicer.measure_slicer fits it. This carries
                    thr_dac's supply law (its step follows vdd) and the slicer's threshold gain
                    at the corner's common mode into the model.
  icp_a_per_s       deck drift_<tag>/cp_op: the record's Icp times the ratio of the charge
                    pump's tail current ia + ib (cp_dac at code 32, into xor_cp with one tail on
                    vctl and one on the dummy node, each pump at I/2 as at lock, vctl held at
                    the corner's lock vctl) at the corner to the same deck's at the run's own
                    point (deck drift_base/cp_op): the phase detector's
                    gain is 4 (ia + ib) a reference period (circuits/xor_cp.sp's header), so it
                    scales with that current
  ring_df_hz        decks ring_drift_temp0 / ring_drift_temp105: the ring and its buffers at the
                    record's lock band and lock vctl at the corners' supplies (one segment each,
                    ring_osc.ring_segments, with the bias block beside the ring as there: the
                    ring's floor and cascode gates are on its nbias), each segment
                    ring_osc.SENS_PERIODS guessed periods long and read as the mean of its last
                    ring_osc.SENS_AVERAGE periods, as run C reads the record's lock frequency
                    (ring_osc.supply_sensitivity; the bias nodes start from the run's own point
                    and settle over a segment's first periods), less that lock frequency: the
                    additive drift of every band
  lock_vctl_v       where the lock band's curve moved by ring_df_hz meets 4 x the reference
                    (the held vctl of deck cp_op)
The run's own point, when it is a corner (ss: 0.665 V, 105 C; ff: 0.735 V, 0 C), is the record
itself and is not measured again; at tt (0.70 V, 25 C) the four corners are measured.
CPU: the ngspice children's time of the whole measurement, kept in detail ("cpu_s").

Usage (dev runs): drift.py --corner tt --out DIR --blocks DIR/blocks.json (a blocks.json and its
blocks_detail.json from measure_all.py of the same corner)
"""

import argparse
import json
import pathlib
import re

import numpy as np

BLOCKS = pathlib.Path(__file__).resolve().parent

from benches.blocks import common  # noqa: E402
from benches.blocks import front_end  # noqa: E402
from benches.blocks import ring_osc  # noqa: E402
from benches.blocks import slicer  # noqa: E402
from benches import spice_run  # noqa: E402
from benches import wave  # noqa: E402

BOX_VDD_V = (0.665, 0.735)        # the datasheet's supply range (Operating conditions)
BOX_TEMP_C = (0.0, 105.0)         # ... and junction temperature range
# the box's corners in the order a tour goes round its edges (one quantity moving a leg)
CORNERS = ((BOX_VDD_V[0], BOX_TEMP_C[0]), (BOX_VDD_V[1], BOX_TEMP_C[0]),
           (BOX_VDD_V[1], BOX_TEMP_C[1]), (BOX_VDD_V[0], BOX_TEMP_C[1]))
DRIFT_SYMBOLS = 128               # PRBS7 symbols of a corner's pulse run (the record's: 160; tx_pam4 sends one period at least)
THR_SPAN_V = 0.05                 # bisection either side of the record's thresholds
THR_STEPS = 8                     # 2 x 50 mV / 2^8 = 0.39 mV
CP_CODE = 32                      # cp_dac code of deck cp_op (ia = ib)
ND_TOLERANCE_V = 0.035            # deck cp_op: nd no further below vctl (the pumps short of current: docs/failures/drift-pump-operating-point.md)
F_REF_HZ = 1e9 * (1 + 100e-6)


def tag_of(vdd_v, temp_c):
    return f"v{round(vdd_v * 1000):d}_t{round(temp_c):d}"


def is_point(vdd_v, temp_c, at_vdd_v, at_temp_c):
    return abs(vdd_v - at_vdd_v) < 1e-6 and abs(temp_c - at_temp_c) < 1e-6


def condition_run(run, vdd_v, temp_c, tag):
    """A Run of the same process corner, netlist and passives at another supply and temperature:
    run.header with its `.temp` and `.param vdd=` lines rewritten, in the folder run.folder/tag."""
    text = pathlib.Path(run.header).read_text()
    temp_re, vdd_re = re.compile(r"^\.temp\s+\S+\s*$", re.M), re.compile(r"^\.param\s+vdd\s*=\s*\S+\s*$", re.M)
    if len(temp_re.findall(text)) != 1 or len(vdd_re.findall(text)) != 1:
        raise spice_run.BenchError(f"the model header {run.header} does not hold exactly one .temp and one "
                                   f".param vdd= line; a corner's supply and temperature cannot be set")
    text = temp_re.sub(f".temp {temp_c:g}", text)
    text = vdd_re.sub(f".param vdd={vdd_v:g}", text)
    folder = pathlib.Path(run.folder) / tag
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* {run.corner} at vdd {vdd_v:g} V, {temp_c:g} C (drift record)\n" + text)
    return spice_run.Run(run.corner, folder, str(header), run.netlist, vdd_v, temp_c, dict(run.params))


def corner_front_end(run_c, record_fe, c_load_f):
    """pulse_v, dc_v, cm_v and compress_per_v2 at run_c's conditions, at the record's boost code
    (front_end.boost_code, the code of its top-level pulse), fitted as the record is (the Wiener
    model of wave.fit_wiener_pulse, model/pulse.py [S]) on the record's own sample grid, so that the
    plant's tables at a corner and at the record's point carry the same compression law."""
    code = int(record_fe.get("boost_code", common.BOOST_DEFAULT_CODE))
    data, levels = front_end.pulse_run(run_c, c_load_f, symbols=DRIFT_SYMBOLS, boost_code=code)
    v_diff = data["v(sp)"] - data["v(sn)"]
    n = len(record_fe["pulse_v"])
    try:
        pulse, dc_v, compress, rms_v, _, _ = wave.fit_wiener_pulse(data["time"], v_diff, front_end.launch_mid_s(levels.size),
                                                                 levels, record_fe["t0_s"], record_fe["dt_s"], n)
    except ValueError as error:
        raise spice_run.BenchError(f"drift pulse fit at {run_c.folder}: {error}") from None
    if not np.all(np.isfinite(pulse)):
        raise spice_run.BenchError(f"drift pulse at {run_c.folder} holds a non-finite sample")
    cm_v = float(np.mean((data["v(sp)"] + data["v(sn)"]) / 2))
    return {"pulse_v": [float(x) for x in pulse], "dc_v": float(dc_v), "cm_v": cm_v,
            "compress_per_v2": float(compress)}, float(rms_v)


def corner_slicer(run_c, cm_v, centres_v):
    found = slicer.slicer_thresholds(run_c, cm_v, centres_v=centres_v, span_v=THR_SPAN_V, steps=THR_STEPS)
    codes = np.array(sorted(found), float)
    slope, offset = np.polyfit(codes - 128, [found[c] for c in sorted(found)], 1)
    if slope <= 0:
        raise spice_run.BenchError(f"drift: the threshold does not rise with the code at {run_c.folder}")
    return {"thr_v_per_code": float(slope), "thr_offset_v": float(offset)}, found


def pump_current_a(run_c, vctl_v):
    """ia + ib of cp_dac at code CP_CODE (ia = ib) into xor_cp with ref and pb low and pa high:
    XOR(pa, ref) sinks ia from vctl, XNOR(pb, ref) ib from the dummy node nd, so each pump
    carries I/2, as at lock, and the balancing amplifier holds nd at vctl; vctl held at vctl_v;
    the bias block and the bench's 20 uA as the lane places them (deck cp_op). (With pa low too
    both tails came from nd, the pumps had to carry I, and the amplifier left nd 45-95 mV below
    vctl: signoff sim runs build/dev/d21_tt, d21_ss of 2026-12-21.)"""
    bits = common.bits_of(CP_CODE, 6)
    body = f"""
{common.parts_includes(["bias_source.sp"])}
{common.supplies()}
{common.bias_lines()}
{common.ties([(f"p{k}", bit) for k, bit in enumerate(bits)] + [("pa", 1), ("pb", 0), ("ref", 0)])}
Xcpdac p0 p1 p2 p3 p4 p5 iad ibd nbias vdd vss cp_dac
Vmia ia iad 0
Vmib ib ibd 0
Xxorcp pa pb ref ia ib vctl vdd vss xor_cp
Vctl_held vctl 0 {vctl_v:.6f}
.control
op
let isum = i(vmia) + i(vmib)
let ndv = v(xxorcp.nd)
echo pump_isum_a = $&isum
echo nd_v = $&ndv
.endc
"""
    text = spice_run.simulate(run_c, "cp_op", body)
    got = spice_run.figures(text, ["pump_isum_a", "nd_v"], f"{run_c.folder}/cp_op")
    if not got["pump_isum_a"] > 0:
        raise spice_run.BenchError(f"cp_op at {run_c.folder}: the pump's tail current {got['pump_isum_a']:g} A is not positive")
    if got["nd_v"] < vctl_v - ND_TOLERANCE_V:
        raise spice_run.BenchError(f"cp_op at {run_c.folder}: the balancing amplifier leaves nd at {got['nd_v']:.4f} V, "
                                   f"below vctl {vctl_v:.4f} V: the pumps fall short of the tails' current, not the "
                                   f"lock's operating point")
    return got["pump_isum_a"], got["nd_v"]


def lock_vctl_v(ring, band, df_hz, vctl_range_v):
    """vctl where the lock band's table row moved by df_hz meets 4 x the reference (clamped to
    the control range when it does not: the tour then cannot hold lock there)."""
    row = np.asarray(ring["f_hz"][band], float) + df_hz
    try:
        return ring_osc.vctl_for(row, 4 * F_REF_HZ, grid=ring["vctl_v"])
    except spice_run.BenchError:
        return float(vctl_range_v[0] if row[-1] < 4 * F_REF_HZ else vctl_range_v[1])


def measure_drift(run, blocks, detail, say=print):
    """The drift record (module docstring) of this run's corner, from its blocks record and detail."""
    cpu_start = common.children_cpu_s()
    ring_detail = detail["ring"]
    band, vctl0, f0 = ring_detail["lock_band"], ring_detail["lock_vctl_v"], ring_detail["lock_f_hz"]
    corners = [(v, t) for v, t in CORNERS if not is_point(v, t, run.vdd, run.temp)]
    # the ring at the corners: one deck a temperature, one segment a supply
    ring_df = {}
    for temp in sorted({t for _, t in corners}):
        at = [(v, t) for v, t in corners if t == temp]
        periods = ring_osc.ring_segments(run, f"ring_drift_temp{round(temp)}",
                                         [(band, vctl0, v, 1 / (4 * F_REF_HZ)) for v, _ in at], 2e-12, temp_c=temp,
                                         segment_periods=ring_osc.SENS_PERIODS, average_periods=ring_osc.SENS_AVERAGE)
        for (v, t), period in zip(at, periods):
            ring_df[(v, t)] = 1 / period - f0
    base_run = condition_run(run, run.vdd, run.temp, "drift_base")
    i_base, nd_base = pump_current_a(base_run, vctl0)
    fe, sl = blocks["front_end"], blocks["slicer"]
    c_load = detail["front_end"]["c_load_per_side_f"]
    centres = {c: sl["thr_offset_v"] + (c - 128) * sl["thr_v_per_code"] for c in slicer.THR_CODES}
    points, notes = [], {"pump_isum_base_a": i_base, "pump_nd_base_v": nd_base, "lock_band": band,
                         "lock_vctl_base_v": vctl0}
    for v, t in corners:
        tag = tag_of(v, t)
        run_c = condition_run(run, v, t, f"drift_{tag}")
        front, rms_v = corner_front_end(run_c, fe, c_load)
        thr, found = corner_slicer(run_c, front["cm_v"], centres)
        vctl_c = lock_vctl_v(blocks["ring"], band, ring_df[(v, t)], blocks["ring"]["vctl_range_v"])
        i_c, nd_c = pump_current_a(run_c, vctl_c)
        point = {"vdd_v": v, "temp_c": t, "front_end": front, "slicer": thr,
                 "icp_a_per_s": float(blocks["rotator"]["icp_a_per_s"] * i_c / i_base),
                 "ring_df_hz": float(ring_df[(v, t)]), "lock_vctl_v": float(vctl_c)}
        points.append(point)
        notes[tag] = {"fit_rms_v": rms_v, "thr_v": {str(c): found[c] for c in found}, "pump_isum_a": i_c, "pump_nd_v": nd_c}
        say(f"drift {tag}: cursor {max(front['pulse_v']) * 1e3:.2f} mV (record {max(fe['pulse_v']) * 1e3:.2f}), "
            f"cm {front['cm_v']:.4f} V, {thr['thr_v_per_code'] * 1e3:.4f} mV a code (record "
            f"{sl['thr_v_per_code'] * 1e3:.4f}), ring {ring_df[(v, t)] / 1e6:+.1f} MHz, lock vctl {vctl_c:.4f} V, "
            f"pump {i_c * 1e6:.3f} uA (record's point {i_base * 1e6:.3f})")
    notes["cpu_s"] = common.children_cpu_s() - cpu_start
    measure_drift.detail = notes
    return {"box_vdd_v": list(BOX_VDD_V), "box_temp_c": list(BOX_TEMP_C), "points": points}


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", required=True)
    parser.add_argument("--blocks", required=True, help="blocks.json of measure_all.py at this corner (its blocks_detail.json beside it)")
    args = parser.parse_args()
    run = spice_run.dev_run(args.corner, pathlib.Path(args.out), common.MEASURE_CELLS)   # measure_all's cells
    path = pathlib.Path(args.blocks)
    blocks = json.loads(path.read_text())
    detail = json.loads((path.parent / "blocks_detail.json").read_text())
    record = measure_drift(run, blocks, detail)
    (run.folder / "drift.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"drift_cpu_s = {measure_drift.detail['cpu_s']:.6g}")


if __name__ == "__main__":
    spice_run.main_guard(main, "drift")
